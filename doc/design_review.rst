Design review
=============

The plan was reviewed before any design work by readings that worked concrete cases in small
Python models. Nothing was simulated then. Rows DR1 to DR11 are the findings of that review,
and rows C1 to C3 are three more cases that a second reading of the plan found. The table keeps
each finding with its fix, if any, and the test or run that now covers it. The figures of the rows
come from the sign-off run (``signoff run signoff/cuedrive.toml``, every bench on the extracted core)
at all five corners, as listed in the README's results table, unless a status names another run.
A row marked as listed stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 17 21

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR1
     - A core sized at typical and 100 pF by the low-power rule loses too much phase margin at
       gain 1 with 125 pF at the fast corners, where Cc, R2 and Gmc all fall and the doublet and
       cascode poles take more phase.
     - high
     - The sizing script raises GmL until its model, doublet and cascode poles included, gives
       60 deg at the worst case. ``make sizing`` prints the predicted figures for every corner
       and load.
     - Rows pm_g1 and gm_g1 of the loop bench at every corner with 75 and 125 pF.
     - Met on the extracted core. The sign-off run gives the lowest phase margin at ff_hot, 125 pF
       (README results table), with less margin than the schematic had because the core's
       wiring loads V1 and g10.
   * - DR2
     - Making M9 a ratioed copy of the mirror forces a choice between a mirror too small for its
       offset share and a long M9 whose low fT pulls the bandwidth under the row at ss_hot.
     - high
     - M10 and vbo alone set Iq, and the loop makes M9 carry the same. M9 is short (L 0.5 um)
       and the mirror M3/M4 is W 16 / L 2 um.
     - Rows offset_sigma (30 samples, fixed seeds), idd and ugf at ss_hot.
     - Met for the rows (README results table). The breakdown run (make offset-breakdown, 30 seeds,
       tt, schematic) gives input pair 0.80 mV, sinks 0.68 mV, R1 R2 0.44 mV and mirror 0.86
       mV, against the plan's 1.2, 1.2, 0.5 and 0.8 mV, with 1.95 mV for all devices
       together. The UGF at ss_hot is the closest margin.
   * - DR3
     - The mirror's pole-zero doublet sits inside the loop, a few times above the crossover, and
       costs phase that a two-pole analysis leaves out.
     - medium
     - The doublet is part of the sizing script's nodal model, which keeps it at five times the
       UGF or more.
     - Loop bench at tt, 125 pF, and the script's prediction beside the bench at tt, 100 pF in
       the README.
     - Met. The script's netlist mode and the loop bench at tt, 100 pF stand side by side in the
       README.
   * - DR4
     - The ladder always loads the output, so with a plain PMOS mirror the DC loop gain at gain 8
       leaves the gain error near the 0.1% row.
     - high
     - Cascoded PMOS mirror with long M3 and M4. The loop bench prints dc_loop_db, read at
       0.1 Hz.
     - Row function (transfer bench) at gain 8 at every corner, and dc_loop_db of the loop bench.
     - Met for the rows. The DC gain row (operating points at two input levels, every gain) holds at
       every corner, and the V1 clamp was made smaller for it (design notes). dc_loop_db read
       at 0.1 Hz with the clock stopped still falls below the plan's 84 dB budget at gain 8 at the
       hot corners.
   * - DR5
     - At a fixed bias current the thermal noise grows with temperature, so a core that meets
       the dynamic range at 27 C comes close to the 80 dB row at 125 C.
     - medium
     - Noise budget set at 125 C and Gm1 of at least 45 uS. The sizing script prints the noise
       share of each device group.
     - Row dr_g1 at every corner.
     - Met. The sign-off run gives 81.3 dB at ss_hot, the lowest corner, and 84.0 dB at tt
       (extracted core). The bench prints only the total, so the per-device shares come from the
       sizing script's model alone.
   * - DR6
     - An overload swings V1 by volts. Cb carries this to M10's gate, the pseudo-resistor diodes
       conduct and Cb loses charge, so Iq stays wrong for seconds when warm and hours when cold.
     - high
     - A PMOS diode each way clamps V1 to r1, a replica of its quiescent level. The
       pseudo-resistors have three diodes each way.
     - Overload bench at every corner, project row overload_recovery (at most 20 us).
     - Open at ss_cold (listed in signoff/pending). The clamp still keeps the pseudo-resistors
       off. With two precharge clocks and Cs's top plate on the g10 side the sign-off run gives
       8.6 us at tt, 15.7 us at ss_hot, 6.2 us at ff_cold and 2.9 us at ff_hot, but 22.7 us at
       ss_cold, where the overload moves Cb furthest through the parasitic charge of the floating
       Cs plates. The ff_cold run first stopped on a collapsed time step and now finishes
       (design notes, simulator notes). A Cs of twice the size had made it slower, not faster
       (24.9 us at tt, 39.9 us at ss_hot, overload bench, schematic core, before the plate swap).
   * - DR7
     - Hold is counted from reset, not from the supply. A reset released while vdd still ramps
       leaves Cb charged to the wrong level and ready high with Iq far off.
     - high
     - rst_n stays low until vdd reaches 3.0 V and vddd 1.08 V, from the chip's supervisor. The
       macro has no supply monitor of its own, because it would duplicate the chip's.
     - Start-up bench with a 20 us ramp, reset released at 3.0 V and a 50 MHz clock.
     - Met at every corner: 10.6 us at worst (ss_hot) in the sign-off run. The record ends 45 us
       after release.
   * - DR8
     - No corner run made the level shifters flip, and at slow NMOS, 1.08 V and -40 C the latch
       has far less overdrive than at typical.
     - medium
     - Shifters sized for three times the needed pull-down at slow NMOS, 1.08 V and -40 C. The
       transfer bench steps every gain through sg13g2 buffer cells and the shifters.
     - Row function at every corner. One crossing run at sf outside CI.
     - Met. The transfer bench flips every shifter at every corner (README results table), and the
       sf and fs crossings flipped them too (doc/crossings.md).
   * - DR9
     - While hold ties M10's gate to vbo only M9 drives the load, and the gain-1 margin drops.
       The part is in this state after every reset.
     - low
     - 300 kOhm of rhigh in series with the hold switch, so M10's gate follows Cb at the
       crossover.
     - Loop bench with hold = 1, gain 1, 125 pF at every corner, as the project's stretch row
       pm_g1_hold, which gates nothing.
     - Superseded. The hold switch is gone: hold is the refresh at its fastest rate, so the loop
       after reset is the loop of normal operation, and the stretch row pm_g1_hold was
       dropped.
   * - DR10
     - Two gain pins of a legal change that arrive with a little skew can be sampled between
       their edges. The logic then sees an illegal code for a cycle and raises err_o.
     - low
     - A synchronised code counts only once it has been stable for two cycles
       (rtl/cuedrive_ctrl.sv).
     - The rtl bench (benches/rtl/) changes two pins one clock apart, through 0011 and
       through 0000, and once with 2 ns of skew, at 50, 33.3 and 25 MHz. Row rtl_bench.
     - Closed. Row rtl_bench gives 0 failures in the sign-off run, and the planted fault
       no_stability_check fails it.
   * - DR11
     - The CI estimate came close to its time limit on two cores, with the THD stretch run and
       the co-simulations the longest.
     - medium
     - Each long bench is timed once before the CI budget is set. Every bench sets minutes to
       about twice its longest run, and the clocked benches take the looser charge tolerance,
       step limits and records of the design notes (simulation cost).
     - Wall time of the whole sign-off run and of the clean-clone CI run; the cost table of
       ``python3 doc/run_cost.py build/signoff/cuedrive``.
     - Met. The clean-clone CI run takes 24.5 minutes on 8 cores, its sign-off run 139
       run-minutes, and the longest run (ramp at ff_cold) 9.6 minutes, against 74 minutes and
       about 410 run-minutes before the cost was cut (README, run times). It was not run on 2
       cores, where 139 run-minutes come to about 70 minutes.
   * - C1
     - vdd moves within 3.0 to 3.6 V after hold has ended. V1 follows the supply but Cb keeps
       the old level, so M9 and M10 are over- or under-driven for seconds.
     - high
     - None in the design yet. The fix would be to assert hold again after a supply change.
     - Bench supply_step, the project's row supply_step_idd (supply current within 10% of its
       settled value 35 us after a 0.3 V step).
     - Fixed by the refresh (DR14). The rows supply_step_idd and supply_step_signal_idd hold at
       every corner (README results table).
   * - C2
     - An overload during hold, such as inp held at 0 V through power-up, or one that lasts
       seconds, leaves Cb charged against a clamped V1, so M10 starts far from its quiescent
       current.
     - high
     - The clamp limits V1 to about a threshold voltage from its quiescent level, and a 20 us
       overload recovers within its row (DR6).
     - Bench low_input_hold, the project's row low_input_hold_idd (inp at 0 V through hold, then
       mid-scale; supply current within 10% of its settled value). The overload bench covers a
       20 us overload. An overload of seconds is not benched.
     - Fixed by the refresh. The rows low_input_hold_idd and long_overload_idd hold at every corner
       (README results table).
   * - C3
     - A start-up figure taken against the end of the record passes even when the output has
       settled to a wrong quiescent current.
     - medium
     - Measure ready_us against a reference operating point within a band, and fail when the
       band is never entered or is left after hold.
     - Start-up bench, row startup.
     - Fixed. The start-up bench runs a second driver at the final supply with hold high as the
       reference, since a co-simulated run takes one analysis only, and fails when out or the
       supply current never enters a 1 mV and 2% band or leaves it later than 1 us after hold
       ends. With a 16-cycle hold the run fails.

Second round: the level shift's memory
--------------------------------------

The first build showed that Cb keeps V1 - vbo from the end of hold (C1 and C2 above). A current
monitor with a re-hold from the logic was reviewed from the specification and the plan alone and
rejected on DR12 to DR16. The switched-capacitor refresh of Cb towards a replica rt was then
reviewed the same way (DR17 to DR22) and built. The figures come from the sign-off run of this
change on the extracted core at all five corners unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 17 21

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR12
     - M10's gate follows V1 above a few hertz, so a monitor on g10 carries half the load current
       and a large signal keeps a qualification count re-holding.
     - high
     - No current monitor. The refresh shares a capacitor charged to rt - vbo, which carries no
       signal, across Cb.
     - Rows supply_step_signal_idd (5 kHz sine on the input) and thd_g4 (refresh running).
     - Met. The supply current after a 0.3 V step with the sine on the input stays within the row at every corner (README results table). With the refresh running, THD at 5 kHz is -111.4 dBc at tt and -92.3 dBc at ff_hot (thd bench, extracted core).
   * - DR13
     - A replica small enough for 2 uA has 14 mV of threshold sigma, so a comparator on it faults
       at the right Iq for many parts.
     - high
     - No comparator. The refresh error is charge injection, and rt is a replica of M9 and M10
       at a twelfth to a sixteenth of their width.
     - Mismatch runs of the idd bench (30 seeds, outside CI) and row offset_sigma.
     - Met for the idd row. Over 30 fixed-seed samples at tt with the refresh running, the supply
       current ranges from 52.2 to 75.2 uA, sigma 5.45 uA (signoff sim of the idd bench with 30
       samples, extracted core, outside CI), all under the 120 uA row. The offset sigma is in the
       README.
   * - DR14
     - A window of 15% never corrects a 30 mV supply step, and a re-hold with a signal present
       stores the signal's instantaneous level.
     - medium
     - The refresh drives Cb to rt - vbo continuously, and the signal does not enter the target.
     - Rows supply_step_idd and supply_step_signal_idd, both step directions.
     - Met at every corner for both step directions (README results table). Before the refresh the same case ended 117 to 137% off.
   * - DR15
     - A re-hold during an overload stores the clamped level, so Iq is far off after release.
     - medium
     - No re-hold. The clamp keeps the pseudo-resistors off, and the refresh corrects what an
       overload leaves.
     - Rows overload_recovery (20 us) and long_overload_idd (100 us each way).
     - Split. The long overload holds its row at every corner, 0.82 % at worst (ss_cold). The 20 us overload misses overload_recovery at ss_cold only, 22.7 us (see DR6; listed in signoff/pending).
   * - DR16
     - Recovery counted in clock cycles takes longer at a slow clock than the 35 us budget.
     - medium
     - tau = Cb/(f_ref Cs) scales with the clock, so the datasheet states 25 MHz as the lowest
       clock, and the Iq benches run at it.
     - Benches supply_step, low_input_hold, long_overload and ramp at 25 MHz.
     - Met at 25 MHz, see DR14, DR15 and C2.
   * - DR17
     - With the clamp's r1 as the target, an overload pushes the first stage's current into r1,
       which moves it, and the refresh carries Cb there.
     - high
     - A dedicated target replica rt that the clamp does not touch. r1 keeps about 8.7 uA at tt,
       more than the 6.2 uA tail that the first stage can push.
     - Rows overload_recovery and long_overload_idd.
     - See DR15.
   * - DR18
     - Injection error is q/Cs, and asymmetric shifter edges put the g10 switch's whole charge on
       g10.
     - medium
     - PMOS switches on the V1 and rt side, NMOS on g10 and vbo. Cs is 0.29 pF. The g10 side
       first ended a clock before the V1 side through its own shifter. Since the third round both
       switches of a pair switch together from one phase, so the shifters' unequal edges no longer
       skew a pair.
     - Row idd against the refresh-settled current; the Iq benches' reference drivers, and the
       long overload bench's own current before the overdrive.
     - Met for the rows. Cb settles within about 6 mV of rt - vbo at tt (ripple study, schematic), about 2% of Iq, and the Iq rows compare against a driver with the same offset.
   * - DR19
     - A ripple at f_ref of -80 dBc of the 1 Vpp sine, folded into the band by a sampling ADC,
       takes the dynamic range under 80 dB.
     - medium
     - Ripple at most 10 uV rms on out at gain 8, in a transient.
     - Row refresh_ripple (bench ripple, gain 8, refresh at 50 MHz).
     - Open (listed in signoff/pending after four recorded attempts, design notes). The paired scheme gives 20.2 uV at tt and up to 43.2 uV at ff_cold on the extracted core, against 4.2 uV at tt on the schematic.
   * - DR20
     - Each phase edge costs many time steps, so a clocked THD record runs for minutes to hours.
     - medium
     - The 5 kHz row runs with the refresh at 50 MHz over two periods at looser tolerances. The
       1 kHz stretch row runs with the clock stopped in its sharing state, and its clocked
       record is the make target thd-clocked.
     - Bench thd (row thd_g4), make thd-clocked, run times in the README.
     - Met. An edge cost about 125 accepted time points at the tolerances of every clocked
       bench then, not 15 to 20, mostly in the level shifters' few-fF nodes under a charge
       tolerance of 1e-19 C. At reltol 1e-3 and chgtol 1e-12 to 1e-14 it costs 13 to 30 (design
       notes, simulation cost). Row thd_g4 runs with the refresh at 50 MHz at every corner and is
       met, -111.4 dBc at tt and -92.3 dBc at ff_hot, at 2.0 to 3.6 minutes a corner in the
       clean-clone CI run.
   * - DR21
     - A replica at another drain voltage and current density gives M9 and M10 unequal currents
       at V1 = rt, so Iq drifts after every hold.
     - medium
     - Hold is the refresh at clk/6, one target. rt has a cascode that holds its NMOS drain near
       out, and its PMOS is sized for its short drain. The Iq rows take their reference from a
       driver whose refresh has settled.
     - Rows startup, ramp_idd and supply_step_idd at every corner.
     - Met. supply_step_idd and startup hold at every corner, and ramp_idd gives 0.09 % at tt and
       0.11 % at worst (ff_hot), once the ramp bench stopped counting a grid point past its record
       (design notes). Figures from the CI run (README results table).
   * - DR22
     - The top carried no refresh phases and only five shifters.
     - low
     - The top has the phase pins and their shifters: three and seven at first, two (phshare and
       phpre) and six since the third round.
     - Benches sequence, startup and ramp, which run the phases from the logic.
     - Fixed. The sequence, start-up and ramp benches run the logic's phases through sg13g2 buffers and the six shifters.

Third round: the refresh with paired edges
------------------------------------------

The refresh as first built put about 1 mV on out at gain 1 at every share, because the g10-side
switch opened a clock before the V1-side switch and M10 alone carried its charge for that clock.
The paired scheme, in which both switches of a pair switch together from one phase through a local
inverter and rhigh gate resistors, was reviewed from the specification and the plan alone by one
independent reading, and built with the fixes below. The figures come from the runs that each row
names.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 23 17 21

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR23
     - The PMOS and NMOS charges balance only at one corner. On the schematic the ripple needs the
       PMOS switch at L 0.6 um or more at ss_cold and at 0.53 um or less at ff_hot, so no length
       meets 10 uV at every corner, and a lower refresh rate barely helps because each kick decays
       with the gain-8 loop.
     - high
     - No fix in this round. Switches of one type cancelling each other, for example same-type
       dummies on the opposite edge, are the next case. The ripple row stays listed with its best
       figure.
     - Row refresh_ripple at every corner; settle_g1 at every corner.
     - Not met (listed). On the extracted compact core the ripple is 12.7 uV at tt, 16.1 uV at
       ss_cold, 21.0 uV at ss_hot, 26.2 uV at ff_cold and 9.2 uV at ff_hot; settle_g1 holds at every
       corner, 0.67 us at worst (ss_hot). On the schematic the scheme gives 14.2 uV at ss_cold and
       15.5 uV at ff_hot; both PMOS switches in an n-well tied to rt bring that under 5.1 uV on the
       schematic, not built yet (design notes, refresh ripple).
   * - DR24
     - With the complements made inside the core, each phase line that couples into V1 or g10
       adds several units of charge against the fraction of one unit that the PMOS length trims,
       so the extracted core loses the balance.
     - high
     - In the compact core Cs stands between the amplifier and the refresh switches, and the gate
       and phase nets run the other way to the gate resistors. Each switch has its source on V1, rt,
       g10 or vbo, the plates take the lowest tracks under a supply track, every gate track has supply
       wires beside it, and the PMOS and NMOS gates of a pair get about the same length of track. The
       couplings of the refresh nets to rt, V1, g10, out and vbo came to at most 0.02 fF in the
       extraction, and to the plates at most 0.17 fF, each switch's gate to its own plate.
     - Rows refresh_ripple and settle_g1 on the extracted core at every corner; the coupling
       figures of the extracted netlist (design notes).
     - Partly met. The couplings into V1 and g10 came to 0.02 fF, not 0.01 fF, and the extracted
       compact core's ripple (12.7 uV at tt) is four times the schematic's (3.2 uV). One fF of
       unequal load on the gate nets moves it by 5 to 12 uV (design notes, a compact core).
   * - DR25
     - Ripple figures of a few microvolts lie near the solver's own tolerance on out, and an error
       that repeats every refresh period would count as ripple.
     - medium
     - The ripple deck states its options (gear, reltol 1e-5, vntol 1e-8). Its floor was shown once
       at tt on the extracted core.
     - Runs of the ripple bench at tt outside CI: phases held in the sharing state, and reltol 1e-6.
     - Met. With the phases static the bench gave 0.31 uV rms, and at reltol 1e-6 the ripple moved
       from 19.23 to 19.09 uV rms, both within 1 uV.
   * - DR26
     - A sigma over printed magnitudes understates the spread.
     - low
     - Sigma taken over the signed gain-8 error.
     - The dc_gain bench, 30 samples at tt, signed error printed.
     - Met. Sigma 0.047 % (README, mismatch).
