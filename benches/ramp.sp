cuedrive slow power-up, supply current after a 1 ms ramp with the control logic running
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-3
* With the extracted core the refresh edges stopped the time step at the default current
* tolerance of 1 pA (overload bench, tt). 100 pA lies far below every current measured here.
* The charge tolerance is reltol times the larger of a node's charge and chgtol, so a chgtol
* below the level shifters' few fF times a volt made every refresh edge cost a hundred steps.
.option abstol=1e-10 chgtol=1e-13
* ngspice cuts trtol to 1 when XSPICE devices are present, and steps then failed at ff_hot with
* timestep too small, so trtol keeps its usual value of 7.
.option xtrtol=7

* SCHEDULE
* vdd ramps from 0 over ramp_time and reset is released as vdd passes 3.0 V, so hold ends while vdd
* still rises and the refresh alone must carry Cb to the final level. The supply current is
* averaged over avg_periods refresh periods centred at settle after the ramp, and the record ends
* two clocks after them. fclk is the lowest clock at which the refresh must recover Iq, and run_div
* is the logic's own. The ramp ends 70 ns past a whole millisecond: ending it on a clock edge
* collapsed the time step there at ff_hot. At a 3.0 V corner vdd reaches 3.0 V as the ramp ends,
* and a release on that instant set two breakpoints a rounding error apart, so release comes 1 ns
* later.
.param ramp_time=1.00007m release={ramp_time*3.0/vdd + 1n} settle=35u edge=3n
.param fclk=25meg run_div=32 tclk={1/fclk} avg_periods=4 quiet=10u max_step=70n
.param stop={ramp_time + settle + (avg_periods*run_div/2 + 2)*tclk}

* SUPPLIES AND REFERENCES
Vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
Vin in_src 0 1.3
Rin in_src inp 1k

* RESET AND GAIN CODE
Vrst rst_src 0 pwl(0 0 {release} 0 {release+edge} {vddd})
Vg0 g0_src 0 {vddd}
Rrst rst_src rst 100
Rg0 g0_src g0 100

* CONTROL LOGIC
* A single threshold keeps the bridges from passing an unknown level, which Icarus would take as a
* second edge. The clock is a digital source: it reaches only the logic, and an analog clock made
* the run more than ten times slower for its edges alone.
aclock 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
aadc [rst 0 0 0 g0] [rst_d g3_d g2_d g1_d g0_d] adc
.model adc adc_bridge in_low={vddd/2} in_high={vddd/2}
* The bits map onto the wrapper's two vectors, most significant first.
actrl [clk_d rst_d g3_d g2_d g1_d g0_d] [s8_d s4_d s2_d s1_d share_d pre_d err_d ready_d] ctrl
* Icarus cannot step back in time. An output delay longer than the longest step lets d_cosim
* pass every output on without cutting back a step that ngspice has taken, which otherwise ends in
* a time reversal when the shorter step fails. d_cosim also keeps only the last output change
* made within one step, so no step may hold two clock edges that change an output. Those come a
* clock apart at the closest, and each change sets a breakpoint one delay later, which restarts the
* steps small. Steps of up to max_step with a delay of 75 ns, both under two clocks, keep changes
* apart; with 250 ns steps and a 300 ns delay whole refresh phases were lost after hold. All
* outputs move 75 ns later together.
.model ctrl d_cosim delay=75n simulation="ivlng" sim_args=["$ROOT/build/rtl/cuedrive_ctrl.vvp"]
adac [s8_d s4_d s2_d s1_d share_d pre_d err_d ready_d] [c8 c4 c2 c1 cshare cpre err ready] dac
.model dac dac_bridge out_low=0 out_high={vddd} t_rise={edge} t_fall={edge}

* BUFFERS ON VDDD
Rc1 c1 b1 100
Rc2 c2 b2 100
Rc4 c4 b4 100
Rc8 c8 b8 100
Rcshare cshare bshare 100
Rcpre cpre bpre 100
XB1 sel1 b1 vddd 0 sg13g2_buf_2
XB2 sel2 b2 vddd 0 sg13g2_buf_2
XB4 sel4 b4 vddd 0 sg13g2_buf_2
XB8 sel8 b8 vddd 0 sg13g2_buf_2
XBSHARE phshare bshare vddd 0 sg13g2_buf_2
XBPRE phpre bpre vddd 0 sg13g2_buf_2
* The buffer inputs carry an estimated 10 fF of the logic's wiring. With only the buffer's
* gate behind 100 Ohm, bshare was a node of well under a picosecond, and the start-up run at
* ss_cold stopped there on a collapsed time step at a share edge.
Cwb1 b1 0 10f
Cwb2 b2 0 10f
Cwb4 b4 0 10f
Cwb8 b8 0 10f
Cwbshare bshare 0 10f
Cwbpre bpre 0 10f

* DRIVER AND LOAD
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl=100p

* REFERENCE DRIVER
* d_cosim runs only once in an ngspice run, so the reference operating point cannot be a second
* analysis. A second driver at the final supply and gain 1 stands through the transient instead,
* and its values over the last quiet stretch are the reference. It takes the DUT's refresh phases,
* so that its supply current at the end is the refresh-settled one. The first operating point of
* the whole deck does not always converge, so the reference driver gets the whole record to settle
* and must stand still at its end.
Vddref vddref 0 {vdd}
Vmidref midref_src 0 1.3
Rmidref midref_src vmidref 10
Ibiasref 0 ibiasref 5u
Ribiasref ibiasref 0 10meg
Rinref in_src inpref 1k
Rselref vddd selref 1k
Roffref offref 0 1k
XREF vddref 0 vddd inpref vmidref outref ibiasref selref offref offref offref phshare phpre cuedrive
XLOADREF outref 0 cuedrive_load cl=100p

* OPERATING-POINT FIXTURE
* The reference's supply is up in the first operating point, where M10's gate and the
* pseudo-resistors' diode midpoints rest on up to 1e16 Ohm. The inductors tie them to vbo at DC
* and stay above 1e12 Ohm over the record. The logic holds every phase low there, so Cs floats as
* well, and two more tie it to rt and vbo as a precharge would.
Lfixref xref.xopen.xcore.g10 xref.xopen.vbo 1e9
Lfixref1 xref.xopen.xcore.pr1 xref.xopen.vbo 1e9
Lfixref2 xref.xopen.xcore.pr2 xref.xopen.vbo 1e9
Lfixref3 xref.xopen.xcore.pr3 xref.xopen.vbo 1e9
Lfixref4 xref.xopen.xcore.pr4 xref.xopen.vbo 1e9
Lfixref5 xref.xopen.xcore.csv xref.xopen.xcore.rt 1e9
Lfixref6 xref.xopen.xcore.csg xref.xopen.vbo 1e9

.csparam release={release} stop={stop} vddd={vddd} ramp_time={ramp_time} settle={settle}
.csparam quiet={quiet} run_div={run_div} tclk={tclk} avg_periods={avg_periods} max_step={max_step}

.control
set num_threads=1
save i(vdd) v(ready) v(outref) i(vddref) v(phpre)
tran $&tclk $&stop 0 $&max_step
rusage accept rejected traniter trantime

* PERIOD AVERAGES
* Each phase edge draws a spike from vdd through the level shifters, so the supply currents are
* averaged over whole refresh periods. The charges are integrated on the simulator's own steps and
* only then put on a grid of one clock, so that no spike is lost. The reference is judged by
* averages over one period, centred on each point of the grid.
let charge = integ(i(vdd))
let charge_ref = integ(i(vddref))
let area_ref = integ(v(outref))
let ready_now = v(ready)
let pre_now = v(phpre)
linearize charge charge_ref area_ref ready_now pre_now
* The record ends a quarter clock past the grid, since the ramp ends 70 ns past a whole
* millisecond, and linearize puts its last point a clock step past the last one inside, beyond
* the data, where the integrals stop growing. That point is dropped: kept, it made the last
* period's averages low by a quarter clock in 32, 10.2 mV of out and 0.8 % of the current at every
* corner, which the reference check took for a driver still moving.
let points = length(time)
if time[points-1] > stop
  let points = points - 1
end
let half = run_div/2
let span = run_div*tclk
let centre = time[half,points-1-half]
let idd_ref_run = (charge_ref[0,points-1-2*half] - charge_ref[2*half,points-1])/span
let out_ref_run = (area_ref[2*half,points-1] - area_ref[0,points-1-2*half])/span

* SUPPLY CURRENT AFTER THE RAMP
let centre_index = floor((ramp_time + settle)/tclk + 0.5)
let window_start = centre_index - avg_periods*half
let window_end = centre_index + avg_periods*half
let idd_after = (charge[window_start] - charge[window_end])/(avg_periods*span)

* REFRESH RATE
* Precharge rising edges are counted on the grid after release, because a lost output of the logic
* shows first as a missing refresh period. Each precharge lasts two clocks, so every one holds a
* point of the grid. Hold runs the refresh every 6 clocks, and it runs every run_div clocks after.
let failures = 0
let logic = vddd/2
let pre_on = pre_now gt logic
let ready_after = (ready_now gt logic) * (time gt release)
let t_ready = vecmin(time*ready_after + 2*stop*(1 - ready_after))
let pre_rise = pre_on[1,points-1] * (1 - pre_on[0,points-2])
let rise_time = time[1,points-1]
let hold_rises = mean(pre_rise * (rise_time ge release + 1u) * (rise_time lt t_ready))*(points - 1)
let run_rises = mean(pre_rise * (rise_time ge t_ready + span))*(points - 1)
let hold_expected = (t_ready - release - 1u)/(6*tclk)
let run_expected = (stop - t_ready - span)/span
if abs(hold_rises - hold_expected) > 1 | abs(run_rises - run_expected) > 1
  echo "ERROR: the refresh not at clk/6 in hold or at clk/run_div after, $&hold_rises and $&run_rises precharges"
  let failures = failures + 1
end

* REFERENCE
* The reference values are averaged over the whole refresh periods that fit in the quiet stretch.
* The refresh kicks on out and the edges' current spikes leave about 20 uV and 0.5% between period
* averages even when settled, so the reference counts as still only within 100 uV and 1%, a tenth
* of the row.
let periods = floor(quiet/span)
let first = points - 1 - periods*run_div
let t_quiet = time[first]
let out_ref = (area_ref[points-1] - area_ref[first])/(periods*span)
let idd_ref = (charge_ref[first] - charge_ref[points-1])/(periods*span)
let at_end = centre ge t_quiet + span/2 - tclk/2
let ref_out_drift = vecmax(out_ref_run*at_end - 1e9*(1 - at_end)) - vecmin(out_ref_run*at_end + 1e9*(1 - at_end))
let ref_idd_drift = vecmax(idd_ref_run*at_end - 1e9*(1 - at_end)) - vecmin(idd_ref_run*at_end + 1e9*(1 - at_end))
echo "Reference drift over the quiet stretch: $&ref_out_drift V, $&ref_idd_drift A"
if ref_out_drift > 100u | ref_idd_drift > 10m*abs(idd_ref)
  echo "ERROR: the reference driver still moves at the end, $&ref_out_drift V and $&ref_idd_drift A"
  let failures = failures + 1
end
if ready_now[points-1] < vddd/2
  echo "ERROR: ready low at the end"
  let failures = failures + 1
end

* SHIFT
let idd_ref_ua = idd_ref*1e6
let idd_after_ua = idd_after*1e6
let idd_shift_pct = 100*abs(idd_after/idd_ref - 1)
echo "idd_ref_ua = $&idd_ref_ua"
echo "idd_after_ua = $&idd_after_ua"
echo "ramp_failures = $&failures"
if failures = 0
  echo "idd_shift_pct = $&idd_shift_pct"
else
  echo "ERROR: supply current shift not measured, $&idd_shift_pct % with $&failures checks failed"
end
.endc
.end
