cuedrive supply step of 0.3 V after hold, gain 1
* vdd moves up by 0.3 V from 3.0 and 3.3 V, and down by 0.3 V from 3.6 V, 5 us after hold ends.
.param step={(vdd > 3.4) ? -0.3 : 0.3}
.include ../circuits/cuedrive.spice
.include ../circuits/cuedrive_load.spice
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 dc {vdd+step} pwl(0 {vdd} 15u {vdd} 16u {vdd+step})
Vddd vddd 0 {vddd}

* REFERENCES
Vmid mid_src 0 1.3
Rmid mid_src vmid 10
Ibias 0 ibias 5u
Ribias ibias 0 10meg

* INPUT
Vin in_src 0 1.3
Rin in_src inp 1k

* GAIN AND HOLD PINS
Vsel1 s1 0 {vddd}
Vsel2 s2 0 0
Vsel4 s4 0 0
Vsel8 s8 0 0
Rsel1 s1 sel1 1k
Rsel2 s2 sel2 1k
Rsel4 s4 sel4 1k
Rsel8 s8 sel8 1k
Vhold sh 0 dc {vddd} pwl(0 {vddd} 10u {vddd} 10.001u 0)
Rhold sh hold 1k

* DRIVER
XDUT vdd 0 vddd inp vmid out ibias sel1 sel2 sel4 sel8 hold cuedrive
XLOAD out 0 cuedrive_load cl=100p
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* The pseudo-resistors' diode midpoints rest on up to 1e16 Ohm cold, which no DC solution finds by
* itself. The inductors tie them to vbo at DC and stay above 1e12 Ohm over the record.
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9

* The reference is the operating point at the final conditions with hold high, where M10's
* gate sits at vbo as a fresh hold would leave it.
.control
set num_threads=1
op
let idd_op = -i(vdd)
set idd_held = $&idd_op
tran 10n 60u 0 20n
let idd_ref = $idd_held
meas tran idd_avg avg i(vdd) from=50u to=60u
let idd_shift_pct = 100*abs(-idd_avg/idd_ref - 1)
let idd_ref_ua = 1e6*idd_ref
let idd_after_ua = -1e6*idd_avg
echo "idd_ref_ua = $&idd_ref_ua"
echo "idd_after_ua = $&idd_after_ua"
echo "idd_shift_pct = $&idd_shift_pct"
.endc
.end
