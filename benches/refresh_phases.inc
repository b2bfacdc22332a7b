* REFRESH PHASES
* Stand-in for the control logic's refresh outputs where the logic does not run. From ref_start
* each period is one precharge clock, a gap, then two V1-side clocks with the g10 side on the first,
* every 5 clocks for hold_periods periods and every run_div clocks after. Each phase is the sum of
* a hold-rate and a run-rate train in series, and reaches the driver through 1 kOhm.
* An sg13g2 buffer cell between them stalled the time step at ss_cold within tens of refresh
* periods, so only the co-simulation benches carry the phases through buffer cells.
* Edges of 1 ns stopped the time step at the shifters' inputs at ff_cold, so the benches use 3 ns.
* Precharge is high from t = 0, so that the operating point finds Cs tied to rt and vbo. With every
* switch open, Cs floats and no DC solution is found.
.param tclk={1/fclk} hold_end={ref_start + 5*hold_periods*tclk}

Vpre_first pre_src pre_a pwl(0 {vddd} {ref_start+tclk-edge} {vddd} {ref_start+tclk} 0)
Vpre_hold pre_a pre_b pulse(0 {vddd} {ref_start+5*tclk} {edge} {edge} {tclk-edge} {5*tclk} {hold_periods-1})
Vpre_run pre_b 0 pulse(0 {vddd} {hold_end} {edge} {edge} {tclk-edge} {run_div*tclk})
Vv1_hold v1_src v1_a pulse(0 {vddd} {ref_start+2*tclk} {edge} {edge} {2*tclk-edge} {5*tclk} {hold_periods})
Vv1_run v1_a 0 pulse(0 {vddd} {hold_end+2*tclk} {edge} {edge} {2*tclk-edge} {run_div*tclk})
Vg10_hold g10_src g10_a pulse(0 {vddd} {ref_start+2*tclk} {edge} {edge} {tclk-edge} {5*tclk} {hold_periods})
Vg10_run g10_a 0 pulse(0 {vddd} {hold_end+2*tclk} {edge} {edge} {tclk-edge} {run_div*tclk})

Rpre pre_src phpre 1k
Rv1 v1_src phv1 1k
Rg10 g10_src phg10 1k
