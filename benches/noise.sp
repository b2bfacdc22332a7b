cuedrive output noise and dynamic range
.param gain=1 cload=100p
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg
Vin in_src 0 dc 1.3 ac 1
Rin in_src inp 1k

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

* DRIVER
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 phshare phpre cuedrive
XLOAD out 0 cuedrive_load cl={cload}
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* With the clock stopped, M10's gate and the diode midpoints rest on the pseudo-resistors, up to
* 1e16 Ohm cold, which no DC solution finds by itself. The inductors tie them to vbo at DC, where
* the refresh leaves them, and exceed 1e14 Ohm from 0.1 Hz up, so AC and noise see the open
* pseudo-resistors.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e15
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e15
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e15
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e15
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e15

.control
set num_threads=1
op
noise v(out) vin dec 20 10 100k
setplot noise2
let vn_uv = onoise_total*1e6
let dr_db = 20*log10(0.5/sqrt(2)/onoise_total)
echo "vn_out_uv = $&vn_uv"
echo "dr_db = $&dr_db"
wrdata noise.dat noise1.onoise_spectrum
.endc
.end
