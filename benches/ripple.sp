cuedrive refresh ripple on out at gain 8
.param gain=8 cload=100p
.param fclk=50meg run_div=32 ref_start=0 edge=5n
.param periods=8 t_from=12u t_to={t_from + periods*run_div/fclk}
* The record opens 12 us in, about 2.7 time constants of the refresh at 50 MHz, and the detrend
* below takes out what is left of Cb's settling.
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.include refresh_phases.inc
* The ripple sits far below the default tolerances of 130 uV on out, hence the tight reltol.
* chgtol at 1e-13 loosens only the few-fF nodes of the shifters, which took most of the steps on
* each edge. With it and the 12 us start the figure moved by 0.1 uV at tt against the default
* chgtol and a 20 us start.
.option method=gear reltol=1e-5 vntol=1e-8 chgtol=1e-13

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
Vin in_src 0 1.3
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
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* M10's gate and the pseudo-resistors' diode midpoints rest on up to 1e16 Ohm cold, which no DC
* solution finds by itself. The inductors tie them to vbo at DC and stay above 1e12 Ohm over the record.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9

.csparam t_from={t_from} t_to={t_to}

* RIPPLE
* out over whole refresh periods, less its mean and the linear drift left by the settling of
* the refresh, on a 1 ns grid.
.control
set num_threads=1
save v(out) v(vmid)
tran 1n $&t_to 0 10n
rusage accept rejected traniter trantime
linearize v(out)
let t_half = (t_from + t_to)/2
meas tran first_half avg v(out) from=$&t_from to=$&t_half
meas tran second_half avg v(out) from=$&t_half to=$&t_to
let slope = (second_half - first_half)/(t_half - t_from)
let inside = (time ge t_from) & (time le t_to)
let ramp = (first_half + second_half)/2 + slope*(time - t_half)
let residue = (v(out) - ramp)*inside
let ripple_uv = 1e6*sqrt(mean(residue*residue)/mean(inside))
let peak_uv = 1e6*vecmax(abs(residue))
let drift_uv_per_us = slope*1e6*1e-6
echo "drift_uv_per_us = $&drift_uv_per_us"
echo "peak_uv = $&peak_uv"
echo "ripple_uv = $&ripple_uv"
.endc
.end
