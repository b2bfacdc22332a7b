cuedrive start-up, supply ramp and reset release with the control logic running
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* ngspice cuts trtol to 1 when XSPICE devices are present, and the step at the hold edge then failed
* at ff_hot with timestep too small, so trtol keeps its usual value of 7.
.option xtrtol=7

* SCHEDULE
* vdd ramps from 0 over ramp_time and reset is released as vdd passes 3.0 V. The record runs well
* past the 100 us limit so that a late departure from the band shows.
.param ramp_time=20u release={ramp_time*3.0/vdd} stop={release+120u} edge=1n
.param out_band=1m idd_band=0.02 quiet=10u blank=1u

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
.model clock d_osc cntl_array=[-1 1] freq_array=[50meg 50meg]
aadc [rst 0 0 0 g0] [rst_d g3_d g2_d g1_d g0_d] adc
.model adc adc_bridge in_low={vddd/2} in_high={vddd/2}
* The bits map onto the wrapper's two vectors, most significant first.
actrl [clk_d rst_d g3_d g2_d g1_d g0_d] [s8_d s4_d s2_d s1_d hold_d err_d ready_d] ctrl
* Icarus cannot step back in time. An output delay longer than the 20 ns longest step lets
* d_cosim pass every output on without cutting back a step that ngspice has taken, which otherwise
* ends in a time reversal when the shorter step fails. All outputs move 25 ns later together.
.model ctrl d_cosim delay=25n simulation="ivlng" sim_args=["$ROOT/build/rtl/cuedrive_ctrl.vvp"]
adac [s8_d s4_d s2_d s1_d hold_d err_d ready_d] [c8 c4 c2 c1 ch err ready] dac
.model dac dac_bridge out_low=0 out_high={vddd} t_rise={edge} t_fall={edge}

* BUFFERS ON VDDD
Rc1 c1 b1 100
Rc2 c2 b2 100
Rc4 c4 b4 100
Rc8 c8 b8 100
Rch ch bh 100
XB1 sel1 b1 vddd 0 sg13g2_buf_2
XB2 sel2 b2 vddd 0 sg13g2_buf_2
XB4 sel4 b4 vddd 0 sg13g2_buf_2
XB8 sel8 b8 vddd 0 sg13g2_buf_2
XBH hold bh vddd 0 sg13g2_buf_2

* DRIVER AND LOAD
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 hold cuedrive
XLOAD out 0 cuedrive_load cl=100p

* REFERENCE DRIVER
* d_cosim runs only once in an ngspice run, so the reference operating point cannot be a second
* analysis. A second driver at the final supply and gain 1 stands through the transient instead,
* and its values over the last quiet stretch are the reference. It takes hold high, which carries no
* current at DC, where M10's gate sits at vbo through the pseudo-resistors either way. The first
* operating point of the whole deck does not always converge, so the reference driver gets the
* whole record to settle and must stand still at its end.
Vddref vddref 0 {vdd}
Vmidref midref_src 0 1.3
Rmidref midref_src vmidref 10
Ibiasref 0 ibiasref 5u
Ribiasref ibiasref 0 10meg
Rinref in_src inpref 1k
Rselref vddd selref 1k
Roffref offref 0 1k
Rholdref vddd holdref 1k
XREF vddref 0 vddd inpref vmidref outref ibiasref selref offref offref offref holdref cuedrive
XLOADREF outref 0 cuedrive_load cl=100p

.csparam release={release} stop={stop} vddd={vddd} out_band={out_band} idd_band={idd_band}
.csparam quiet={quiet} blank={blank}

.control
set num_threads=1
save v(out) i(vdd) v(ch) v(ready) v(outref) i(vddref)
tran 20n $&stop

* REFERENCE
let failures = 0
let t_quiet = stop - quiet
meas tran out_ref avg v(outref) from=$&t_quiet to=$&stop
meas tran idd_ref avg i(vddref) from=$&t_quiet to=$&stop
let at_end = time ge t_quiet
let ref_out_drift = vecmax(v(outref)*at_end - 1e9*(1 - at_end)) - vecmin(v(outref)*at_end + 1e9*(1 - at_end))
let ref_idd_drift = vecmax(i(vddref)*at_end - 1e9*(1 - at_end)) - vecmin(i(vddref)*at_end + 1e9*(1 - at_end))
let out_ref_v = out_ref
let idd_ref_ua = -idd_ref*1e6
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
* leave the band after hold has ended. The hold switch's own edge kicks out by about 2 mV for
* 100 ns at tt, so that departure is left to the ready time, for blank after the edge.
let logic = vddd/2
let inside = (abs(v(out) - out_ref) le out_band) & (abs(i(vdd) - idd_ref) le idd_band*abs(idd_ref))
let outside = 1 - inside
let hold_on = v(ch) gt logic
let t_hold_end = vecmax(time * hold_on)
let t_last_out = vecmax(time * outside)
let last = length(time) - 1
if hold_on[last] > 0 | v(ready)[last] < logic
  echo "ERROR: hold still high or ready low at the end"
  let failures = failures + 1
end
if outside[last] > 0 | t_last_out > stop - quiet
  echo "ERROR: out or the supply current not settled by the end"
  let failures = failures + 1
end
let settled_after_hold = inside * (time gt t_hold_end + blank) * (time lt t_last_out)
if vecmax(settled_after_hold) > 0
  let t_left = vecmax(time * settled_after_hold)
  echo "ERROR: out or the supply current left the band after hold, last inside at $&t_left s"
  let failures = failures + 1
end
let ready_us = (t_last_out - release)*1e6
let hold_us = (t_hold_end - release)*1e6
echo "hold_us = $&hold_us"
echo "startup_failures = $&failures"
if failures = 0
  echo "ready_us = $&ready_us"
else
  echo "ERROR: ready time not measured, settled last at $&ready_us us after release"
end
.endc
.end
