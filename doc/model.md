# cuedrive Verilog-A model

`veriloga/cuedrive.va` is a behavioural model of the whole driver (core, bias, ladder and gain switches) for system simulation. It holds the loop of the recycling current-buffer amplifier as a dominant pole, a complex pole pair and an LHP zero, the first stage's limited current into Cc, soft swing limits, quadratic and cubic terms, the feedback pole of each gain, the ladder load and the supply current. Every parameter is fitted at each corner by the model bench from transistor runs of the extracted core with its schematic neighbours, and the card is written beside the run.

OpenVAF compiles it into `build/model/cuedrive.osdi` (`make build/model/cuedrive.osdi`, part of `make all`). A deck loads it with `pre_osdi` in its control section and instantiates it with a card from the bench:

```
.include model_card.spice
NDUT vdd 0 inp vmid out cuedrive_fit gain=4
.control
pre_osdi build/model/cuedrive.osdi
...
```

The model uses only continuous-time constructs (`ddt`, `tanh`, `exp`, `ln`, no events or delays).

## Pins

| Pin or parameter | Meaning |
|---|---|
| vdd, vss | supply, with the idle current and the sourced output current drawn from vdd |
| inp | input, non-inverting |
| vmid | mid-scale reference, which takes the ladder current |
| out | output |
| gain | instance parameter, 1, 2, 4 or 8 |

There are no sel or refresh pins. The gain is fixed for the instance, and the refresh is taken as running, so the model has no Cb and no supply-current recovery.

## Equations

With u = v(inp) - v(vmid) and f the feedback node:

- Input stage: e = u + c2 u^2 + c3 u^3 + vos - (v(f) - v(vmid)), with c2 and c3 the pair c2_gN, c3_gN of the instance's gain, and i1 = Is tanh(gm1 e / Is), where Is is islew_rise for e > 0 and islew_fall otherwise. The first stage therefore slews the output at Is/cc each way.
- Dominant pole: cc dx/dt = i1 - x / ro1, with ro1 = a0 / gm1, so the pole lies at gm1 / (2 pi a0 cc) and the gain-bandwidth at gm1 / (2 pi cc).
- Pair and zero: y = H(s) x with H(s) = (1 + s/wz) / (1 + 2 zeta s/w0 + s^2/w0^2), w0 = 2 pi fpair and wz = 2 pi fzero.
- Swing: w = vlo + sp(vmid + y - vlo) - sp(vmid + y - vhi), with sp(v) = vknee ln(1 + exp(v/vknee)).
- Output stage: with z = w - vmid, the output drives out from vmid + z + a2 z^2 + a3 z^3 through rout.
- Feedback: tau df/dt + f = vmid + (out - vmid) / gain, with tau_g1, tau_g2, tau_g4 or tau_g8.
- Loads and supply: rlad from out to vmid. With i the current that the output stage delivers, vdd draws iq plus 0.5 (i + sqrt(i^2 + iknee^2)) and vss takes the rest.

The terms c2 and c3 act ahead of the integrator, so their distortion is the same at every frequency. The terms a2 and a3 act after it and are divided by the loop gain at each harmonic, which falls with frequency. We place the polynomial after the swing limit, so it only ever sees the output range. A stiff conductance holds the integrator node 5 vknee beyond the swing, as the clamp holds V1, so an overload leaves no windup.

The quadratic static term grows with the gain, seven to sixteen times from gain 2 to gain 8, so the static terms come from the feedback path rather than the input pair, and each gain has its own pair. The taps' poles do not follow the tap resistance either (gain 2 has the highest resistance and the highest pole), which points to the capacitance distributed along the ladder, so each gain has its own pole.

Three parameters are fixed rather than fitted. cc stays at the drawn 2.4 pF, so gm1 and the slew currents are scaled to it. iknee (1 uA) and rout (1 Ohm) only round the class-AB split and isolate the load.

## Fitting

The model bench (`[[bench]] model` in `signoff/cuedrive.toml`, `benches/model.py` with `meas/modelfit.py`) runs at each corner. Its transistor decks include `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (the extracted core with the bias, ladder, gates, shifters and load from their schematics) and `circuits/cuedrive.spice`, and set the driver up as the plain benches do: fixture inductors at M10's gate and the pseudo-resistor midpoints, the gain pins through 1 kOhm, the refresh still in its sharing state and 100 pF of load.

| Transistor run | Fitted |
|---|---|
| Loop gain at gain 1 (Tian, AC) | a0, gm1, fpair, zeta, fzero from the pole fit of `meas.polefit`, and tau_g1 from its extra pole |
| Loop gain at gains 2, 4 and 8 | tau_g2, tau_g4, tau_g8 from gain times T(gain) over T(1), which only the feedback path changes |
| Step of 0.8 to 1.8 V and back at gain 1 | islew_rise, islew_fall from the steepest 20 ns slope each way, times cc, and iq from the supply current at mid-scale before the steps |
| Slow ramps at gains 1, 2, 4 and 8 inside the range (600 us, out within 1 V of vmid, inp within 0.8 to 1.8 V) | c2_gN, c3_gN from a cubic fit of (out - vmid)/gain against u, with vos and rlad (from the ladder current) at gain 4 |
| Slow ramp at gain 8 beyond both rails | vlo, vhi, vknee |
| THD at 5 kHz, gain 4, 1.4 and 1.8 Vpp | a2, a3 |
| THD at 5 kHz, gain 4, 2 Vpp | compared only |
| THD at 5 kHz, gain 1, 1 Vpp | compared only, as a check of the gain-1 terms |

The ramps are transients, because an operating point would tie M10's gate to vbo through the fixture inductors. In the first version we took the static terms from DC sweeps, and the class-A output stage that this gives at DC put a quadratic term of 2.1e-5 /V into the model, which alone gave -111.6 dBc of HD2 at tt against -114.3 dBc in the transistors. A single pair of static terms from gain 4 then made the model's THD at gain 1 and 1 Vpp 16 dB too high at tt and 24 dB at ff_hot, which the pairs of each gain removed.

The harmonic terms start from the open-loop levels that the loop gain at each harmonic would divide down. The bench then simulates the model at both fit amplitudes, scales a2 and a3 by the mean shortfall of HD2 and HD3 in dB, and repeats this for seven runs at each sign of each term, keeping the best. The model decks run with gear integration at reltol 1e-7, vntol 1e-10 and abstol 1e-15, and the tt card with every quadratic and cubic term at zero gives -153.6 dBc at 2 Vpp.

The fit amplitudes lie below the compared one on purpose. With 1.4 and 2.4 Vpp the error at tt grew to 2.3 dB, because at 2.4 Vpp the output comes within 0.1 V of vss and HD3 rises to -111.2 dBc there. With 1.0 and 1.6 Vpp it was 1.8 dB at ss_cold, where HD2 grows only as A^0.35 between 1 and 1.6 Vpp.

The bench prints `thd_error_db` as the absolute difference of model and transistor THD, `thd_signed_db` as model minus transistor, both THDs and their HD2 and HD3, the same comparison at gain 1 and 1 Vpp (`thd_g1_error_db`, signed), the harmonics at the fit amplitudes with their growth against amplitude (`hd2_law`, `hd3_law`, 1 and 2 for ideal terms), the transistor figures behind each fit, the slew of the model's own step, and every parameter as `model_NAME`.

## Parameters

Fitted by the model bench on the extracted core: tt, ss_hot and ff_hot by `make model-fit` (`signoff sim signoff/cuedrive.toml model --corner X --out build/model/fit_X`), ss_cold and ff_cold by `signoff sim signoff/cuedrive.toml model --corner X --out build/model_dev/X`.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| cc | F | 2.4e-12 | 2.4e-12 | 2.4e-12 | 2.4e-12 | 2.4e-12 |
| gm1 | S | 6.402e-05 | 7.521e-05 | 4.02e-05 | 0.0001039 | 5.489e-05 |
| a0 | V/V | 5.707e+05 | 7.796e+05 | 2.092e+05 | 5.395e+05 | 2.663e+04 |
| fpair | Hz | 1.153e+07 | 1.316e+07 | 8.009e+06 | 1.656e+07 | 9.748e+06 |
| zeta |  | 0.787 | 0.6753 | 0.7592 | 0.8716 | 1.044 |
| fzero | Hz | 3.106e+07 | 2.691e+07 | 2.289e+07 | 4.707e+07 | 4.75e+07 |
| tau_g1 | s | 9.428e-10 | 8.628e-10 | 1.038e-09 | 8.298e-10 | 6.277e-10 |
| tau_g2 | s | 1.555e-08 | 1.683e-08 | 1.733e-08 | 1.397e-08 | 1.402e-08 |
| tau_g4 | s | 1.792e-08 | 1.937e-08 | 2.005e-08 | 1.602e-08 | 1.622e-08 |
| tau_g8 | s | 1.787e-08 | 1.928e-08 | 2.004e-08 | 1.591e-08 | 1.618e-08 |
| islew_rise | A | 9.814e-06 | 1.075e-05 | 7.764e-06 | 1.355e-05 | 9.59e-06 |
| islew_fall | A | 1.238e-05 | 1.373e-05 | 8.437e-06 | 1.621e-05 | 8.192e-06 |
| iq | A | 6.177e-05 | 6.965e-05 | 5.044e-05 | 8.039e-05 | 5.605e-05 |
| vos | V | -0.000103 | -8.411e-05 | -0.0001713 | -5.501e-05 | -5.585e-05 |
| c2_g1 | 1/V | 6.168e-07 | 5.727e-07 | 1.625e-06 | 7.529e-07 | 1.102e-05 |
| c3_g1 | 1/V^2 | -8.447e-07 | -1.145e-06 | -1.871e-06 | -8.321e-07 | -3.895e-06 |
| c2_g2 | 1/V | 2.391e-06 | 2.037e-06 | 5.602e-06 | 2.754e-06 | 4.527e-05 |
| c3_g2 | 1/V^2 | -2.374e-06 | -3.352e-06 | -5.374e-06 | -2.468e-06 | -2.747e-05 |
| c2_g4 | 1/V | 6.564e-06 | 5.675e-06 | 1.945e-05 | 7.606e-06 | 0.0001782 |
| c3_g4 | 1/V^2 | -3.93e-06 | -5.658e-06 | -2.006e-05 | -5.997e-06 | -0.000201 |
| c2_g8 | 1/V | 1.768e-05 | 1.375e-05 | 7.012e-05 | 2.114e-05 | 0.000706 |
| c3_g8 | 1/V^2 | -6.034e-06 | -1.029e-05 | -0.0001456 | -2.083e-05 | -0.001597 |
| vlo | V | 0.002974 | 0.001696 | 0.005232 | 0.002243 | 0.007208 |
| vhi | V | 3.295 | 2.996 | 2.993 | 3.595 | 3.59 |
| vknee | V | 0.005173 | 0.003514 | 0.008388 | 0.004264 | 0.01235 |
| rlad | Ohm | 1.204e+05 | 1.312e+05 | 1.351e+05 | 1.074e+05 | 1.106e+05 |
| a2 | 1/V | -0.0003753 | 0.0002724 | -3.249e-05 | -0.0006944 | -0.001696 |
| a3 | 1/V^2 | 0.0002131 | 0.0001806 | -0.0002853 | 0.0001973 | -0.000442 |

The transistor figures behind the fit, from the same runs:

| Figure behind the fit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| gbw_mhz | 4.245 | 4.988 | 2.666 | 6.887 | 3.64 |
| ugf_mhz | 4.028 | 4.913 | 2.577 | 6.272 | 3.197 |
| dominant_hz | 7.439 | 6.398 | 12.74 | 12.77 | 136.7 |
| dc_loop_db | 115.1 | 117.8 | 106.4 | 114.6 | 88.51 |
| fb_pole_g2_mhz | 10.24 | 9.457 | 9.181 | 11.39 | 11.36 |
| fb_pole_g4_mhz | 8.881 | 8.217 | 7.936 | 9.937 | 9.812 |
| fb_pole_g8_mhz | 8.908 | 8.256 | 7.943 | 10 | 9.835 |
| idd_ua | 61.77 | 69.65 | 50.44 | 80.39 | 56.05 |
| swing_fit_mv | 1.344 | 1.138 | 1.958 | 0.8783 | 1.512 |

## Agreement

THD at 5 kHz, 2 Vpp out, gain 4, 100 pF, refresh stopped, each corner from its own model bench run (`make model-fit` for tt, ss_hot and ff_hot, the same command with `--out build/model_dev/X` for the cold corners), extracted core:

| Corner | Transistors THD (HD2, HD3), dBc | Model THD (HD2, HD3), dBc | thd_error_db | Gain 1, 1 Vpp: transistors, model, dBc | hd2_law, hd3_law | Slew up/down, transistors, V/us | Slew up/down, model, V/us | Bench wall time |
|---|---|---|---|---|---|---|---|---|
| tt | -113.6 (-114.3, -122.2) | -113.6 (-114.2, -122.3) | 0.00 | -131.2, -131.1 | 0.87, 1.57 | 4.09/5.16 | 4.17/5.25 | 103 s |
| ss_cold | -117.5 (-118.8, -124.5) | -116.9 (-117.7, -125.0) | 0.58 | -128.1, -133.4 | 0.34, 1.90 | 4.48/5.72 | 4.75/6.07 | 130 s |
| ss_hot | -110.6 (-113.2, -114.6) | -110.7 (-112.2, -116.0) | 0.06 | -122.8, -127.2 | 1.41, 2.33 | 3.24/3.52 | 3.32/3.61 | 103 s |
| ff_cold | -113.2 (-113.4, -127.5) | -112.9 (-113.1, -127.1) | 0.33 | -130.6, -129.9 | 0.75, 1.33 | 5.64/6.75 | 5.67/6.78 | 125 s |
| ff_hot | -92.2 (-92.3, -107.2) | -92.3 (-92.4, -108.7) | 0.13 | -110.7, -110.5 | 1.17, 2.50 | 4.00/3.41 | 3.98/3.41 | 103 s |

The model's THD lies within 0.6 dB of the transistors' at every corner, against the 3 dB of row model_thd. `thd_error_db` is the absolute difference. The slew of the model's own step lies within 6 % of the transistors' each way.

At gain 1 and 1 Vpp, which the fit never sees, the model lies within 0.7 dB of the transistors at tt, ff_cold and ff_hot, and 4 to 5 dB below them at the ss corners. Both of those transistor figures lie below -122 dBc, near the transistor deck's own floor (row thd_floor gives -124.7 dBc on the ladder alone at reltol 1e-4), so that gap is not resolved.

The model settles to 0.1 % faster than the transistors (0.35 us against 0.49 us at tt after the rising step, from the step records of the same run), since it leaves out the slow parts of the loop such as the mirror doublet. It should not be used for settling figures.

## Planted fault

`tests/faults/low_tail_bias.patch` draws the vbp diode of the bias block 12.5 um wide instead of 1.25 um. Every current copied from vbp falls, the first stage's gm1 with it, and the fitted gain-bandwidth drops below the 2.5 MHz of the project row model_gbw at every corner. We ran the model bench on a patched copy of the project in /tmp (`patch -p1 < tests/faults/low_tail_bias.patch`, then `signoff sim signoff/cuedrive.toml model --corner X`):

| Corner | gbw_mhz clean | gbw_mhz patched | ugf_mhz patched | slew up/down patched, V/us | idd_ua patched | THD transistors, model, patched, dBc | thd_error_db patched |
|---|---|---|---|---|---|---|---|
| tt | 4.25 | 1.20 | 0.86 | 0.94/1.63 | 10.2 | -85.0, -84.9 | 0.14 |
| ss_cold | 4.99 | 1.32 | 1.14 | 0.93/1.95 | 12.1 | -86.7, -86.7 | 0.01 |
| ss_hot | 2.67 | 0.79 | 0.49 | 0.78/1.07 | 7.8 | -76.9, -76.2 | 0.70 |
| ff_cold | 6.89 | 1.89 | 1.43 | 1.20/2.34 | 14.4 | -93.6, -93.5 | 0.12 |
| ff_hot | 3.64 | 1.11 | 0.57 | 1.01/1.16 | 8.8 | -69.5, -68.8 | 0.70 |

The bias block is a schematic, so the fault needs no layout rebuild. The model follows the damaged circuit too, and its THD error stays under 0.8 dB although the transistors' THD rises to -69.5 dBc at ff_hot. We first aimed the fault at a slew floor of 0.64 V/us, which the 2 us settling at the 2.5 MHz floor implies, but the patched slew stays at 0.78 to 1.20 V/us, so that row would not have caught it.

## Sweeps

`make model-sweeps` fits the cards at tt, ss_hot and ff_hot through `make model-fit`, then runs `benches/model_sweep.py`, which simulates the model alone in plain ngspice. Its figures are in `build/model/thd_amplitude.csv` and `build/model/spectra.csv`, with the plots `thd_amplitude.png` and `spectra.png` beside them.

THD against amplitude at 5 kHz and 100 pF, four periods after two of settling (model, `make model-sweeps`), in dBc:

| Corner | Gain | 0.1 Vpp | 0.5 Vpp | 1 Vpp | 2 Vpp | 2.4 Vpp | 2.6 Vpp |
|---|---|---|---|---|---|---|---|
| tt | 1 | -150.2 | -137.3 | -131.1 | -124.3 | -122.3 | -65.7 |
| tt | 2 | -145.7 | -131.4 | -125.3 | -118.8 | -117.0 | -63.0 |
| tt | 4 | -140.3 | -126.2 | -120.1 | -113.6 | -111.8 | -60.5 |
| tt | 8 | -134.6 | -120.7 | -114.5 | -108.0 | -106.1 | -58.2 |
| ss_hot | 1 | -148.3 | -133.7 | -127.2 | -119.8 | -117.6 | -57.5 |
| ss_hot | 2 | -143.0 | -129.0 | -122.7 | -115.7 | -113.6 | -55.3 |
| ss_hot | 4 | -138.4 | -124.2 | -117.8 | -110.7 | -108.5 | -53.1 |
| ss_hot | 8 | -133.2 | -119.0 | -112.6 | -105.3 | -103.1 | -50.9 |
| ff_hot | 1 | -130.5 | -116.5 | -110.5 | -104.4 | -102.4 | -54.8 |
| ff_hot | 2 | -124.3 | -110.3 | -104.3 | -98.2 | -96.2 | -52.4 |
| ff_hot | 4 | -118.4 | -104.5 | -98.4 | -92.3 | -90.4 | -50.1 |
| ff_hot | 8 | -112.5 | -98.5 | -92.5 | -86.4 | -84.5 | -48.0 |

THD at 2.6 Vpp jumps to about -60 dBc because the output's low peak then reaches vlo. At every gain the model's THD grows by about 6 dB for each doubling of the amplitude, since HD2 dominates. Only gain 4 and gain 1 were compared with the transistors (above), so the other gains follow from the fitted loop, feedback poles and static terms alone.

Long spectra, 64 coherent periods of 5 kHz with 2048 samples a period after four of settling (model, same run), in dBc. The floor is the median of all bins that hold no harmonic and the spur the highest of them:

| Corner | Gain | Vpp out | THD | HD2 | HD3 | HD4 | HD5 | Floor | Spur |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | -131.1 | -131.4 | -142.9 | -188.7 | -197.2 | -234 | -198 |
| tt | 2 | 2 | -118.8 | -119.4 | -127.7 | -181.8 | -199.8 | -238 | -197 |
| tt | 4 | 2 | -113.6 | -114.2 | -122.3 | -176.1 | -196.7 | -238 | -197 |
| tt | 8 | 2 | -108.0 | -108.7 | -116.3 | -170.2 | -188.9 | -238 | -197 |
| ss_hot | 1 | 1 | -127.2 | -127.8 | -136.3 | -197.6 | -189.0 | -233 | -198 |
| ss_hot | 2 | 2 | -115.7 | -117.0 | -121.4 | -185.1 | -191.2 | -238 | -196 |
| ss_hot | 4 | 2 | -110.7 | -112.2 | -116.0 | -178.8 | -185.1 | -239 | -197 |
| ss_hot | 8 | 2 | -105.3 | -107.1 | -110.0 | -171.3 | -178.1 | -238 | -197 |
| ff_hot | 1 | 1 | -110.5 | -110.5 | -131.4 | -187.2 | -199.1 | -233 | -198 |
| ff_hot | 2 | 2 | -98.2 | -98.3 | -114.2 | -165.6 | -187.0 | -238 | -198 |
| ff_hot | 4 | 2 | -92.3 | -92.4 | -108.7 | -159.7 | -180.2 | -238 | -198 |
| ff_hot | 8 | 2 | -86.4 | -86.5 | -102.7 | -153.6 | -174.4 | -238 | -197 |

The model is noiseless, so the floor and the spurs are numerical, near -237 and -197 dBc. With 1024 samples a period a spur at -125.5 dBc stood at 3.4 kHz at tt, and it fell to -196.6 dBc with 2048, so it came from interpolating the record. The ladder's thermal noise and the refresh ripple that set the real floor are not in the model.

![THD against amplitude, model](plots/thd_amplitude.png)

## Limits of the model

- It has no input common-mode range, so at gain 1 it follows the input beyond the 0.8 to 1.8 V that the input pair allows.
- It is noiseless and has no refresh, so it shows neither the dynamic range nor the refresh ripple.
- The loop is fitted at 100 pF. Another load changes nothing in the model but the current it draws.
- The supply current is a constant of the card, which holds for the corner's own supply only.
