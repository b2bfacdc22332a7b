# Crossings

The five sign-off corners pair slow transistors with a low supply and slow passives, and fast ones with a high supply and fast passives. Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges also allow, by `make crossings` (configuration mk/crossings.toml, which adds these corners to signoff/cuedrive.toml).

| Corner | MOS | Supply | Temperature | Passives | vddd |
|---|---|---|---|---|---|
| x_ss_cold_3v6 | ss | 3.6 V | -40 C | worst | 1.32 V |
| x_ff_hot_3v0 | ff | 3.0 V | 125 C | best | 1.08 V |
| x_ss_passives_best | ss | 3.0 V | 125 C | best | 1.08 V |
| x_ff_passives_worst | ff | 3.6 V | -40 C | worst | 1.32 V |
| x_sf | sf | 3.6 V | -40 C | worst | 1.08 V |
| x_fs | fs | 3.0 V | -40 C | best | 1.32 V |

The benches are the loop (core, bias, ladder and gates), the DC gain (ladder and gates at DC), the transfer (every level shifter flipping, through sg13g2 buffers) and the supply step (the refresh at 25 MHz, both ways, with and without a 5 kHz sine). The runs below were made by `make crossings` on the compact core, extracted, with the refresh as built. The same command runs the mismatch row at x_ss_passives_best, 30 samples of the dc_gain bench.

| Corner | PM gain 1 | GM gain 1 | UGF, 100 pF | PM gains 2 to 8 | GM gains 2 to 8 | DC gain error | Transfer gain error | Supply step |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_3v6 | 64.4 deg | 16.3 dB | 5.15 MHz | 62.0 deg | 13.0 dB | 0.0021 % | 0.0023 % | 0.71 % |
| x_ff_hot_3v0 | 50.9 deg | 17.6 dB | 3.14 MHz | 58.4 deg | 15.0 dB | 0.047 % | 0.035 % | 1.0 % |
| x_ss_passives_best | 51.2 deg | 17.3 dB | 3.03 MHz | 59.0 deg | 15.1 dB | 0.0098 % | 0.019 % | 1.3 % |
| x_ff_passives_worst | 64.9 deg | 15.9 dB | 5.50 MHz | 61.4 deg | 12.7 dB | 0.0025 % | 0.0021 % | 0.58 % |
| x_sf | 64.3 deg | 16.0 dB | 5.36 MHz | 61.5 deg | 12.7 dB | 0.0022 % | 0.0022 % | 0.64 % |
| x_fs | 53.9 deg | 16.4 dB | 5.86 MHz | 55.0 deg | 12.4 dB | 0.0027 % | 0.0021 % | 0.52 % |

- Every stability row, the DC gain error, the transfer gain error and the supply-step rows held at every crossing, sf and fs included. The supply-step column is the worst of both directions and the sine case.
- The lowest phase margins are at the two hot crossings with fast or best passives, 50.9 deg at x_ff_hot_3v0 and 51.2 deg at x_ss_passives_best, close to the 50 deg row, as at ff_hot in the sign-off run.
- The UGF stretch row of 4 MHz is missed at the two hot crossings (3.14 and 3.03 MHz), as at the hot sign-off corners.
- Over 30 mismatch samples the DC gain error at gain 8 reached 0.115 % at x_ss_passives_best (2 of 30 over 0.1 %), from the ladder's units. The function rows judge the nominal circuit, and this case stays listed. A bottom section of four units gave 0.065 % but is not built (design notes, ladder mismatch).
- An earlier run, with the first refresh scheme and the schematic core, had found the V1 clamp's leakage at x_ff_hot_3v0 (0.170 % of DC gain error), which the smaller clamp diodes mended.
