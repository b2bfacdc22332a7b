cuedrive sequence, the whole driver with its control logic from reset through every gain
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
* vdd comes up in ramp_time with reset low, because the logic's outputs are all low in the first
* operating point, which leaves the loop open there. Reset is released at release, with vdd long up.
* The first gain is measured once hold has ended. Each gain holds two input levels for settle_g
* each, and the input moves to the first level of the next gain before the code changes. An illegal
* code comes before the change to gain 8.
.param ramp_time=1u release=2u hold_end=13u
.param settle1=1.5u settle2=2u settle4=3u settle8=4u bad_time=1u
.param start1={hold_end} start2={start1+2*settle1} start4={start2+2*settle2}
.param start8={start4+2*settle4+bad_time} stop={start8+2*settle8}
.param lead=0.2u ramp=0.1u edge=1n
.param fclk=50meg run_div=32                                ; run_div is the logic's REFRESH_DIV

* SUPPLIES AND REFERENCES
Vdd vdd 0 pwl(0 0 {ramp_time} {vdd})
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg

* INPUT
Vin in_src 0 pwl(
+ 0 1.3 {start1} 1.3 {start1+ramp} 0.9 {start1+settle1} 0.9 {start1+settle1+ramp} 1.7
+ {start2} 1.7 {start2+ramp} 0.9 {start2+settle2} 0.9 {start2+settle2+ramp} 1.7
+ {start4} 1.7 {start4+ramp} 1.1 {start4+settle4} 1.1 {start4+settle4+ramp} 1.5
+ {start4+2*settle4} 1.5 {start4+2*settle4+ramp} 1.2
+ {start8+settle8} 1.2 {start8+settle8+ramp} 1.4)
Rin in_src inp 1k

* RESET AND GAIN CODE
* The illegal code 0110 stands from start8 - bad_time until 1000 follows at start8 + lead.
Vrst rst_src 0 pwl(0 0 {release} 0 {release+edge} {vddd})
Vg0 g0_src 0 pwl(0 {vddd} {start2+lead} {vddd} {start2+lead+edge} 0)
Vg1 g1_src 0 pwl(0 0 {start2+lead} 0 {start2+lead+edge} {vddd}
+ {start4+lead} {vddd} {start4+lead+edge} 0
+ {start8-bad_time} 0 {start8-bad_time+edge} {vddd} {start8+lead} {vddd} {start8+lead+edge} 0)
Vg2 g2_src 0 pwl(0 0 {start4+lead} 0 {start4+lead+edge} {vddd}
+ {start8+lead} {vddd} {start8+lead+edge} 0)
Vg3 g3_src 0 pwl(0 0 {start8+lead} 0 {start8+lead+edge} {vddd})
Rrst rst_src rst 100
Rg0 g0_src g0 100
Rg1 g1_src g1 100
Rg2 g2_src g2 100
Rg3 g3_src g3 100

* CONTROL LOGIC
* A single threshold keeps the bridges from passing an unknown level, which Icarus would take as a
* second edge. The clock is a digital source: it reaches only the logic, and an analog clock made
* the run more than ten times slower for its edges alone.
aclock 0 clk_d clock
.model clock d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
aadc [rst g3 g2 g1 g0] [rst_d g3_d g2_d g1_d g0_d] adc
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
.csparam release={release} hold_end={hold_end} start1={start1} settle1={settle1}
.csparam start2={start2} settle2={settle2} start4={start4} settle4={settle4}
.csparam start8={start8} settle8={settle8} bad_time={bad_time} stop={stop} lead={lead} vddd={vddd}
.csparam fclk={fclk} run_div={run_div}

.control
set num_threads=1
save v(out) v(inp) v(vmid) v(phpre) v(err) v(ready) v(sel1) v(sel2) v(sel4) v(sel8)
tran 5n $&stop
rusage accept rejected traniter trantime

* CONTROL CHECKS
* The logic pins are read as levels over windows, with one clock of margin after each event. Ready
* and the refresh rate must follow reset, err must stand only with the illegal code, the gain must
* stay through it, and one gain switch at least must be on at every instant. Icarus holds the
* outputs unknown until the first clock edge in reset, so the checks start at 100 ns.
let failures = 0
let logic = vddd/2
let ready_on = v(ready) gt logic
let err_on = v(err) gt logic
let sel_count = (v(sel1) gt logic) + (v(sel2) gt logic) + (v(sel4) gt logic) + (v(sel8) gt logic)
let t_bad = start8 - bad_time
let during_hold = (time ge release + 100n) & (time le release + 10u)
let after_hold = time ge hold_end
let bad_code = (time ge t_bad + 200n) & (time le start8 + lead)
let near_bad = (time ge t_bad) & (time le start8 + lead + 200n)
let running = time ge 100n

* READY AND REFRESH RATE
* Precharge rising edges are counted in each window. Hold runs the refresh every 6 clocks, and it
* runs every run_div clocks after.
let pre_on = v(phpre) gt logic
let points = length(time)
let pre_rise = pre_on[1,points-1] * (1 - pre_on[0,points-2])
let rise_time = time[1,points-1]
let hold_rises = mean(pre_rise * (rise_time ge release + 100n) * (rise_time le release + 10u))*(points - 1)
let run_rises = mean(pre_rise * (rise_time ge hold_end))*(points - 1)
let hold_expected = (10u - 100n)*fclk/6
let run_expected = (stop - hold_end)*fclk/run_div
if vecmax(ready_on * during_hold) > 0 | abs(hold_rises - hold_expected) > 1
  echo "ERROR: ready high or the refresh not at clk/6 before the hold time, $&hold_rises precharges"
  let failures = failures + 1
end
if vecmin(ready_on + 1 - after_hold) < 1 | abs(run_rises - run_expected) > 1
  echo "ERROR: ready low or the refresh not at clk/run_div after the hold time, $&run_rises precharges"
  let failures = failures + 1
end

* CODE AND GAIN SWITCHES
if vecmin(err_on + 1 - bad_code) < 1
  echo "ERROR: err low while the code is illegal"
  let failures = failures + 1
end
let err_legal = err_on * (1 - near_bad) * running
if vecmax(err_legal) > 0
  let t_last = vecmax(time * err_legal)
  echo "ERROR: err high on a legal code, last at $&t_last s"
  let failures = failures + 1
end
let sel_open = (sel_count lt 1) * running
if vecmax(sel_open) > 0
  let t_last = vecmax(time * sel_open)
  echo "ERROR: every gain switch off at once, last at $&t_last s"
  let failures = failures + 1
end
let sel4_bad = vecmin((v(sel4) gt logic) + 1 - bad_code)
let sel8_bad = vecmax((v(sel8) gt logic) * bad_code)
let t_out = start8 + lead
meas tran out_bad find v(out) at=$&t_out
if sel4_bad < 1 | sel8_bad > 0 | abs(out_bad - 0.9) > 10m
  echo "ERROR: the illegal code moved the gain"
  let failures = failures + 1
end

* LEVELS
* Each level is averaged over its last 50 ns, against vmid at the pin. A measure that fails
* leaves the sentinel, and the run then prints no gain figure.
let out_rel = v(out) - v(vmid)
let in_rel = v(inp) - v(vmid)
let level_end = vector(8)
let level_end[0] = start1 + settle1
let level_end[1] = start2
let level_end[2] = start2 + settle2
let level_end[3] = start4
let level_end[4] = start4 + settle4
let level_end[5] = start4 + 2*settle4
let level_end[6] = start8 + settle8
let level_end[7] = stop
let out_level = vector(8)
let in_level = vector(8)
let missing = 0
let k = 0
while k < 8
  let t_from = level_end[k] - 50n
  let t_to = level_end[k] - 1n
  let out_avg = 1e9
  let in_avg = 1e9
  meas tran out_avg avg out_rel from=$&t_from to=$&t_to
  meas tran in_avg avg in_rel from=$&t_from to=$&t_to
  if out_avg > 1e8 | in_avg > 1e8
    let missing = missing + 1
  end
  let out_level[k] = out_avg
  let in_level[k] = in_avg
  let k = k + 1
end

* GAINS
let ideal = vector(4)
let ideal[0] = 1
let ideal[1] = 2
let ideal[2] = 4
let ideal[3] = 8
let gain_error = vector(4)
let j = 0
while j < 4
  let measured = (out_level[2*j+1] - out_level[2*j])/(in_level[2*j+1] - in_level[2*j])
  let gain_error[j] = abs(measured/ideal[j] - 1)*100
  let j = j + 1
end
let gain_err_pct = vecmax(gain_error)
let gain_err_g1_pct = gain_error[0]
let gain_err_g2_pct = gain_error[1]
let gain_err_g4_pct = gain_error[2]
let gain_err_g8_pct = gain_error[3]
echo "ctrl_failures = $&failures"
if missing = 0 & failures = 0
  echo "gain_err_g1_pct = $&gain_err_g1_pct"
  echo "gain_err_g2_pct = $&gain_err_g2_pct"
  echo "gain_err_g4_pct = $&gain_err_g4_pct"
  echo "gain_err_g8_pct = $&gain_err_g8_pct"
  echo "gain_err_pct = $&gain_err_pct"
else
  echo "ERROR: $&missing levels not measured, $&failures control checks failed"
end
.endc
.end
