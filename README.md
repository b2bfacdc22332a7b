# cuedrive

cuedrive is a programmable-gain driver for capacitive loads in IHP SG13G2. It takes a sensor signal around a 1.3 V mid-scale and drives a pad, a board trace and an ADC sampling network of 75 to 125 pF with a non-inverting gain of 1, 2, 4 or 8. It runs from 3.0 to 3.6 V over -40 to 125 C and draws about 62 uA at 3.3 V.

The amplifier is a two-stage class-AB design with recycling current-buffer Miller compensation. The rppd-degenerated NMOS sinks of the PMOS folded-cascode first stage also serve as the current buffer: the cap_cmim Cc runs from the output to the source of M8, so compensation costs no extra device or current. The output stage is a PMOS common-source device driven directly from the first stage and an NMOS device driven through a cap_cmim level shift Cb. A switched capacitor refreshes Cb towards a replica of the first stage's quiescent level, clocked by the control logic, so the quiescent current recovers after a supply step, a power-up with the input low or an overload. The two switches of each refresh pair open and close together from one phase, so that their charges cancel at the output.

```
                          vdd 3.3 V
                             |
  ibias 5 uA ---> [bias] ----+---- vbp vbpc vbnc vbn vbo ----+
                                                             v
  inp -----------------------------------> [core] ----------+--- out ---> [load] pad, trace, ADC
                              inn -------> PMOS folded cascode, recycling current buffer,
                               ^           class-AB output, V1 clamp, Cb refresh
                               |                 ^ refresh phases (3.3 V)
                        [4 gain switches] <---- out, t2, t4, t8 ---- [ladder 4R 2R R R] ---- vmid 1.3 V
                               ^ en, enb (3.3 V)
                        [6 level shifters]
                               ^ sel1 sel2 sel4 sel8, phshare phpre (1.2 V)
  clk, rst_n, gain[3:0] ---> [cuedrive_ctrl, SystemVerilog on vddd]
```

The control logic runs the refresh every 6 clocks while hold lasts after reset and every 32 clocks after it. The clock must run, at 25 MHz at least, for the quiescent current to recover within 35 us of a disturbance.

## Results

The datasheet, `doc/datasheet.md`, is generated from the sign-off run by `make datasheet`, with its plots from `make plots`.

Every figure below comes from the sign-off run of this change (`signoff run signoff/cuedrive.toml` and `signoff run signoff/cuedrive_core.toml`, which `bash .ci/run` repeats on a clean clone) at the five corners of the locked corner set (tt 3.3 V 27 C; ss 3.0 V at -40 and 125 C; ff 3.6 V at -40 and 125 C, with resistors and capacitors at their matching corners). Every bench simulates the extracted core, with bias, ladder, gates, shifters and load from their schematics. The model rows compare the Verilog-A model, fitted at each corner, with those transistors, and the logic's rows come from Icarus and from the OpenROAD flow at the kit's slow and fast Liberty corners.

| Row | Limit | tt | Worst corner | Bench, view |
|---|---|---|---|---|
| Phase margin, gain 1, 75 and 125 pF | at least 50 deg | 59.4 deg (125 pF) | 51.3 deg, ff_hot 125 pF | loop, extracted core |
| Gain margin, gain 1, 75 and 125 pF | at least 10 dB | 16.7 dB (75 pF) | 16.1 dB, ff_cold 75 pF | loop, extracted core |
| Unity-gain frequency, 100 pF | at least 2.5 MHz (4 MHz stretch) | 4.06 MHz | 2.59 MHz, ss_hot | loop, extracted core |
| Phase margin, gains 2, 4, 8 | at least 50 deg | 62.2 deg (gain 2, 125 pF) | 54.2 deg, ff_cold gain 2 | loop, extracted core |
| Gain margin, gains 2, 4, 8 | at least 10 dB | 14.0 dB (gain 2, 125 pF) | 12.1 dB, ff_cold gain 2 | loop, extracted core |
| THD, 5 kHz, 2 Vpp, gain 4, 100 pF, refresh running at 50 MHz | at most -70 dBc | -111.9 dBc | -92.7 dBc, ff_hot | thd, extracted core |
| THD, 1 kHz, 1 Vpp, gain 1, refresh stopped (stretch; `make thd-clocked` runs it clocked) | at most -80 dBc | -133.1 dBc | -111.2 dBc, ff_hot | thd, extracted core |
| Dynamic range, gain 1, 10 Hz to 100 kHz | at least 80 dB | 84.0 dB | 81.3 dB, ss_hot | noise, extracted core |
| Settling to 0.1 %, 0.8 to 1.8 V step, refresh running | at most 2 us | 0.50 us | 0.67 us, ss_hot | step, extracted core |
| Input offset sigma, 30 fixed-seed samples | at most 2.5 mV | 1.37 mV | (tt only) | offset, extracted core |
| Supply current, 3.3 V, 27 C | at most 120 uA | 63.0 uA | (tt only) | idd, extracted core |
| Worst gain error, gains 1 to 8, through shifters and switches | at most 0.1 % | 0.0046 % | 0.089 %, ss_hot | transfer, extracted core |
| Worst settled gain error with the control logic in co-simulation | at most 0.1 % | 0.011 % | (tt only) | sequence, logic in co-simulation, extracted core |
| Reset release to output and supply current settled | at most 100 us | 10.6 us | 10.6 us, ss_hot | startup, logic in co-simulation, extracted core |
| Gain error at DC, every gain, project row | at most 0.1 % | 0.0030 % | 0.064 %, ff_hot | dc_gain, extracted core |
| Supply current 35 us after a 0.3 V supply step, both ways, refresh at 25 MHz, project row | within 10 % | 0.83 % (falling) | 2.0 %, ss_hot falling | supply_step, extracted core |
| The same with a 5 kHz sine on the input, project row | within 10 % | 0.70 % | 1.4 %, ss_hot | supply_step, extracted core |
| Supply current after power-up with inp at 0 V, project row | within 10 % | 0.00003 % | 0.035 %, ss_hot | low_input_hold, extracted core |
| Supply current after 100 us of overload at gain 8, project row | within 10 % | 0.085 % | 0.75 %, ss_cold | long_overload, extracted core |
| Supply current 35 us after a 1 ms ramp, project row | within 10 % | 0.068 % | 0.14 %, ff_hot | ramp, logic in co-simulation, extracted core |
| Overload recovery, 20 us at gain 8, project row | at most 20 us | 8.0 us | 22.0 us at ss_cold, not met; listed | overload, extracted core |
| Refresh ripple on out, gain 8, refresh at 50 MHz, project row | at most 10 uV rms | 12.7 uV, not met | 26.2 uV, ff_cold; listed | ripple, extracted core |
| THD floor on the ladder alone, project row | at most -110 dBc | -124.7 dBc | -124.7 dBc, ss_hot | thd_floor, ladder schematic alone |
| Model THD against the transistors' THD, 5 kHz, 2 Vpp, gain 4, 100 pF | within 3 dB | 0.023 dB | 0.59 dB, ss_cold | model, model against extracted core |
| Fitted gain-bandwidth of the model, gain 1, 100 pF, project row | at least 2.5 MHz | 4.25 MHz | 2.67 MHz, ss_hot | model, fitted to the extracted core |
| Failures of the logic's testbench at 50, 33.3 and 25 MHz | none | 0 | (no corner) | rtl, RTL in Icarus |
| Outputs unknown after reset | none | 0 | (no corner) | rtl, RTL in Icarus |
| Setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | | 14.59 ns slow, 15.30 ns fast | flow, routed block |
| Hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | | 0.52 ns slow, 0.10 ns fast | flow, routed block |
| Violations after detailed routing | none | | 0 | flow, routed block |

Gain errors are taken against vmid at its pin; the datasheet's vmid pin row gives what a source impedance on vmid adds.

The rows that are not met are listed in `signoff/pending` with the reason: the refresh ripple, the 20 us overload recovery at ss_cold, and two mismatch cases of the gain error at DC, at one crossing (doc/crossings.md) and at ff_hot. The causes and the attempts at each are in doc/design_notes.md. The logic's block is 4,378 um2 of standard cells in a core of 7,679 um2; its rules and results are in doc/logic.md, and the model's in doc/model.md.

### Supply current

The supply current at 3.3 V, 27 C and tt is 62.4 uA (`signoff sim signoff/cuedrive.toml idd --corner tt`, schematic core, with the refresh running at 50 MHz). Its split, averaged over whole refresh periods in the same run:

| Block | Current |
|---|---|
| Output stage, M9 and M10 | 24.7 uA |
| First stage, tail and mirror branches | 19.2 uA |
| Bias distribution | 5.9 uA |
| V1 clamp replica | 8.7 uA |
| Refresh target replica | 2.1 uA |
| Level shifters, gates and the rest | 1.5 uA |

### Mismatch

From 30 fixed-seed mismatch samples at tt, each in the run and view named beside it:

| Figure | Run | Spread |
|---|---|---|
| Input offset | row offset_sigma of the CI run, extracted core | sigma 1.37 mV; 1.95 mV on the first drawing, whose netlist listed the devices in another order, so that the same seeds drew other samples |
| Offset by matched group | `make offset-breakdown`, schematic core | input pair 0.80 mV, sinks M7 M8 0.68 mV, R1 R2 0.44 mV, mirror 0.86 mV, the rest under 0.02 mV each; all devices together 1.95 mV |
| Supply current with the refresh running at 50 MHz | `signoff sim signoff/cuedrive.toml idd --corner tt --samples 30`, extracted core | 52.2 to 75.2 uA, sigma 5.45 uA (8.7 % of 63.0 uA) |
| Gain error at DC, gain 8 (the ladder's units) | `signoff sim signoff/cuedrive.toml dc_gain --corner tt --samples 30`, extracted core; the bench prints the error's magnitude, whose sigma the run gives as 0.029 %, so the signed error comes from the run's 30 sample decks run again in ngspice with it printed as well | sigma 0.047 % of the signed error; worst 0.108 %, one of 30 over 0.1 % |

The offset groups add up to 1.42 mV in quadrature against 1.95 mV with every device drawn at once. Each group draws its own 30 samples, so each sigma carries about 13 % of sampling error, which does not cover the whole gap.

### Layout

`make layout` draws the core with `layout/cuedrive_core.py` (gdstk, with the kit's KLayout PCells for the devices) into `build/gds/cuedrive_core.gds`: 104.1 um by 113.5 um, 11,804 um2 (figure area_um2 of `signoff run signoff/cuedrive_core.toml`). Cc and Cb lie in a band below the rows, over R1 and R2, with Cp1 under Cb. The input pair is interleaved ABBAABBA with dummies at both ends, M7/M8, M3/M4 and R1/R2 stand side by side with dummies, and tap strips and well ties surround every row. Cs stands in a gap of the bottom rows between the amplifier and the refresh switches, its plates on the lowest tracks of their channels under a supply track, and the gate and phase nets run the other way to the rhigh gate resistors, which hang at the far end. Each refresh gate track has supply wires beside it, and the PMOS and NMOS gates of a pair get about the same length of track. `signoff run signoff/cuedrive_core.toml` checks it in the kit's KLayout DRC deck and netgen LVS, runs the project's own LU.b and wide-metal measurement (`layout/rules.py`) and the loop with the extracted core, and catches the planted layout fault. `signoff/cuedrive.toml` simulates the extracted core in every bench. `layout/cuedrive_core.png` was made by `make layout-png`. `make couplings` lists the largest extracted couplings into rt, V1, g10, out, vbo, the plates of Cs and s8 from the core configuration's extracted netlist (`layout/couplings.py`; `BEFORE=old.spice` sets an older extraction beside it).

![core layout](layout/cuedrive_core.png)

### Sizing script against the loop bench

`make sizing` sizes the core from gm/ID tables that `make tables` sweeps in ngspice, following "Micropower Two-Stage Amplifier Employing Recycling Current-Buffer Miller Compensation" (Section II, eqs. 3, 4, 9 and 10). `python3 design/size_core.py --tables build/gmid/tables.npz --netlist circuits/cuedrive_core.spice` predicts the loop of the netlist as drawn, with the refresh switches left out. At tt, gain 1, 100 pF:

| Quantity | Script (model) | Loop bench (CI run, extracted core) |
|---|---|---|
| Complex pole pair | 12.0 MHz, damping 0.81 | 11.7 MHz, damping 0.77 (fit) |
| LHP zero | 19.3 MHz | not resolved |
| Unity-gain frequency | 4.13 MHz | 4.05 MHz |
| Phase margin | 65.5 deg | 65.6 deg |
| Gain margin | 19.5 dB | 17.7 dB |

The loop bench measures the loop gain by Tian's double injection, and the loopfit entry fits the form of eq. 1 with one extra real pole to it (`meas/polefit.py`), from the dominant pole up to five times the unity-gain frequency. The script takes the bias currents of the tt operating point from `design/sizing.toml`, so its other corners do not follow the bias.

### Outside the sign-off run

| Run | Command | Result |
|---|---|---|
| THD of the stretch case (gain 1, 1 kHz, 1 Vpp) with the refresh running at 50 MHz, tt and ff_hot, extracted core | `make thd-clocked` | -130.8 dBc at tt (HD2 -131.3 dBc), -111.9 dBc at ff_hot (HD2 -111.9 dBc), 10.1 minutes of wall time |
| THD at gain 4, 5 kHz, 2 Vpp with the refresh stopped, tt and ff_hot, extracted core | `make thd-stopped` | -113.6 dBc at tt, -92.2 dBc at ff_hot |
| Crossings of the ranges | `make crossings` | doc/crossings.md |
| Offset by matched group | `make offset-breakdown`, schematic core | above |
| Model cards at tt, ss_hot and ff_hot, THD against amplitude at every gain and long spectra, model | `make model-sweeps` | doc/model.md; at tt, gain 4: -140.3, -120.1 and -113.6 dBc at 0.1, 1 and 2 Vpp |
| The logic's flow by hand | `make flow` | doc/logic.md, the same figures as the flow bench |
| Datasheet plots, extracted core | `make plots` | doc/plots/ |
| Datasheet from the sign-off run in build/signoff/cuedrive | `make datasheet` | doc/datasheet.md |

## Set-up

The project needs the machine's ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenVAF, OpenROAD with Yosys and OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with the packages in `requirements.txt` (matplotlib draws the datasheet's plots), and `signoff`, the sign-off command installed on these machines. signoff judges every row. Only a last line that reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Each of the two commands below first installs the Python packages of `requirements.txt` with pip and builds what it needs from source. Run the driver's main benches at the typical corner:

```
make typical
```

It runs the loop, thd, noise, step, offset, idd, transfer, overload, sequence and startup benches at tt side by side, one ngspice thread each, into `build/typical/`. From a fresh clone it took 3.4 minutes on 8 cores.

Run the tests, which are the project's test command and what CI runs after building everything from source:

```
make check
```

`make check` runs the pytest suite and then `signoff run` whole on every configuration in `signoff/`, and prints `signoff/pending`.

## Run times

Timed on this 8-core machine:

| Run | Time |
|---|---|
| `make typical` from a fresh clone, with its Python packages and builds, benches side by side | 3.4 min wall |
| Whole `.ci/run` on a clean clone with an empty HOME, builds, tests and both sign-off runs | 21.1 min wall (1,263 s) |
| `signoff run signoff/cuedrive.toml` within it: the driver's benches, then the planted faults | 16.5 min and 4 min |
| Run-minutes of that sign-off run, every bench, corner, sample and fault added up | 118 |
| Longest single run: ramp at ff_cold (1 ms with the logic in co-simulation) | 7.6 min |
| One thd run at gain 4, 5 kHz, refresh running | 2.0 to 3.6 min a corner |
| Clocked THD of the stretch case, tt and ff_hot side by side (`make thd-clocked`) | 10.1 min |

The table below is the record of the cost cut, on the first drawing. On the compact core, `python3 doc/run_cost.py` gives 117.8 run-minutes for the CI run above, with the overload benches on the default solver (design notes, second operating point).

The run-minutes of each bench, from `python3 doc/run_cost.py` on the out folders of the last sign-off run before the cost was cut (`signoff run -j 5` beside other studies, 133 minutes of wall time) and of the clean-clone CI run of this change:

| Bench | Run-minutes before | Run-minutes after | Longest run after |
|---|---|---|---|
| ramp | 179.2 | 31.7 | 9.6 min, ff_cold |
| overload | 86.1 | 8.5 | 1.8 min |
| long_overload | 78.2 | 9.7 | 1.1 min |
| startup | 62.7, and two runs that ran out of 30 minutes | 19.3 | 5.6 min, ff_cold |
| supply_step | 43.0 | 13.0 | 1.3 min |
| model, and its planted fault | 34.7 | 13.9 | 1.6 min |
| transfer | 24.6 | 4.6 | 1.0 min |
| low_input_hold | 17.8 | 4.3 | 1.0 min |
| ripple | 9.7 | 5.8 | 1.3 min |
| sequence | 8.2 | 1.1 | 1.1 min |
| thd (the 5 kHz row now with the refresh running) | 3.5 | 17.6 | 3.6 min, ss_cold |
| step, idd | 5.5 | 2.6 | 0.5 min |
| loop, loopfit, noise, offset, dc_gain, thd_floor, flow, rtl and the other two faults | 6.1 | 6.7 | 1.3 min, flow |
| all | 559 | 139 | 9.6 min |

A phase edge of the refresh cost about 125 time steps at the tolerances of every clocked bench then, mostly in the level shifters' few-fF nodes, and now about 15 to 30. The design notes (simulation cost) give the cause, each bench's options and records, and every row's figures before and after. Every bench sets `minutes` to about twice its longest run. At 139 run-minutes the sign-off run needs about 70 minutes on a 2-core machine, which was not tried.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `cuedrive.spice` |
| rtl/ | `cuedrive_ctrl.sv` and its co-simulation wrapper |
| veriloga/ | the driver's Verilog-A model (doc/model.md) |
| benches/ | plain ngspice decks, one a bench, with the refresh-phase stand-in and the reference driver they include; the model bench and model sweeps; benches/rtl/ the logic's testbench, pin model and reset test |
| flow/ | the logic's OpenROAD flow script, its configuration and constraints (doc/logic.md) |
| meas/ | THD, settling and pole-fit measurements, the model's fits and the post scripts that the benches call |
| design/ | gm/ID sweep, table builder, sizing script and the offset breakdown |
| layout/ | the core's gdstk script, its PCell reader, the project's rule measurement and the layout picture |
| mk/ | make fragments, and the configurations of the runs outside the sign-off run (THD with the refresh forced on or off, crossings) |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest suites; tests/cases/ holds inputs the project wrote itself |
| doc/ | datasheet with its generator and plots, design review table, design notes, the model and logic notes, and the crossings |
