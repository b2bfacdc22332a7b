cuedrive overload at gain 8, 20 us of overdrive each way
.param gain=8 cload=100p
.param fclk=50meg run_div=32 ref_start=0 edge=5n
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include refresh_phases.inc
.option method=gear reltol=1e-4
* With the extracted core the refresh edges stopped the time step at the default current
* tolerance of 1 pA (overload bench, tt). 100 pA lies far below every current measured here.
.option abstol=1e-10 chgtol=1e-15

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
* 1.3 V, then 1.6 V and 1.0 V for 20 us each; gain 8 would need 3.7 V and -1.1 V out
* The refresh takes Cb from the operating point's charge to its own with a time constant of about
* 10 us, which moves the supply current by 2%, so the idle reference and the overdrive start 40 us
* later than they did after the former 1 us hold.
Vin in_src 0 pwl(0 1.3 50u 1.3 50.05u 1.6 70u 1.6 70.05u 1.3 110u 1.3 110.05u 1.0 130u 1.0 130.05u 1.3 170u 1.3)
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
* solution finds by itself. The inductors tie them to vbo at DC and stay above 1e12 Ohm over the record.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9
.nodeset v(out)=1.3

.csparam tclk={tclk} run_div={run_div} ref_start={ref_start}

* The refresh edges, all within the first 6 clocks and the last clock of each period, draw spikes
* of several times the idle current from vdd. The supply current is therefore judged only from 8
* clocks into each period to 2 clocks before its end, against its own mean over those quiet stretches.
.control
set num_threads=1
save i(vdd) v(out)
* Steps of at most 5 ns. With 20 ns, a step that landed on a refresh edge ended on a collapsed
* time step at node phpre, and with 10 ns the ff_cold run still stopped at a share edge 0.4 us
* after the overdrive (design notes, simulator notes).
tran 5n 170u 0 5n
rusage accept rejected traniter trantime

* QUIET STRETCHES
let since = time - ref_start
let phase = since - run_div*tclk*floor(since/(run_div*tclk))
let quiet = (phase ge 8*tclk) & (phase le (run_div - 2)*tclk)
let idd_quiet = i(vdd)*quiet

* IDLE REFERENCE
meas tran out_ref avg v(out) from=45u to=50u
meas tran idd_quiet_avg avg idd_quiet from=45u to=50u
meas tran quiet_share avg quiet from=45u to=50u
let idd_ref = idd_quiet_avg/quiet_share
echo "idd_ref = $&idd_ref"

* RECOVERY
let out_err = abs(v(out) - out_ref)/abs(out_ref)
let idd_err = abs(i(vdd) - idd_ref)/abs(idd_ref)
let bad = (out_err gt 0.01) or ((idd_err gt 0.01) and quiet)
let after_high = bad*(time gt 70.05u)*(time lt 110u)*time
let after_low = bad*(time gt 130.05u)*time
let recover_high = vecmax(after_high) - 70.05u
let recover_low = vecmax(after_low) - 130.05u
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
