# Control logic

cuedrive_ctrl (rtl/cuedrive_ctrl.sv) selects the gain, times hold after reset and runs the refresh of Cb. It runs on vddd (1.2 V) from the system clock, at up to 50 MHz. Its gain and phase outputs reach the 3.3 V side through the level shifters, and err_o and ready_o go back to the chip.

| Pin | Direction | Level | Function |
|---|---|---|---|
| clk | in | 1.2 V | system clock, 25 to 50 MHz |
| rst_n | in | 1.2 V | asynchronous reset, low active, from the chip's supervisor |
| gain_i[3:0] | in | 1.2 V | one-hot gain code (gains 1, 2, 4, 8), asynchronous |
| sel_o[3:0] | out | 1.2 V, shifted to 3.3 V en and enb | gain switches, sel_o[0] for gain 1 |
| phi_pre_o | out | 1.2 V, shifted to 3.3 V | precharge, Cs from rt to vbo |
| phi_share_o | out | 1.2 V, shifted to 3.3 V | share, Cs across Cb |
| err_o | out | 1.2 V | high while a stable code is not one-hot |
| ready_o | out | 1.2 V | high once hold has ended, the output may be used |

## Rules

The logic keeps these rules, and the testbench checks each of them:

- Reset is asserted asynchronously and released on a clock edge through a two-flop synchroniser. It forces gain 1 (sel_o = 0001), hold, both phases low, err_o low and ready_o low.
- Hold lasts HOLD_CYCLES (512) clocks after the release, so ready_o rises 514 clocks after rst_n (10.28 us at 50 MHz). Hold must last at least 500 clocks, which is 10 us at 50 MHz. ready_o stays high until the next reset.
- gain_i passes a two-flop synchroniser, and a code counts only once it has been the same for two clocks. Two pins of a legal change that arrive a clock apart, or a few ns apart across a sampling edge, therefore never raise err_o.
- A new one-hot code is applied make-before-break: one clock with the old and the new switch on, then the new one alone.
- A stable code that is not one-hot (0000, or several pins high) is ignored. The gain stays, and err_o is high while the code lasts.
- A refresh period holds two clocks of precharge, a gap of one clock, two clocks of share and a gap. The period is 6 clocks while hold lasts and REFRESH_DIV (32) clocks after. Its length is taken only as a period starts, so the end of hold never cuts a phase short. REFRESH_DIV below 6 stops elaboration.

Note that reset switches the gain to 1 at once, without the overlap, because it acts without the clock. inn can then be open for a few ns, while ready_o is low.

## Testbench

The testbench (benches/rtl/cuedrive_ctrl_bench.sv) drives the logic through every rule above and counts failures. The logic's outputs feed a behavioural model of the driver's pins (benches/rtl/cuedrive_pins.sv), which checks them where they act, on the 3.3 V side:

- Each of the six level shifters is a delay, with outb lagging out. The gain shifters turn on late and off early and the phase shifters the other way round, which is the pessimistic skew for each rule.
- A gain switch counts as closed only with both of its gates on, and inn must never be open outside reset.
- Each refresh pair has an NMOS gate on the shifter's output and a PMOS gate on a local inverter, each with a slow turn-off. A pair counts as on while either gate is on or unknown, and the two pairs must never be on together.
- Cb's error starts at 1 on every reset. Each share that follows a precharge, both at least 20 ns long, removes 1/7 of it, as a kick on Cb decayed with about 7 refresh periods in the ripple study (design notes, design as built). When ready_o rises, Cb must be within 0.5 % of its initial error (5 mV of a 1 V error) and exactly one gain switch must be closed.
- After a disturbance that resets Cb's error to 1 with ready_o high, the error must be below 10 % 35 us later, at the clock of the run.

The shifter delays are bench parameters. A transient of the schematic shifter driving a transmission gate at the five sign-off corners (ngspice, 1 ns input edges, run by hand outside signoff) gave 0.42 ns (ff_cold, rising) to 3.85 ns (ss_hot, falling), with outb up to 2.6 ns from out. The bench uses half the fastest and twice the slowest (0.2 and 8 ns), outb 3 ns behind out, and 5 ns for a refresh gate to turn off behind its 300 kOhm of rhigh. At 50 MHz these leave 9 ns of overlap on a gain change and 7 ns between the refresh pairs.

The bench runs at 50 MHz (the highest clock), 33.3 MHz and 25 MHz (the lowest clock that the datasheet states for the supply-current recovery). A second instance with REFRESH_DIV = 8 runs beside the first, and pytest runs it at 6 as well. The bench stops with an error after 20,000 clocks, so a hang cannot pass.

## Reset test

The reset test (benches/rtl/cuedrive_ctrl_reset.sv) starts with clk, gain_i and rst_n unknown and then asserts rst_n. It samples every output four times in reset with the clock still unknown, then makes the inputs known, clocks four times in reset and releases it. Every output is then sampled 1 ns after every clock edge for hold and eight slow refresh periods (776 clocks). Each output bit that was ever X or Z counts once, and the test fails if ready_o never rose.

## Running the checks

`python3 benches/rtl/run_rtl.py` compiles both benches with Icarus (`iverilog -g2012`) into $SIGNOFF_DIR, runs the testbench at the three clocks and the reset test once, and prints `failures` (the sum over the three clocks) and `unknown_outputs`. A compile error, a missing file, a bench that stops early or a log without its figure makes it exit non-zero. It is the bench `rtl` of signoff/cuedrive.toml (rows rtl_bench and rtl_reset), and `make rtl-check` runs it into build/rtl/bench and fails on any failure.

`signoff sim signoff/cuedrive.toml rtl` prints:

| Figure | Value |
|---|---|
| failures, 50, 33.3 and 25 MHz | 0 |
| unknown_outputs | 0 |

tests/test_rtl.py breaks the logic in ten ways (no overlap, no stability check, no err_o, each phase width, a share with no gap after the precharge, a short hold) and checks that the bench names each fault. It also checks that a refresh period of 512 clocks misses the recovery at 25 MHz, that shifter skew longer than the overlap opens inn, and that the reset test counts an output without a reset value.

The planted fault no_stability_check (tests/faults/no_stability_check.patch) takes the code as soon as it is synchronised. On a patched copy of the tree (`patch -p1` in /tmp), the rtl bench gives `failures = 3`, one at each clock, because err_o rises on the skewed gain changes.

## Flow

`python3 flow/flow.py` takes rtl/cuedrive_ctrl.sv through the stock OpenROAD-flow-scripts flow of the machine ($FLOW_HOME, platform ihp-sg13g2) in its run folder, with flow/config.mk and flow/constraint.sdc:

- A 20 ns clock with 0.2 ns of uncertainty. Inputs and outputs get 20 % of the period outside the block, and the outputs drive 50 fF, the wire to the shifters in the analog benches. gain_i and rst_n are asynchronous, but their synchronisers' first flops are timed with the same budget.
- A 5 % derate (set_timing_derate -early 0.95 -late 1.05) in the constraints, so the flow repairs with it.
- CORNERS = slow fast, with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and a hold margin of 0.1 ns.
- 40 % core utilisation, clock-tree clusters of 8 for the Liberty fanout limit, routing tracks on the cells' grid, NUM_CORES = 2 and a fixed detailed-routing seed.

After the flow, the script times the final database with the extracted parasitics (6_final.odb, 6_final.spef) in OpenROAD, loading one Liberty corner at a time with the derate, and reads the violations left after detailed routing and the block's size from the flow's metrics. It is the bench `flow` of signoff/cuedrive.toml, and `make flow` runs it into build/flow. A run takes about one minute.

`signoff sim signoff/cuedrive.toml flow` prints the following. Three runs in separate folders gave the same figures and the same routed database.

| Figure | Value |
|---|---|
| Worst setup slack, slow corner | 14.587 ns |
| Worst hold slack, slow corner | 0.524 ns |
| Worst setup slack, fast corner | 15.297 ns |
| Worst hold slack, fast corner | 0.103 ns |
| Violations after detailed routing | 0 |
| Standard-cell area | 4,378 um2 |
| Core area | 7,679 um2 |
| Die, with the power ring | 123.8 um by 123.8 um, 15,324 um2 |
| Cells (fill excluded) | 236, of which 42 flip-flops and 75 buffers from timing repair |

The worst setup path runs to an output port against its 4 ns budget. The worst hold slack sits on the margin that the flow repaired to.

We did not simulate the routed netlist, and we ran neither DRC nor LVS on the block's GDS. The flow's `make lvs` fails as installed.
