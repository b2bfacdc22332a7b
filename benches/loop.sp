cuedrive loop gain, Tian double injection between the gain switches and the input pair
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.param gain=1 cload=100p
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vin in_src 0 1.3
Rin in_src inp 1k
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg

* GAIN AND REFRESH PINS
Vsel1 s1 0 {vddd*(gain==1)}
Vsel2 s2 0 {vddd*(gain==2)}
Vsel4 s4 0 {vddd*(gain==4)}
Vsel8 s8 0 {vddd*(gain==8)}
* The refresh stands still in its sharing state, Cs across Cb.
Vphshare pshare 0 {vddd}
Vphpre ppre 0 0
Rsel1 s1 sel1 1k
Rsel2 s2 sel2 1k
Rsel4 s4 sel4 1k
Rsel8 s8 sel8 1k
Rphshare pshare phshare 1k
Rphpre ppre phpre 1k

* DRIVER WITH THE LOOP BROKEN
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre inn fb cuedrive_open
Vinj fb inn dc 0 ac 1
Iinj 0 fb dc 0 ac 0
XLOAD out 0 cuedrive_load cl={cload}
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* With the clock stopped, M10's gate and the diode midpoints rest on the pseudo-resistors, up to
* 1e16 Ohm cold, which no DC solution finds by itself. The inductors tie them to vbo at DC, where
* the refresh leaves them, and exceed 1e14 Ohm from 0.1 Hz up, so AC and noise see the open
* pseudo-resistors.
Lfix xdut.xcore.g10 xdut.vbo 1e15
Lfix1 xdut.xcore.pr1 xdut.vbo 1e15
Lfix2 xdut.xcore.pr2 xdut.vbo 1e15
Lfix3 xdut.xcore.pr3 xdut.vbo 1e15
Lfix4 xdut.xcore.pr4 xdut.vbo 1e15

.control
set num_threads=1
op
ac dec 40 0.1 1g
set voltage_run = $curplot
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 40 0.1 1g
set current_run = $curplot

let vx1 = {$voltage_run}.v(fb)
let ix1 = {$voltage_run}.i(vinj)
let vx2 = {$current_run}.v(fb)
let ix2 = {$current_run}.i(vinj)
let loop = -1/(1 - 1/(2*(ix1*vx2 - vx1*ix2) + vx1 + ix2))
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
settype decibel loop_db
settype phase loop_ph

meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac f180 when loop_ph=-180 fall=1
meas ac db180 find loop_db at=f180
meas ac dc_db find loop_db at=0.1

let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf
let gm_db = -db180
let dc_loop_db = dc_db
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gm_db = $&gm_db"
echo "dc_loop_db = $&dc_loop_db"
wrdata loop.dat loop
.endc
.end
