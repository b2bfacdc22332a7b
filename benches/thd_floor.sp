cuedrive THD bench floor on the ladder alone
.param fsig=5k vpp=2
.param points=2000 settle=1 periods=4                      ; samples a period, periods settled and recorded
.option method=gear reltol=1e-4

* SOURCES
Vsig sig 0 dc 1.3 sin(1.3 {vpp/2} {fsig})
Rsig sig out 1k
Vmid mid 0 1.3
Rmid mid vmid 10

XLADDER out vmid t2 t4 t8 0 cuedrive_ladder

* RECORD
* The step divides the period exactly and tmax equals it, so linearize lands on coherent samples and
* the spectrum needs no window.
.tran {1/(fsig*points)} {(settle + periods)/fsig} {settle/fsig} {1/(fsig*points)}
.csparam fsig={fsig}
.csparam periods={periods}

.control
set num_threads=1

* LADDER UNIT AT 1 V ACROSS
alter vsig dc = 2.3
op
let ladder_unit_kohm = (v(out) - v(vmid))/(-i(vsig))/8/1k
echo "ladder_unit_kohm = $&ladder_unit_kohm"
alter vsig dc = 1.3

* SPECTRUM
run
rusage accept rejected traniter trantime
linearize v(t4) v(out)
wrdata thd.dat v(t4) v(out)
echo "fsig = $&fsig" > thd.par
echo "periods = $&periods" >> thd.par
echo "names = t4 out" >> thd.par
.endc
.end
