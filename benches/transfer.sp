cuedrive transfer, every gain in turn through the level shifters and gain switches
.param fclk=50meg run_div=32 ref_start=0 edge=5n
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include refresh_phases.inc
.option method=gear reltol=1e-3
* With the extracted core the refresh edges stopped the time step at the default current
* tolerance of 1 pA (overload bench, tt). 100 pA lies far below every current measured here.
* A charge tolerance of 1e-13 C lets the level shifters' few-fF nodes take steps of a nanosecond
* on each edge rather than tens of picoseconds.
.option abstol=1e-10 chgtol=1e-13
.option klu

* SCHEDULE
* vdd comes up in ramp_time, because the operating point with vdd up does not converge at the cold
* corners at 3.6 V, so Cb starts empty. The refresh, at its run rate from the start, has charged Cb
* to within 1 mV of rt - vbo by 50 us at tt, and the first level waits until hold_end for it. With
* the former hold switch released 0.5 us after the ramp, the gain errors were 1 to 10% at ff_cold.
* Each gain then holds two input levels for settle_g each. The input moves to the first level of the
* next gain before that gain is selected, so the output never leaves its range.
.param ramp_time=0.5u hold_end=50u settle1=1.5u settle2=2u settle4=3u settle8=4u
.param start1={hold_end+0.5u} start2={start1+2*settle1} start4={start2+2*settle2}
.param start8={start4+2*settle4}
.param stop={start8+2*settle8}
.param lead=0.2u ramp=0.1u overlap=20n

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
+ {start8} 1.5 {start8+ramp} 1.2 {start8+settle8} 1.2 {start8+settle8+ramp} 1.4)
Rin in_src inp 1k

* GAIN PINS
* New gain on at the lead time, old gain off one 50 MHz cycle later.
Vs1 s1 0 pwl(0 {vddd} {start2+lead+overlap} {vddd} {start2+lead+overlap+edge} 0)
Vs2 s2 0 pwl(0 0 {start2+lead} 0 {start2+lead+edge} {vddd}
+ {start4+lead+overlap} {vddd} {start4+lead+overlap+edge} 0)
Vs4 s4 0 pwl(0 0 {start4+lead} 0 {start4+lead+edge} {vddd}
+ {start8+lead+overlap} {vddd} {start8+lead+overlap+edge} 0)
Vs8 s8 0 pwl(0 0 {start8+lead} 0 {start8+lead+edge} {vddd})
Rs1 s1 b1 100
Rs2 s2 b2 100
Rs4 s4 b4 100
Rs8 s8 b8 100
XB1 sel1 b1 vddd 0 sg13g2_buf_2
XB2 sel2 b2 vddd 0 sg13g2_buf_2
XB4 sel4 b4 vddd 0 sg13g2_buf_2
XB8 sel8 b8 vddd 0 sg13g2_buf_2

* DRIVER AND LOAD
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl=100p

.csparam start1={start1} settle1={settle1} start2={start2} settle2={settle2} start4={start4} settle4={settle4}
.csparam start8={start8} settle8={settle8} stop={stop}
.csparam ref_start={ref_start} ref_period={run_div*tclk}

.control
set num_threads=1
save v(out) v(inp) v(vmid)
* Steps of at most 10 ns. With 20 ns, a step that landed on a refresh edge ended on a collapsed
* time step at node phpre in an earlier sign-off run (design notes, simulator notes). At gain 8 and
* ss_hot the output still moves by about 140 uV/us when each level is read, and 20 ns steps moved
* that gain error by 0.002%.
tran 20n $&stop 0 10n
rusage accept rejected traniter trantime

* LEVELS
* Each level is averaged over 50 ns, against vmid at the pin. A measure that fails leaves the
* sentinel, and the run then prints no figure.
let out_rel = v(out) - v(vmid)
let in_rel = v(inp) - v(vmid)
let level_end = vector(8)
let level_end[0] = start1 + settle1
let level_end[1] = start2
let level_end[2] = start2 + settle2
let level_end[3] = start4
let level_end[4] = start4 + settle4
let level_end[5] = start8
let level_end[6] = start8 + settle8
let level_end[7] = stop

* The refresh leaves about 1 mV of ripple on the output, so each window ends at the start of the
* last refresh period before its level's end, where every level sees the same, settled phase of it.
let window_end = ref_start + ref_period*floor((level_end - ref_start)/ref_period)
let out_level = vector(8)
let in_level = vector(8)
let missing = 0
let k = 0
while k < 8
  let t_from = window_end[k] - 50n
  let t_to = window_end[k] - 1n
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
if missing = 0
  echo "gain_err_g1_pct = $&gain_err_g1_pct"
  echo "gain_err_g2_pct = $&gain_err_g2_pct"
  echo "gain_err_g4_pct = $&gain_err_g4_pct"
  echo "gain_err_g8_pct = $&gain_err_g8_pct"
  echo "gain_err_pct = $&gain_err_pct"
else
  echo "ERROR: $&missing levels were not measured"
end
.endc
.end
