# cuedrive

cuedrive is a programmable-gain driver for capacitive loads in IHP SG13G2. It takes a sensor signal around a 1.3 V mid-scale and drives a pad, a board trace and an ADC sampling network of 75 to 125 pF with a non-inverting gain of 1, 2, 4 or 8. It runs from 3.0 to 3.6 V over -40 to 125 C and draws about 86 uA at 3.3 V.

The amplifier is a two-stage class-AB design with recycling current-buffer Miller compensation. The rppd-degenerated NMOS sinks of the PMOS folded-cascode first stage also serve as the current buffer: the cap_cmim Cc runs from the output to the source of M8, so compensation costs no extra device or current. The output stage is a PMOS common-source device driven directly from the first stage and an NMOS device driven through a cap_cmim level shift, biased by diode pseudo-resistors and a hold switch.

```
                          vdd 3.3 V
                             |
  ibias 5 uA ---> [bias] ----+---- vbp vbpc vbnc vbn vbo ----+
                                                             v
  inp -----------------------------------> [core] ----------+--- out ---> [load] pad, trace, ADC
                              inn -------> PMOS folded cascode, recycling current buffer,
                               ^           class-AB output, V1 clamp, hold switch
                               |                 ^ hold
                        [4 gain switches] <---- out, t2, t4, t8 ---- [ladder 4R 2R R R] ---- vmid 1.3 V
                               ^ en, enb (3.3 V)
                        [5 level shifters]
                               ^ sel1 sel2 sel4 sel8 hold (1.2 V)
  clk, rst_n, gain[3:0] ---> [cuedrive_ctrl, SystemVerilog on vddd]
```

## Results

Every figure below is from the transistor-level schematic, simulated by `signoff run signoff/cuedrive.toml` at all five corners of the locked corner set (tt 3.3 V 27 C; ss 3.0 V at -40 and 125 C; ff 3.6 V at -40 and 125 C, with resistors and capacitors at their matching corners). No layout is drawn yet, so no figure is from an extracted netlist.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Phase margin, gain 1, 75 and 125 pF | at least 50 deg | 62.6 deg (125 pF) | 57.4 deg, ff_cold 125 pF |
| Gain margin, gain 1, 75 and 125 pF | at least 10 dB | 16.8 dB (75 pF) | 16.1 dB, ff_cold 75 pF |
| Unity-gain frequency, 100 pF | at least 2.5 MHz (4 MHz stretch) | 3.95 MHz | 2.79 MHz, ss_hot |
| Phase margin, gains 2, 4, 8 | at least 50 deg | 70.8 deg (gain 2, 125 pF) | 65.8 deg, ff_cold |
| Gain margin, gains 2, 4, 8 | at least 10 dB | 17.1 dB (gain 2, 75 pF) | 16.3 dB, ff_cold |
| THD, 5 kHz, 2 Vpp, gain 4, 100 pF | at most -70 dBc | -111.6 dBc | -93.0 dBc, ff_hot |
| THD, 1 kHz, 1 Vpp, gain 1 (stretch) | at most -80 dBc | -137.6 dBc | -111.2 dBc, ff_hot |
| Dynamic range, gain 1, 10 Hz to 100 kHz | at least 80 dB | 84.1 dB | 81.6 dB, ss_hot |
| Settling to 0.1 %, 0.8 to 1.8 V step | at most 2 us | 0.46 us | 0.56 us, ss_hot |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.94 mV | (tt only) |
| Supply current, 3.3 V, 27 C | at most 120 uA | 85.9 uA | (tt only) |
| Overload recovery, gain 8, project row | at most 20 us | 1.92 us | 2.32 us, ss_hot |
| THD floor on the ladder alone, project row | at most -110 dBc | -124.7 dBc | -124.7 dBc, ss_hot |
| Worst gain error, gains 1 to 8, through shifters and switches | at most 0.1 % | 0.0016 % | 0.036 %, ss_hot |
| Worst settled gain error with the control logic in co-simulation | at most 0.1 % | 0.0015 % | (tt only) |
| Reset release to output and supply current settled | at most 100 us | 10.4 us | 10.4 us, ff_hot |
| Supply current after a 0.3 V supply step, project row | within 10 % | 117 % high, not met | 137 %, ss_cold |
| Supply current after power-up with inp at 0 V, project row | within 10 % | 24 % low, not met | 25 %, ff_cold |

The rows that are not met yet, and every part of the driver that is not built yet, are listed in `signoff/pending` with the reason. Among them are the two supply-current rows above, which show that Cb keeps a stale charge after a supply step or a power-up with the input at 0 V, the Verilog-A model, the logic's sign-off bench and flow, and the drawn core.

### Sizing script against the loop bench

`make sizing` sizes the core from gm/ID tables that `make tables` sweeps in ngspice, following "Micropower Two-Stage Amplifier Employing Recycling Current-Buffer Miller Compensation" (Section II, eqs. 3, 4, 9 and 10). `python3 design/size_core.py --tables build/gmid/tables.npz --netlist circuits/cuedrive_core.spice` predicts the loop of the netlist as drawn. At tt, gain 1, 100 pF:

| Quantity | Script (model) | Loop bench (schematic) |
|---|---|---|
| Complex pole pair | 11.2 MHz, damping 0.81 | 14.4 MHz, damping 0.77 (fit) |
| LHP zero | 17.9 MHz | not resolved |
| Unity-gain frequency | 3.94 MHz | 3.95 MHz |
| Phase margin | 65.9 deg | 68.2 deg |
| Gain margin | 19.1 dB | 17.8 dB |

The loop bench measures the loop gain by Tian's double injection, and the loopfit entry fits the form of eq. 1 with one extra real pole to it (`meas/polefit.py`), from the dominant pole up to five times the unity-gain frequency. The fitted zero lands near 77 MHz, far above the top of that band, where the data cannot tell it from the parasitic poles, so it is not quoted; a separate fit of the same tt data with the zero held at the predicted 17.9 MHz moved the pair to 12.7 MHz, damping 0.80, with the same fit quality. The pair is therefore good to about 10 %. The script takes the bias currents of the tt operating point from `design/sizing.toml`, so its other corners do not follow the bias.

## Set-up

The project needs the machine's ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, GNU make, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on these machines. signoff judges every row. Only a last line that reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Each of the two commands below first installs the Python packages of `requirements.txt` with pip and builds what it needs from source. Run the driver's main benches at the typical corner:

```
make typical
```

Run the tests, which are the project's test command and what CI runs after building everything from source:

```
make check
```

`make check` runs the pytest suite and then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`.

## Run times

Timed once on this 8-core machine:

| Run | Time |
|---|---|
| thd at gain 4, 5 kHz, tt (ngspice alone) | 10.8 s |
| thd at gain 1, 1 kHz, tt (ngspice alone) | 11.9 s |
| sequence at tt (`signoff sim`, co-simulation) | 14 s |
| startup at tt (`signoff sim`, co-simulation) | 18 s |
| Whole `.ci/run` on a clean clone, builds, tests and sign-off | 1 min 17 s wall, 7.7 CPU minutes |

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `cuedrive.spice` |
| rtl/ | `cuedrive_ctrl.sv` and its co-simulation wrapper |
| benches/ | plain ngspice decks, one a bench |
| meas/ | THD and settling measurements and the post scripts that the benches call |
| design/ | gm/ID sweep, table builder and sizing script |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest suites; tests/cases/ holds inputs the project wrote itself |
| doc/ | design review table and design notes |
