# cuedrive

cuedrive is a programmable-gain driver for capacitive loads in IHP SG13G2. It takes a sensor signal around a 1.3 V mid-scale and drives a pad, a board trace and an ADC sampling network of 75 to 125 pF with a non-inverting gain of 1, 2, 4 or 8. It runs from 3.0 to 3.6 V over -40 to 125 C and draws about 62 uA at 3.3 V.

The amplifier is a two-stage class-AB design with recycling current-buffer Miller compensation. The rppd-degenerated NMOS sinks of the PMOS folded-cascode first stage also serve as the current buffer: the cap_cmim Cc runs from the output to the source of M8, so compensation costs no extra device or current. The output stage is a PMOS common-source device driven directly from the first stage and an NMOS device driven through a cap_cmim level shift Cb. A switched capacitor refreshes Cb towards a replica of the first stage's quiescent level, clocked by the control logic, so the quiescent current recovers after a supply step, a power-up with the input low or an overload.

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
                        [7 level shifters]
                               ^ sel1 sel2 sel4 sel8, phv1 phg10 phpre (1.2 V)
  clk, rst_n, gain[3:0] ---> [cuedrive_ctrl, SystemVerilog on vddd]
```

The control logic runs the refresh every 5 clocks while hold lasts after reset and every 32 clocks after it. The clock must run, at 25 MHz at least, for the quiescent current to recover within 35 us of a disturbance.

## Results

RESULTS_TABLE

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

From 30 fixed-seed mismatch samples at tt, schematic:

| Figure | Run | Spread |
|---|---|---|
| Input offset | row offset_sigma of the sign-off run | OFFSET_SIGMA |
| Offset by matched group | `make offset-breakdown` | input pair 0.80 mV, sinks M7 M8 0.68 mV, R1 R2 0.44 mV, mirror 0.86 mV, the rest under 0.02 mV each; all devices together 1.95 mV |
| Gain error at DC, gain 8 (the ladder's units) | `signoff sim signoff/cuedrive.toml dc_gain --corner tt --samples 30` before the core was drawn | sigma 0.025 %, worst 0.092 % |

The offset groups add up to 1.42 mV in quadrature against 1.95 mV with every device drawn at once. Each group draws its own 30 samples, so each sigma carries about 13 % of sampling error, which does not cover the whole gap. The spread of the quiescent current with the refresh running was not run this time.

### Layout

`make layout` draws the core with `layout/cuedrive_core.py` (gdstk, with the kit's KLayout PCells for the devices) into `build/gds/cuedrive_core.gds`: 125.9 um by 96.9 um, 12,205 um2. The input pair is interleaved ABBAABBA with dummies at both ends, M7/M8, M3/M4 and R1/R2 stand side by side with dummies, and tap strips and well ties surround every row. `signoff run signoff/cuedrive_core.toml` checks it in the kit's KLayout DRC deck and netgen LVS, runs the project's own LU.b and wide-metal measurement (`layout/rules.py`) and the loop with the extracted core, and catches the planted layout fault. `signoff/cuedrive.toml` simulates the extracted core in every bench. `layout/cuedrive_core.png` was made by `make layout-png`.

![core layout](layout/cuedrive_core.png)

### Sizing script against the loop bench

`make sizing` sizes the core from gm/ID tables that `make tables` sweeps in ngspice, following "Micropower Two-Stage Amplifier Employing Recycling Current-Buffer Miller Compensation" (Section II, eqs. 3, 4, 9 and 10). `python3 design/size_core.py --tables build/gmid/tables.npz --netlist circuits/cuedrive_core.spice` predicts the loop of the netlist as drawn, with the refresh switches left out. At tt, gain 1, 100 pF:

SIZING_TABLE

The loop bench measures the loop gain by Tian's double injection, and the loopfit entry fits the form of eq. 1 with one extra real pole to it (`meas/polefit.py`), from the dominant pole up to five times the unity-gain frequency. The script takes the bias currents of the tt operating point from `design/sizing.toml`, so its other corners do not follow the bias.

### Outside the sign-off run

| Run | Command | Result |
|---|---|---|
| THD with the refresh running at 50 MHz, gain 4, 5 kHz, 2 Vpp, tt, schematic core | `make thd-clocked` | -114.05 dBc (HD2 -114.8, HD3 -122.5 dBc), 22.6 minutes of wall time |
| Crossings of the ranges | `make crossings` | doc/crossings.md |
| Offset by matched group | `make offset-breakdown` | above |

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

RUN_TIMES

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top `cuedrive.spice` |
| rtl/ | `cuedrive_ctrl.sv` and its co-simulation wrapper |
| benches/ | plain ngspice decks, one a bench, with the refresh-phase stand-in and the reference driver they include |
| meas/ | THD and settling measurements and the post scripts that the benches call |
| design/ | gm/ID sweep, table builder, sizing script and the offset breakdown |
| layout/ | the core's gdstk script, its PCell reader, the project's rule measurement and the layout picture |
| mk/ | make fragments, and the configurations of the runs outside the sign-off run (clocked THD, crossings) |
| signoff/ | the locked limits, the project's configuration and the pending list |
| tests/ | pytest suites; tests/cases/ holds inputs the project wrote itself |
| doc/ | design review table, design notes and the crossings |
