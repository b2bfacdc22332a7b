# cuedrive design notes

## Design as built

cuedrive is a two-stage class-AB amplifier with recycling current-buffer Miller compensation, as
in "Micropower Two-Stage Amplifier Employing Recycling Current-Buffer Miller Compensation"
(Section II). The first stage is a PMOS pair with a 5 uA tail, folded into NMOS sinks M7 and M8
that rppd resistors R1 and R2 degenerate, with NMOS cascodes and a cascoded PMOS mirror. Cc runs
from out to the source of M8, so M8 and R2 form the current buffer and the compensation takes no
device or current of its own. The first-stage output V1 drives M9 directly and M10 through the
level-shift capacitor Cb. M10 copies the vbo diode and alone sets the quiescent current, and the
loop makes M9 carry the same. A PMOS diode each way clamps V1 to a replica of its quiescent
level, three-diode pseudo-resistors hold M10's gate at vbo, and a hold switch with 300 kOhm of
rhigh ties it there after reset. An eight-unit rppd ladder, four transmission gates, five level
shifters and the control logic set the gain. The sizing script (`make sizing`) derives the core
from gm/ID tables and predicts the loop at every corner and load.

Figures at tt from the sign-off run of the schematic (signoff run, schematic, tt):

| Figure | Condition | Value |
|---|---|---|
| Supply current | 3.3 V, 27 C | 85.9 uA |
| Unity-gain frequency | gain 1, 100 pF | 3.95 MHz |
| Phase margin | gain 1, 75 pF and 125 pF | 75.0 deg, 62.6 deg |
| Gain margin | gain 1, 75 pF and 125 pF | 16.8 dB, 18.7 dB |
| Phase margin with hold high | gain 1, 125 pF | 68.8 deg |
| DC loop gain | gain 8, at 0.1 Hz | 98.6 dB |
| THD | 5 kHz, 2 Vpp, gain 4, 100 pF | -111.6 dBc |
| Dynamic range | gain 1, 10 Hz to 100 kHz | 84.1 dB (22.1 uV rms out) |
| Settling to 0.1% | 1 V step, gain 1, 100 pF | 0.46 us |
| Offset sigma | 30 samples | 1.94 mV |
| Overload recovery | gain 8, 20 us each way | 1.92 us |

## Design failures

- **Tail against the sinks.** The tail was first sized 4:1 against the vbp diode, so it carried
  20 uA while the sinks took 17 uA. The folding nodes rose to vdd and the loop could not close.
  The tail is now 1:1 with the diode.
- **Weak current buffer.** M7 and M8 at W 24 / L 2 um ran in moderate inversion, so Gmc was only
  2.1 Gm1. At W 48 / L 1 um gm8 is 172 uS at tt, which is 3.4 Gm1.
- **Low gain margin.** The first closed loop had 85 deg of phase margin but only 9.6 dB of gain
  margin at tt and 100 pF. The complex pole pair peaked near 17 MHz, because Cp1 (about 0.15 pF)
  was far below the Butterworth value for the output stage's fT. A 0.25 pF cap_cmim was added
  from V1 to vdd, and the mirror was shortened to L 2 um to raise its doublet. The same point
  then gave 67 deg and 15 dB.
- **Overload without a clamp.** A 20 us overload at gain 8 drove V1 to 0.14 V and 3.25 V. Cb
  pushed M10's gate to -0.4 V, where the drain junction of the hold switch conducts, and the
  supply current stayed at 1.18 mA and 332 uA afterwards for seconds. The V1 clamp fixes this.
- **Resistor-set clamp.** The first clamp set its thresholds with resistors carrying the
  difference of PMOS and short-channel NMOS currents. At ff_cold the upper threshold fell to
  0.19 V, the clamp loaded V1 with 144 nA in normal operation, and the ff_cold run showed 2.7%
  gain error, -48 dBc THD and 73.7 dB dynamic range. A PMOS diode each way between V1 and the
  replica node r1 replaced it.
- **Two-diode pseudo-resistors.** With two diodes each way, the clamped excursion of 0.65 V made
  them leak about 0.4 nA at 125 C, and the supply current was still 2.3% high 40 us after an
  overload at ss_hot. Three diodes each way bring it inside the 1% band.
- **Undefined operating point.** With hold low, M10's gate and the diode midpoints rest on up to
  1e16 Ohm, so ngspice has no defined DC solution there. It fell back to a transient operating
  point that left out at 0.03 V and the supply current at 434 uA at ss_cold. Transient benches
  now start with hold high and release it at 1 us. AC and operating-point benches tie those
  nodes to vbo with 1e15 H inductors, open above 0.1 Hz, and set a nodeset on out. Transient
  benches tie the diode midpoints with 1e9 H, because 1e15 H stalled the time step at ff_hot. A
  smaller gmin (1e-15) made even the hold-high operating point fail at -40 C, so the default
  gmin stays.
- **Mirror cascodes in triode.** With vbpc from a 1 um wide diode, M4C had 0.13 V of drain
  voltage at tt and a gds of 16 uS, and the DC loop gain at gain 8 was 84.6 dB at tt and 57.9 dB
  at ff_hot. A 3 um wide vbpc diode leaves M4 and M4C about 0.3 V each and raises those figures
  to 98.6 dB and 62.7 dB (signoff run, schematic).
- **Sizing model against the bench.** The script's netlist mode first predicted 81.6 deg of
  phase margin at tt, 100 pF, where the loop bench gave 67 deg. It ignored the 0.25 pF on V1,
  assumed the nominal bias currents, which run 13% higher, and lumped the load into one
  capacitor. It now reads V1's capacitors and clamp diodes, takes the tt operating point's
  currents from sizing.toml and models the load network, and predicts 65.9 deg against 68.2 deg.
- **Sizing model.** With M3 and M4 at L 4 um the mirror doublet sat at 7 MHz. With Gmc = 3 Gm1
  the complex pair rose above the LHP zero once GmL was raised for margin, and the model gave
  8.6 dB of gain margin at ss_cold, 75 pF. The script now uses Gmc = 4 Gm1. In the model, ff_cold
  at 125 pF has the lower margin, so the script's margin loop covers both fast corners.
- **THD floor.** The THD measurement's floor on the ladder alone is -124.7 dBc (HD2), set by the
  rppd's own voltage coefficient and not by the simulator, since ideal resistors give -217 dBc.
  The figure comes from single-corner runs of benches/thd_floor.sp, the bench of row thd_floor.

## Simulator and co-simulation notes

- **Clock counted twice.** An adc_bridge with in_low below in_high passes an unknown level between
  them, which Icarus took as a second clock edge, so hold lasted 5.2 us. The bridges now use a
  single threshold, and the clock comes from a digital d_osc, which also made the runs 17 times
  faster than an analog clock through a bridge.
- **One analysis per run.** d_cosim runs its simulator once, so a second analysis leaves its
  outputs stuck. The start-up bench therefore takes its reference from a second driver at the
  final supply with hold high, run beside the first.
- **Time reversal.** When ngspice cut back a step that d_cosim had already taken, the run stopped
  with a time reversal. An output delay of 25 ns, longer than the longest step, cures it.
- **Time step at ff_hot.** ngspice lowers trtol to 1 when XSPICE devices are present, and the
  start-up run stopped at the hold shifter's edge. The co-simulated benches set xtrtol to 7.
- **Hold released too soon.** Releasing hold 0.5 us after vdd reached 3.6 V at ff_cold left Cb
  short of its charge and gave 1 to 10% gain error. The transfer bench keeps hold high until 4 us.

## Open items

signoff/pending lists the rows and the parts of the plan that are not built or not run yet,
each with its reason, and the sign-off run prints it after its verdict. The sign-off run of the
schematic also shows three gaps, which the review table carries under DR4, C1 and C2.

- The DC loop gain at gain 8 misses our 84 dB budget at the hot corners (signoff run, schematic,
  79.6 dB at ss_hot and 62.7 dB at ff_hot, read at 0.1 Hz). At 125 C the pseudo-resistors fall to
  about 2e10 Ohm, so below a few hertz M10's gate no longer follows V1, and the clamp diodes leak
  into V1. The transfer bench, which settles for microseconds, stays within the row. A level held
  for seconds at 125 C would show the lower loop gain.
- A 0.3 V supply step after hold moves M9 and M10 together, because Cb keeps its old level
  (signoff run, schematic: the supply current ends 117% high at tt after a rise and 43% low at
  ff_cold after a fall). Hold should be asserted again after a supply change.
- A power-up with inp held at 0 V leaves Cb charged against the clamped V1, and the supply
  current ends 22 to 25% low (signoff run, schematic). Clamp conduction should hold off the end
  of hold. Both fixes change the architecture and wait for their review.

The review cases and the run that covers each are in the design review table.
