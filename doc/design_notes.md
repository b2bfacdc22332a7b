# cuedrive design notes

## Design as built

cuedrive is a two-stage class-AB amplifier with recycling current-buffer Miller compensation, as
in "Micropower Two-Stage Amplifier Employing Recycling Current-Buffer Miller Compensation"
(Section II). The first stage is a PMOS pair with a 5 uA tail, folded into NMOS sinks M7 and M8
that rppd resistors R1 and R2 degenerate, with NMOS cascodes and a cascoded PMOS mirror. Cc runs
from out to the source of M8, so M8 and R2 form the current buffer and the compensation takes no
device or current of its own. The first-stage output V1 drives M9 directly and M10 through the
level-shift capacitor Cb. A PMOS diode each way clamps V1 to a replica r1 of its quiescent level.
An eight-unit rppd ladder, four transmission gates, six level shifters and the control logic set
the gain and run the refresh. The sizing script (`make sizing`) derives the core from gm/ID tables
and predicts the loop at every corner and load.

Cb is refreshed by a switched capacitor. rt is a replica of V1's quiescent level (M9 and M10 scaled
down, with the NMOS drain held near out by a cascode). A 0.29 pF cap_cmim Cs takes rt - vbo on the
precharge phase and is shared across Cb on the other, so Cb's voltage settles to rt - vbo whatever
the signal, with tau = Cb/(f_ref Cs) of 4.6 refresh periods on paper. A 20 fC kick on Cb decayed
with about 7 periods in the ripple study (schematic, tt), since M10's gate and the plates' own
capacitance share the charge too. The switched capacitor acts as a resistor across Cb, so M10's
gate follows V1 down to DC. The two switches of each pair, PMOS on the V1 or rt side and NMOS on the
g10 or vbo side, switch together from one phase. A local inverter drives the PMOS gate, and every
gate is fed through 300 kOhm of rhigh, so the two edges are slow and equal. The PMOS channel charge
on V1 and the NMOS charge on g10 then form a differential step on Cb, which moves M9 and M10 against
each other and leaves out nearly still. The PMOS switches are L 0.55 um against the NMOS's 0.45 um
for that balance. The logic runs the refresh every 6 clocks while hold is high and every
32 clocks after, so at a 50 MHz clock tau is about 0.7 us in hold and 4.5 us after, and 9 us at the
lowest stated clock of 25 MHz. The three-diode pseudo-resistors
stay as the DC path when the clock stops. The hold switch and its rhigh are gone.

The supply current at 3.3 V, 27 C and tt is 62.4 uA (idd bench, schematic). The split below comes
from the same run, averaged over whole refresh periods.

| Block | Current |
|---|---|
| Output stage, M9 and M10 | 24.7 uA |
| First stage, tail and mirror branches | 19.2 uA |
| Bias distribution (vbp, vbnc, vbo, vbpc legs) | 5.9 uA |
| V1 clamp replica r1 | 8.7 uA |
| Refresh target replica rt | 2.1 uA |
| Level shifters, gates and the rest | 1.5 uA |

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
  gmin stays. Since the hold switch went, the transient benches tie M10's gate
  to vbo with 1e9 H as well.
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

- **Cb's memory.** Cb kept V1 - vbo from the end of hold, so a 0.3 V supply step after hold left
  the supply current 117% high at tt and 137% at ss_cold, and a power-up with inp at 0 V left it
  22 to 25% low (signoff run of the first build, schematic). A current monitor that re-asserts hold
  was reviewed and rejected, and the switched-capacitor refresh of Cb replaced the hold switch.
- **Refresh target off by 14 to 20 mV.** With rt as one M9 finger over a vbo unit, scaled by the
  widths alone, V1 settled 14 to 20 mV above rt and the supply current ran 30% over the current at
  g10 = vbo. The replica PMOS is a diode, so it runs at about 0.8 V of drain against M9's 2 V, and
  hv PMOS at L 0.5 um carries about 45% more at the longer drain. The replica PMOS is therefore
  wider than its share (M9 over 12 against M10 over 16), which leaves V1 within 3 mV of rt at tt,
  and the rt NMOS has a cascode that holds its drain near out.
- **Hold at clk/6.** A period holds two precharge clocks, a gap, two share clocks and a gap, so hold
  runs the refresh at clk/6 rather than clk/4. Precharge and share take two clocks each because the
  minimum switches settle Cs in tens of ns (incomplete precharge, below). With the first scheme,
  three phases and the g10 side ending a clock before the V1 side, five clocks were the shortest
  period.
- **Recovery at the lowest clock.** With Cs at Cb/9 (0.15 pF) and the refresh at 25 MHz/32, the
  supply current was still 6 to 8% off 35 us after a 0.3 V supply step (supply_step bench, tt,
  ff_cold, ff_hot), too close to the 10% row. Cs is now 0.29 pF, which halves tau, and the worst
  corner is 7.0% at ss_hot.
- **Floating Cs at the operating point.** With every refresh switch open, Cs floats and no DC
  solution was found at tt. The benches start in precharge, which ties Cs to rt and vbo.
- **Phase margin after the current cut.** Cutting Iq from 40 to 34 uA left 51.9 deg at ff_cold,
  125 pF, with Cp1 at 0.25 pF. Cp1 is now 0.15 pF, and with Iq at 25 uA the worst case is 55.5 deg
  at ff_hot, 125 pF (loop bench, schematic).
- **Bias mirror drain.** The 1.25 uA vbp leg first came from a 1 um NMOS, which gave 2.05 uA at its
  2.4 V drain and raised every bias current and Iq by 25%. A 0.8 um device gives 1.6 uA, the
  density of the other legs.
- **Ladder mismatch.** With units of w 2 um, the DC gain error at gain 8 spread to 0.20% over 30
  mismatch samples, against the 0.1% of the function row. Units of four times the area halve the
  spread. The kit's rppd mismatch (smm_rsh, 1.5% um over the square root of W L) is 0.049% for one
  unit of 4 by 232 um, and the gain-8 error follows the bottom unit almost one to one. On the
  extracted core its sigma is 0.047% and the worst of 30 samples 0.108% at tt (`signoff sim
  signoff/cuedrive.toml dc_gain --corner tt --samples 30`; the bench prints the error's magnitude,
  so the signed error comes from that run's 30 sample decks run again with it printed). At the
  crossing of ss transistors with best passives (3.0 V, 125 C) the same 30 seeds on today's
  netlist gave 0.091% on the schematic core and 0.115% on the extracted core, since the draws
  follow the device order. Units of twice the area throughout cut that to 0.086% but left 44.9 deg
  of phase margin and 9.8 dB of gain margin at gain 2, ff_cold, 125 pF on the extracted core,
  because the taps' substrate capacitance costs margin in the middle of the ladder and almost none
  next to vmid. A bottom section of four units, two legs of two, gave 0.063% on the schematic core
  and 0.065% on the extracted core at that crossing, for 0.14 deg of phase margin (dc_gain bench
  with 30 samples, the mismatch row of `make crossings`). It is kept on the branch wip-ladder and
  not built. With it the co-simulated start-up run at ff_hot stopped on a collapsed time step at a
  share edge, and 30 fF instead of 10 fF on the buffer inputs moved the stop to the start-up run at
  ff_cold and left the ramp run at ff_hot stopping (copies of the sign-off runs). Those benches
  need a steadier time step first. At ff_hot, a sign-off corner, the worst of the 30 samples is
  0.180% on the extracted core with the present ladder and 0.129% with the four-unit section,
  because the nominal error there is already 0.064%, from the loop gain at 3.6 V and 125 C. Both
  cases are listed.

- **Refresh ripple (open).** Each share moves out at gain 8 by about 0.5 mV for a few hundred
  nanoseconds, 116 uV rms at tt against the 10 uV row (ripple bench, schematic). When the g10
  switch opens, its channel charge lands on g10 and, through Cs, on V1, and whichever switch of a
  pair opens last leaves about 0.4 V of common mode on the floating plates, which flows into V1 and
  g10 at the next share. A common-mode kick drives M9 and M10 the same way, and the loop at gain 8
  crosses over near 0.5 MHz, below f_ref. Three attempts are recorded, each a study on copies of
  the ripple bench at tt and then at the corners (schematic):
  1. Switches of twice the width: 239 uV, so the ripple follows the switch charge.
  2. Half-size dummy switches on the complementary shifter outputs, on the plates, on V1 and g10,
     or delayed by a local inverter: 85 to 332 uV. The shifter's out and outb are about 1.25 ns
     apart, so each dummy turns on before its main switch opens and draws its charge from the
     wrong node.
  3. Both switches of each pair driven from one shifter output, the PMOS gate through a local
     inverter, both gates through 300 kOhm of rhigh for slow, equal edges, and the PMOS at L
     0.55 um to match the NMOS channel charge: 4.1 uV at tt, 5.2 uV at ss_hot and 3.1 uV at
     ff_cold, but 15.7 uV at ss_cold and 14.3 uV at ff_hot. No single PMOS length balances the
     charges at every corner, and the scheme drops the g10 side's early opening, which changes the
     architecture.
  4. The third scheme, built after its review (design review, third round). On the extracted core
     it first gave 61 uV at tt (ripple bench, extracted), against 4.2 uV on the schematic. The
     phase lines ran as long spines beside each other, the slow gate nets behind 300 kOhm picked
     up 1 to 3 fF from their neighbours, and the PMOS gate took a heavier load than the NMOS gate,
     so the pair's edges drifted apart by 1 to 2 ns. A PMOS length of 0.45 to 0.65 um moved the
     figure only between 48 and 71 uV. Each gate resistor is now two rhigh legs folded beside the
     switches, so the gate nets stay in their switch's channel, and the gate nets keep a free
     track on each side, away from V1 and g10. That gave 34 uV and then 19.2 uV at tt (copies of
     the ripple bench, extracted). The sign-off run of this change gives 20.1 uV at tt, 17.1 uV
     at ss_cold, 17.5 uV at ss_hot, 30.2 uV at ff_hot and 44.2 uV at ff_cold.
  5. to 7. The compact core (below), whose last drawing gives 12.7 uV at tt and 26.2 uV at
     ff_cold on the extracted core.

  The row stays open. On the schematic the scheme itself misses at two corners, 14.2 uV at
  ss_cold and 15.5 uV at ff_hot (ripple bench, schematic). A study of copies of the ripple deck
  on the schematic core traced that to the switches' channel charge. With its n-well at vdd the
  PMOS switch carries 14% less charge than the NMOS switch at ss_cold and 11% more at ff_hot,
  from its body effect and the wider spread of the hv PMOS threshold. Cancelling the V1 - rt and
  g10 - vbo offsets moved the figure by under 0.6 uV. Both PMOS switches in one n-well tied to rt,
  at L 0.455 um, with the PMOS gate legs at 45 um, gave 2.0, 5.1, 1.4, 3.8 and 4.5 uV at tt,
  ss_cold, ss_hot, ff_cold and ff_hot on the schematic, with the loop, step, supply current and
  overload figures no worse. It is kept on the branch wip-ripple and not built. It needs an n-well
  of its own in the layout, the overload forward-biases V1's junction into that well by up to
  0.79 V at ss_cold, whose parasitic vertical PNP the kit does not model, and one fF of unequal load
  on the four gate nets still adds 5 to 12 uV.

- **Refresh kicks on the step.** With the g10 switch opening a clock before the V1 switch, out moved
  by about 1 mV at gain 1 in every refresh period, so the 0.1% band of the 1 V step was not held at
  tt, ff_cold and ff_hot (sign-off run of the first drawn core). With the paired edges the step
  settles in 0.50 us at tt (step bench, extracted).
- **Incomplete precharge.** After a 20 us overload at gain 8 the supply current took 25.9 us to come
  within 1% at tt (overload bench, extracted), and Cb's error decayed with about 10 us against the
  3 us of tau = Cb/(f_ref Cs). One precharge clock left Cs about a third of its last share, since
  the minimum switches with rhigh gates need tens of ns. With two precharge clocks the same run
  gave 11.9 us. A refresh at clk/24 gave 19.2 us. The clamped overload itself moves g10 to -0.17 V
  at tt and Cb about 90 mV off, through the plate parasitics of Cs, which the extracted core adds
  and the kit's cap_cmim model leaves out, so the schematic recovered in 13.9 us. With Cs's top
  plate moved to the g10 side, the sign-off run of this change gave 8.6 us at tt, 15.7 us at
  ss_hot and 22.7 us at ss_cold (overload bench, extracted); the row stays open at ss_cold after
  these four attempts (one precharge clock, two, a refresh at clk/24, the plate swap).

- **Model's static terms from DC.** The model bench first took its quadratic and cubic terms from
  DC sweeps. At DC the fixture inductors tie M10's gate to vbo, so the output stage works as a
  class-A stage, and the model got a quadratic term that gave -111.6 dBc of HD2 at tt against the
  transistors' -114.3 dBc. The static terms now come from slow transient ramps with the refresh's
  sharing state, one pair for each gain, because one pair from gain 4 put the model's THD at gain 1
  16 dB above the transistors' at tt (doc/model.md).
- **Model fit amplitudes.** THD fitted at 1.4 and 2.4 Vpp left the model 2.3 dB off at 2 Vpp at tt,
  because at 2.4 Vpp the output comes within 0.1 V of vss and HD3 rises. 1.0 and 1.6 Vpp left
  1.8 dB at ss_cold, where HD2 grows only as A^0.35 there. The bench fits at 1.4 and 1.8 Vpp.
- **A fault the slew row would not see.** A vbp diode drawn ten times too wide cuts every bias
  current, but the first-stage slew still came to 0.78 V/us, above the 0.64 V/us that the 2 us
  settling implies. The model's fitted gain-bandwidth falls to 0.79 to 1.89 MHz, so the project row
  on the model bench holds the gain-bandwidth at 2.5 MHz instead.

- **A compact core.** We drew the core again at 104.1 by 113.5 um, 11,804 um2 against 16,736 um2,
  which misses the 10,000 um2 aim. Cc and Cb lie in a band below the rows, over R1 and R2, with Cp1
  under Cb. Cs stands in a gap of the two bottom rows, between the amplifier and the refresh
  devices, and the gate resistors hang at the far end. Tracks that do not overlap along x share a
  slot. Every drawing below passed DRC, LVS, the rule bench and its planted fault (core
  configuration), and each was measured on the extracted core (ripple bench, tt first, then the
  five corners).
  1. First cut, Cs to the right of the switches and the gate resistors beyond it, each switch's
     source on V1, rt, g10 or vbo so that those nodes leave the row away from the gates: 155.5 uV
     at tt, 128 to 187 uV over the corners.
  2. The plates of Cs on the lowest tracks, with a supply track above them, and each switch's
     drain pin moved away from the next gate: 149.9 uV at tt.
  3. The refresh devices lifted to the tops of their rows, so that their gate and drain stubs are
     short, the clamp diodes moved to the far end of the top row, and the shield tracks run on to
     the gate resistors: 66.7 uV at tt, 57.8 to 78.9 uV over the corners.
  4. Supply wires in the free slots beside each gate track, and the refresh spines kept away
     from Cs: 69.5 uV at tt.
  5. Cs between the amplifier and the switches, so that the gate and phase nets run away from it,
     with the precharge inverters next to the switches: 26.3 uV at tt, 23.2 to 31.5 uV.
  6. The PMOS gates' resistors nearer than the NMOS gates', so that the two gates of a pair get
     about the same length of track: 12.6 uV at tt, 9.2 to 26.2 uV (sign-off run of this
     drawing). The row stays open, see the refresh ripple above.

  What moves out is the charge that reaches the floating plates of Cs, or V1 and g10, as a common
  mode, and the order in which the two switches of a pair open. We deleted couplings from copies of
  the extracted netlist and ran the ripple deck at tt in the same run folder, where the first
  drawing's netlist gives 20.2 uV.
  - First cut: deleting the refresh nets' couplings to the plates gave 149.7 uV, to rt, V1, g10,
    out and vbo 105.9 uV, and both 24.2 uV.
  - Fifth cut, first with the share inverters next to the switches (78.8 uV): deleting every
    coupling of the refresh nets other than to vss gave 7.8 uV. With those inverters 8 um away
    (39.0 uV), deleting the 0.04 fF from phshare to each plate gave 24.3 uV.
  - Fifth cut as listed (26.3 uV): 1.3 fF more on gsn and 1.2 fF more on gpn gave 18.5 uV, and
    4.8 and 4.4 fF gave 6.6 uV at tt but still 27.4 uV at ff_cold. The gate nets' loads set which
    switch of a pair opens last.

  A node's couplings to the two nets of a complementary pair (phshare and shareb, gsn and gsp,
  phpre and preb, gpn and gpp) cancel where they are equal. In the first drawing rt couples by
  0.79 fF to phshare and 0.79 fF to gsp, and those largely cancel, which is why its figure was
  lower than its couplings suggest.
- **Second operating point.** With the compact core the overload bench's operating point, with KLU,
  failed every stepping method and fell back on a solution with V1 at 1.38 V and 1 mA from vdd at
  ss_cold. The run then took its idle reference while the current still settled, and reported
  39.95 us. The default solver finds the right point (V1 at 2.14 V, 69 uA), so the overload and
  long-overload benches no longer use KLU. The ss_cold run took 129 s of wall time without it,
  beside a sign-off run, and gave 22.0 us.

## Extracted couplings

`make couplings` lists the largest extracted couplings into the sensitive nodes, from the core
configuration's extracted netlist (capacitance only, as Magic extracts it). The table below was
printed by `layout/couplings.py --top 3 --before` with the first drawing's netlist (Before) and
the compact drawing as signed off (After), both from `signoff run signoff/cuedrive_core.toml`.

| Node | Other net | Before (fF) | After (fF) |
|---|---|---|---|
| rt | ground (vss) | 3.459 | 2.254 |
| rt | vdd | 1.846 | 6.615 |
| rt | r1 | 3.733 | 0.908 |
| rt | out | 0.119 | 2.902 |
| rt | vbo | 0.281 | 2.070 |
| rt | v1 | 1.305 | 1.624 |
| v1 | ground (vss) | 17.403 | 16.648 |
| v1 | vdd | 5.963 | 8.804 |
| v1 | r1 | 6.838 | 4.697 |
| v1 | g10 | 2.957 | 4.515 |
| g10 | ground (vss) | 21.572 | 17.900 |
| g10 | v1 | 2.957 | 4.515 |
| g10 | out | 2.945 | 0.723 |
| g10 | vbo | 2.329 | 1.135 |
| g10 | pr1 | 0.732 | 1.110 |
| out | ground (vss) | 10.480 | 8.788 |
| out | v1 | 2.443 | 3.645 |
| out | vdd | 3.238 | 3.085 |
| out | g10 | 2.945 | 0.723 |
| out | rt | 0.119 | 2.902 |
| out | s8 | 2.545 | 2.622 |
| vbo | ground (vss) | 7.424 | 9.437 |
| vbo | g10 | 2.329 | 1.135 |
| vbo | v1 | 2.089 | 0.853 |
| vbo | pr2 | 0.905 | 2.088 |
| vbo | rt | 0.281 | 2.070 |
| vbo | rtc | 0.644 | 1.819 |
| vbo | pr3 | 0.923 | 0.755 |
| csv | ground (vss) | 8.537 | 3.082 |
| csv | vdd | 1.567 | 4.467 |
| csv | csg | 2.199 | 1.272 |
| csv | s8 | 0.711 | - |
| csv | g10 | - | 0.626 |
| csg | ground (vss) | 6.307 | 5.724 |
| csg | csv | 2.199 | 1.272 |
| csg | s8 | 1.059 | - |
| csg | out | 0.488 | - |
| csg | vdd | - | 0.255 |
| csg | gpn | 0.017 | 0.172 |
| s8 | ground (vss) | 29.586 | 23.907 |
| s8 | s7 | 1.373 | 3.373 |
| s8 | out | 2.545 | 2.622 |
| s8 | vbn | 1.710 | 1.765 |
| s8 | f2 | 1.747 | 1.480 |

The second table gives, for the same two netlists, each node's coupling to the first net of a
complementary refresh pair less its coupling to the second, in fF (first drawing / compact
drawing), and the third each gate net's total extracted capacitance. Both were computed from the
same netlists by a one-off Python script that is not in the project.

| Node | phshare - shareb | gsn - gsp | phpre - preb | gpn - gpp |
|---|---|---|---|---|
| rt | +0.75 / +0.00 | -0.79 / +0.00 | +0.03 / +0.00 | -0.00 / -0.02 |
| v1 | +0.03 / +0.00 | -0.52 / -0.02 | +0.00 / +0.00 | -0.06 / +0.00 |
| g10 | +0.01 / +0.00 | +0.37 / +0.02 | +0.00 / +0.00 | +0.02 / +0.00 |
| out | +0.00 / +0.00 | +0.00 / +0.00 | +0.00 / +0.00 | -0.73 / +0.00 |
| vbo | +0.02 / +0.00 | +0.50 / +0.00 | +0.00 / +0.00 | +0.50 / +0.02 |
| csv | +0.01 / +0.00 | -0.02 / -0.11 | -0.00 / +0.04 | -0.02 / -0.17 |
| csg | +0.00 / +0.00 | +0.02 / +0.10 | +0.00 / +0.03 | +0.02 / +0.17 |

| Gate net | First drawing (fF) | Compact drawing (fF) |
|---|---|---|
| gsn | 2.94 | 7.54 |
| gsp | 4.83 | 6.35 |
| gpn | 3.97 | 7.51 |
| gpp | 5.48 | 6.24 |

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
- **Phase stand-in.** A phase stimulus through an sg13g2 buffer cell stopped on a time step too
  small at ss_cold within tens of refresh periods, and one with 1 ns edges at ff_cold. A pulse
  source stopped by its count of pulses still set breakpoints, and one that fell within rounding of
  a run-rate edge stopped the time step too. The stand-in now drives the pins through 1 kOhm with
  3 ns edges at the run rate only. The sequence, start-up and ramp benches run the logic itself
  through buffer cells.
- **Current tolerance.** With the paired refresh on the extracted core, the overload bench at tt
  stopped on a time step of 2.5e-20 s at the end of a refresh edge, each time at another edge
  with a tighter reltol, trapezoidal integration, a 5 ns maximum step or a shunt on every node.
  Ideal resistors in place of the rhigh gates did not cure it either. A current tolerance of
  100 pA (abstol 1e-10, chgtol 1e-15) let the run finish, and every clocked bench set it.
  Edges of 5 ns in the phase stand-in also let it finish. The clocked benches keep abstol 1e-10
  but now run with chgtol 1e-12 to 1e-14 (simulation cost, below), and none of their runs
  stopped on a collapsed time step.
- **Logic-side wire loads.** The phase pins had only the shifters' input gates and the bench's
  1 kOhm, a node of a few ps, and the transfer bench at ff_cold stopped on a collapsed time step
  there at the end of a refresh edge. 50 fF on each of the six shifter inputs, the estimated wire
  from the logic, let it finish, as a pulse stand-in also did.
- **Steps onto an edge.** In the first sign-off run of the final core, nine runs of the transfer,
  supply-step, low-input-hold, long-overload and overload benches, most at ss_cold and ff_cold,
  stopped on a time step of 2.5e-20 s with trouble at node phpre. All five benches took steps of up
  to 20 ns; the idd, ripple and step benches, at 10 ns or less, never stopped. In a copy of the
  low-input-hold run at ff_cold the step before the stop was a full 20 ns one just ahead of a
  precharge edge: the next step landed inside the tanh edge, Newton failed, and every step cut from
  there failed as well, down to the minimum, while the state at the last accepted point was quiet.
  Raising the iteration limit to 100 changed nothing, and with phpre driven stiffly the same stop
  named sel2 instead, so the node named is only the first of many that fail. Copies with a maximum
  step of 10 ns, a looser voltage or current tolerance, 100 Ohm in place of the stand-in's 1 kOhm,
  or breakpoints ahead of each edge each let that run finish, and the looser tolerances and the
  smaller resistor were tried on no other run. The two tried more widely still stopped alone: the
  breakpoints moved the transfer run's stop at ff_cold to the supply ramp, and the second sign-off
  run, with steps of at most 10 ns, stopped in three runs at ff_cold (low-input-hold,
  long-overload both ways). With both, the stand-in's pulse sources setting a breakpoint ahead of
  every phase edge and steps of at most 10 ns, copies of those three runs and two perturbed copies
  of the low-input-hold run finished. In the sign-off run of this change, with both, only the
  overload run at ff_cold stopped, at a share edge 0.4 us after the overdrive ended, with trouble
  at node inp. With steps of at most 5 ns the overload bench finishes there: 6.2 us at ff_cold,
  and 8.6 us at tt and 22.7 us at ss_cold as before (`signoff sim signoff/cuedrive.toml overload`
  in a copy, extracted core, about 11 minutes a corner). With chgtol 1e-13 the overload, long-overload,
  supply-step and low-input-hold benches now take steps of up to 50 ns and finish at every corner.
  In a trial with 100 ns the long-overload run at ss_cold failed on a step into the output's slew,
  and with chgtol 1e-12 the overload and long-overload runs at ss_cold stopped under overdrive.
- **A grid point past the record.** The ramp bench's reference driver seemed to move by 10.16 mV
  on out and 0.8 % in current between refresh-period averages at every corner, so the ramp row gave
  no figure. 10.16 mV is 1.3 V in 128: the record ends a quarter clock past the clock grid, and
  linearize put its last point on the grid beyond the data, where the integrals held their last
  value, so the last period's averages lacked a quarter clock in 32. The bench now drops that
  point. A run of the ramp bench alone then gave 0.09 % at tt, 0.11 % at ff_hot and less at the
  slow corners (`signoff sim signoff/cuedrive.toml ramp`, extracted core); its ff_cold run ran out
  of the bench's 30 minutes beside a mismatch run, so the bench had 60. The clean-clone CI run
  gave 0.041 % at ff_cold, after more than 33 minutes. Since the cost was cut the run takes 8 to
  10 minutes at ff_cold and the bench has 15 (simulation cost).
- **Release on the ramp's end.** At the 3.0 V corners vdd reaches 3.0 V as the ramp ends, and a
  reset release at that instant set two breakpoints a rounding error apart in the start-up and
  ramp benches. The release now comes 1 ns later.
- **Clocked records.** At reltol 1e-4 and chgtol 1e-15 each refresh edge took about 125 accepted
  steps, and the 1 ms THD record with the refresh at 50 MHz took 862,000 of them and 54 minutes at
  tt on the extracted core, so the THD rows ran with the refresh stopped in its sharing state. The
  thd bench now runs the 5 kHz row with the refresh running, over 20 us of settling and two
  periods at reltol 1e-3 and chgtol 1e-12: about 35,000 steps and 2.0 to 2.9 minutes a corner.
  Against the old record and tolerances the figure moved by 0.11 dB at tt and 0.08 dB at ff_hot
  (`signoff sim`, extracted core). chgtol 1e-11 saved another 10 % of the steps but moved the
  figure at tt by 0.4 dB, with the higher harmonics rising out of the floor, so the bench stays at
  1e-12. The clocked 1 kHz record at gain 1, near -131 dBc at tt, moved by 0.5 dB with reltol 1e-4.
- **Refresh tones in the THD record.** The share kicks out by an amount that the signal
  modulates, so the spectrum holds tones at f_ref and f_ref plus and minus 5 kHz, the latter at
  -87 dBc at tt. Two periods at 5 kHz hold 625 refresh periods, so every tone and alias falls on
  a whole bin and none leaks into the harmonics. With the refresh running, THD is 2.1 dB above the
  stopped figure at tt, 4.3 dB at ss_hot and 0.1 dB at ff_hot. At 25 MHz it came to -113.4 dBc at
  tt against -111.4 dBc at 50 MHz, so the bench runs the harder 50 MHz. The 1 kHz stretch record would hold five times the edges,
  so that row still runs with the refresh stopped; `make thd-clocked` runs it clocked, and
  `make thd-stopped` gives the 5 kHz row with the refresh stopped.

## Simulation cost

Every transient with the refresh running pays for each phase edge, so the clean-clone CI run
grew to 74 minutes on 8 cores, with about 410 run-minutes in its sign-off run. We measured where
the steps go, then cut them bench by bench with solver options, step limits and records, keeping
every row at every corner, every sample count and every planted fault.

### What an edge costs

- At reltol 1e-4 and chgtol 1e-15, the options of every clocked bench then, a phase edge took
  about 125 accepted and 50 rejected time points (copies of the step bench's deck at tt, 3.2 us
  with 21 edges, extracted core). Most of them fall within 10 ns of the edge.
- ngspice bounds the truncation error of a charge by reltol times the larger of that charge and
  chgtol. At 1e-19 C the level shifters' nodes of a few fF took steps of 12 to 30 ps while the
  latch flipped. With the two phase shifters replaced by ideal ones in a copy of the deck, a
  diagnostic only, the edge fell to 65 points, so the shifters' flip took about 60. The tanh
  edge of the stand-in, the rhigh gate nets, the sharing of Cs and the loop's recovery took the
  rest.
- reltol 1e-3 with chgtol 1e-14 brought an edge to about 30 points (13 of them in the shifters),
  and chgtol 1e-13 to about 15. trap in place of gear and a larger trtol saved far less.
- Between edges the step limit sets the cost: 14 us at 5 ns is 2,800 points, half of the step
  bench's points once the edges were cheap.
- The co-simulated benches pay about three times as much for each point, since they carry a
  second driver as the reference and the logic in Icarus. About half of the ramp bench's points
  in its 1 ms record come from its step limit, which must stay below two clocks (logic outputs,
  below).

### Options and records

| Bench | Before | After | Record, clock |
|---|---|---|---|
| step, idd | reltol 1e-4, chgtol 1e-15, step at most 5 and 10 ns | reltol 1e-3, chgtol 1e-14, both 10 ns | as before |
| ripple | reltol 1e-5, vntol 1e-8, chgtol 1e-14 | chgtol 1e-13 | from 12 us in place of 20 us, 50 MHz |
| thd, 5 kHz row | refresh stopped, reltol 1e-4 | refresh at 50 MHz/32, reltol 1e-3, chgtol 1e-12 | 20 us and two periods in place of one period and four |
| thd, 1 kHz stretch row | reltol 1e-4 | refresh stopped as before, reltol 1e-3, chgtol 1e-12 | as before |
| overload, transfer | reltol 1e-4, chgtol 1e-15, 5 and 10 ns | reltol 1e-3, chgtol 1e-13, 50 and 10 ns, KLU | overload idles from 30.8 us in place of 50 us |
| long_overload | chgtol 1e-15, 10 ns, a reference driver | chgtol 1e-13, 50 ns, KLU, its own idle current as the reference | overdrive from 30.48 us |
| supply_step, low_input_hold | chgtol 1e-15, 10 ns | chgtol 1e-13, 50 ns | as before |
| sequence, startup | reltol 1e-4, chgtol 1e-15 | reltol 1e-3, chgtol 1e-13 | as before |
| ramp | reltol 1e-4, chgtol 1e-15, steps of 50 ns, logic delay 60 ns | reltol 1e-3, chgtol 1e-13, 70 ns, 75 ns | as before, 1 ms |
| model | THD records of one period settling and four | a quarter period and two | as before |

- **Shorter records.** Every shortened record starts from a state at least as settled as the one
  it replaced and tests the same case. The overload and long-overload benches tie M10's gate at
  the operating point to V1 - (rt - vbo), the voltage that the refresh leaves on Cb, through the
  same 1e9 H fixture that tied it to vbo. Tied to vbo, Cb started hundreds of mV from its target
  and the supply current near 15 times its settled value, which is why those benches waited; now
  it starts within 0.7% and has less than 0.02% left where the idle reference is read. The
  overload's idle stretch ends 30 refresh periods earlier than before, so that the overdrive meets
  the refresh in the same phase: its recovery time moves by up to a period with that phase
  (21.96, 22.84 and 22.32 us at ss_cold for other starts). The long overload's own idle current
  gave a reference within 0.08% of the second driver's at tt and 0.02% at ss_cold. The THD record
  holds 625 refresh periods in its two signal periods, so every refresh tone and alias falls on a
  whole bin (refresh tones in the THD record, above). The ripple record's detrend takes out what
  is left of Cb's settling 12 us in.
- **Clocks.** The benches keep their clocks. The thd bench runs the 5 kHz row at 50 MHz, the
  harder case at tt (-111.4 dBc against -113.4 dBc at 25 MHz).
- **KLU.** KLU gives the same transient about 25% faster, but in the benches with a reference
  driver it sent the operating point to a transient one and gave wrong starting states (supply
  step at ss_hot, falling: 0.78% in place of 1.92%), so only overload, long_overload and transfer
  used it. With the compact core it did the same to the overload benches (second operating point,
  above), so only transfer uses it now.
- **Start-up reference.** At reltol 1e-3 each edge's current spike is resolved by a few steps, so
  the period averages of the settled reference driver scatter by 0.1 to 0.3% (106 nA at tt and
  229 nA at ff_cold against the 63 and 86 nA of the check), and the run gave no figure. Tighter
  tolerances scattered as much at random, short of reltol 1e-4. The start-up bench now judges the
  reference's drift by the trend of a line fitted to those averages, held to the same 0.1% and
  10 uV as the range was before; it reads 0.2 to 61 nA over the five corners. A real drift shows
  in full in such a fit, but a wobble inside the stretch no longer fails it.
- **trtol.** A trtol of 14 saved a fifth of the ramp's steps at ff_cold, but stopped the ramp at tt
  and the start-up at ss_cold on collapsed time steps, so both keep 7.
- **Logic outputs.** d_cosim keeps only the last output change within one step, so no step may
  hold two clock edges that change an output. With 250 ns steps and a 300 ns output delay whole
  refresh phases went missing after hold in the ramp bench, which now counts the precharges after
  release and fails on a missing one.
- **Logic-side wiring.** The start-up run at ss_cold stopped on a collapsed time step at a buffer
  input with no capacitance. The co-simulated benches now put an estimated 10 fF of the logic's
  wiring on each buffer input.

### Runs and figures

Before: `signoff run signoff/cuedrive.toml -j 5` of the last landed benches with ngspice's
counters printed, on this machine while three other studies ran beside it (load about 9 on 8
cores), 133 minutes of wall time. Its start-up runs at ss_cold and ff_cold ran out of the default
30 minutes, so that run failed and its start-up total lacks them. After: the sign-off run of the
clean-clone CI run of this change (`HOME=$(mktemp -d) bash .ci/run` in a fresh clone, 8 workers),
24.5 minutes of wall time for the whole of .ci/run, 20 minutes for the driver's benches and 4 for
the planted faults. Run-minutes are each run's wall minutes added up (`python3 doc/run_cost.py`
on the run's out folder), and the points are ngspice's accepted time points of the bench's first
tt run.

| Bench | Run-minutes before | Longest before, min | Run-minutes after | Longest after, min | Accepted points at tt, before and after |
|---|---|---|---|---|---|
| ramp | 179.2 | 56.3 (ff_cold) | 31.7 | 9.6 (ff_cold) | 126,760 and 26,124 |
| overload | 86.1 | 19.8 (ff_cold) | 8.5 | 1.8 (ff_cold) | 171,282 and 18,400 |
| long_overload | 78.2 | 11.8 (ss_cold) | 9.7 | 1.1 (ff_hot) | 40,471 and 12,246 |
| startup | 62.7, and two runs over 30 | over 30 (ss_cold, ff_cold) | 19.3 | 5.6 (ff_cold) | 85,984 and 12,284 |
| supply_step | 43.0 | 3.7 (ff_cold) | 13.0 | 1.3 (ss_cold) | 13,151 and 3,449 |
| model | 17.3 | 4.4 (ss_cold) | 6.9 | 1.6 (ff_cold) | |
| model, fault low_tail_bias | 17.4 | 3.9 (ss_cold) | 7.0 | 1.6 (ff_cold) | |
| transfer | 24.6 | 5.8 (ff_cold) | 4.6 | 1.0 (ss_cold) | 67,105 and 13,328 |
| low_input_hold | 17.8 | 4.9 (ff_cold) | 4.3 | 1.0 (ff_cold) | 17,528 and 4,636 |
| ripple | 9.7 | 2.3 (ss_cold) | 5.8 | 1.3 (ss_cold) | 28,554 and 11,133 |
| sequence | 8.2 | 8.2 (tt) | 1.1 | 1.1 (tt) | 79,292 and 12,896 |
| thd | 3.5 | 0.5 (ff_cold) | 17.6 | 3.6 (ss_cold) | 10,013 and 35,278 (5 kHz row) |
| step | 4.3 | 1.0 (ss_cold) | 2.1 | 0.4 (ss_cold) | 14,098 and 4,252 |
| idd | 1.2 | 1.2 (tt) | 0.5 | 0.5 (tt) | 20,036 and 6,543 |
| loop, loopfit, noise, offset, dc_gain, thd_floor | 4.0 | 0.1 | 5.0 | 0.2 | |
| flow, rtl, and the faults small_cc and no_stability_check | 2.1 | 1.4 (flow) | 1.7 | 1.3 (flow) | |
| all | 559, and two runs over 30 | 56.3 | 139 | 9.6 | |

Each row's figures, before and after, at every corner and load where the row runs
(`python3 doc/compare_runs.py --by-row` on the two runs' out folders; the share is the move over
a tenth of the figure's distance to its limit, below 1 for a move within that tenth):

| Row | Points | Largest move, share of a tenth | Where | Before | After |
|---|---|---|---|---|---|
| dc_gain_error | 5 of 5 | 0.00 | ff_cold | 0.00320515 | 0.00320515 |
| dr_g1 | 5 of 5 | 0.00 | ff_cold cload=100p gain=1 | 86.3449 | 86.3449 |
| flow_hold_fast | 1 of 1 | 0.00 | tt | 0.1027 | 0.1027 |
| flow_hold_slow | 1 of 1 | 0.00 | tt | 0.5235 | 0.5235 |
| flow_routing | 1 of 1 | 0.00 | tt | 0 | 0 |
| flow_setup_fast | 1 of 1 | 0.00 | tt | 15.2972 | 15.2972 |
| flow_setup_slow | 1 of 1 | 0.00 | tt | 14.5868 | 14.5868 |
| function | 5 of 5 | 0.78 | ss_hot | 0.0901933 | 0.0909625 |
| function_sequence | 1 of 1 | 0.14 | tt | 0.0129373 | 0.0116928 |
| gm_g1 | 10 of 10 | 0.00 | ff_cold cload=125p gain=1 | 18.0626 | 18.0626 |
| gm_g248 | 30 of 30 | 0.00 | ff_cold cload=125p gain=2 | 11.9792 | 11.9792 |
| idd | 1 of 1 | 0.01 | tt | 62.9258 | 62.8891 |
| long_overload_idd | 10 of 10 | 0.13 | tt dir=1 | 0.0211369 | 0.148241 |
| loop_pair_damping (stretch) | 15 of 15 | 0.00 | ff_cold cload=100p gain=1 | 0.8716 | 0.8716 |
| low_input_hold_idd | 5 of 5 | 0.00 | ss_hot | 0.0263582 | 0.02271 |
| model_gbw | 5 of 5 | 0.00 | ff_cold | 6.88696 | 6.88696 |
| model_thd | 5 of 5 | 0.01 | ff_hot | 0.127 | 0.125 |
| offset_sigma | 1 of 1 | 0.00 | tt, sigma of 30 samples | 1.95113 | 1.95113 |
| overload_recovery | 5 of 5 | 0.46 | ff_cold | 6.22577 | 6.86026 |
| pm_g1 | 10 of 10 | 0.00 | ff_cold cload=125p gain=1 | 53.1991 | 53.1991 |
| pm_g248 | 30 of 30 | 0.00 | ff_cold cload=125p gain=2 | 53.5268 | 53.5268 |
| ramp_idd | 5 of 5 | 0.04 | ff_cold | 0.0410504 | 0.00232828 |
| refresh_ripple | 5 of 5 | 0.48 | ss_cold | 17.0556 | 17.3943 |
| rtl_bench | 1 of 1 | 0.00 | tt | 0 | 0 |
| rtl_reset | 1 of 1 | 0.00 | tt | 0 | 0 |
| settle_g1 | 5 of 5 | 0.04 | ss_cold cload=100p gain=1 | 0.464 | 0.4696 |
| startup | 0 of 5 | | | | |
| supply_step_idd | 10 of 10 | 0.12 | ss_hot dir=1 | 1.46756 | 1.36473 |
| supply_step_signal_idd | 5 of 5 | 0.12 | ss_hot vsig=1 | 1.42634 | 1.32636 |
| thd_floor | 5 of 5 | 0.00 | ff_cold | -124.725 | -124.725 |
| thd_g1_stretch (stretch) | 5 of 5 | 0.00 | ff_cold cload=100p fsig=1k gain=1 vpp=1 | -132.52 | -132.52 |
| thd_g4 | 5 of 5 | 1.05 | ss_hot cload=100p fsig=5k gain=4 vpp=2 | -110.636 | -106.368 |
| ugf | 5 of 5 | 0.00 | ff_cold cload=100p gain=1 | 6.27337 | 6.27337 |
| ugf_stretch (stretch) | 5 of 5 | 0.00 | ff_cold cload=100p gain=1 | 6.27337 | 6.27337 |

- **Every row moved less than a tenth of its distance but thd_g4,** whose case changed on purpose:
  it ran with the refresh stopped before and runs with it running now. Against the same clocked
  case at the old tolerances the figure moved by 0.11 dB at tt and 0.08 dB at ff_hot (the 1 ms
  record at reltol 1e-4 and chgtol 1e-15, 54 and 51 minutes, `signoff sim mk/thd_clocked.toml`
  on the commit before), against 4.4 and 2.2 dB allowed. At ss_hot, where the refresh costs most
  THD, a copy of the CI run's deck at reltol 1e-4 and chgtol 1e-15 over the same record gave
  -106.23 dBc against the bench's -106.37 dBc (337,461 accepted points, 20 minutes).
- **Start-up** has no figures before at ss_cold and ff_cold, where those runs ran out of time. At
  tt, ss_hot and ff_hot it gave 10.5772, 10.639 and 10.6323 us before and 10.5772, 10.639 and
  10.6523 us after.
- **The largest shares** are the transfer bench's gain error at ss_hot (0.0902 to 0.0910%, 0.78
  of its tenth), the ripple at ss_cold (0.48) and the overload recovery at ff_cold (6.23 to
  6.86 us, 0.46). The transfer figure depends on the step limit, because at gain 8 and ss_hot out
  still moves by about 140 uV/us when each level is read, so that bench keeps steps of 10 ns.

### A later start of the refresh

The overload bench, the longest of the benches that use the stand-in, ran at ss_hot and ff_cold
with the stand-in started a quarter and a half refresh period later (`signoff sim
signoff/cuedrive.toml overload --corner ss_hot,ff_cold --at ref_start=160n,320n`): all four runs
finished, with 15.16 and 15.12 us at ss_hot and 6.38 and 6.54 us at ff_cold. The supply-step
bench did the same at a quarter and a half of its 1.28 us period: all 12 runs finished, with 1.29
to 1.89% at ss_hot and 0.36 to 0.40% at ff_cold. The ramp, start-up and sequence benches take
their phases from the logic itself. The stand-in first held its periodic phases before ref_start too, so a
later start left Cs floating at the operating point and the step bench at tt failed its settling
window with kicks of 2.5 mV. It now holds precharge until ref_start.

## Open items

signoff/pending lists the rows and the parts of the plan that are not built yet, each with its
reason, and the sign-off run prints it after its verdict.

- The refresh ripple misses its row (above). The transfer and sequence benches average over whole
  refresh periods, so its kicks do not enter their gain figures.
- An overload still moves Cb by tens to hundreds of mV through the plate parasitics of Cs, most at
  ss_cold, and the refresh takes it back. With Cs beside its switches the plates carry 10.5 and
  7.7 fF against 13.5 and 10.3 fF, and ss_cold still takes 22.0 us against the row's 20 us.
- The phase margin at gain 1, 125 pF, on the extracted core is close to its row at ff_hot, because
  the core's wiring adds capacitance on V1 and g10. The compact core takes g10 from 36.0 to
  29.8 fF but V1 from 43.8 to 45.3 fF, and gives 51.3 deg against 50.5 deg, short of the 53 deg
  that the layout aimed at. V1's tracks to Cb's tab, Cp1 and the V1 switch are the next lever.
- Margins at their worst corner in the CI run of the compact core, against what the layout aimed
  at: phase margin at gain 1, 125 pF, 51.3 deg at ff_hot (aim 53 deg); unity-gain frequency at
  100 pF, 2.59 MHz at ss_hot (aim 2.75 MHz); dynamic range 81.3 dB at ss_hot (aim 82 dB). None of
  the three aims is reached; the rows themselves are met.
- The compact core is 11,804 um2, against the 10,000 um2 aimed at. The gate resistors' column and
  the gaps that keep the phase nets away from Cs take most of the difference.
- Clocked runs with the phase stand-in stopped on a collapsed time step when a step landed inside
  a refresh edge (simulator notes, steps onto an edge). With breakpoints ahead of every edge and
  a step limit in each clocked bench, every run of the sign-off run finishes; a new clocked bench
  needs the same, and its step limit and charge tolerance are checked at ss_cold and ff_cold.
- The supply-step bench's reference driver is still about 1% above its settled current at the
  check 46 us into the run at tt, and the low-input-hold bench's about 0.18% at 62 us, so both
  figures hold some of the reference's own settling from the operating point. Both stay far
  inside their 10% rows. Starting the reference with Cb at the refresh target, as the overload
  benches now do, would move the supply-step figures by about that 1%, more than a tenth of
  their distance to the row, so it was left for a change of its own.

The review cases and the run that covers each are in the design review table.
