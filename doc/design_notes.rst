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
slower than T. The design uses 10 MR units at 200 nA and 30 MD2 units at
200 nA with three pairs.

The ``overdrive`` bench (``make overdrive CORNER=...``) prints V_OV of the
lowest MR unit and s_OV = T*d(ln V_OV)/dT at 35 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - V_OV at 0 C
     - V_OV at 35 C
     - V_OV at 70 C
     - s_OV at 35 C
   * - tt
     - 475 mV
     - 530 mV
     - 587 mV
     - 0.93
   * - ss_cold
     - 471 mV
     - 526 mV
     - 583 mV
     - 0.94
   * - ff_hot
     - 479 mV
     - 534 mV
     - 591 mV
     - 0.93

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

Start-up settles too slowly.
  After release the loop undershoots to a few tens of nA, and the slow
  loop (12.8 pF on ctrl, amplifier tail near 40 nA) and the slow vbias node
  (the MR gate capacitance behind a 40 nA diode) take 300 to 900 us to
  come back within 1 %. This misses the 200 us row and is listed in
  signoff/pending.

  A second attempt, in scratch decks outside the project, replaced the
  start-up by one with a timer that copies the vbias charge from pg, a
  limited ctrl kick that fades over about 10 us, and a diode clamp from vb
  to va in the amplifier. It removed every oscillation and brought the
  worst case to 425 us with 8.2 pF on ctrl and 483 us with 12.8 pF, over
  24 cases of corner, end supply, ramp and held ctrl. It showed the cause:
  with the loop closed, vbias has one real pole near 2.3 kHz (a time
  constant of 65 to 70 us at tt) that an ideal amplifier barely moves, so
  it belongs to the core and bias generator. A 1 mV error on vbias moves
  the output by about 0.2 %, so every 5 mV of vbias error at release costs
  one time constant. The start-up cannot see vbias well enough to hand over
  within a few mV. The next attempt therefore has to speed up the vbias
  node itself (more current in the last pair or a buffer in front of the MR
  gates) rather than the start-up. That version did not land, so the
  figures of signoff/pending are those of the landed design.

Narrow long devices stop the simulator at ss.
  pfet_01v8 and nfet_01v8 with W 0.42 or 1 um and L 20 um have a negative
  Pclm in the ss models, and ngspice stops. The start-up uses W 0.6 um.

Ringing output current.
  With trapezoidal integration the output current rang by 6 % on the
  high-impedance output nodes while pg was steady. Every transient bench
  uses Gear integration.
