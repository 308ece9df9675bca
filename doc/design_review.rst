Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirement and the plan. Each finding below is a failing case worked by hand
from the PDK model files. The fix column says what the design does now, and
the last column names the run that covers the case. A second reading of the
plan added the two R cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 0 to 70 C. With V_TH plus a pure PTAT term in V_BIAS, the kit's
       voff (-0.105 V, no temperature coefficient) and ute = -1.81 leave a
       current drift near 20 %.
     - high
     - MD2 is a stack of 15 MR units in strong inversion at 400 nA, so voff
       leaves V_BIAS and V_OV holds a large part that rises slower than T.
       Three subthreshold pairs add the PTAT rest. The zero-TC point was
       placed by a sweep of MR and MD2 lengths and the pair count.
     - ``overdrive`` design bench at tt, ss_cold and ff_hot, the ``temp``
       bench at every corner (row temp_drift), and the ``model`` bench under
       the planted MD2 feed fault (row model_drift).
   * - DR2
     - ss_cold, 1.62 V. The pfet_01v8 threshold is near 1.1 V, so a pg diode
       in moderate inversion leaves no room for an nfet cascode.
     - high
     - Every pg pfet runs in weak inversion (W/L 2 per unit, ten units per
       200 nA branch). No nfet cascode sits under a pfet diode. The amplifier
       has a pfet input pair on va and vb near 0.45 V.
     - ``op``, ``line`` and ``startup`` benches at ss_cold.
   * - DR3
     - ss. A narrow MR and a wide MD2 fall in different model bins, so the
       current drops by 27 % and cannot be trimmed back.
     - high
     - MD1, MD2, MR, MA, MB and the pair devices are all W of at least 7 um
       per device, with L of 10 or 20 um, outside the 4 to 8 um bin. MD2 and
       MR use the same W 7 L 20 unit.
     - ``trim`` bench at ss_cold and ff_hot (row iout_trimmed).
   * - DR4
     - tt, 30 samples. The budget left out the voff mismatch, the reuse of
       the first pair's ratio, the loop factor and each output's own pfet.
     - high
     - Each bias-generator pair sets its own ratio from its own tail. The
       large devices (MR 1,400 um2, MD2 2,100 um2, MB 2,400 um2, each mirror
       output 218 um2) give a sigma/mean of 3.1 to 3.2 % in the ``op`` bench
       of ``signoff run signoff/azuref.toml`` (2.3 to 2.5 % on the first built
       design, whose MD2 had 30 units).
     - ``op`` bench, 30 fixed-seed samples at tt (rows mismatch_out1 to 3).
   * - DR5
     - tt, 1 us ramp to 1.98 V. The start-up pulls pg down, vb charges to
       vdd, and the amplifier latches ctrl at its off rail.
     - high
     - ctrl is now the gate of the nfet that sets the pg diode current, so
       its conducting end is high. While armed, the start-up switches the
       amplifier off, holds ctrl at a set level and pulls pg down. It
       releases on the sense copy of branch A (DR8), which needs vbias up.
       The amplifier has balanced pull-downs so that it drives ctrl low when
       vb leaves its input range.
     - ``startup`` bench, free start and a start with ctrl held at 0 V until
       the rail reaches 1.62 V (rows startup_settle and startup_alive).
   * - DR6
     - tt. A Miller capacitor across two high-impedance nodes leaves a
       right-half-plane zero and about 30 degrees of margin.
     - high
     - MA and MB are both diode-connected, so va and vb are low-impedance
       and ctrl is the only high-impedance node. A 6.4 pF cap_mim_m3_1 on
       ctrl is the dominant pole, below the MR stack and pg poles near
       30 kHz. No nulling device is used.
     - ``loop`` bench at every corner (row phase_margin).
   * - DR7
     - The drift budget summed to exactly 3 % with nothing for extraction,
       and the area budget had no room for the larger devices of DR4.
     - medium
     - Drift is budgeted as 1 % curvature, 1 % residual and 1 % for the
       extracted netlist. Area has no limit and is reported.
     - ``temp`` bench at every corner. Area rows wait for the layout.
   * - R1
     - The nulling transistor of the plan, gate on vbias and channel at vb,
       is cut off, so the capacitor is disconnected near the unity-gain
       frequency.
     - high
     - Does not arise. The compensation has no nulling device, because the
       loop has one high-impedance node (DR6).
     - ``loop`` bench at every corner.
   * - R2
     - 1 ms ramp to 1.98 V. Holding ctrl off until the ramp ends uses 182 of
       the 200 us allowed after the rail reaches 1.62 V.
     - high
     - The startup bench releases ctrl when the rail reaches 1.62 V, and the
       200 us still count from that moment.
     - ``startup`` bench, held case, every corner, both ramps and ends.
   * - DR8
     - ss_cold, 1 ms ramp to 1.62 V. The first start-up sensed a copy of
       branch B with its gate on vb, which rises to 1.3 V exactly while MR is
       off. It released with the output at 9 nA, the amplifier drove ctrl to
       0 V and the outputs sat below 10 nA for about 400 us.
     - high
     - The release sense is a copy of branch A (six MA fingers, gate on va)
       over four MR units on vbias, against a pull-up in ratio to the core
       current. It only wins once the MR units conduct at their working
       resistance. While armed, the amplifier is switched off and ctrl is
       held at a set level, so vb running above va cannot latch ctrl low.
     - ``startup`` bench, free and held starts, every corner, both ramps and
       both supply ends (rows startup_settle and startup_alive), and the
       ff_cold crossing of ``make crossings``.
   * - DR9
     - ss_cold. With the compensation cap fixed on ctrl, the loop crossover
       falls with the square of the current, from 4.67 kHz at 95 nA to
       90 Hz at 10 nA, so a hand-over well below nominal cannot settle.
     - high
     - The start-up holds ctrl at a level that runs the core near or above
       nominal, and hands over from there: 1.14 to 1.26 times nominal at tt,
       ss_cold and ff_hot (``loop`` bench in ``signoff run``) and 0.86 to
       1.62 times at the crossings. The bias generator's slow nodes were
       sped up (MD2 at twice the current in half the stack, four times the
       current in the last pair), which also made room for a 6.4 pF
       compensation cap.
     - ``loop`` bench at every corner: pm_deg at nominal (row phase_margin)
       and pm_release_deg at the held ctrl level (row phase_margin_release).
       The plan's loop case at a tenth of the current is not run, because
       the loop now takes over near nominal.
   * - DR10
     - Free start, 1 us ramp. The hold overdrove the core to 4 to 7.7 times
       nominal, and the amplifier switched on with vb 90 to 135 mV above
       va, so the current fell to half and start-up missed 200 us at
       ss_cold and ff_hot.
     - high
     - The boost pulls pg toward a target near 1.2 times nominal instead of
       overdriving it, vbias is lifted by a follower of its own, and the
       release has two steps: the boost stops on a timer, ctrl stays held
       for a second timer, then the amplifier, which now runs from
       power-up, takes ctrl.
     - ``startup`` bench at every corner, both ramps and ends, free and
       held (rows startup_settle, startup_peak), and ``make
       startup-mismatch`` (10 samples at ss_cold and ff_hot, 1 us ramp,
       outside CI, Design notes, Start-up as a timeline).
   * - DR11
     - Same runs. Every output rested at zero for 23 to 33 us after the rail
       reached 1.62 V.
     - medium
     - The pg pull-down has a 1.5 to 3 uA tail, the hold reference starts
       within about 3 us, and the mirror's cascode gate is pulled low while
       boosting, with its bias at 32 nA.
     - ``startup`` bench, row startup_dead (at most 10 us).
   * - DR12
     - The loop row at the release current judged ctrl held without the
       boost, a state the transient never reached.
     - medium
     - With the new start-up the hand-over happens from exactly that held
       state, with the amplifier already running. The handover bench
       applies the held vb - va as the amplifier's input offset, which is
       its input at the hand-over, and a second operating point near 80 nA
       covers the lowest current after the hand-over (82 nA at ff_hot with
       1.62 V in scratch start-up runs).
     - ``handover`` bench, rows phase_margin_release and phase_margin_low,
       met at every corner since the fix of DR23.
   * - DR13
     - The amplifier, start-up and mirror schematics carried no estimated
       wire loads.
     - low
     - Each of the three schematics loads every port and every net that
       spans the block with half the perimeter of its planned square of
       minimum-width metal1 at 0.0848 fF/um. The amplifier and mirror
       loads moved the phase margin by at most 0.10 degrees and the output
       and supply currents by less than 0.001 % in the loop and op benches
       at tt and ff_hot. The start-up's loads were not measured alone.
     - Every bench that includes the three schematics.
   * - DR14
     - ss_cold, 1 us ramp. The start-up budget had no phase for the hold, so
       the dead time and the peak were not budgeted and the hand-over came
       with v0 and vbias far above their levels.
     - high
     - The start-up runs as four phases (arm, boost, relax, run), each with
       its supply cost in the Design notes, sections Start-up as a timeline
       and Hand-over and re-arm. The 150 us target is met in 8 of 12 cases
       and missed at 1.98 V with the 1 us ramp at tt and ss_cold, with the
       1 ms ramp at ss_cold and at ff_hot with 1.62 V, where the hold
       reference sets the held current 17 to 55 % off final.
     - ``startup`` and ``disturb`` benches (rows startup_dead,
       startup_peak, disturb_recover, disturb_rearm_step).
   * - DR15
     - ss_cold, reference settled, power-down released. With the arming leak
       gated for power-down, the leak alone lifts sense to the inverter
       threshold, 18 to 41 us late.
     - high
     - Open. Power-down is not built yet. Its plan pulls sense to vdd while
       enable is low, so that the hold starts as enable rises.
     - No run yet.
   * - DR16
     - The trim search decides during the start-up and without a
       calibration current, and stores a wrong code with done.
     - high
     - Open. The trim search is not built yet (signoff/pending). Its plan
       waits for a ready count after the hand-over, restarts on a re-arm or
       power-down and raises done only when the last decision brackets cal.
     - No run yet.
   * - DR17
     - tt, cal at 100.0 nA. A plain three-decision search truncates and can
       leave a full step of error.
     - medium
     - Open. The planned search adds a half-step leg to the compared output
       during every decision, so that it rounds.
     - No run yet.
   * - DR18
     - ff_hot, loop at the hand-over. A 10 nA leg set at equal area adds
       44 % gate to pg and costs about 8 degrees.
     - medium
     - Open. The 10 nA range is not built yet (signoff/pending). Its plan
       splits each output after the cascode and leaves pg alone.
     - No run yet.
   * - DR19
     - ff_hot, 1.62 V, 1 us ramp. The amplifier takes over while vbias is
       44.5 mV low, and the output settles on the 31 to 41 us mode of the
       bias generator's positive-feedback loop.
     - high
     - Partly met. The hold current comes from a small copy of the core's
       law (Hand-over attempt 4, reworked for DR31), and the held current
       is within 3.6 % of final in every case with the 1 us ramp but this
       one (6.3 %). This case settles in 132.1 us instead of 188.8 us, and
       every start-up within 132.1 us (run Q2). The release step is met
       everywhere. The held current and the vbias and vb - va rows stay
       out of reach in signoff/pending with their best figures, after the
       four recorded attempts.
     - ``startup`` bench (rows handover_held_error, handover_vbias_error,
       handover_vba_error, handover_release_step and startup_settle) and
       ``step`` bench (stretch row step_recover).
   * - DR20
     - 10 mismatch samples at ff_hot with 1.62 V: six miss 200 us, and at
       ss_cold with 1.98 V three exceed 200 nA of peak.
     - high
     - Met. ``make startup-mismatch`` samples ss and ff transistors at 0
       and 70 C and both supply ends, 80 samples. On commit 86ca89b every
       sample settles within 183.6 us and peaks at most 182.3 nA (Design
       notes, Hold that tracks temperature).
     - ``make startup-mismatch``, outside CI.
   * - DR21
     - ss_cold, 1.62 V, dip to 1.0 V for 50 us. The core stays half alive,
       the start-up does not re-arm and recovery takes 190.7 us.
     - medium
     - Met. The start-up re-arms when the rail falls within about 0.4 V of
       vbias after a release, through a latch that a slow first ramp cannot
       trip. Every dip of the dip bench at ss_cold and ff_hot recovered
       within 142.6 us on commit 2ced74f (not rerun since), and the disturb
       bench's dips recover within 120.7 us at every corner (run Q2).
     - ``make dip`` (24 cases, outside CI) and the ``disturb`` bench with
       its dip to 1.0 V for 50 us (rows disturb_recover and
       disturb_rearm_step).
   * - DR22
     - ss_cold, a rail step from 1.62 to 1.98 V during the boost. The hold
       follows the rail and settling takes 201.8 us.
     - medium
     - Met. The hold current moves about 1 % over the rail, and the case
       settles in 128.0 us at ss_cold with the held current 3.1 % high
       (run Q2).
     - ``startup_step`` bench (rows step_start_settle, step_start_dead,
       step_start_peak and the four step_start hand-over rows).
   * - DR23
     - ``signoff sim`` of the handover bench at ss_cold. Under the
       sign-off's ngspice settings (ng_nomodcheck with ngbehavior=hsa) the
       free-loop operating point after the held one failed Newton, gmin
       and source stepping, and the transient fallback rose into the dead
       core, so phase_margin_release and phase_margin_low had no figure.
     - medium
     - The loop and handover benches share one opened-loop netlist
       (benches/open_loop.spice) and start, like every bench that solves an
       operating point, from a 0.6 ms power-up whose end sets the nodesets.
       After the held operating point the handover bench moves the nodesets
       of pg, ctrl, va, vb, vbias, v0, v1 and v2 to the held levels with
       alterparam and reset, and solves the free loop from there.
     - ``handover`` bench at every corner: rows phase_margin_release and
       phase_margin_low, and the own rows handover_operating_current,
       handover_powerup_match, handover_release_current and
       handover_low_current.
   * - DR24
     - The psr bench at ss_cold solved its operating point at 34.4 nA
       through the transient fallback and reported 268 %/V. Its nodesets
       gave pg as 0.9 V absolute and left out the start-up's timers and
       sense.
     - medium
     - benches/settled.spice sets nodesets for every node with a second
       stable state (core, bias generator, cascode gate, the start-up's
       latches, timers, sense, hold and casdown), the rail-following ones
       from vdd. benches/powerup.spice moves the analog levels to the end of
       a power-up in the same deck, and benches/powerup_check.spice prints
       the operating current and its difference from the power-up. The
       temperature sweep walks from that state with explicit nodesets,
       because ngspice's DC continuation hopped between states.
     - Own rows BENCH_operating_current (90 to 115 nA) and
       BENCH_powerup_match (at most 0.1 %) for the temp, trim, psr, loop,
       handover and noise benches at every corner, and
       noise_band_current, and temp_walk_step (at most 2 % between
       neighbouring points). The ``model`` bench refuses a deck
       whose operating point is more than 0.1 % from its power-up, whose
       walk steps by more than 2 % or that needed the transient fallback.
   * - DR25
     - The landing's ``.ci/run`` took 3,141 s. The temp bench powered the
       reference up 15 times for 1.4 ms (596 to 657 s a run) at three
       corners in three configurations, and the model bench ran the op
       bench nine times a corner.
     - medium
     - The temp and trim benches take one 0.6 ms power-up and then walk
       0 to 70 C point by point from it, or solve one operating point a
       code. The op bench runs 0.6 ms instead of 1.4 ms, the ripple bench
       starts the ripple at 0.5 ms and averages 40 us of it, the start-up
       runs end 0.5 ms after the ramp, the model bench runs the temp, line,
       trim and ripple decks side by side, and the drawn-block
       configurations run beside the whole reference. Figures before and
       after are in the Design notes, Operating points and CI time.
     - ``.ci/run`` on a clean clone, its time in the README.
   * - DR26
     - ss_cold, MD2 fed from five pg units. The faulted copy's trim deck
       falls back to ngspice's transient operating point, so model_drift
       has no figure and the fault reads as not caught.
     - high
     - Open. In run Q2 the fallback happens at tt. The trim deck does not
       yet walk from code to code.
     - Faults check of signoff/azuref.toml, item md2_feed_five_units in
       signoff/pending.
   * - DR27
     - tt, temperature walk. A point solved a second time on the way back
       fell to a false state through the transient fallback.
     - medium
     - Met. The walk solves each point once, outwards from the corner,
       with nodesets on the start-up's leakage-set nodes and up to 5,000
       Newton iterations. No transient fallback in any configuration in
       run Q2. A point that fails is not re-solved at half the step.
     - ``temp`` bench in all three configurations (rows temp_walk_step
       and temp_powerup_match).
   * - DR28
     - tt, 1.8 V. The hold reference's own mismatch is about 7 % one
       sigma.
     - high
     - Partly met. The reworked hold reference spreads 4.2 % one sigma
       over 30 samples in a scratch deck, against the 3.3 % asked, and no
       bench of the reference alone was added. Every start-up sample
       settles within 183.6 us.
     - ``make startup-mismatch`` (80 samples, outside CI).
   * - DR29
     - ss_cold, the rail drooping to 1.2 V. The collapse sensor does not
       trip and the core stays half alive.
     - medium
     - Open, not worked yet.
     - No run yet.
   * - DR30
     - ``.ci/run`` on b0d2c82 took 28 min 26 s, half of it two start-up
       runs with the 1 ms ramp at ff_hot.
     - medium
     - Partly met. Those runs take 452 and 460 s in run Q2, but
       ``.ci/run`` takes 23 to 26 min, over the 20 min asked.
     - ``.ci/run`` on a clean clone, its time in the README.
   * - DR31
     - ss, 70 C, 1.62 V, 1 us ramp: start-up settled in 206.3 us, the hold
       16.9 % low.
     - low
     - Hold stack gated one strong-inversion diode up, low-V_T stack.
     - Row startup_settle_slow_hot, ``make crossings``.

Review of the built design
--------------------------

The first built design departed from the plan in four ways: both core nfets
are diode-connected, ctrl drives a pg diode branch instead of a pfet gate,
the compensation has no nulling device, and the core branches carry 200 nA
each. A reviewer with no part in the design read the netlists and benches
and simulated copies of the startup and loop benches at tt and ss_cold. It
found DR8 and DR9, which are entered in the table above with their fixes.

The fixes for DR8 and DR9 changed the circuit again: the amplifier gained a
hold input that opens its tail, the start-up was redrawn around a held ctrl
level, MD2 became 15 units at 400 nA and the compensation cap 6.4 pF. These
changes were checked by the benches named in the table, at every corner and
at the crossings (Design notes, Crossings). They have not had a review by
anyone outside the design.

A second review of the built design and a review of the next-release plan
found DR10 to DR14, entered in the table above. The fixes for them have not
had a review by anyone outside the design.

A review of the next-release plan found DR15 to DR18, and a review of the
timeline start-up as built found DR19 to DR25. DR23 to DR25 are faults of
the benches and the CI time, fixed as the table says. DR19 to DR22 were
worked as the table says, with the misses named there. DR15 to DR18 wait
for the parts that they concern and are marked open. A review of the
copy-hold start-up as built found DR26 to DR30, entered as the table says,
and the slow start-up at ss and 70 C was found afterwards (DR31). The
re-arm, the raised precharge and the hold reference that copies the core's
law have not had a review by anyone outside the design.
