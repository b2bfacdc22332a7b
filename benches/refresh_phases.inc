* REFRESH PHASES
* Stand-in for the control logic's refresh outputs where the logic does not run: from ref_start,
* every run_div clocks, one precharge clock, a gap, then two share clocks. Each phase reaches the
* driver through 1 kOhm. Precharge is high from t = 0, so that the operating point finds Cs tied to
* rt and vbo. With every switch open, Cs floats and no DC solution is found.
* The hold rate is left out. A pulse source that has stopped after its count of pulses still sets
* breakpoints, and where one fell within rounding of a run-rate edge the time step collapsed. The
* co-simulation benches run the logic's own hold. An sg13g2 buffer cell between source and pin
* also stalled the time step at ss_cold, and 1 ns edges stalled it at ff_cold.
.param tclk={1/fclk}
Vpre pre_src 0 pulse({vddd} 0 {ref_start+tclk} {edge} {edge} {(run_div-1)*tclk-edge} {run_div*tclk})
Vshare share_src 0 pulse(0 {vddd} {ref_start+2*tclk} {edge} {edge} {2*tclk-edge} {run_div*tclk})
Rpre pre_src phpre 1k
Rshare share_src phshare 1k
