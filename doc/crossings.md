# Crossings

The five sign-off corners pair slow transistors with a low supply and slow passives, and fast ones with a high supply and fast passives. Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges also allow, by `make crossings` (configuration mk/crossings.toml, which adds these corners to signoff/cuedrive.toml).

The runs below were made with the first refresh scheme, before the paired refresh edges and the two-clock precharge. They have not been run again since.

| Corner | MOS | Supply | Temperature | Passives | vddd |
|---|---|---|---|---|---|
| x_ss_cold_3v6 | ss | 3.6 V | -40 C | worst | 1.32 V |
| x_ff_hot_3v0 | ff | 3.0 V | 125 C | best | 1.08 V |
| x_ss_passives_best | ss | 3.0 V | 125 C | best | 1.08 V |
| x_ff_passives_worst | ff | 3.6 V | -40 C | worst | 1.32 V |
| x_sf | sf | 3.6 V | -40 C | worst | 1.08 V |
| x_fs | fs | 3.0 V | -40 C | best | 1.32 V |

The benches are the loop (core, bias, ladder and gates), the DC gain (ladder and gates at DC, also over 30 mismatch samples), the transfer (every level shifter flipping, through sg13g2 buffers) and the supply step (the refresh at 25 MHz, both ways, with and without a 5 kHz sine). The run used the schematic core, before it was drawn, and the V1 clamp changed while it ran (below), so the DC gain at two corners was run again on the drawn core.

| Corner | PM gain 1 | GM gain 1 | UGF, 100 pF | PM gains 2 to 8 | GM gains 2 to 8 | DC gain error | Transfer gain error | Supply step |
|---|---|---|---|---|---|---|---|---|
| x_ss_cold_3v6 | 68.5 deg | 16.0 dB | 5.22 MHz | 64.2 deg | 13.2 dB | 0.0021 % | 0.00091 % | 3.6 % |
| x_ff_hot_3v0 | 54.9 deg | 17.8 dB | 3.23 MHz | 61.6 deg | 15.3 dB | 0.170 %, then 0.047 % | 0.096 % | 4.0 % |
| x_ss_passives_best | 56.4 deg | 17.1 dB | 3.19 MHz | 63.1 deg | 15.3 dB | 0.0098 % | 0.011 % | 4.9 % |
| x_ff_passives_worst | 70.3 deg | 15.3 dB | 5.59 MHz | 64.1 deg | 12.9 dB | 0.0025 % | 0.00099 % | 2.7 % |
| x_sf | 69.7 deg | 15.4 dB | 5.46 MHz | 64.3 deg | 13.0 dB | 0.0022 % | 0.0010 % | 3.1 % |
| x_fs | 59.3 deg | 15.8 dB | 6.13 MHz | 58.7 deg | 12.7 dB | 0.0027 % | 0.0012 % | 1.5 % |

- Every level shifter flipped at every crossing, sf and fs included, and every stability row and the supply-step rows held.
- Fast and hot at 3.0 V missed the DC gain error: 0.170 % at gain 8, 0.27 % at worst over mismatch. The V1 clamp's diodes (W 10 um, L 0.5 um) leaked into V1 at 125 C and halved the first stage's gain. They were cut to W 2 um, L 1 um, and the same corner then gave 0.047 % on the drawn core (`signoff sim mk/crossings.toml dc_gain --corner x_ff_hot_3v0`). The DC gain row of the sign-off run holds the mended clamp at every corner; the crossing itself stays outside CI.
- Over 30 mismatch samples the DC gain error at gain 8 reached 0.101 % at x_ss_passives_best, from the ladder's units. The function rows judge the nominal circuit, and this case is listed here: a ladder of larger units would hold it.
- The UGF stretch row of 4 MHz is missed at the two hot crossings (3.23 and 3.19 MHz), as at the hot sign-off corners.
