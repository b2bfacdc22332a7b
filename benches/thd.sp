cuedrive THD by coherent FFT
.param gain=4 fsig=5k vpp=2 cload=100p
.param points=2000 settle=1 periods=4                      ; samples a period, periods settled and recorded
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

* SIGNAL
* The sine starts at its mid-scale zero crossing, so the first period is the only settling.
Vin in_src 0 dc 1.3 sin(1.3 {vpp/(2*gain)} {fsig})
Rin in_src inp 1k

* GAIN AND REFRESH PINS
Vsel1 s1 0 {vddd*(gain==1)}
Vsel2 s2 0 {vddd*(gain==2)}
Vsel4 s4 0 {vddd*(gain==4)}
Vsel8 s8 0 {vddd*(gain==8)}
* The refresh stands still in its sharing state, since running it costs 550 time steps a microsecond.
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

* OPERATING-POINT FIXTURE
* With the clock stopped, M10's gate and the diode midpoints rest on the pseudo-resistors, up to
* 1e16 Ohm cold, which no DC solution finds by itself. The inductors tie them to vbo at DC, where
* the refresh leaves them, and stay above 1e12 Ohm over the record.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9
.nodeset v(out)=1.3

* RECORD
* The step divides the period exactly and tmax equals it, so linearize lands on coherent samples.
.tran {1/(fsig*points)} {(settle + periods)/fsig} {settle/fsig} {1/(fsig*points)}
.csparam fsig={fsig}
.csparam periods={periods}

.control
set num_threads=1
run
rusage accept rejected traniter trantime
linearize v(out)
wrdata thd.dat v(out)
echo "fsig = $&fsig" > thd.par
echo "periods = $&periods" >> thd.par
.endc
.end
