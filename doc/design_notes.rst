Design notes
============

These notes keep each design failure met while azuref was sized, with its
cause and the fix that went in. Figures name the run that made them. Where
no bench is named, the figure comes from a scratch deck at tt (a 2 ms
power-up transient or a loop-break ac run of the same blocks) that is not
part of the project and is not rerun by CI.

Overdrive and its slope
-----------------------

The core sets V_DS = eta*V_T*ln 4 across MR, and MR carries
V_DS * mu*C_ox*(W/L) * (V_OV - V_DS/2). The current is flat when
s_DS + s_OV equals the mobility exponent m, near 1.8 for the wide bins.
A sweep with an ideal error amplifier in a scratch deck varied the MR stack
length, the MD2 stack length, the MD2 current and the number of pairs at tt,
ss_cold and ff_hot. The flattest points all had MD2 well into strong
inversion, with V_OV near 0.5 V. That is far more than the plan expected,
because the strong-inversion overdrive of MD2 is the part of V_OV that rises
slower than T. The first design used 10 MR units at 200 nA and 30 MD2 units
at 200 nA with three pairs. MD2 is now 15 units at 400 nA, which keeps its
overdrive and quarters the time constant of its gate node (see Slow
closed-loop mode below).

The ``overdrive`` bench (``make overdrive CORNER=...``, schematic) prints
V_OV of the lowest MR unit and s_OV = T*d(ln V_OV)/dT at 35 C. The figures
below are from that bench on the present design, with 15 MD2 units:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_OV at 0 C
     - V_OV at 35 C
     - V_OV at 70 C
     - s_OV at 35 C
   * - tt
     - 478 mV
     - 532 mV
     - 589 mV
     - 0.92
   * - ss_cold
     - 474 mV
     - 528 mV
     - 585 mV
     - 0.92
   * - ff_hot
     - 482 mV
     - 536 mV
     - 593 mV
     - 0.91

At tt V_DS moves from 40.3 to 49.6 mV over the range (s_DS about 0.91), so
s_DS + s_OV is 1.84. V_DS/V_OV stays below 0.1, which keeps MR close to a
linear resistor.

Failures and fixes
------------------

Amplifier could not drive pg.
  With ctrl on pg, the pfet-input amplifier needs its output near
  vdd - 0.81 V at ff_hot, while its input pair must still fit at ss_cold.
  No pair size satisfies both. ctrl now drives the gate of the nfet that
  sets the current of a pg diode, so ctrl sits near 0.5 V.

A second operating point with a small MB to MA ratio.
  With K_B/K_A = 2 the ideal-amplifier sweep found a second solution near
  1.4 uA at most points. The ratio stays at 4.

High-current state with the amplifier cut off.
  A hard kick pulled pg to 0.19 V. vb then rose to vdd because MR saturates
  near twice its nominal current, the pfet input pair turned off, and ctrl
  floated high, so the circuit stayed at tens of uA. The amplifier now has
  equal pull-downs on both mirror nodes, fed from pg, which drive ctrl low
  whenever the pair is cut off and cancel to first order when it is not.

Start-up held the loop.
  With one MB finger in the sense copy and a 53 nA pull-up, sense stayed at
  0.59 V in the operating point and the kick stole current from the loop.
  The sense copy has four MB fingers and the pull-up is a chain of twenty
  long pfets (35 nA at tt, 54 nA at ff_hot). That is above the 30 nA that
  the plan budgets for the released start-up, and it is counted in the
  supply_current figure of the ``op`` bench.

Release too early.
  A pull-up cut off by vbias released the start-up as soon as the kick had
  charged vbias, with the core still at a few nA, and recovery took
  milliseconds. The cut-off was removed.

Negative phase margin.
  The first loop crossed at 26 kHz with -40 degrees of margin. The loop
  gain drops its phase through the MR stack, whose gate capacitance to
  vbias makes it a distributed RC, through the pg diode pole and through
  the amplifier mirror pole. The core branches were raised to 200 nA, which
  halves the MR stack and cuts its RC by four. The amplifier load became
  L 10 and the compensation cap 8.2 pF, which gave 53 degrees at 9.5 kHz
  at tt but 41 degrees at ff_hot, where the reference settled into a
  relaxation oscillation between 65 nA and 2.7 uA. With 12.8 pF the
  ``loop`` bench gives 78, 87 and 66 degrees at tt, ss_cold and ff_hot in
  ``signoff run``.

Start-up settles too slowly (first attempt, the landed circuit).
  After release the loop undershot to a few tens of nA, and the slow loop
  (12.8 pF on ctrl, amplifier tail near 40 nA) and the slow vbias node took
  300 to 900 us to come back within 1 %. ``signoff run`` gave 304 to 919 us
  against the 200 us of row startup_settle.

Start-up settles too slowly (second attempt).
  A start-up with a timer that copies the vbias charge from pg, a limited
  ctrl kick that fades over about 10 us, and a diode clamp from vb to va
  removed every oscillation and brought the worst case to 425 us with
  8.2 pF on ctrl and 483 us with 12.8 pF, over 24 cases of corner, end
  supply, ramp and held ctrl, in scratch decks. It showed a slow mode of the
  core and bias generator near 2.3 kHz. That version did not land.

Release into a dead core (DR8).
  The landed start-up sensed a copy of branch B with its gate on vb. vb runs
  to the rail exactly while MR is off, so the copy conducted and the
  start-up released with vbias still far below its level. The amplifier then
  saw vb far above va and drove ctrl to 0 V. The sense copy now takes its
  gate from va, which stays a diode voltage whatever MR does.

Release as soon as MR conducts.
  A copy of branch A over two MR units against a fixed leak still released
  within 10 us of a hard pg kick, because at several times nominal current
  the copy wins even with vbias 0.3 V short. The pull-up is now mostly a
  pg mirror (three units, 0.3 of branch A), so the comparison is a ratio and
  the copy only wins once the drop across its MR-like devices is below about
  eta*V_T, that is once vbias suits the current.

High-current latch with a strong ctrl pull-up.
  A pfet of W 2 L 1 pulling ctrl to vdd ran every device into strong
  inversion. The MR-like devices then degenerate the copy so much that the
  start-up never releases. The hold now sets ctrl to a diode level instead
  of pulling it to the rail.

No re-arming with hysteresis.
  Switching the leak off after release, with a MIM from vdd to arm a dead
  core, let the core decay to zero after an early release, because a ratio
  comparison cannot see a current falling as a whole. The leak stays on and
  sets a floor below which the start-up re-arms.

Amplifier latched ctrl low during the kick.
  With its inputs at 0.5 to 1.1 V while MR was off, the amplifier's pair was
  cut off and its balanced pull-downs held ctrl at 0 V, whatever the
  start-up did. While armed, the start-up now switches the amplifier off (a
  pfet in its tail and an nfet on the pull-down bias) and drives ctrl itself.

Held ctrl and a pg kick.
  A pg pull-down kick made current while the bench held ctrl at 0 V, so the
  start-up released into a core that could not conduct, and the outputs sat
  near 5 nA for 140 us after the bench let go (378 us at ss_cold, 1 ms ramp
  to 1.62 V). The kick was replaced by six ctrl-nfet units that draw from pg
  with their gate on hsrc, which is off while ctrl is held low from outside.

Hold current spread over the corners.
  The hold current first came from a pfet and then a long nfet stack with
  the gate at vdd. Both spread by two to three times between ss_cold at
  1.62 V and ff_hot at 1.98 V, so the core took over at 0.9 to 3 times
  nominal. At three times nominal the loop crossover, which grows with the
  square of the current, reached 50 kHz with 15 degrees of margin. The stack
  gate now sits at two diode V_GS, so its overdrive rises at the slow and
  cold corners where mobility is lower. The ``loop`` bench put the
  hand-over at 133, 145 and 132 nA at ss_cold, tt and ff_hot before the
  pull-down change below, and at 115, 126 and 114 nA in the sign-off run
  of signoff/azuref.toml.

Slow hold nodes after release.
  hg and hsrc discharged only through their own diodes, so the stack and the
  boost kept feeding pg at a falling rate for 200 us, and the loop followed
  that drift (the output fell to 60 nA and settled after 250 us at ff_hot,
  1.62 V). Two nfets on holdb now pull hg and hsrc to vss at release.

Slow closed-loop mode.
  Every node of the reference decayed with one 50 to 54 us mode after
  release. In the loop gain it shows as a shelf between 1 and 8 kHz: the
  beta multiplier's own positive feedback through vbias (about 0.4 of the
  loop at low frequency) rolls off at the vbias pole, near 10 kHz, and
  leaves a zero near 2 kHz. Freezing vbias for ac in a scratch copy of the
  loop bench removed the shelf. MD2 at twice the current in half the stack
  quarters the v0 time constant, and the last pair at four times its current
  speeds vbias. The mode fell to about 40 us, the loop margins rose by 15
  degrees at ff_hot, and that made room for 6.4 pF instead of 8.2 pF on
  ctrl. Supply current at tt rose from 1.59 to 2.14 uA.

Amplifier pull-downs floating while held.
  Stopping the amplifier's balanced pull-downs while held left the middle
  node of each two-unit pull-down floating. ngspice then took 3.9 ns steps
  while the supply ramped through 0.4 to 0.8 V, and one start-up run at
  ff_hot with the 1 ms ramp did not finish in the 30 minutes that signoff
  allows. The pull-downs now stay biased while held. They sink about
  10 nA from ctrl against the hold level, which lowers the hand-over current
  a little.

Start-up, third attempt (the first release, replaced by the timeline below).
  The third attempt put together the changes above: release sense on a
  copy of branch A with a ratio pull-up, amplifier switched off while held,
  ctrl held on a diode fed from a V_GS-referenced stack, a pg boost gated by
  hsrc, clean-up switches at release, the faster bias generator and 6.4 pF
  on ctrl. In the sign-off run of signoff/azuref.toml (``signoff run
  signoff/azuref.toml``, extracted core and bias generator) row
  startup_settle reads 183.7 to 188.1 us at tt, 191.7 to 204.6 us at
  ss_cold and 187.7 to 206.4 us at ff_hot, so four of the twelve cases miss
  the 200 us: ss_cold with the 1 us ramp to either end and with the 1 ms
  ramp to 1.62 V, and ff_hot with the 1 us ramp to 1.62 V. What is left is
  the 40 to 45 us closed-loop mode described under Slow closed-loop mode.
  The hand-over comes at 50 to 60 us, at 0.86 to 1.6 times nominal (the
  ``loop`` bench and the crossings below), and three to four time
  constants of that mode are needed to reach 1 %. Shortening it further
  needs more loop bandwidth, which the pg node pole (near 35 kHz at ff_hot)
  limits, or less positive feedback through vbias, which the temperature
  compensation sets. The row stays in signoff/pending with the figures of
  the sign-off run.

Slow start-up runs at the default abstol.
  With ngspice's default abstol of 1 pA, the start-up run at ff_hot with
  the 1 ms ramp to 1.98 V took 15 minutes (``signoff run
  signoff/azuref.toml``): 13,500 of its 20,576 steps fell between 2 and
  15 us, while the rail was at 4 to 30 mV and every current in the circuit
  was far below 1 pA. ctrl and the amplifier's pull-down middle node of the
  held copy changed sign from one step to the next. The startup bench now
  sets abstol to 1 fA, and the same run takes 46 s (a scratch copy of the
  signoff run deck) with the settling time unchanged to 0.1 us. A larger
  maximum step was tried first and moved the settling time by 3 to 11 us,
  so it was not kept.

Narrow long devices stop the simulator at ss.
  pfet_01v8 and nfet_01v8 with W 0.42 or 1 um and L 20 um have a negative
  Pclm in the ss models, and ngspice stops. The start-up uses W 0.6 um.

Ringing output current.
  With trapezoidal integration the output current rang by 6 % on the
  high-impedance output nodes while pg was steady. Every transient bench
  uses Gear integration.

Model ripple filter read the onset as ripple.
  The first model averaged the supply and the square of its deviation over
  10 us each. In the rippled window of the ripple bench (20 to 100 us after
  the ripple starts) the supply average was still rising, so the model
  read more ripple power than the pin carried and its shift came out
  0.271 % where its parameter card asked for 0.25 % (a scratch deck at tt
  with a hand-set card). Both filters are now 2 us, which settles within
  the 20 us before the window and still averages 10 MHz ripple. In the
  sign-off run of commit ea6b77c the model's ripple shift lies within
  0.01 % of the transistors' at every corner.
  A side effect is that ripple below about 100 kHz counts partly as a supply
  change, which the datasheet states.

Start-up as a timeline
----------------------

The start-up of the first release held ctrl, overdrove pg to 4 to 7.7 times
nominal and handed over to the amplifier with vb up to 135 mV above va, so
the current fell to half and came back on the slow closed-loop mode (DR10).
The outputs also sat at zero for 23 to 33 us (DR11). The present start-up
runs as a timeline with its own phase for each job.

.. list-table::
   :header-rows: 1

   * - Phase
     - Starts when
     - What acts
     - Supply at tt, 1.62 V
   * - Arm
     - the rail rises, or sense rises on a dead core
     - sense high, hold reference up within about 3 us
     - under 1 uA
   * - Boost
     - armed
     - pg pulled toward the boost target (about 1.2 times nominal at tt
       and 1.62 V) by a pair with a 1.5 to 3 uA tail, vbias lifted to about
       0.85 V by a follower, the mirror's cascode gate pulled down, ctrl
       held on a diode of four ctrl-nfet units, amplifier running
     - 4 to 6 uA
   * - Relax
     - the boost timer ends, about 15 us after sense falls with ctrl at
       its held level
     - ctrl still held, pull-down and follower off, v0 and vbias relax to
       the held current
     - 3.6 uA
   * - Run
     - the relax timer ends, about 10 us later
     - hold falls and the amplifier, already biased, takes ctrl
     - 2.15 uA

Both timers are MIM capacitors charged by one pg unit each, so their time
scales with the current that charges the bias generator's nodes. The supply
figures come from a scratch copy of the startup deck at tt with the 1 us
ramp to 1.62 V, core and bias generator extracted. The boost draws more
than the 2.5 uA of the settled supply for about 50 us after power-up. The
settled supply current rose from 2.14 to 2.17 uA at tt, because the
mirror's cascode bias now runs at 32 nA.

Failures met on the way, each in scratch copies of the startup deck with
the core and the bias generator extracted (tt with the 1 us ramp to 1.62 V
unless a corner is named):

No boost at all.
  With ctrl held and no pg pull-down, pg (about 13 pF of pfet gate) fell
  from the rail at the 240 nA of the ctrl nfets and took 50 us. Dead time
  65 us, settle 209 to 229 us.

Pull-down and precharge with one release step (first attempt).
  A pair pulling pg toward a replica level and a follower on vbias gave
  22.6 us of dead time, because the mirror's cascode bias only started once
  pg was down, and 243 us of settling, because v1 and v2 (about 1.5 pF each
  on 40 nA) were still low at the hand-over and dragged vbias back to
  0.8 V. Fix: the cascode gate is pulled down while boosting and its bias
  runs at twice the current, and the boost lasts as long as a timer paced
  by a pg unit.

Amplifier wake-up kick (second attempt).
  With two timers the hand-over came at 47 to 73 us, but the output rang
  from 115 to 145 nA after it and settled in 186 to 212 us. The amplifier's
  tail switch had left its mirror node at 0 V, and while that node charged
  at about 10 nA the output side pushed ctrl up by 15 mV. Fix: the
  amplifier runs from power-up. The held ctrl diode carries several hundred
  nA, so the amplifier's 20 to 40 nA moves the held level by a few mV.

Supply dependence of the hold (third attempt).
  The third attempt settled in 109 us, but over 24 cases (three corners,
  two ends, two ramps, free and held) the peak reached 272 to 305 nA at
  1.98 V and the held start with the 1 ms ramp took 198 to 218 us. The hold
  reference rises about 1.6 times from 1.62 to 1.98 V, and the timers ran
  out while the bench held ctrl at 0 V. Fixes: a detector of ctrl below its
  held level resets the boost timer, the boost target was lowered and the
  pair made 24 to 1.

Self-biased hold reference (tried, not kept).
  A hold reference that feeds its own V_GS stack from a mirror of its
  output, started by a pfet diode and a MIM kick, made hg independent of
  the supply (1.257 V at 1.62 V, 1.262 V at 1.98 V) and settled in 81 us
  at 1.98 V. It moved the held current with the corner instead: 0.6 times
  nominal at ff_hot, where the start-up took 246 us. Mixing it with the
  first reference gave 110 to 198 us, no better than the kept design.

Glitches from the cascode pull-down.
  A pull-down on the cascode gate switched by the boost let 174 to 244 nA
  of displacement current reach the outputs during the 1 us ramp (row
  startup_peak in the first CI run of the new start-up), and a fast
  release of the gate gave a glitch of 250 to 1,100 nA about 1 ns long,
  because the sum nodes discharged through the cascodes. The pull-down now
  takes its gate from casdown, which the start-up sets to its ctrl-unit
  level hq only while boosting. hq is zero during the ramp, and casdown
  falls over about 1 us through a 0.1 uA device into 0.2 pF.

Operating points of the hand-over loop.
  The loop row at the release current bisected the amplifier's input
  offset until ctrl sat at its held level. With the new start-up the
  bisection found a 290 nA operating point at ss_cold and read 25.6
  degrees. The hand-over state is now set by applying the held vb - va as
  the amplifier's input offset, which is its input at the hand-over, in a
  bench of its own (``handover``), so that its operating points cannot void
  the nominal loop row. At ss_cold the free-loop operating point after the
  held one still falls onto the dead core under signoff. Leaving hold to
  the start-up in DC, reordering the operating points and more nodesets
  each fixed one corner and broke another. A scratch ngspice copy of the
  deck that first solves and sweeps the loop at zero offset reads 83.5
  degrees at 105.0 nA and 87.4 degrees at 80.0 nA at ss_cold, but the same
  change under signoff did not, so rows phase_margin_release and
  phase_margin_low stayed in signoff/pending for ss_cold. The handover
  bench now solves the free loop from nodesets of the held state and
  meets both rows at ss_cold (Operating points and CI time below).

Slow 1 ms ramps.
  The startup bench with the 1 ms ramp to 1.98 V at ff_hot ran for more
  than 14 CPU minutes in a CI run. In a scratch deck the ramp to 1.62 V
  took 163,000 Newton iterations against 37,500 with the first release's
  start-up, 125,000 of them while the rail passed 0.4 to 0.73 V. Taking
  out single parts of the start-up did not help. A hold feed of three
  narrow long pfets did: four units of W 0.8 um with the same current take
  45,000 iterations and give the same figures within 4 us of settling.

In ``signoff sim signoff/azuref.toml startup disturb --corner
tt,ss_cold,ff_hot --samples 0`` on commit 8aa6697's start-up (before the
casdown clamp at release, which acts only once casdown is near zero) row
startup_settle reads 95.6 to 174.2 us at tt, 135.3 to 192.0 us at ss_cold
and 111.9 to 196.7 us at ff_hot, startup_dead at most 9.74 us (ss_cold,
1 us ramp to 1.62 V) and startup_peak at most 188.1 nA (ss_cold, 1 us ramp
to 1.98 V). The sign-off figures are in the README, Results. The 150 us
target is missed with the 1 us ramp to 1.98 V at tt and ss_cold, with both
ramps to 1.98 V at ss_cold, and with the 1 us ramp to 1.62 V at ff_hot,
after the three recorded attempts above. The cause is the held current,
which the hold reference sets at up to 1.3 times nominal at 1.98 V and
about 0.85 times at ff_hot with 1.62 V. The slow closed-loop mode (about
42 us) then needs three to four time constants from the hand-over.
Reaching 150 us everywhere needs a held current within about 10 % of
nominal at every corner and supply, which neither the V_GS-referenced hold
nor the self-biased one gives.

The disturbance bench of this start-up showed no re-arm under any event.
After the dip to 0.9 V for 20 us the core came back on its slow mode in
152.6 us at tt, 154.6 us at ss_cold and 157.6 us at ff_hot against 150 us.
The start-up now re-arms on a collapsed bias (Hand-over and re-arm below).

Loop figures with the new start-up, from ``signoff sim
signoff/azuref.toml loop handover --corner tt,ss_cold,ff_hot --samples 0``
on commit 8aa6697: 77.5, 84.7 and 62.4 degrees at nominal; 69.1 degrees at
118.9 nA (tt) and 57.0 degrees at 111.1 nA (ff_hot) at the hand-over;
83.7 and 75.3 degrees near 80 nA.

Other rows before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The new start-up, the amplifier running from power-up, the faster cascode
bias and the estimated wire loads moved the other rows as below, run A
(commit ea6b77c, the first release) against run C (commit 8aa6697), both
``signoff run signoff/azuref.toml`` in ``.ci/run`` on a fresh clone. No row
lost more than a tenth of its margin. The largest losses are supply_current
(0.33 uA of margin left from 0.36 uA, 8 %) and iout_typical (4.50 nA to
the upper limit from 4.79 nA, 6 %).

.. list-table::
   :header-rows: 1

   * - Row, worst corner
     - Run A
     - Run C
   * - iout_typical, tt
     - 100.21 nA
     - 100.50 nA
   * - iout_trimmed, ff_hot
     - 2.23 %
     - 2.04 %
   * - temp_drift, ss_cold
     - 1.19 %
     - 1.00 %
   * - line_regulation, ff_hot
     - 0.073 %
     - 0.076 %
   * - supply_current, tt
     - 2.14 uA
     - 2.17 uA
   * - ripple_shift, worst
     - 0.27 %
     - 0.22 %
   * - phase_margin, ff_hot
     - 62.9 deg
     - 62.4 deg
   * - mismatch_out1 to 3, tt
     - 0.032
     - 0.024
   * - model_agreement, ff_hot
     - 0.031 %
     - 0.031 %
   * - model_drift, ss_cold
     - 1.17 %
     - 0.98 %

Start-up with mismatch
~~~~~~~~~~~~~~~~~~~~~~

This run is of the timeline start-up before the re-arm, when ``make
startup-mismatch`` ran the startup bench with 10 fixed-seed mismatch
samples at ss_cold and ff_hot with the 1 us ramp, outside CI. The present
run, at both supply ends, is in Hand-over and re-arm below. The samples
ran at each corner's own supply, 1.62 V at ss_cold and 1.98 V at
ff_hot, so the two worst nominal cases (ss_cold at 1.98 V, ff_hot at
1.62 V) were not sampled. Figures from the run on commit 8aa6697, free and
held starts, worst output:

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_cold settle
     - ss_cold dead time
     - ff_hot settle
     - ff_hot peak
   * - 1
     - 171.6 us
     - 9.71 us
     - 146.4 us
     - 162.3 nA
   * - 2
     - 128.7 us
     - 10.11 us
     - 112.5 us
     - 151.6 nA
   * - 3
     - 138.2 us
     - 10.05 us
     - 111.0 us
     - 157.9 nA
   * - 4
     - 155.3 us
     - 9.85 us
     - 105.8 us
     - 151.9 nA
   * - 5
     - 162.3 us
     - 10.08 us
     - 106.8 us
     - 146.1 nA
   * - 6
     - 168.5 us
     - 9.75 us
     - 146.0 us
     - 159.0 nA
   * - 7
     - 133.4 us
     - 9.85 us
     - 110.5 us
     - 153.3 nA
   * - 8
     - 166.3 us
     - 9.78 us
     - 145.0 us
     - 161.1 nA
   * - 9
     - 131.4 us
     - 10.05 us
     - 109.7 us
     - 153.3 nA
   * - 10
     - 165.0 us
     - 9.50 us
     - 146.0 us
     - 162.5 nA

Every sample settles within 200 us, and 6 of the 10 ss_cold samples miss
the 150 us target. Four ss_cold samples (2, 3, 5 and 9) miss the 10 us
dead-time limit by up to 0.11 us: the dead time there is the pg fall and the
cascode gate at the slowest corner, with no margin left. At ff_hot the dead
time stays below 4.6 us and the peak below 163 nA.

Operating points and CI time
----------------------------

The sign-off run of the timeline start-up took 3,141 s in ``.ci/run``, and
two of its small-signal benches did not solve the working state at ss_cold
(DR23, DR24). The psr bench landed on a 34.4 nA state through ngspice's
transient fallback and read 268 %/V, and the handover bench fell onto the
dead core and gave no figure. Every bench that solves an operating point
now starts from one settled state, and the temperature sweep walks from
that state.

Each such bench (temp, trim, psr, loop, handover, noise) powers the
reference up for 0.6 ms in its own deck. benches/settled.spice gives a
nodeset to every node with a second stable state, and benches/powerup.spice
moves the analog ones to the end of the power-up with alterparam and reset.
benches/powerup_check.spice prints the operating current and the largest
difference of the three outputs and the supply current from the end of the
power-up. Own rows hold the current to 90 to 115 nA and the difference to
0.1 % at every corner. At 0.5 to 0.6 ms every corner lies within 1 ppm of a
1 ms power-up, so the difference reads 0.001 to 0.004 %. The temp bench
then walks 0 to 70 C by 5 C, down from the corner and then up, each point
an operating point from nodesets of the point before it, and prints the
largest change between neighbouring points, which an own row holds to 2 %. The trim bench solves one operating
point a code from the settled state. The line bench keeps its slow supply
ramp in a transient, which took 32 to 101 s a run and follows the working
state by itself, and now also writes the supply current for the model. The
op bench keeps its power-up transient for the supply current and the
mismatch rows, because a latch can rest between its levels in an operating
point, and now averages 0.5 to 0.6 ms instead of 1.2 to 1.4 ms. The handover bench, after the held
operating point, moves the nodesets of pg, ctrl, va, vb, vbias, v0, v1 and
v2 to the held levels and solves the free loop from there (DR23).

Failures met on the way, each in ``signoff sim`` of the bench at tt,
ss_cold and ff_hot with the core and the bias generator extracted, unless a
CI run is named:

Fixed levels for the nodesets.
  Nodesets at fixed levels near the middle of the corners (pg at
  vdd - 0.9 V, ctrl 0.49 V, va and vb 0.45 V, vbias 1.04 V, v0 0.92 V and
  the start-up's latches at their released levels) were not enough at
  ss_cold. The psr bench needed gmin stepping there, the noise bench landed
  on a 33.6 nA state, and the loop bench's operating point fell onto the
  dead core (0.02 nA) while its ac analysis, which solves its own operating
  point, still read 84.7 degrees. At ss_cold pg sits 0.97 V below vdd,
  ctrl at 0.53 V and va at 0.49 V. The analog levels now come from the end
  of a power-up at the corner's own process, supply and temperature.

Power-up of the opened loop.
  With hold forced low through 10 ohm, the power-up of the loop bench never
  started. ctrl stayed at 11 mV and 47 uA flowed from the start-up's hold
  inverter into the forcing source. For the power-up the loop and handover
  benches now free hold (1 Tohm), close the loop (1 uH) and shrink the
  injection capacitor to 1 aF. The reset that moves the nodesets restores
  all three.

A check at 27 C at every corner.
  The temp bench first took its power-up and check at 27 C at every corner.
  signoff refused the decks at ss_cold and ff_hot, because none of their
  analyses ran at the corner's temperature. The power-up and the check now
  run at the corner's own temperature, and the sweep covers 27 C from
  there.

Gmin stepping in the temperature sweep.
  From the settled levels every point of ``dc temp 0 70 5`` at ff_hot
  needed more than ngspice's 100 Newton iterations, and gmin stepping took
  31 to 37 s for the 15 points. With itl1 and itl2 at 1000 the sweep took
  4 s and gave the same currents to ten digits. These times are from
  ngspice on copies of the temp bench's ff_hot deck, with ``rusage``.

DC sweeps that hopped between states.
  The first clean-clone CI run of these benches (commit 51f3a98) failed
  its faults check. With MD2 fed from five pg units the reference runs at
  43 to 46 nA, and at ff_hot ``dc temp 0 70 5`` went from 44.3 nA at 0 C to
  the dead core at 5 C and to 162 to 183 nA states further on, while
  ``dc vsup`` jumped twice to 110.8 nA. ngspice's continuation does not hold
  the working state there, and the model bench stopped on the transient
  fallback instead of reading the drift. The sweeps then walked from the
  settled state with explicit nodesets, first in an include of their own
  and now inside the temp bench, which is its one user, and the
  temperature walk of that fault reads a smooth 4.45 % drift at ff_hot, at
  most 0.35 % between neighbouring points. In the second clean-clone CI
  run (commit 6af52c9) the supply walk of the same fault at tt failed
  Newton, gmin and source stepping at 1.665 and 1.675 V, from nodesets of
  the point 10 mV away, and fell back to the transient. The nodes without a
  nodeset start from zero in each operating point, and there are hundreds
  of them in the extracted blocks. The line bench went back to its supply
  ramp, and the temperature walk stays, with its step row, because it held
  in every corner of both runs, faulted or not.

Slow power-up at ff_hot.
  The 0.6 ms power-up at ff_hot took 94 s, with 17 Newton iterations a time
  point while the rail was low (ngspice on a copy of the op bench's ff_hot
  deck). abstol 1 fA, as in the start-up bench, brings it to 57 s with the
  same output and supply currents to six digits, and the op bench and every
  settled-state bench now use it. The ripple bench keeps the default,
  because abstol moved its ff_hot shift from 0.0189 to 0.0098 % and saved
  16 s (``signoff sim`` of a scratch copy of the bench at ff_hot).

Ripple start and window.
  The ripple bench now starts the ripple at 0.5 ms instead of 1 ms, with the
  same windows relative to its start. That moved the ff_hot shift from
  0.0020 to 0.0189 %. Starts at 0.75 and 1.5 ms gave 0.0085 and 0.0188 %
  (``signoff sim`` of scratch copies of the bench at ff_hot), so the bench
  resolves the shift to about 0.02 points at ff_hot, a hundredth of the 2 %
  limit, and the 0.5 ms start was kept. The 10 MHz part still took 65,000
  time points and 270 s at ff_hot (ngspice on a copy of the first CI run's
  ff_hot deck), and the ripple decks of the
  ripple and model benches were the last runs of the first CI run, so the
  rippled window is now 20 to 60 us after the ripple starts instead of 20
  to 100 us. The model deck's ripple and windows moved with it.

Start-up runs.
  The start-up runs now end 0.5 ms after the ramp instead of 1 ms, with
  every start-up figure unchanged to the printed digits. The 1 ms ramps at
  ff_hot still take about as long as before, because their time goes into
  the ramp itself (Slow 1 ms ramps above).

Model bench logs.
  The model bench refused any ngspice log that held the word failed, and
  ngspice writes "Dynamic gmin stepping failed" when it moves on to true
  gmin stepping, which a DC sweep at ss_cold did. The bench now refuses
  errors, aborted runs and the transient fallback, and lets the stepping
  notes pass. It also refuses a deck whose operating point lies more than
  0.1 % from its power-up, and it runs its temp, line, trim and ripple decks
  side by side.

Start-up file read half written.
  The clean-clone CI runs D (commit 314e7a0) and E (commit 56099ec) gave
  identical transistor figures but different model figures at one corner
  each (model_drift 0.968521 against 0.979297 % at
  ss_cold in run D, 0.92786 against 0.927773 % at tt in run E). The model
  bench wrote ngspice's start-up file into its folder before each deck, and
  with its four decks started side by side one ngspice could read the file
  while another thread rewrote it, and run without the sign-off's
  settings. ``signoff sim`` of the model bench at ss_cold with a start-up
  file that holds only num_threads gives exactly run D's 0.968521 % and
  0.0299475 %. The file is now staged under its own name and moved into
  place in one step, and run F agrees with the full settings at every
  corner.

Figures before and after, each cell the figure before and then after the
change. Before is ``signoff sim signoff/azuref.toml`` of the benches at the
three corners with ``--samples 0`` on commit e708cf8 (the start-up bench in
a second run), and after is run F, the clean-clone CI run of commit 8a017ec,
except the op bench at ss_cold and ff_hot, which run F does not run and
which comes from ``signoff sim`` of the same bench on commit 314e7a0. The
wall times are those of the run folders. Both sides shared the 8 cores with
other runs, run F with the model bench's four decks and the drawn-block
configurations, so they show the scale of each change rather than exact
figures. The
start-up time is the longest of the four runs at a corner.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_cold
     - ff_hot
     - Wall time a run (s)
   * - op, iout_typical (nA)
     - 100.505, 100.505
     - 99.4877, 99.4878
     - 102.463, 102.464
     - 49, 14 / 42, 15 / 180, 61
   * - op, supply current (uA)
     - 2.17240, 2.17242
     - 2.12994, 2.12997
     - 2.23312, 2.23314
     -
   * - temp, temp_drift (%)
     - 0.94889, 0.94891
     - 1.00313, 1.00312
     - 0.89826, 0.89828
     - 773, 42 / 725, 18 / 757, 87
   * - line, line_regulation (%)
     - 0.05880, 0.05880
     - 0.01612, 0.01612
     - 0.07574, 0.07574
     - 47, 19 / 32, 16 / 101, 56
   * - trim, iout_trimmed (%)
     - 0.5063, 0.5048
     - 0.5103, 0.5123
     - 2.0406, 2.0374
     - 73, 20 / 63, 21 / 171, 103
   * - trim, trim_range and trim_step (%)
     - 28.263, 28.265 and 4.0570, 4.0538
     - 28.325, 28.327 and 4.0756, 4.0771
     - 27.948, 27.949 and 4.3966, 4.3927
     -
   * - ripple, ripple_shift (%)
     - 0.0680, 0.1146
     - 0.2222, 0.2310
     - 0.0020, 0.0220
     - 263, 109 / 234, 111 / 282, 144
   * - psr, supply_sensitivity (%/V)
     - 87.133, 87.105
     - 268.05 at 34.4 nA, 98.846
     - 75.977, 75.977
     - 1, 18 / 25, 13 / 8, 56
   * - startup, startup_settle (us)
     - 174.21, 174.20
     - 191.97, 191.94
     - 196.72, 196.70
     - 118, 58 / 91, 35 / 345, 319
   * - startup, startup_dead (us) and startup_peak (nA)
     - 7.252, 7.252 and 176.9, 176.9
     - 9.743, 9.743 and 188.1, 188.1
     - 6.787, 6.787 and 152.0, 152.0
     -
   * - loop, phase_margin (deg)
     - 77.494, 77.494
     - 84.729, 84.732
     - 62.351, 62.351
     - 5, 25 / 7, 15 / 1, 33
   * - handover, phase_margin_release (deg)
     - 69.139, 69.145
     - no figure, 83.530
     - 57.013, 57.013
     - 69, 58 / 247, 31 / 5, 60
   * - handover, phase_margin_low (deg)
     - 83.735, 83.731
     - no figure, 87.415
     - 75.340, 75.340
     -
   * - noise, output_noise (pA)
     - 30.710, 30.711
     - 33.366, 33.366
     - 27.197, 27.197
     - 1, 20 / 3, 20 / 10, 54
   * - model, model_agreement (%)
     - 0.03042, 0.03057
     - 0.02993, 0.02991
     - 0.03114, 0.03100
     - 738, 175 / 657, 166 / 884, 201
   * - model, model_drift (%)
     - 0.92773, 0.92777
     - 0.97919, 0.97930
     - 0.87710, 0.87772
     -

Every current moved by at most 0.002 % and every drift by less than 0.02
points, except these. The psr figure at ss_cold was taken at a false
state before. The hand-over rows had no figure at ss_cold before. The trim
figures moved by up to 0.004 points, because the old bench read each code
over the last 100 us of a 300 us dwell and now reads the settled state.
The ripple shift moved by 0.047 points at tt, 0.009 at ss_cold and 0.020
at ff_hot. The ripple starts a ring of the slow closed-loop mode, and the
mean over 20 to 60 us after the start holds more of that ring than the mean
over 20 to 100 us, so the present figure reads higher. It stays below an
eighth of the 2 % limit. The model's ripple term is fitted on the same
window and moved with it. The phase margins moved by at most 0.006 degrees.
The faults check of run F catches the swapped amplifier inputs at 226.8 nA
(the op bench now reads 0.6 ms into the run-away, against 118.1 nA at
1.4 ms in run A) and the MD2 feed at 4.47 to 4.87 % of model drift.

``.ci/run`` on a clean clone of commit 8a017ec with an empty HOME (run F)
passed on 2026-12-25 in 11 min 7 s on 8 cores, ``make test`` in 666 s.
The spec check of signoff/azuref.toml took 496 s and its faults check
154 s, and the two drawn-block configurations ran beside it and ended
first, their spec checks at a lower priority in 476 and 512 s. The longest
runs were the start-up runs with the 1 ms ramp at ff_hot (up to 319 s),
whose time goes into the ramp itself, and the model bench (166 to 201 s).
Clean-clone runs of nearly the same code on the same machine that day took
16 min 51 s (run D, commit 314e7a0) and 14 min 45 s (run E, commit
56099ec), so the time moves with the machine's load by about half. Run C,
the landing's CI run before this change, took 3,141 s.

Hand-over and re-arm
--------------------

The review of the timeline start-up (DR19 to DR22) asked for a hand-over
into a settled bias generator: the held current within about 4 % of final,
vbias within about 1 mV and vb - va within about 0.6 mV at the hand-over,
and a release step under 1 % of current, at every corner, supply end,
ramp, free and held start, with a rail step during the boost and in the
mismatch samples. The startup bench now prints these four errors, and own
rows hold them to those limits. A second bench, startup_step, ramps the
rail to 1.62 V in 1 us and steps it to 1.98 V in 1 us at 21 us, during
the boost. Neither kind of hold below meets the hand-over rows. The hold
that landed afterwards, a copy of the core's law, is the fourth attempt
and has its own section (Hold from the core's law).

The errors are taken 0.5 us before hold falls and compared with the
settled values (the mean of the last 2 % of the run). The release step is
the output's change from 0.5 us before to 2 us after hold falls. Each row
prints the largest magnitude over the three outputs and the free and held
starts.

What limits the hand-over
~~~~~~~~~~~~~~~~~~~~~~~~~

With ctrl held, the bias generator reaches the level that suits the held
current within about 10 us, because nothing feeds back. Once the amplifier
or any other regulator sets the current from the core's own law, the bias
generator's positive feedback is in the loop again, and every error decays
on the same mode of about 30 us. The hold therefore either sets an
independent current, which reaches the hand-over quickly but at the wrong
level, or follows the core's law, which reaches the right level only as
fast as the closed loop itself. The present hold reference gives 0.82 to
1.55 times final over corner and supply, because its feed current rises
about 2.7 times from 1.62 to 1.98 V.

Attempts
~~~~~~~~

Each attempt was run in a scratch copy of the startup deck, free start with
the 1 us ramp, core and bias generator extracted, at tt, ss_cold and ff_hot
with 1.62 and 1.98 V, unless named otherwise. None of these runs is part of
the project.

Copy hold (attempt 1).
  After the boost, ctrl sat on a diode fed from a copy of branch B: nine
  MA-like fingers with their gate on va over eight MR units with their gate
  on vbias, mirrored 11 to 15 into the diode. The copy's current follows
  the core's law at the present vbias, so the hold regulates without the
  amplifier. Held current -12 to +27 % and vbias -38 to +55 mV at the
  hand-over, settling 146 to 206 us. Switching the copy off at the release
  moved vbias by 9 mV, because the MR units' channel charge changed.

Copy hold at the core's ratio (attempt 2).
  Eighteen fingers over thirteen MR units, a cascode on the copy, its gates
  switched to vss after the release and its top opened instead of its
  bottom. Held current -4 to +41 %, vbias -31 to +73 mV, settling 160 to
  220 us. With vbias forced to 1.05 V the hold sat 9.5 % high at 1.62 V
  and 19 % at 1.98 V: the ctrl nfets' drain sits at pg, 0.2 to 0.6 V above
  the hold diode's, and the pfet mirrors' output conductance adds about
  1.6 %, and the copy's loop gain of 0.42 and the positive feedback
  multiply each ratio error by about 2.9.

Copy hold with a replica of the pg branch (attempt 3).
  The ctrl level came from an nfet whose drain sits on a pfet diode like
  the pg diode, in a loop that matches its current to the copy's, so the
  ctrl nfets' drain voltage no longer entered. Held current -16 to +15 %,
  and vb - va within 5.2 mV of its final value at the hand-over, so the
  copy followed the core's law closely. The held state still converged on
  the bias generator's 30 us mode, so the hold needed as long as the
  amplifier to settle. Settling 92 to 218 us; with the vbias precharge
  raised as below, -7 to +23 % and 142 to 206 us. Starting the copy hold
  without the boost's hold level left ctrl below 30 mV for 60 us at tt with
  1.62 V, because the copy hardly conducts while vbias is low.

A faster amplifier (tried, not kept).
  Doubling the amplifier's tail made every start-up 10 to 25 % shorter in
  a scratch run (ss_cold at 1.98 V 145 us, ff_hot at 1.62 V 169 us), but
  ``signoff sim`` of the loop and handover benches read 21.4 degrees at
  ff_hot: four poles near 100 kHz (pg, va, vb and the amplifier's mirror)
  each cost about 10 degrees at the doubled crossover. A triode stack in
  series with the compensation capacitor, gate on the rail, bought the
  phase back with 1.375 times the tail (62.3 degrees at ff_hot), but a
  1 ms ramp then pushed about 1 nA through the stack's channel into ctrl
  and the output stepped by 1.5 % when the ramp ended (settling 237 us at
  tt with 1.98 V). With the stack's gate on vbias the margin at ff_hot fell
  to 53 degrees, more than a tenth of its margin, so the amplifier stayed
  as it was.

Timers and targets.
  A relax timer with a fixed threshold instead of half the rail, a hold
  level 5 or 10 % lower, a boost target 15 to 30 % lower and a boost pair
  that stops once ctrl reaches its held level each moved one supply end by
  up to 10 us and the other the opposite way. The last one brought the
  ss_cold peak at 1.98 V from 188 to 164 nA but ff_hot at 1.62 V to 201 us.

What landed
~~~~~~~~~~~

The precharge follower's reference stack is three long nfets of W 0.6 um
instead of W 1 um, so vbias starts the hold near 0.95 V at 1.62 V instead
of 0.85 V. A first version with six W 1 um units gave the same level, but
its five internal nodes float once the boost ends, and the temperature walk
at ff_hot then fell back to ngspice's transient operating point at 55 C
(in CI of commit 7666bc5, where the model bench refused it).
In run G this brings the worst start-up of run F, ff_hot with the 1 us
ramp to 1.62 V, from 196.7 to 188.8 us and costs ff_hot with the 1 us ramp
to 1.98 V (111.9 to 139.0 us). At 1.98 V the follower follows the hold
reference up to about 1.15 V, above the working level, and stops once the
boost ends.

A core that loses its bias now re-arms the start-up (DR21). A follower
puts uvs one V_GS below vbias, and a pfet from the rail with its gate on
uvs holds uvd high while vdd - vbias exceeds about 0.4 V, against a leak of
a few nA from a ctrl-gated nfet. When the rail falls within that of vbias,
uvd falls and a pfet lifts sense, so the start-up arms and runs as on
power-up. The pull-up acts only through pgood, a latch that is cleared
while hold is high and set once uvd has been high after the release, so
that a start-up released while the rail is still low (a 1 ms ramp
releases near 1.4 V) cannot re-arm itself before the rail is up. The
re-arm adds 13 transistors and about 4 nA at tt.

Failures met on the way, in scratch copies of the startup deck or in
``signoff sim`` of the bench named:

Re-arm during the start-up.
  The first sensor pulled sense up through one pfet whenever uvd was low.
  While the start-up runs, uvs starts near the rail, so the sensor was off
  and held sense high, which moved the hand-over 11 to 17 us later at the
  three corners and both supply ends. The pull-up now acts only through pgood, which hold
  clears.

Narrow long devices at ss_cold, again.
  The first sensor used W 0.42 um devices of L 4 to 20 um, and every
  ss_cold start-up stopped on a failed transient operating point in
  ``signoff sim`` of the startup bench, as the note on narrow long devices
  above warns. The sensor's long devices are now W 0.6 um.

A nodeset on uvs.
  A nodeset of vbias - 0.5 V on uvs, added to help the temperature walk at
  ff_hot, sent one point of the walk to a dead state (walk step
  9.6e5 %). It was taken out, and the walk was mended by the precharge
  stack above instead.

The start-up now has 131 transistors and 4 MIM capacitors, against 118 and
4 before: 6 in the sensor and its pull-up and 7 in the latch.

Supply current by phase, from a scratch copy of the startup deck at tt
(free start, 1 us ramp, core and bias generator extracted). Each figure is
the mean over the phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - 1.62 V
     - 1.98 V
   * - Arm, first 10 us after the rail reaches 1.62 V
     - 3.4 uA
     - 5.9 uA
   * - Boost, to its end
     - 5.3 uA (to 50 us)
     - 9.5 uA (to 37 us)
   * - Relax, to the hand-over
     - 3.8 uA (to 65 us)
     - 7.1 uA (to 49 us)
   * - Settled
     - 2.16 uA
     - 2.20 uA
   * - Peak, for under 1 us at a switching edge
     - 17.6 uA
     - 35.6 uA

Other rows before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The re-arm and the raised precharge moved the other rows as below, run F
(commit 8a017ec) against run G (commit 2ced74f), both ``signoff run
signoff/azuref.toml`` in ``.ci/run`` on a fresh clone. Only startup_peak
lost more than a tenth of its margin: 189.7 nA at ss_cold with the 1 us
ramp to 1.98 V against 188.1 nA, so 10.3 nA of margin is left from 11.9
(13 %). The raised precharge costs that peak and brings the worst
startup_settle from 196.7 to 191.8 us (3.3 to 8.2 us of margin). The row
is met in every case and the 200 nA bar of the mismatch samples is missed
as recorded below.

.. list-table::
   :header-rows: 1

   * - Row, worst corner
     - Run F
     - Run G
   * - iout_typical, tt
     - 100.50 nA
     - 100.50 nA
   * - iout_trimmed, ff_hot
     - 2.04 %
     - 2.04 %
   * - temp_drift, ss_cold
     - 1.00 %
     - 1.00 %
   * - line_regulation, ff_hot
     - 0.076 %
     - 0.076 %
   * - supply_current, tt
     - 2.17 uA
     - 2.18 uA
   * - ripple_shift, worst
     - 0.231 %
     - 0.178 %
   * - startup_settle, worst
     - 196.7 us
     - 191.8 us
   * - startup_dead, ss_cold
     - 9.74 us
     - 9.75 us
   * - startup_peak, ss_cold
     - 188.1 nA
     - 189.7 nA
   * - phase_margin, ff_hot
     - 62.4 deg
     - 62.4 deg
   * - phase_margin_release, ff_hot
     - 57.0 deg
     - 57.0 deg
   * - phase_margin_low, ff_hot
     - 75.3 deg
     - 75.4 deg
   * - mismatch_out1 to 3, tt
     - 0.024
     - 0.025
   * - model_agreement, ff_hot
     - 0.031 %
     - 0.031 %
   * - model_drift, ss_cold
     - 0.98 %
     - 0.98 %
   * - output_noise, ss_cold
     - 33.4 pA
     - 33.4 pA

The ripple_shift figures moved from 0.115, 0.231 and 0.022 % to 0.128,
0.178 and 0.008 % at tt, ss_cold and ff_hot. The ripple bench did not
change, and the only change on the settled circuit is the re-arm sensor's
small gates on vbias and va and its few nA. The ripple bench was not rerun
without the sensor, so the move is not split between the sensor and the
resolution of the 20 to 60 us window (Operating points and CI time).

Start-up figures
~~~~~~~~~~~~~~~~

From run G (the sign-off run in ``.ci/run`` on a fresh clone of commit
2ced74f), worst output, free and held starts:

.. list-table::
   :header-rows: 1

   * - Case
     - Settle
     - Held error
     - vbias error
     - vb - va error
     - Release step
   * - tt, 1 us to 1.62 V
     - 100.0 us
     - 0.27 %
     - 3.8 mV
     - 2.5 mV
     - 0.28 %
   * - tt, 1 us to 1.98 V
     - 175.1 us
     - 37.2 %
     - 82.1 mV
     - 7.9 mV
     - 1.39 %
   * - tt, 1 ms to 1.62 V
     - 96.0 us
     - 41.5 %
     - 126.1 mV
     - 4.0 mV
     - 0.88 %
   * - tt, 1 ms to 1.98 V
     - 144.2 us
     - 34.8 %
     - 113.7 mV
     - 2.8 mV
     - 0.96 %
   * - ss_cold, 1 us to 1.62 V
     - 137.8 us
     - 7.1 %
     - 13.9 mV
     - 2.7 mV
     - 0.10 %
   * - ss_cold, 1 us to 1.98 V
     - 191.8 us
     - 54.8 %
     - 96.7 mV
     - 11.8 mV
     - 2.01 %
   * - ss_cold, 1 ms to 1.62 V
     - 135.9 us
     - 26 %
     - 65.2 mV
     - 5.0 mV
     - 1.02 %
   * - ss_cold, 1 ms to 1.98 V
     - 173.9 us
     - 22.9 %
     - 56.4 mV
     - 6.5 mV
     - 1.10 %
   * - ff_hot, 1 us to 1.62 V
     - 188.8 us
     - 17.5 %
     - 34.5 mV
     - 2.2 mV
     - 0.54 %
   * - ff_hot, 1 us to 1.98 V
     - 139.0 us
     - 9.8 %
     - 40.4 mV
     - 4.9 mV
     - 0.82 %
   * - ff_hot, 1 ms to 1.62 V
     - 131.5 us
     - 58 %
     - 222.7 mV
     - 7.1 mV
     - 0.60 %
   * - ff_hot, 1 ms to 1.98 V
     - 116.6 us
     - 52.9 %
     - 206.8 mV
     - 4.4 mV
     - 0.56 %

With the 1 ms ramps the hold falls while the rail is still rising, so the
held errors there are against the final current at the end of the ramp.
The rail step during the boost (startup_step) settles in 184.5 us at tt,
202.0 us at ss_cold and 148.0 us at ff_hot, with the held current 37.3,
54.8 and 9.9 % high. ss_cold misses the 200 us of its own row, because the
hold reference follows the rail (DR22), and stays in signoff/pending.

The 150 us target is met in 8 of the 12 cases, and missed with the 1 us
ramp to 1.98 V at tt and ss_cold and to 1.62 V at ff_hot, and with the
1 ms ramp to 1.98 V at ss_cold. Every case settles within the
specification's 200 us. The startup bench's supply_peak_ua, for the free
start, reads 16.0 to 38.4 uA with the 1 us ramp and 7.5 to 11.4 uA with
the 1 ms ramp.

Offset step
~~~~~~~~~~~

The step bench moves the amplifier's input offset by 2 mV at 0.6 ms, after
the reference has settled, and prints the time until every output stays
within 1 % of its new level. Run G reads 65.0 us at tt, 71.8 us at ss_cold and 59.9 us
at ff_hot, for a move of 5.98, 6.62 and 5.16 %. The row step_recover is a
stretch row with no limit, so that the slow mode stays in view.

Dips
~~~~

``make dip`` runs the dip bench at ss_cold and ff_hot on commit 2ced74f:
the reference settles, the rail falls on a 1 us edge, stays down for the
width and returns on a 1 us edge. Recovery is from the rail being back
until every output stays within 1 % of its settled value.

.. list-table::
   :header-rows: 1

   * - Dip
     - ss_cold, 2 us
     - ss_cold, 20 us
     - ss_cold, 50 us
     - ff_hot, 2 us
     - ff_hot, 20 us
     - ff_hot, 50 us
   * - 0.6 V
     - 131.5 us, re-armed
     - 142.1 us, re-armed
     - 142.6 us, re-armed
     - 134.6 us, re-armed
     - 142.1 us, re-armed
     - 142.4 us, re-armed
   * - 0.9 V
     - 112.5 us
     - 138.2 us, re-armed
     - 141.0 us, re-armed
     - 132.5 us, re-armed
     - 140.8 us, re-armed
     - 142.5 us, re-armed
   * - 1.0 V
     - 86.2 us
     - 137.2 us, re-armed
     - 141.8 us, re-armed
     - 90.2 us
     - 141.3 us, re-armed
     - 141.8 us, re-armed
   * - 1.3 V
     - 17.9 us
     - 66.1 us
     - 81.0 us
     - 41.3 us
     - 89.8 us
     - 86.1 us

Before the re-arm, the dip to 1.0 V for 50 us took 190.7 us at ss_cold and
the dip to 0.9 V for 20 us 156.0 us (DR21). Every dip now recovers within
142.6 us at both corners. The disturb bench at tt runs at 1.8 V, where the
re-armed start-up takes longer: in run G its dips to 0.9 V for 20 us and
1.0 V for 50 us recover in 157.3 and 157.0 us, against 137.4 to 140.2 us
at ss_cold and ff_hot, so row disturb_recover stays in signoff/pending. The
dip to 1.2 V for 5 us recovers in 45.1 to 62.6 us without a re-arm, and
the step from 1.62 to 1.98 V and back re-arms nothing at any corner (row
disturb_rearm_step).

Start-up with mismatch, both supply ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make startup-mismatch`` now runs 10 fixed-seed samples at ss_cold and
ff_hot, each at 1.62 and 1.98 V, with the 1 us ramp (commit 2ced74f, free
and held starts, worst output):

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_cold 1.62 V settle, dead
     - ss_cold 1.98 V settle, peak
     - ff_hot 1.62 V settle, peak
     - ff_hot 1.98 V settle, peak
   * - 1
     - 144.6 us, 9.83 us
     - 196.0 us, 192.9 nA
     - 191.2 us, 114.7 nA
     - 141.2 us, 157.0 nA
   * - 2
     - 130.2 us, 10.14 us
     - 195.2 us, 179.6 nA
     - 199.7 us, 106.4 nA
     - 131.1 us, 147.6 nA
   * - 3
     - 140.6 us, 10.05 us
     - 192.9 us, 191.6 nA
     - 190.1 us, 112.8 nA
     - 137.7 us, 153.6 nA
   * - 4
     - 173.0 us, 9.70 us
     - 197.9 us, 198.3 nA
     - 202.4 us, 116.7 nA
     - 151.5 us, 159.9 nA
   * - 5
     - 161.5 us, 9.70 us
     - 191.7 us, 186.6 nA
     - 202.4 us, 110.4 nA
     - 135.6 us, 152.8 nA
   * - 6
     - 157.0 us, 9.73 us
     - 193.4 us, 196.1 nA
     - 196.1 us, 114.8 nA
     - 147.1 us, 160.8 nA
   * - 7
     - 151.0 us, 9.81 us
     - 195.2 us, 193.5 nA
     - 188.7 us, 112.9 nA
     - 143.4 us, 157.1 nA
   * - 8
     - 166.8 us, 9.77 us
     - 190.7 us, 206.1 nA
     - 163.4 us, 121.0 nA
     - 148.9 us, 168.3 nA
   * - 9
     - 132.2 us, 10.10 us
     - 196.1 us, 186.0 nA
     - 199.0 us, 109.1 nA
     - 121.1 us, 150.4 nA
   * - 10
     - 165.7 us, 9.94 us
     - 193.0 us, 201.9 nA
     - 193.6 us, 119.6 nA
     - 149.2 us, 164.2 nA

The held errors over the 40 samples are 4.7 to 68.2 %, the vbias errors
9.9 to 115.6 mV, the vb - va errors 1.6 to 15.9 mV and the release steps
0.10 to 3.01 %. Every sample at 1.98 V settles within 198 us, and every
ff_hot sample at 1.98 V within 152 us. The release's bar is missed in four
samples: samples 4 and 5 at ff_hot with 1.62 V settle in 202.4 us, and
samples 8 and 10 at ss_cold with 1.98 V peak at 206.1 and 201.9 nA. The
previous start-up missed 200 us in 6 of 10 samples at ff_hot with 1.62 V
(up to 208.6 us) and 200 nA in 3 of 10 at ss_cold with 1.98 V (DR20).
Samples 2, 3 and 9 at ss_cold with 1.62 V exceed the 10 us dead time by up
to 0.14 us, as before. A run of the same target on commit 7666bc5 (the
six-unit precharge stack) gave the same picture: one ff_hot sample at
200.4 us and five ss_cold peaks at 201.8 to 214.1 nA. These misses keep
the first release from being cut.

Hold from the core's law
------------------------

This section records the first hold reference of the core's kind, with
the triode stack gated two diode drops up (commit b4b163e, run K). It fell
behind the core's final current at the hot end and was replaced by the
reference in Hold that tracks temperature, below. Every figure in this
section is of that first version, or of its W 0.62 variant (commit
832c277, run L), which sent the temperature walk at tt to the dead core in
run L and run M and was taken back.

The hold current came from a small reference of the core's own kind,
so that the held current stayed within a few percent of the final current at
every corner and supply end. The pfet stack that fed the hold before, with
its gate at vss, gave 0.82 to 1.55 times final because its current rose
with the rail and fell with temperature (What limits the hand-over, above).
This is Hand-over attempt 4.

A weak-inversion pair with K_B/K_A = 4 (W 8 L 8 units at about 55 nA a
branch) puts eta*V_T*ln 4 across a stack of four triode units of W 0.6
L 20. The stack's gate sits two diode drops up, fed from the same pfet
mirror, and their overdrive rises with temperature as mobility falls, as
vbias does for the core's MR. Low-V_T cascodes with their gate on the
middle of the diode stack hold the drains of K_B and of the output copies
near 0.2 V at any rail, so that drain-induced barrier lowering no longer
follows vdd. Seven copies of K_A sink the hold current from the hm diode,
about 380 nA, which the hm mirror passes to the four-unit ctrl diode as
before. A kick pulls b down while a sits about 0.1 V below its working
level, so the reference leaves its zero-current state within 3 us of the
rail. Once the hold falls, every node of the reference is tied to a rail.

DC hold current into the four-unit ctrl diode, from a scratch deck of the
hold reference alone (nA, at 1.62 and 1.98 V). The last column is the held
current that would have left no error, taken from the pfet stack's current
and its held errors in run G.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pfet stack
     - Copy of the core's law
     - No error
   * - ss_cold
     - 413.0, 581.7
     - 396.4, 399.7
     - 385.8, 376.4
   * - tt
     - 382.2, 511.6
     - 392.5, 395.4
     - 383.6, 372.5
   * - ff_hot
     - 313.9, 410.3
     - 370.1, 372.7
     - 381.3, 373.3

The copy moves about 1 % over the rail, where the final current would ask
for 2 to 3 % the other way, and it sits about 5 % lower at ff_hot than at
tt. In the same scratch deck, 24 fixed-seed mismatch samples at tt and
1.8 V spread the hold current by 6.4 % (one sigma), against 5.8 % for the
pfet stack.

A held current below final costs more time than one above it, because the
bias generator then climbs on its slow mode. In scratch runs at ss_cold
and 1.62 V, a hold 16 % low settled in 205 us, while at 1.98 V one 31 %
high settled in 181 us. The first version, centred on final at 1.62 V,
had a mismatch sample at ss_cold and 1.62 V with the hold 16.3 % low that
settled in 206.6 us (``make startup-mismatch`` on commit b4b163e). The
triode units are therefore W 0.62 instead of W 0.6, which raises the hold
by about 4 % (the table above), at the cost of the 4 % of
step_start_held_error and of the 150 us target in a few cases.

Failures met on the way, in scratch copies of the startup deck or in
``signoff sim`` of the bench named:

Kick sensed on the wrong node.
  The first kick fired while the triode stack's gate was low. A 1 us ramp
  couples that gate up to 1.2 V while the branches are still off, so the
  kick stopped and the reference stayed near zero current for up to
  180 us at tt and ss_cold. The kick now senses a, the gate of K_A, which
  stays low until the branches conduct.

Kick partly on at 1.98 V.
  With a short kick device and two pull-up units, the kick's inverter sat
  at 0.46 V at 1.98 V while the reference ran, and the kick's leak into b
  raised the held current by 30 % there. The kick device is now L 8 and
  the inverter's pull-up four long units.

Longer mirror pfets.
  Mirror pfets of L 16 instead of L 8 brought the mismatch spread of the
  hold current from 6.4 to 4.5 %, but the kick then left the diode stack's
  gate at 1.87 V for several microseconds, the precharge followed the high
  hm current to 1.2 V, and the output peaked at 202.8 nA at ff_hot with
  1.98 V. The pfets stay at L 8, and the hm mirror is W 4 L 4 instead of
  W 2 L 2, which halves its share of the mismatch.

Nodes left floating once released.
  The first version left eight inner nodes of the reference between off
  devices and hm at whatever level the low-V_T cascode's leak set. Run J,
  ``make release`` on a clean clone of commit 4dac8cb, then fell back to
  ngspice's transient operating point in the temperature walks at ff_hot
  (whole reference, where the model bench refused it) and at tt (the
  drawn bias generator, which hopped to the dead core at one point), and
  the 1 ms ramp to 1.98 V at ff_hot took 968 s instead of about 200 s. The
  diode stack's middle also stayed near 0.2 V for milliseconds after the
  release, so the cascodes leaked about 8 nA and temp_powerup_match read
  0.41 % at tt. Every inner node now has a pull-down or an always-on
  pull-up, hm is pulled to the rail, and the settled-state nodesets name
  the new nodes.

The start-up now has 165 transistors and 4 MIM capacitors, against 131
and 4 before. The wire loads grow from 8.7 to 11 fF, because the planned
square now holds about 3,200 um2 of devices.

Supply current by phase, from a scratch copy of the startup deck at tt
(free start, 1 us ramp, core and bias generator extracted). Each figure is
the mean over the phase.

.. list-table::
   :header-rows: 1

   * - Phase
     - 1.62 V
     - 1.98 V
   * - Arm, first 10 us after the rail reaches its level
     - 5.1 uA
     - 8.9 uA
   * - Boost, to its end
     - 6.2 uA (to 47 us)
     - 9.2 uA (to 39 us)
   * - Relax, to the hand-over
     - 4.1 uA (to 61 us)
     - 5.0 uA (to 55 us)
   * - Settled
     - 2.16 uA
     - 2.20 uA
   * - Peak, for under 1 us at a switching edge
     - 26.5 uA (at the release)
     - 56.1 uA (while the kick runs)

Start-up figures with the copy hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From run L (``make release`` on a fresh clone of commit 832c277), worst
output, free and held starts. The startup, startup_step, disturb and step
benches do not use the power-up from zero that made run L fail (below),
so these figures stand for the design as it is.

.. list-table::
   :header-rows: 1

   * - Case
     - Settle
     - Held error
     - vbias error
     - vb - va error
     - Release step
   * - tt, 1 us to 1.62 V
     - 85.5 us
     - 2.23 %
     - 10.2 mV
     - 2.61 mV
     - 0.26 %
   * - tt, 1 us to 1.98 V
     - 143.8 us
     - 8.03 %
     - 34.8 mV
     - 3.27 mV
     - 0.69 %
   * - tt, 1 ms to 1.62 V
     - 109.9 us
     - 17.10 %
     - 55.3 mV
     - 0.51 mV
     - 0.81 %
   * - tt, 1 ms to 1.98 V
     - 127.9 us
     - 12.40 %
     - 52.1 mV
     - 1.71 mV
     - 0.81 %
   * - ss_cold, 1 us to 1.62 V
     - 80.9 us
     - 2.98 %
     - 7.6 mV
     - 0.84 mV
     - 0.01 %
   * - ss_cold, 1 us to 1.98 V
     - 152.3 us
     - 8.56 %
     - 25.6 mV
     - 1.47 mV
     - 0.53 %
   * - ss_cold, 1 ms to 1.62 V
     - 115.1 us
     - 13.51 %
     - 36.4 mV
     - 2.52 mV
     - 0.84 %
   * - ss_cold, 1 ms to 1.98 V
     - 134.0 us
     - 8.34 %
     - 33.1 mV
     - 0.68 mV
     - 0.78 %
   * - ff_hot, 1 us to 1.62 V
     - 135.9 us
     - 3.91 %
     - 3.1 mV
     - 9.54 mV
     - 0.90 %
   * - ff_hot, 1 us to 1.98 V
     - 126.1 us
     - 1.54 %
     - 32.8 mV
     - 4.17 mV
     - 0.79 %
   * - ff_hot, 1 ms to 1.62 V
     - 88.0 us
     - 13.42 %
     - 52.2 mV
     - 2.49 mV
     - 0.89 %
   * - ff_hot, 1 ms to 1.98 V
     - 89.8 us
     - 22.32 %
     - 117.7 mV
     - 17.53 mV
     - 0.83 %
   * - rail step, tt
     - 153.5 us
     - 8.08 %
     - 34.9 mV
     - 3.25 mV
     - 0.69 %
   * - rail step, ss_cold
     - 162.7 us
     - 8.59 %
     - 25.6 mV
     - 1.46 mV
     - 0.52 %
   * - rail step, ff_hot
     - 104.2 us
     - 1.45 %
     - 31.4 mV
     - 4.06 mV
     - 0.77 %

Every case settles within 162.7 us (run G: 202.0 us), and the 150 us
target is met in 12 of the 15 cases. The release step is within 1 % in
every case, so handover_release_step and step_start_release_step are met
and have left signoff/pending, with step_start_settle and disturb_recover.
With the hold set about 4 % high, the held current is 1.5 to 8.6 % high
with the 1 us ramps and the rail step, so step_start_held_error is missed
again (it was met at 3.7 % in run K, with the hold centred on final). With
the 1 ms ramps the hold falls while the rail is near 1.3 V, where the
reference lacks headroom, so the held current there is 8 to 22 % off the
final current at the end of the ramp. vbias follows the held current at
about 4 mV per percent and still moves when the hold falls, so the vbias
and vb - va rows would need the held current within about 0.25 %. These
six rows stay out of reach with their best figures in signoff/pending.

The output peaks at 117.4 to 154.8 nA (run G: up to 190.0 nA), and the
dead time is at most 7.23 us (run G: 9.75 us), because the hold current
is up within about 3 us of the rail. The startup bench's supply_peak_ua
reads up to 59.9 uA with the 1 us ramp, against 38.4 uA in run G, from
the kick's burst of under 1 us.

The disturb bench recovers within 134.7 us at tt, 118.0 us at ss_cold
and 129.3 us at ff_hot (run G: 157.3, 138.6 and 140.2 us), so
disturb_recover is met. The step from 1.62 to 1.98 V and back re-arms
nothing. The offset step of the step bench settles in 65.0, 71.8 and
59.9 us, as in run G, because the hold plays no part once released.

Power-up from zero, taken back.
  The faults check of run K (``make release`` on a clean clone of commit
  b4b163e) could not show the MD2 feed fault caught: in the faulted copy
  the model bench's trim deck at ss_cold found no operating point at full
  supply before its power-up and fell back to the transient, so
  model_drift gave no value there. Commit 832c277 powered the settled-state
  benches up from zero (``tran ... uic``) to skip that operating point,
  which mended the faulted copy in a scratch run, but in run L the
  temperature walk at tt then hopped to the dead core in the whole
  reference and in the drawn bias generator, and ran past its time-out in
  the drawn core. The power-up is back as it was, and the fault stands in
  signoff/pending as not shown caught.

Other rows with the copy hold.
  Run K (``make release`` on a clean clone of commit b4b163e, hold centred
  on final) against run G, for the rows that do not come from the start-up
  benches: iout_typical 100.50 and 100.51 nA, supply_current 2.18 uA in
  both, line_regulation and temp_drift unchanged to the printed digits,
  phase_margin 62.4 degrees at ff_hot in both, phase_margin_release at
  ff_hot 57.0 and 65.4 degrees (the handover bench now holds 97.5 nA
  instead of 111.1 nA), ripple_shift 0.128, 0.178 and 0.008 % against
  0.177, 0.189 and 0.169 % (worst margin 1.822 and 1.811 %, 0.6 % of it
  lost), mismatch_out1 to 3 0.024, 0.024 and 0.025 against 0.026, 0.025
  and 0.023 (worst margin 0.025 and 0.024, 5 % of it lost, with the
  mismatch draws moved by the added devices), model_agreement 0.031 %
  and model_drift 0.98 % in both. No row lost more than a tenth of its
  margin. The hold's 4 % rise in commit 832c277 changes nothing that these
  benches see, because the hold reference is off once released.

Start-up with mismatch, copy hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make startup-mismatch`` on commit 832c277 runs 10 fixed-seed samples at
ss_cold and ff_hot, each at 1.62 and 1.98 V, with the 1 us ramp (free and
held starts, worst output). Each cell gives the settle time, the dead
time, the peak and the held current's error at the hand-over.

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_cold, 1.62 V
     - ss_cold, 1.98 V
     - ff_hot, 1.62 V
     - ff_hot, 1.98 V
   * - 1
     - 172.1 us, 7.48 us, 129.3 nA, 8.9 %
     - 151.5 us, 2.41 us, 156.3 nA, 11.2 %
     - 158.4 us, 5.26 us, 142.5 nA, 12.8 %
     - 127.0 us, 1.75 us, 165.3 nA, 8.2 %
   * - 2
     - 157.2 us, 7.41 us, 117.5 nA, 10.6 %
     - 179.5 us, 2.31 us, 140.4 nA, 16.4 %
     - 135.6 us, 5.52 us, 130.5 nA, 4.0 %
     - 139.8 us, 1.68 us, 150.1 nA, 6.9 %
   * - 3
     - 166.7 us, 7.33 us, 134.5 nA, 17.8 %
     - 173.5 us, 2.28 us, 159.0 nA, 24.3 %
     - 130.1 us, 5.35 us, 144.4 nA, 7.1 %
     - 142.3 us, 1.67 us, 165.5 nA, 13.7 %
   * - 4
     - 135.7 us, 7.36 us, 114.1 nA, 3.3 %
     - 136.2 us, 2.20 us, 137.9 nA, 4.5 %
     - 143.9 us, 5.29 us, 128.5 nA, 9.0 %
     - 92.0 us, 1.63 us, 150.1 nA, 3.9 %
   * - 5
     - 134.7 us, 7.22 us, 125.0 nA, 6.9 %
     - 161.3 us, 2.37 us, 150.9 nA, 12.7 %
     - 131.3 us, 5.29 us, 138.2 nA, 0.7 %
     - 133.0 us, 1.72 us, 161.7 nA, 5.1 %
   * - 6
     - 155.8 us, 7.13 us, 127.6 nA, 11.6 %
     - 172.8 us, 2.23 us, 153.1 nA, 17.8 %
     - 133.6 us, 5.29 us, 138.5 nA, 3.9 %
     - 138.7 us, 1.66 us, 161.0 nA, 8.5 %
   * - 7
     - 142.8 us, 7.24 us, 127.2 nA, 9.1 %
     - 166.3 us, 2.27 us, 152.9 nA, 15.0 %
     - 129.0 us, 5.31 us, 138.3 nA, 0.7 %
     - 134.4 us, 1.67 us, 160.5 nA, 6.6 %
   * - 8
     - 139.3 us, 7.15 us, 121.9 nA, 8.3 %
     - 167.0 us, 2.30 us, 146.9 nA, 14.2 %
     - 140.5 us, 5.18 us, 133.3 nA, 8.6 %
     - 134.9 us, 1.67 us, 156.6 nA, 5.8 %
   * - 9
     - 135.8 us, 7.08 us, 123.3 nA, 8.0 %
     - 165.3 us, 2.37 us, 148.4 nA, 13.9 %
     - 138.2 us, 5.29 us, 137.1 nA, 6.8 %
     - 133.9 us, 1.71 us, 160.0 nA, 5.8 %
   * - 10
     - 190.3 us, 7.27 us, 121.8 nA, 12.4 %
     - 165.1 us, 2.30 us, 146.9 nA, 13.7 %
     - 174.2 us, 5.19 us, 135.0 nA, 15.3 %
     - 134.4 us, 1.69 us, 157.1 nA, 10.9 %

Every sample settles within 190.3 us and peaks at most 165.5 nA, and the
dead time is at most 7.48 us, so the release's bar (200 us and 200 nA in
every sample) is met. The 150 us target is met in 24 of the 40 samples;
the slowest are at ss_cold, where the held current's mismatch reaches
17.8 % at 1.62 V and 24.3 % at 1.98 V. The hold reference's mismatch
spread is the limit here, and larger mirror pfets, which would reduce it,
overshoot at the start as described above. On commit b4b163e, with the
hold centred on final at 1.62 V, one sample at ss_cold and 1.62 V settled
in 206.6 us with the hold 16.3 % low, which is why the hold now sits about
4 % high. The hand-over errors in the samples reach 24.3 % of held
current, 55.6 mV of vbias, 19.0 mV of vb - va and a release step of
1.29 %.

``make crossings`` and ``make dip`` were started on commit 832c277 but
stopped before they ended, to leave the machine to the release run, so
the crossings and dips recorded above (commit 2ced74f) are the latest and
have not been rerun with the copy hold. The disturb bench's dips to
1.2 V for 5 us, 0.9 V for 20 us and 1.0 V for 50 us, which CI runs, are
the dip figures of the copy hold.

Hold that tracks temperature
----------------------------

The first hold reference of the core's kind (Hold from the core's law,
above) let the start-up settle in 206.3 us at ss and 70 C with the 1 us
ramp to 1.62 V, past the specification's 200 us. The same case read
171.0 us at 1.98 V, and 185.6 and 198.9 us with the 1 ms ramps
(``signoff sim`` of the startup bench on commit b0d2c82 at ss_cold with
temp set to 70). The sign-off corners pair ss with 0 C only, and the
crossings had no case of ss or tt at 70 C, so no run had seen it.

Cause.
  The held current fell by about 0.25 % per degree against the core's
  final current. The stack's gate sat two diode drops up, so its
  overdrive carried one V_TH more than the stack's own, and the fall of
  that V_TH with temperature outweighed the rise of the diodes' small
  overdrive. At ss and 70 C the start-up held the core 16.9 % low, vbias
  was 30 mV under its final level when hold fell, and the output climbed
  on the bias generator's slow mode.

Fix.
  The stack's gate now sits one strong-inversion diode up, as MD2 drives
  MR in the core, so V_TH leaves the stack's overdrive and what is left
  rises with temperature as mobility falls. The diode is regular V_T and
  the stack low V_T, because a stack of the diode's own device rose with
  temperature. The branches run at about 220 nA, twice the former current,
  so that the reference settles within about 20 us of the rail, and the
  cascodes take their gate from a separate diode fed from b. The own row
  startup_settle_slow_hot (ss transistors, the passives of ss_cold, 70 C,
  both supply ends and both ramps) holds the case to 200 us.

DC hold current against the current that the four-unit ctrl diode carries
at the settled ctrl level, in %, from a scratch deck of the hold reference
alone beside a temperature walk of the settled reference (core and bias
generator extracted). R and C follow the process: high at ss, low at ff.

.. list-table::
   :header-rows: 1

   * - Process, rail
     - Former, 0 C
     - Former, 70 C
     - Present, 0 C
     - Present, 70 C
   * - tt, 1.62 V
     - +5.8
     - -11.9
     - -2.9
     - -4.6
   * - tt, 1.98 V
     - +10.5
     - -8.6
     - +1.4
     - -1.1
   * - ss, 1.62 V
     - -1.3
     - -17.4
     - -1.5
     - -3.1
   * - ss, 1.98 V
     - +3.1
     - -14.3
     - +2.9
     - +0.4
   * - ff, 1.62 V
     - +12.4
     - -6.9
     - -4.1
     - -5.7
   * - ff, 1.98 V
     - +17.4
     - -3.5
     - +0.1
     - -2.3

The held current still rises about 4 % from 1.62 to 1.98 V against the
final current, because the ctrl nfets' drains follow pg and the hold
diode's does not. It is set 1.5 % under final at ss_cold and 1.62 V, so
that with the rail's 4 % it stays within the 4 % of step_start_held_error
at 1.98 V. The wider stack tilts it about 3 % higher at ss than at ff,
which keeps it a little under final at ff_hot with 1.98 V, where vbias
at the hand-over is furthest off. In the
same scratch deck, 30 fixed-seed mismatch samples at tt and 1.8 V spread
the hold current by 4.2 % (one sigma), against 6.2 % over 24 samples for
the former reference. The reference alone settles within 2 % in 18 to
22 us after a 1 us ramp (18 to 24 us before), and at ss_cold it stays
within 1 % of its 1.62 V level down to a 1.42 V rail, where the former
fell 7 %. It draws 1.69 to 1.81 uA at tt over the rail
while the start-up runs, against 1.00 to 1.12 uA, and nothing once
released.

Start-up figures with the tracking hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From run Q2 (``.ci/run`` on a fresh clone of commit 86ca89b), worst
output, free and held starts.

.. list-table::
   :header-rows: 1

   * - Case
     - Settle
     - Held error
     - vbias error
     - vb - va error
     - Release step
     - Peak
   * - tt, 1 us to 1.62 V
     - 114.0 us
     - 3.52 %
     - 3.0 mV
     - 2.33 mV
     - 0.03 %
     - 119.5 nA
   * - tt, 1 us to 1.98 V
     - 101.6 us
     - 1.06 %
     - 10.0 mV
     - 3.28 mV
     - 0.42 %
     - 143.9 nA
   * - tt, 1 ms to 1.62 V
     - 75.5 us
     - 10.59 %
     - 37.5 mV
     - 3.35 mV
     - 0.59 %
     - 120.8 nA
   * - tt, 1 ms to 1.98 V
     - 69.3 us
     - 8.28 %
     - 37.4 mV
     - 2.90 mV
     - 0.49 %
     - 126.2 nA
   * - ss_cold, 1 us to 1.62 V
     - 115.5 us
     - 1.55 %
     - 1.9 mV
     - 0.97 mV
     - 0.09 %
     - 112.6 nA
   * - ss_cold, 1 us to 1.98 V
     - 117.9 us
     - 3.09 %
     - 8.9 mV
     - 0.77 mV
     - 0.42 %
     - 136.1 nA
   * - ss_cold, 1 ms to 1.62 V
     - 90.0 us
     - 6.01 %
     - 19.3 mV
     - 1.28 mV
     - 0.61 %
     - 113.3 nA
   * - ss_cold, 1 ms to 1.98 V
     - 69.8 us
     - 3.95 %
     - 21.0 mV
     - 0.67 mV
     - 0.41 %
     - 119.4 nA
   * - ff_hot, 1 us to 1.62 V
     - 132.1 us
     - 6.31 %
     - 6.0 mV
     - 1.49 mV
     - 0.20 %
     - 128.2 nA
   * - ff_hot, 1 us to 1.98 V
     - 91.6 us
     - 1.69 %
     - 11.7 mV
     - 6.32 mV
     - 0.34 %
     - 150.4 nA
   * - ff_hot, 1 ms to 1.62 V
     - 83.9 us
     - 10.38 %
     - 36.2 mV
     - 5.75 mV
     - 0.25 %
     - 129.8 nA
   * - ff_hot, 1 ms to 1.98 V
     - 85.7 us
     - 16.35 %
     - 94.6 mV
     - 15.19 mV
     - 0.54 %
     - 133.3 nA
   * - ss, 70 C, 1 us to 1.62 V
     - 124.8 us
     - 3.22 %
     - 4.9 mV
     - 2.17 mV
     - 0.13 %
     - 114.7 nA
   * - ss, 70 C, 1 us to 1.98 V
     - 105.2 us
     - 0.81 %
     - 7.1 mV
     - 2.40 mV
     - 0.34 %
     - 129.5 nA
   * - ss, 70 C, 1 ms to 1.62 V
     - 87.7 us
     - 10.69 %
     - 43.5 mV
     - 3.08 mV
     - 0.34 %
     - 115.9 nA
   * - ss, 70 C, 1 ms to 1.98 V
     - 80.4 us
     - 8.07 %
     - 40.9 mV
     - 2.32 mV
     - 0.23 %
     - 119.7 nA
   * - rail step, tt
     - 111.1 us
     - 1.08 %
     - 10.0 mV
     - 3.26 mV
     - 0.41 %
     - 145.9 nA
   * - rail step, ss_cold
     - 128.0 us
     - 3.10 %
     - 9.0 mV
     - 0.76 mV
     - 0.42 %
     - 136.1 nA
   * - rail step, ff_hot
     - 97.0 us
     - 1.72 %
     - 10.9 mV
     - 6.11 mV
     - 0.33 %
     - 152.9 nA

Every case settles within 132.1 us, and the 150 us target is met in all
19. At ss and 70 C the 1 us ramp to 1.62 V now settles in 124.8 us with
the core held 3.2 % low, against 206.3 us and 16.9 % before. The hold
sits 3.5 % under final at tt and 1.62 V, so that case settles in 114.0 us
(98.2 us with the former hold in the same bench on commit b0d2c82), and
the vbias errors at the hand-over with 1.98 V fell from 17 to 27 mV to 9 to
12 mV. The hand-over rows that stay out of reach read their best figures
so far (signoff/pending).

Supply current by phase at tt with the 1 us ramp, from the free start's
supply column in run Q2, against the same bench on commit b0d2c82 with the
former hold:

.. list-table::
   :header-rows: 1

   * - Phase
     - 1.62 V
     - 1.98 V
   * - Arm, first 10 us after the rail is up
     - 6.2 uA (5.1 uA)
     - 10.4 uA (8.9 uA)
   * - Then to the hand-over
     - 6.1 uA, to 68.0 us (5.6 uA, to 61.2 us)
     - 7.8 uA, to 63.3 us (7.7 uA, to 55.3 us)
   * - Settled
     - 2.16 uA (2.16 uA)
     - 2.20 uA (2.20 uA)
   * - Peak, when the hold reference starts
     - 45.5 uA (26.5 uA)
     - 95.9 uA (56.1 uA), 0.3 us above 20 uA

Other rows moved as follows, run Q2 against run G (the former README's
figures for the rows that do not come from the start-up benches). The
settled state has the hold reference off, so only the rows that see its
idle devices moved beyond the printed digits. ripple_shift reads 0.162,
0.161 and 0.141 % against 0.128, 0.178 and 0.008 %, which costs 6.7 % of
its margin at ff_hot, and the model's kripple follows it. mismatch_out2
reads 0.025 against 0.024. phase_margin_release reads 78.7, 85.4 and
64.7 degrees against 69.1, 83.6 and 57.0, because the handover bench now
releases at 96 to 99 nA instead of 105 to 119 nA. No row lost more than a
tenth of its margin.

Start-up with mismatch, tracking hold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make startup-mismatch`` on commit 86ca89b runs 10 fixed-seed samples
with ss and ff transistors (the passives of ss_cold and ff_hot) at 0 and
70 C, each at 1.62 and 1.98 V, with the 1 us ramp (free and held starts,
worst output). The target now sets the temperature itself, so the cases at
70 C with ss transistors are sampled too.

.. list-table::
   :header-rows: 1

   * - Case
     - Settle, 10 samples
     - Over 150 us
     - Dead time, worst
     - Peak, worst
     - Held error, worst
   * - ss, 0 C, 1.62 V
     - 81.2 to 183.6 us
     - 8
     - 7.31 us
     - 125.6 nA
     - 9.8 %
   * - ss, 0 C, 1.98 V
     - 104.6 to 172.6 us
     - 4
     - 2.12 us
     - 150.8 nA
     - 12.8 %
   * - ss, 70 C, 1.62 V
     - 107.3 to 178.8 us
     - 8
     - 6.72 us
     - 125.5 nA
     - 9.9 %
   * - ss, 70 C, 1.98 V
     - 98.3 to 165.6 us
     - 3
     - 2.09 us
     - 142.1 nA
     - 8.3 %
   * - ff, 0 C, 1.62 V
     - 93.2 to 154.3 us
     - 1
     - 3.12 us
     - 140.3 nA
     - 12.2 %
   * - ff, 0 C, 1.98 V
     - 66.2 to 139.5 us
     - 0
     - 1.47 us
     - 182.3 nA
     - 10.5 %
   * - ff, 70 C, 1.62 V
     - 127.5 to 149.7 us
     - 0
     - 2.89 us
     - 140.2 nA
     - 12.6 %
   * - ff, 70 C, 1.98 V
     - 89.1 to 138.4 us
     - 0
     - 1.87 us
     - 165.0 nA
     - 8.5 %

Every sample settles within 183.6 us, peaks at most 182.3 nA and is dead
for at most 7.31 us, so the release's bar (200 us and 200 nA in every
sample) is met. The slowest samples are at ss. A separate run of 12
samples at ss, 70 C and 1.62 V (``signoff sim signoff/azuref.toml startup
--corner ss_cold --at temp=70 --at vdd=1.62 --at ramp=1u --samples 12`` on
the same commit) settles in 104.5 to 181.3 us, and its first ten samples
match those above.

Failures met on the way, in the scratch decks above or in ``signoff sim``
of the bench named on the working copy:

Stack of the diode's own device.
  With the regular W 0.6 device in both the stack and the diode, V_TH
  cancels, but the hold rose 13 % from 0 to 70 C, and ss sat 11 % under
  tt.

Narrow low-V_T stack.
  A W 0.6 low-V_T stack was flat over temperature but spread 10 % each
  way over process, from the narrow-width terms of the ss and ff models.
  W 1.5 removes the spread, and W 2 tilts ss about 3 % above ff.

Cascode bias from the diode.
  The inner nodes of the five-unit diode sit near 0.2 V, and a cascode
  gated from one of them cut K_B off. The cascodes take their gate from a
  diode of their own.

Slow reference at 55 nA a branch.
  With W 8 L 8 pair units, four W 1.5 stack units and 55 nA branches, the
  kick left the stack's gate 0.5 V high and the reference took 30 to
  100 us to settle, because about 1.5 pF on the gate and 4.8 pF on a
  discharge at that current. The start-up then peaked at 203.8 nA and
  released with a 1.39 % step at ff_hot with 1.98 V (startup bench, 1 us
  ramp). Doubling the branch current, halving the stack and using W 4
  L 4 pair units brought the settling back near 20 us. Single pfet units
  wider than 5 um doubled the hold's rise over the rail, so each mirror
  side is two W 4 L 16 units.

Centred at tt without tilt.
  With a W 1.5 stack centred 1.5 % under final at tt and no tilt over
  process, every start-up row that was run held, but step_start_vbias_error read
  32.7 mV at ff_hot against the 26.5 mV in signoff/pending, more than a
  tenth worse, so that version was left out as a failed attempt.

Earlier release.
  A held current closer to final charges the relax timer faster. With the
  1 ms ramp to 1.98 V at ff_hot the release came 2 us earlier, while
  vb - va still fell after the boost, and handover_vba_error read 26.6 mV
  against 16.3 mV. The relax capacitor grew from 15 to 18 um a side
  (0.45 to 0.65 pF). 16 and 17 um gave 22.4 and 18.6 mV, and 18 um gives
  15.2 mV, with less vbias error at the hand-over in every case at 1.98 V.

The start-up now has 191 transistors and 4 MIM capacitors, against 165
and 4, and about 3,400 um2 of devices. The wire loads grow from 11 to
11.4 fF.

Temperature walk at single points.
  In run Q1 (``.ci/run`` on a clean clone of commit b5796a6) the temp
  bench at tt fell to a dead core at 60 C in the drawn core's
  configuration and at 40 C in the drawn bias generator's (temp_walk_step
  148,721 and 1,092,190 %), while the whole reference walked cleanly.
  Newton from the nodesets gave up after its 1,000 iterations at that one
  point, gmin and source stepping failed, and ngspice's transient fallback
  left the dead core. The hold reference is off there, so the change only
  moved Newton's path, as the W 0.62 hold did before. The walk now solves
  each point once, outwards from the corner, the start-up's nodes that
  only leakage sets once released have nodesets, and Newton may take 5,000
  iterations. With those, the three configurations walk at every corner
  with no transient fallback (``signoff sim`` of the temp bench on each).

Crossings
---------

``make crossings`` runs the op, loop and handover benches and the startup
bench once at the crossings of the specification's ranges, with the core and
the bias generator extracted, from crossings/azuref_crossings.toml, which CI
does not run. It then runs the startup bench with tt, ss and ff transistors
(R and C nominal, high and low) at 0 and 70 C and at 1.62 and 1.98 V. The
figures below come from ``make crossings`` on commit 86ca89b, that is
``signoff sim crossings/azuref_crossings.toml op loop handover --corner
ss_cold_high,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc``, ``signoff sim
crossings/azuref_crossings.toml startup --corner
ss_cold_high,ff_hot_low,ff_cold,ss_low_rc,ff_high_rc --at ramp=1u,1m`` and
``signoff sim crossings/azuref_crossings.toml startup --corner
tt_grid,ss_grid,ff_grid --at temp=0,70 --at vdd=1.62,1.98 --at
ramp=1u,1m``. The start-up ends at the corner's own supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - iout
     - Supply current
     - Phase margin at nominal
     - Hand-over current, margin
     - startup_settle, 1 us and 1 ms ramp
     - startup_peak, 1 us and 1 ms ramp
   * - ss, 0 C, 1.98 V, high R and C
     - 99.47 nA
     - 2.18 uA
     - 84.4 deg at 7.10 kHz
     - 100 nA, 84.1 deg at 7.23 kHz
     - 117.9 us, 69.8 us
     - 136.1 nA, 119.4 nA
   * - ff, 70 C, 1.62 V, low R and C
     - 102.53 nA
     - 2.20 uA
     - 62.2 deg at 11.4 kHz
     - 95 nA, 66.6 deg at 9.82 kHz
     - 132.1 us, 83.9 us
     - 128.2 nA, 129.8 nA
   * - ff, 0 C, 1.8 V (the state of DR8)
     - 101.76 nA
     - 2.21 uA
     - 80.8 deg at 8.41 kHz
     - 98 nA, 81.9 deg at 7.75 kHz
     - 69.1 us, 67.7 us
     - 144.9 nA, 135.0 nA
   * - ss, 27 C, 1.8 V, low R and C
     - 99.39 nA
     - 2.15 uA
     - 70.7 deg at 10.1 kHz
     - 98 nA, 71.6 deg at 9.74 kHz
     - 61.3 us, 55.1 us
     - 124.6 nA, 118.4 nA
   * - ff, 27 C, 1.8 V, high R and C
     - 101.62 nA
     - 2.20 uA
     - 82.4 deg at 7.44 kHz
     - 97 nA, 83.5 deg at 6.80 kHz
     - 79.2 us, 77.3 us
     - 141.9 nA, 134.9 nA

Every output ended alive (99.38 to 102.53 nA) and the three outputs agreed
to the printed digits at every crossing. Every start-up settles within
200 us and peaks below 200 nA, and the dead time stays at most 2.9 us. The
two crossings that are also cases of the sign-off corners (ss, 0 C, 1.98 V
and ff, 70 C, 1.62 V) read the same figures as those cases, because the
lock's ss_cold takes high R and C and ff_hot low R and C. The DR8 state
(ff, 0 C, 1.8 V) now peaks at 144.9 nA, against 191.7 nA with the hold
before the copy of the core's law, because the held current there is
within a few percent of final. No crossing made a block stop working, so
no new row was added. The hand-over current spans 0.95 to 1.00 times
nominal, and the margin at the hand-over is at least 66.6 degrees at
every crossing.

The startup bench over the process, temperature and supply grid (worst
output, free and held starts):

.. list-table::
   :header-rows: 1

   * - Process, temperature, rail
     - Settle, 1 us and 1 ms ramp
     - Peak, 1 us and 1 ms ramp
     - Held error, 1 us and 1 ms ramp
   * - tt, 0 C, 1.62 V
     - 115.1 us, 78.5 us
     - 117.8 nA, 119.6 nA
     - 3.00 %, 9.16 %
   * - tt, 0 C, 1.98 V
     - 100.9 us, 67.5 us
     - 146.8 nA, 126.2 nA
     - 1.85 %, 6.73 %
   * - tt, 70 C, 1.62 V
     - 131.6 us, 75.7 us
     - 120.0 nA, 121.7 nA
     - 4.84 %, 14.62 %
   * - tt, 70 C, 1.98 V
     - 101.1 us, 72.6 us
     - 138.4 nA, 125.6 nA
     - 0.53 %, 11.57 %
   * - ss, 0 C, 1.62 V
     - 115.5 us, 90.0 us
     - 112.6 nA, 113.3 nA
     - 1.55 %, 6.01 %
   * - ss, 0 C, 1.98 V
     - 117.9 us, 69.8 us
     - 136.1 nA, 119.4 nA
     - 3.09 %, 3.95 %
   * - ss, 70 C, 1.62 V
     - 124.8 us, 87.7 us
     - 114.7 nA, 115.9 nA
     - 3.22 %, 10.69 %
   * - ss, 70 C, 1.98 V
     - 105.2 us, 80.4 us
     - 129.5 nA, 119.7 nA
     - 0.81 %, 8.07 %
   * - ff, 0 C, 1.62 V
     - 123.0 us, 64.4 us
     - 126.5 nA, 128.0 nA
     - 4.22 %, 12.58 %
   * - ff, 0 C, 1.98 V
     - 88.1 us, 78.4 us
     - 163.7 nA, 134.6 nA
     - 0.93 %, 10.03 %
   * - ff, 70 C, 1.62 V
     - 132.1 us, 83.9 us
     - 128.2 nA, 129.8 nA
     - 6.31 %, 10.38 %
   * - ff, 70 C, 1.98 V
     - 91.6 us, 85.7 us
     - 150.4 nA, 133.3 nA
     - 1.69 %, 16.35 %

Every case settles within 132.1 us, peaks at most 163.7 nA and is dead for
at most 6.5 us. tt at 70 C and 1.62 V, where the former hold held the
core 12.0 % low and settled in 164.5 us (``signoff sim`` of the startup
bench on commit b0d2c82), now settles in 131.6 us with the core held
4.8 % low. The cases of ss
at 0 C and ff at 70 C repeat the sign-off corners' figures.

Layout
------

The core and the bias generator are drawn from the kit's Magic device
generators, one instance per schematic unit, so LVS compares the units
exactly. Both are clean in the kit's KLayout deck and Magic's full rules.

- In the core, MA and MB form two rows of 15 with a dummy at each end, the
  second row the first reversed, so the two share one centroid. The pg diode
  and the branch A and B pfets form one row, ABC five times and then CBA five
  times, with dummies. MR is one row of ten with a dummy at each end.
- MR and MD2 are drawn without rotation, gate running vertically, so both
  stacks see the same orientation.
- In the bias generator, pair 3 is exactly symmetric (D I I T T O T T I I D).
  Pairs 1 and 2 have one tail and one output finger each, and only one
  device can sit at the centre, so their output and tail fingers sit half a
  pitch (5.5 um) either side of the input fingers' centroid. MD1 sits between
  the rows of pairs 3 and 1, two rows from the tail of pair 2.
- The 37 pg units of the bias generator are three rows of 15 places, each
  row reading the same both ways, so every group's centroid is the array
  centre.
- Magic's latch-up rules (every diffusion within 15 um of a tap) needed tap
  lines between the rows of the bias generator's pair block.
