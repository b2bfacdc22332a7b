cuedrive long overload at gain 8 with the refresh running
* inp rests at mid-scale until t_start, leaves it by 0.3 V in the direction dir for t_over, which
* gain 8 would need 3.7 V or -1.1 V out for, then returns. The refresh runs at the lowest stated
* clock throughout.
.param dir=1 gain=8
.param fclk=25meg run_div=32 ref_start=0 edge=5n
.param t_start=30.48u t_over=100u t_edge=50n
.param t_release={t_start+t_over} t_check={t_release+t_edge+35u} window={2*run_div/fclk}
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

* INPUT
Vin in_src 0 pwl(0 1.3 {t_start} 1.3 {t_start+t_edge} {1.3+0.3*dir} {t_release} {1.3+0.3*dir}
+ {t_release+t_edge} 1.3)
Rin in_src inp 1k

* GAIN PINS
Rsel1 s1 sel1 1k
Rsel2 s2 sel2 1k
Rsel4 s4 sel4 1k
Rsel8 s8 sel8 1k
Vsel1 s1 0 {vddd*(gain==1)}
Vsel2 s2 0 {vddd*(gain==2)}
Vsel4 s4 0 {vddd*(gain==4)}
Vsel8 s8 0 {vddd*(gain==8)}

* DRIVER
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl=100p
.nodeset v(out)=1.3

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

.csparam t_start={t_start} t_check={t_check} window={window}

* The reference is the driver's own current over the two refresh periods before the overdrive.
* From the operating point above, the supply current starts within 0.7% of its refresh-settled
* value and has about 0.01% left by then. A second driver at rest beside this one, read at the
* end of the record, gave a reference 0.08% lower at tt and 0.02% lower at ss_cold, at twice the
* cost of every time point. t_start lies whole refresh periods after the former 10 us. The current
* after the overdrive is averaged over two whole refresh periods centred 35 us after the release.
.control
set num_threads=1
save i(vdd) v(out)
let t_stop = t_check + window/2
* Steps of at most 50 ns. The stand-in's breakpoints start a small step ahead of every refresh
* edge. With 100 ns, a step into the output's slew at the start of the long overload failed at
* ss_cold in one trial, and every step cut from there failed too.
tran 20n $&t_stop 0 50n
rusage accept rejected traniter trantime
let t_ref = t_start - window
let t_from = t_check - window/2
meas tran idd_ref avg i(vdd) from=$&t_ref to=$&t_start
meas tran out_ref avg v(out) from=$&t_ref to=$&t_start
meas tran idd_after avg i(vdd) from=$&t_from to=$&t_stop
meas tran out_after avg v(out) from=$&t_from to=$&t_stop
let idd_shift_pct = 100*abs(idd_after/idd_ref - 1)
let idd_ref_ua = -1e6*idd_ref
let idd_after_ua = -1e6*idd_after
let out_shift_mv = 1e3*(out_after - out_ref)
echo "idd_ref_ua = $&idd_ref_ua"
echo "idd_after_ua = $&idd_after_ua"
echo "out_shift_mv = $&out_shift_mv"
echo "idd_shift_pct = $&idd_shift_pct"
.endc
.end
