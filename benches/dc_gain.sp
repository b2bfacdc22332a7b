cuedrive closed-loop gain at DC, every gain, operating points at two input levels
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
Vin in_src 0 1.3
Rin in_src inp 1k

* GAIN AND REFRESH PINS
* The refresh stands still in its sharing state, Cs across Cb.
Vsel1 s1 0 {vddd}
Vsel2 s2 0 0
Vsel4 s4 0 0
Vsel8 s8 0 0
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
XLOAD out 0 cuedrive_load cl=100p
.nodeset v(out)=1.3

* OPERATING-POINT FIXTURE
* With the clock stopped, M10's gate and the diode midpoints rest on the pseudo-resistors, up to
* 1e16 Ohm cold, which no DC solution finds by itself. The inductors tie them to vbo at DC, where
* the refresh leaves them.
Lfix xdut.xopen.xcore.g10 xdut.xopen.vbo 1e9
Lfix1 xdut.xopen.xcore.pr1 xdut.xopen.vbo 1e9
Lfix2 xdut.xopen.xcore.pr2 xdut.xopen.vbo 1e9
Lfix3 xdut.xopen.xcore.pr3 xdut.xopen.vbo 1e9
Lfix4 xdut.xopen.xcore.pr4 xdut.xopen.vbo 1e9
.csparam vddd={vddd}

* GAINS
* The input moves 0.4 V/gain either side of mid-scale, so out spans 0.9 to 1.7 V at every gain.
* Each gain is taken against vmid at its pin. Each sweep starts at mid-scale, whose operating point
* converges where one at the edge of the range once did not. A start with out more than 0.1 V from
* vmid, far beyond gain 8 times the offset, fails the run.
.control
set num_threads=1
let ideal = vector(4)
let ideal[0] = 1
let ideal[1] = 2
let ideal[2] = 4
let ideal[3] = 8
let gain_error = vector(4)
let out_up = vector(4)
let in_up = vector(4)
let out_down = vector(4)
let in_down = vector(4)
let off_mid = vector(8)
let failures = 0
let j = 0
while j < 4
  let code = ideal[j]
  alter vsel1 dc = vddd*(code = 1)
  alter vsel2 dc = vddd*(code = 2)
  alter vsel4 dc = vddd*(code = 4)
  alter vsel8 dc = vddd*(code = 8)
  let low = 1.3 - 0.4/code
  let high = 1.3 + 0.4/code
  let step_up = high - 1.3
  let step_down = low - 1.3
  dc vin 1.3 $&high $&step_up
  let out_up[j] = v(out)[1] - v(vmid)[1]
  let in_up[j] = v(inp)[1] - v(vmid)[1]
  let off_mid[2*j] = v(out)[0] - v(vmid)[0]
  dc vin 1.3 $&low $&step_down
  let out_down[j] = v(out)[1] - v(vmid)[1]
  let in_down[j] = v(inp)[1] - v(vmid)[1]
  let off_mid[2*j+1] = v(out)[0] - v(vmid)[0]
  let j = j + 1
end
let k = 0
while k < 4
  let gain_error[k] = 100*abs((out_up[k] - out_down[k])/(in_up[k] - in_down[k])/ideal[k] - 1)
  let k = k + 1
end
let failures = vecmax(abs(off_mid)) gt 0.1
let dc_err_g1_pct = gain_error[0]
let dc_err_g2_pct = gain_error[1]
let dc_err_g4_pct = gain_error[2]
let dc_err_g8_pct = gain_error[3]
let dc_err_pct = vecmax(gain_error)
if failures > 0
  echo "ERROR: out lies more than 0.1 V from vmid at a mid-scale operating point"
  quit 1
end
echo "dc_err_g1_pct = $&dc_err_g1_pct"
echo "dc_err_g2_pct = $&dc_err_g2_pct"
echo "dc_err_g4_pct = $&dc_err_g4_pct"
echo "dc_err_g8_pct = $&dc_err_g8_pct"
echo "dc_err_pct = $&dc_err_pct"
.endc
.end
