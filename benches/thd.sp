cuedrive THD by coherent FFT
.param gain=4 fsig=5k vpp=2 cload=100p
.param points=2000                                         ; samples a period
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
* Loose tolerances, since a refresh edge took about 38 accepted steps at reltol 1e-3 and chgtol
* 1e-14 and 13 at chgtol 1e-12 (copies of this bench at tt). Against reltol 1e-4 and chgtol 1e-15
* over the same record, the figure at tt moved by 0.08 dB.
.option method=gear reltol=1e-3
.option abstol=1e-10 chgtol=1e-12

* REFRESH
* The refresh runs at 50 MHz/32 for the 5 kHz row. That is the harder case, since every share
* kicks out by an amount that the signal modulates, twice as often as at 25 MHz: at tt THD came
* to -111.4 dBc against -113.4 dBc at 25 MHz (copies of this bench). A 1 kHz record holds five
* times the refresh edges of a 5 kHz one, more than a sign-off run can pay for, so the 1 kHz row
* runs with the refresh stopped in its sharing state, with no edges and no breakpoints
* (make thd-clocked runs it clocked).
.param refresh={fsig >= 5k}
.param fclk=50meg run_div=32 ref_start=0 edge=5n
.if (refresh)
.include refresh_phases.inc
.else
Vphshare pshare 0 {vddd}
Vphpre ppre 0 0
Rphshare pshare phshare 1k
Rphpre ppre phpre 1k
.endif

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg

* SIGNAL
* The sine starts at its mid-scale zero crossing, so the settling before the record is short.
Vin in_src 0 dc 1.3 sin(1.3 {vpp/(2*gain)} {fsig})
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
* solution finds by itself. The inductors tie them to vbo at DC, where the refresh leaves them,
* and stay above 1e12 Ohm over the record.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9
.nodeset v(out)=1.3

* RECORD
* With the refresh running, the record starts 20 us after the operating point, where precharge
* has tied Cs to rt and vbo and the fixture has left Cb near its refreshed charge. Two periods
* at 5 kHz hold 625 refresh periods, so the refresh's tones and their aliases fall on whole bins
* and do not leak into harmonics 2 to 9.
.param settle={refresh ? 20u : 1/fsig} periods={refresh ? 2 : 4}
* The step divides the period exactly and tmax equals it, so linearize lands on coherent samples.
.tran {1/(fsig*points)} {settle + periods/fsig} {settle} {1/(fsig*points)}
.csparam fsig={fsig}
.csparam periods={periods}

.control
set num_threads=1
save v(out)
run
rusage accept rejected traniter trantime
linearize v(out)
wrdata thd.dat v(out)
echo "fsig = $&fsig" > thd.par
echo "periods = $&periods" >> thd.par
.endc
.end
