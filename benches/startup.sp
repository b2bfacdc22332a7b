cuedrive start-up, supply ramp and reset release with the control logic running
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
* vdd ramps from 0 over ramp_time and reset is released as vdd passes 3.0 V. The record ends 45 us
* after release, three times the hold and far short of the 100 us limit, because the refresh edges
* make each microsecond costly. A departure from the band later than that is not seen here; the
* Iq benches hold the current for 35 us after their disturbances. At a 3.0 V corner the ramp ends
* as vdd reaches 3.0 V, and a release on the same instant set two breakpoints a rounding error
* apart, where the time step collapsed. Release therefore comes 1 ns later.
.param ramp_time=20u release={ramp_time*3.0/vdd + 1n} stop={release+45u} edge=3n
.param out_band=1m idd_band=0.02 quiet=10u blank=1u
.param fclk=50meg run_div=32 tclk={1/fclk}                    ; run_div is the logic's REFRESH_DIV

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
* Icarus cannot step back in time. An output delay longer than the 20 ns longest step lets
* d_cosim pass every output on without cutting back a step that ngspice has taken, which otherwise
* ends in a time reversal when the shorter step fails. All outputs move 25 ns later together.
.model ctrl d_cosim delay=25n simulation="ivlng" sim_args=["$ROOT/build/rtl/cuedrive_ctrl.vvp"]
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

.csparam release={release} stop={stop} vddd={vddd} out_band={out_band} idd_band={idd_band}
.csparam quiet={quiet} blank={blank} run_div={run_div} tclk={tclk}

.control
set num_threads=1
save v(out) i(vdd) v(ready) v(outref) i(vddref)
tran $&tclk $&stop
rusage accept rejected traniter trantime

* PERIOD AVERAGES
* Each phase edge draws a spike from vdd through the level shifters, so the supply currents are
* judged as averages over one refresh period, centred on a grid of one clock. The charges are
* integrated on the simulator's own steps and only then put on the grid, so that no spike is lost.
let charge = integ(i(vdd))
let charge_ref = integ(i(vddref))
let area_ref = integ(v(outref))
let out_now = v(out)
let ready_now = v(ready)
linearize charge charge_ref area_ref out_now ready_now
let points = length(time)
let half = run_div/2
let span = run_div*tclk
let centre = time[half,points-1-half]
let idd_run = (charge[0,points-1-2*half] - charge[2*half,points-1])/span
let idd_ref_run = (charge_ref[0,points-1-2*half] - charge_ref[2*half,points-1])/span
let out_ref_run = (area_ref[2*half,points-1] - area_ref[0,points-1-2*half])/span
let out_mid = out_now[half,points-1-half]
let ready_mid = ready_now[half,points-1-half]

* REFERENCE
* The reference values are averaged over the whole refresh periods that fit in the quiet stretch.
* Each edge's current spike is resolved with a handful of steps at reltol 1e-3, so the period
* averages of a settled driver scatter by 0.1 to 0.3 % in current and up to 10 uV on out. Its
* drift is therefore the change of a straight line fitted to the period averages over the quiet
* stretch, held within the same 0.1 % and 10 uV.
let failures = 0
let periods = floor(quiet/span)
let first = points - 1 - periods*run_div
let t_quiet = stop - periods*span
let out_ref = (area_ref[points-1] - area_ref[first])/(periods*span)
let idd_ref = (charge_ref[first] - charge_ref[points-1])/(periods*span)
let at_end = centre ge t_quiet + span/2 - tclk/2
let fit_count = mean(at_end)*length(at_end)
let fit_dt = (centre - mean(centre*at_end)*length(at_end)/fit_count)*at_end
let fit_span = vecmax(centre*at_end) - vecmin(centre*at_end + 1e9*(1 - at_end))
let fit_norm = mean(fit_dt*fit_dt)
let ref_out_drift = abs(mean(fit_dt*out_ref_run)/fit_norm*fit_span)
let ref_idd_drift = abs(mean(fit_dt*idd_ref_run)/fit_norm*fit_span)
let ref_out_range = vecmax(out_ref_run*at_end - 1e9*(1 - at_end)) - vecmin(out_ref_run*at_end + 1e9*(1 - at_end))
let ref_idd_range = vecmax(idd_ref_run*at_end - 1e9*(1 - at_end)) - vecmin(idd_ref_run*at_end + 1e9*(1 - at_end))
echo "Reference over the quiet stretch: trend $&ref_out_drift V and $&ref_idd_drift A, range $&ref_out_range V and $&ref_idd_range A"
let out_ref_v = out_ref
let idd_ref_ua = idd_ref*1e6
echo "out_ref_v = $&out_ref_v"
echo "idd_ref_ua = $&idd_ref_ua"
if ref_out_drift > 10u | ref_idd_drift > 1m*abs(idd_ref)
  echo "ERROR: the reference driver still moves at the end, $&ref_out_drift V and $&ref_idd_drift A"
  let failures = failures + 1
end

* READY TIME
* The band holds out within out_band of the reference and the supply current within idd_band of
* its own, and the ready time runs to the last instant outside it. The run prints no figure if
* either is outside at the end, if the last quiet stretch is too short to show that, or if they
* leave the band after hold has ended. Hold ends as ready rises, and the refresh then slows to
* run_div clocks, so the period average of the supply current steps there. That departure is left
* to the ready time, for blank after the edge.
let logic = vddd/2
let ready_on = (ready_now gt logic) * (time gt release)
let t_ready = vecmin(time*ready_on + 2*stop*(1 - ready_on))
let inside = (abs(out_mid - out_ref) le out_band) & (abs(idd_run - idd_ref) le idd_band*abs(idd_ref))
let outside = 1 - inside
let t_last_out = vecmax(centre * outside)
let last = length(centre) - 1
if ready_mid[last] < logic
  echo "ERROR: ready low at the end"
  let failures = failures + 1
end
if outside[last] > 0 | t_last_out > stop - quiet
  echo "ERROR: out or the supply current not settled by the end"
  let failures = failures + 1
end
let settled_after_hold = inside * (centre gt t_ready + blank) * (centre lt t_last_out)
if vecmax(settled_after_hold) > 0
  let t_left = vecmax(centre * settled_after_hold)
  echo "ERROR: out or the supply current left the band after hold, last inside at $&t_left s"
  let failures = failures + 1
end
let ready_us = (t_last_out - release)*1e6
let hold_us = (t_ready - release)*1e6
echo "hold_us = $&hold_us"
echo "startup_failures = $&failures"
if failures = 0
  echo "ready_us = $&ready_us"
else
  echo "ERROR: ready time not measured, settled last at $&ready_us us after release"
end
.endc
.end
