cuedrive overload at gain 8, 20 us of overdrive each way
.param gain=8 cload=100p
.param fclk=50meg run_div=32 ref_start=0 edge=5n
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include refresh_phases.inc
.option method=gear reltol=1e-3
* With the extracted core the refresh edges stopped the time step at the default current
* tolerance of 1 pA (overload bench, tt). 100 pA lies far below every current measured here.
* A charge tolerance of 1e-13 C lets the level shifters' few-fF nodes take steps of a nanosecond
* on each edge rather than tens of picoseconds.
.option abstol=1e-10 chgtol=1e-13
* No KLU here. With KLU the operating point of the compact core failed every stepping method and
* fell back on a second solution, with V1 at 1.38 V and 1 mA from vdd (overload bench, ss_cold).

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
* 1.3 V, then 1.6 V and 1.0 V for 20 us each; gain 8 would need 3.7 V and -1.1 V out
* The operating point puts Cb at the refresh's target, so the supply current starts within 0.7% of
* its refresh-settled value, and at ss_cold less than 0.01% is left in the 5 us of idle reference
* before t_idle. t_idle lies 30 refresh periods before the former 50 us, so that the overdrive
* meets the refresh in the same phase: the recovery time moves by up to a period with that phase.
.param t_idle=30.8u
Vin in_src 0 pwl(0 1.3 {t_idle} 1.3 {t_idle+0.05u} 1.6 {t_idle+20u} 1.6 {t_idle+20.05u} 1.3
+ {t_idle+60u} 1.3 {t_idle+60.05u} 1.0 {t_idle+80u} 1.0 {t_idle+80.05u} 1.3 {t_idle+120u} 1.3)
Rin in_src inp 1k

* GAIN PINS
Vsel1 s1 0 {vddd*(gain==1)}
Vsel2 s2 0 {vddd*(gain==2)}
Vsel4 s4 0 {vddd*(gain==4)}
Vsel8 s8 0 {vddd*(gain==8)}
Rsel1 s1 sel1 1k
Rsel2 s2 sel2 1k
Rsel4 s4 sel4 1k
Rsel8 s8 sel8 1k

* DRIVER
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl={cload}

* OPERATING-POINT FIXTURE
* M10's gate and the pseudo-resistors' diode midpoints rest on up to 1e16 Ohm cold, which no DC
* solution finds by itself. The inductors tie them at DC and stay above 1e12 Ohm over the record.
* M10's gate goes to V1 - (rt - vbo), the voltage that the refresh puts across Cb. Tied to vbo, it
* left Cb hundreds of mV from that and the supply current 10 to 15 times its settled value.
Bfix fix_g10 0 v=v(xdut.xopen.xcore.v1)-v(xdut.xopen.xcore.rt)+v(xdut.xopen.vbo)
Lfix xdut.xopen.xcore.g10 fix_g10 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9
.nodeset v(out)=1.3

.csparam tclk={tclk} run_div={run_div} ref_start={ref_start}
.csparam t_idle={t_idle}

* The refresh edges, all within the first 6 clocks and the last clock of each period, draw spikes
* of several times the idle current from vdd. The supply current is therefore judged only from 8
* clocks into each period to 2 clocks before its end, against its own mean over those quiet stretches.
.control
set num_threads=1
save i(vdd) v(out)
* Steps of at most 50 ns. The stand-in's breakpoints start a small step ahead of every refresh
* edge. With 100 ns, a step into the output's slew at the start of the long overload failed at
* ss_cold in one trial, and every step cut from there failed too.
let t_stop = t_idle + 120u
tran 5n $&t_stop 0 50n
rusage accept rejected traniter trantime

* QUIET STRETCHES
let since = time - ref_start
let phase = since - run_div*tclk*floor(since/(run_div*tclk))
let quiet = (phase ge 8*tclk) & (phase le (run_div - 2)*tclk)
let idd_quiet = i(vdd)*quiet

* IDLE REFERENCE
let t_ref = t_idle - 5u
meas tran out_ref avg v(out) from=$&t_ref to=$&t_idle
meas tran idd_quiet_avg avg idd_quiet from=$&t_ref to=$&t_idle
meas tran quiet_share avg quiet from=$&t_ref to=$&t_idle
let idd_ref = idd_quiet_avg/quiet_share
echo "idd_ref = $&idd_ref"

* RECOVERY
let out_err = abs(v(out) - out_ref)/abs(out_ref)
let idd_err = abs(i(vdd) - idd_ref)/abs(idd_ref)
let bad = (out_err gt 0.01) or ((idd_err gt 0.01) and quiet)
let t_back = t_idle + 20.05u
let t_low = t_idle + 60u
let t_back_low = t_idle + 80.05u
let after_high = bad*(time gt t_back)*(time lt t_low)*time
let after_low = bad*(time gt t_back_low)*time
let recover_high = vecmax(after_high) - t_back
let recover_low = vecmax(after_low) - t_back_low
let high_us = 1e6*recover_high
let low_us = 1e6*recover_low
if high_us lt 0
  let high_us = 0
end
if low_us lt 0
  let low_us = 0
end
let recover_us = high_us
if low_us gt high_us
  let recover_us = low_us
end
echo "recover_high_us = $&high_us"
echo "recover_low_us = $&low_us"
echo "recover_us = $&recover_us"
.endc
.end
