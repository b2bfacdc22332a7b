* REFRESH PHASES
* Stand-in for the control logic's refresh outputs where the logic does not run: from ref_start,
* every run_div clocks, two precharge clocks, a gap, then two share clocks. Each phase reaches the
* driver through 1 kOhm. Precharge is high from t = 0 until the first period's precharge ends, so
* that the operating point finds Cs tied to rt and vbo whatever ref_start is. With every switch
* open, Cs floats and no DC solution is found.
* The edges are tanh steps of a behavioural source, 0.66 edge from 10 to 90 %, which set no
* breakpoints. Pulse sources stalled the time step at the end of an edge on the extracted core
* (overload bench at tt, ss_hot and ff_hot, step bench at ff_hot), whatever their edge and the
* solver's options. A stopped pulse source, equal start times and sg13g2 buffer cells in between
* had stalled it before. The co-simulation benches run the logic's own phases through buffers.
.param tclk={1/fclk} phase_period={run_div*tclk} edge_tau={0.3*edge}
Bpre pre_src 0 v={vddd/2*(2
+ + tanh((2*tclk + edge/2 - (max(time - ref_start, 0) - phase_period*floor(max(time - ref_start, 0)/phase_period)))/edge_tau)
+ + tanh(((max(time - ref_start, 0) - phase_period*floor(max(time - ref_start, 0)/phase_period)) - phase_period + 2*edge)/edge_tau))}
Bshare share_src 0 v={vddd/2*(
+ tanh(((max(time - ref_start, 0) - phase_period*floor(max(time - ref_start, 0)/phase_period)) - 3*tclk - edge/2)/edge_tau)
+ - tanh(((max(time - ref_start, 0) - phase_period*floor(max(time - ref_start, 0)/phase_period)) - 5*tclk - edge/2)/edge_tau))}
Rpre pre_src phpre 1k
Rshare share_src phshare 1k
* Breakpoints ahead of the edges. The tanh edges set no breakpoints, so the time step grew to its
* maximum in the quiet stretches, and a step that landed inside an edge failed to converge and
* every step cut from there failed too, down to a collapsed time step (design notes, simulator
* notes). These two sources drive only their own resistors: their corners, 4 edge_tau and again
* 0.2 edge ahead of the centre of each phase edge, are breakpoints at which the step starts small.
Vbrkpre brk_pre 0 pulse(0 1 {ref_start + 2*tclk + edge/2 - 4*edge_tau} {edge} {edge}
+ {phase_period - 2*tclk - 3.5*edge} {phase_period})
Vbrkshare brk_share 0 pulse(0 1 {ref_start + 3*tclk + edge/2 - 4*edge_tau} {edge} {edge}
+ {2*tclk - edge} {phase_period})
Rbrkpre brk_pre 0 1k
Rbrkshare brk_share 0 1k
