cuedrive supply step of 0.3 V with the refresh running, gain 1
* vdd steps by 0.3 V, rising for dir = 1 and falling for dir = -1, onto the corner's supply where the
* start lies inside 3.0 to 3.6 V, and away from it otherwise. With vsig above 0, a 5 kHz sine of
* vsig peak to peak rides on the input of both drivers.
.param dir=1 vsig=0
.param sign={dir}
.param onto={(vdd - 0.3*sign > 2.99) && (vdd - 0.3*sign < 3.61)}
.param vdd_start={onto ? vdd - 0.3*sign : vdd}
.param step={0.3*sign}
.param vdd_final={vdd_start+step}
.param fclk=25meg run_div=32 ref_start=0 edge=5n
.param t_step=10u t_ramp=1u t_check={t_step+t_ramp+35u} window={2*run_div/fclk}
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include refresh_phases.inc
.include reference_driver.inc
.option method=gear reltol=1e-3
* With the extracted core the refresh edges stopped the time step at the default current
* tolerance of 1 pA (overload bench, tt). 100 pA lies far below every current measured here.
* A charge tolerance of 1e-13 C lets the level shifters' few-fF nodes take steps of a nanosecond
* on each edge rather than tens of picoseconds.
* The KLU solver, faster elsewhere, let the operating point of this bench fall back to a transient
* one at most corners and fail at ff_cold, so the default Sparse solver stays.
.option abstol=1e-10 chgtol=1e-13

* SUPPLIES AND REFERENCES
Vdd vdd 0 pwl(0 {vdd_start} {t_step} {vdd_start} {t_step+t_ramp} {vdd_final})
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg

* INPUT
Vin ref_in 0 dc 1.3 sin(1.3 {vsig/2} 5k)
Rin ref_in inp 1k

* GAIN PINS
Rsel1 vddd sel1 1k
Rsel2 0 sel2 1k
Rsel4 0 sel4 1k
Rsel8 0 sel8 1k

* DRIVER
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl=100p
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* M10's gate and the pseudo-resistors' diode midpoints rest on up to 1e16 Ohm cold, which no DC
* solution finds by itself. The inductors tie them to vbo at DC and stay above 1e12 Ohm over the record.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9

.csparam t_check={t_check} window={window} step={step}

* Both currents are averaged over two whole refresh periods centred 35 us after the step.
.control
set num_threads=1
save i(vdd) i(vddref) v(out) v(outref)
let t_stop = t_check + window/2
* Steps of at most 50 ns. The stand-in's breakpoints start a small step ahead of every refresh
* edge. With 100 ns, a step into the output's slew at the start of the long overload failed at
* ss_cold in one trial, and every step cut from there failed too.
tran 20n $&t_stop 0 50n
rusage accept rejected traniter trantime
let t_from = t_check - window/2
meas tran idd_after avg i(vdd) from=$&t_from to=$&t_stop
meas tran idd_ref avg i(vddref) from=$&t_from to=$&t_stop
let idd_shift_pct = 100*abs(idd_after/idd_ref - 1)
let idd_ref_ua = -1e6*idd_ref
let idd_after_ua = -1e6*idd_after
let step_v = step
echo "step_v = $&step_v"
echo "idd_ref_ua = $&idd_ref_ua"
echo "idd_after_ua = $&idd_after_ua"
echo "idd_shift_pct = $&idd_shift_pct"
.endc
.end
