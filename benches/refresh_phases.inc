* REFRESH PHASES
* Stand-in for the control logic's refresh outputs where the logic does not run. From ref_start
* each period is one precharge clock, a gap, then two V1-side clocks with the g10 side on the first,
* every 5 clocks for hold_periods periods and every run_div clocks after. Each phase reaches the
* driver through 100 Ohm and an sg13g2 buffer on vddd, as the logic's outputs do.
* Precharge starts high, so that the operating point finds Cs tied to rt and vbo. With every
* switch open, Cs floats and no DC solution is found.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tclk={1/fclk} hold_end={ref_start + 5*hold_periods*tclk}

Vpre_hold pre_hold 0 pulse({vddd} 0 {ref_start+tclk} {edge} {edge} {4*tclk-edge} {5*tclk} {hold_periods})
Vpre_run pre_run 0 pulse({vddd} 0 {hold_end+tclk} {edge} {edge} {(run_div-1)*tclk-edge} {run_div*tclk})
Vv1_hold v1_hold 0 pulse(0 {vddd} {ref_start+2*tclk} {edge} {edge} {2*tclk-edge} {5*tclk} {hold_periods})
Vv1_run v1_run 0 pulse(0 {vddd} {hold_end+2*tclk} {edge} {edge} {2*tclk-edge} {run_div*tclk})
Vg10_hold g10_hold 0 pulse(0 {vddd} {ref_start+2*tclk} {edge} {edge} {tclk-edge} {5*tclk} {hold_periods})
Vg10_run g10_run 0 pulse(0 {vddd} {hold_end+2*tclk} {edge} {edge} {tclk-edge} {run_div*tclk})

* The rate changes in the first precharge of the new rate, where both trains agree.
Bpre pre_src 0 v=time < {hold_end+tclk/2} ? v(pre_hold) : v(pre_run)
Bv1 v1_src 0 v=time < {hold_end+tclk/2} ? v(v1_hold) : v(v1_run)
Bg10 g10_src 0 v=time < {hold_end+tclk/2} ? v(g10_hold) : v(g10_run)
Rpre pre_src pre_in 100
Rv1 v1_src v1_in 100
Rg10 g10_src g10_in 100
XBPRE phpre pre_in vddd 0 sg13g2_buf_2
XBV1 phv1 v1_in vddd 0 sg13g2_buf_2
XBG10 phg10 g10_in vddd 0 sg13g2_buf_2
