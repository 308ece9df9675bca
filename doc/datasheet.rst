azuref datasheet
================

azuref is a 100 nA current reference for SKY130 with no resistor. You use it
to bias the chopper instrumentation amplifier of a wearable biopotential chip
and its neighbours. It runs from 1.62 to 1.98 V and 0 to 70 C on a rail that
it shares with switching microcontroller logic, and it sources three equal
currents, each into an nfet tail-mirror input.

A subthreshold pair, MA and MB with K_B/K_A = 4, puts eta*V_T*ln 4 (about
45 mV) across MR, a triode nfet_01v8 stack that takes the place of the
resistor of a beta multiplier. A resistorless bias generator drives the gate
of MR with V_TH of MR's own unit device plus an overdrive that rises slower
than T. The rising overdrive cancels the falling product of mobility and V_T,
so the current stays within about 1 % over 0 to 70 C. A five-transistor
amplifier forces equal drain voltages on MA and MB, a start-up circuit removes
the zero-current state and brings the core near its working point before the
amplifier takes over, and a cascoded pfet mirror with a 3-bit trim gives the
outputs.

Block diagram and pins
----------------------

::

                                              trim[2:0]
                                                  |
    +---------+  ctrl     +-----------+   pg   +--v-------+
    | startup +---------->|   core    +------->|  mirror  +--> iout1, iout2, iout3
    |         |<----------+ MA MB MR  |        +----------+
    |         |  pg, va,  |           |   pg   +----------+
    |         |  vbias    |           +------->| biasgen  |
    +----+----+           |           |<-------+ MD1 MD2  |
         | hold           +-+---+--^--+ vbias  | 3 pairs  |
         |                va|  vb|  |ctrl      +----------+
         |                +-v---v--+-+
         +--------------->| amp (5T) |
                          +----------+

=================  =========  ===========================================================
Pin                Direction  Description
=================  =========  ===========================================================
vdd                supply     1.62 to 1.98 V, may be shared with logic
vss                ground
trim0, trim1,      input      static CMOS trim code, binary, trim2 is the most
trim2                         significant bit, code 4 (100b) is nominal
iout1, iout2,      output     100 nA sourced into an nfet tail-mirror input
iout3
=================  =========  ===========================================================

Operating conditions
--------------------

=============================  ===================================================
Condition                      Range
=============================  ===================================================
Supply at the vdd pin          1.62 to 1.98 V, source impedance up to 10 ohm
Temperature                    0 to 70 C
Output voltage                 0.3 V to vdd - 0.5 V
Output load                    nfet diode input of a tail mirror, one per output
Trim inputs                    static, at vss or vdd, driven through up to 1 kohm
Supply ripple                  50 mVpp square at 10 MHz on the pin is characterised
=============================  ===================================================

Electrical characteristics
--------------------------

Every figure comes from run Q2, the sign-off run of signoff/azuref.toml
that ``.ci/run`` made on a fresh clone of commit 86ca89b with an empty
HOME on 2026-12-26. In the column "From", "extracted" means
that the core and the bias generator are their extracted layouts
(capacitance only) while the amplifier, the start-up and the mirror are
their schematics with estimated wire loads, and "model" means the Verilog-A
model fitted at the same corner.
The corners are tt (27 C, 1.8 V), ss_cold (ss, 0 C, 1.62 V, high R and C)
and ff_hot (ff, 70 C, 1.98 V, low R and C). Each output drives its tail
load, the trim code is 4, and a row at one corner only is set at tt by the
specification. Where a row has several cases (outputs, ramps, supply ends,
events), the worst is shown.

========================  ===============  =============  ========  =========  ==========
Row                       Limit            tt             ss_cold   ff_hot     From
========================  ===============  =============  ========  =========  ==========
iout_typical              95 to 105 nA     100.50 nA                           extracted
iout_trimmed              at most 5 %      0.50 %         0.51 %    2.04 %     extracted
temp_drift                at most 3 %      0.95 %         1.00 %    0.90 %     extracted
temp_drift_typical (1)    at most 1 %      0.95 %                              extracted
line_regulation           at most 1 %      0.059 %        0.016 %   0.076 %    extracted
supply_current            at most 2.5 uA   2.18 uA                             extracted
ripple_shift              at most 2 %      0.16 %         0.16 %    0.14 %     extracted
supply_sensitivity (1)    at most 10 %/V   86.3 %/V       97.9 %/V  75.3 %/V   extracted
startup_settle (2)        at most 200 us   114.0 us       117.9 us  132.1 us   extracted
startup_settle_slow_hot   at most 200 us   see (8)        124.8 us             extracted
startup_alive             at least 50 nA   100.46 nA      99.47 nA  102.43 nA  extracted
startup_dead (3)          at most 10 us    3.55 us        4.50 us   2.80 us    extracted
startup_peak (3)          at most 200 nA   143.9 nA       136.1 nA  150.4 nA   extracted
step_start_settle (7)     at most 200 us   111.1 us       128.0 us  97.0 us    extracted
phase_margin              at least 45 deg  77.5 deg       84.8 deg  62.4 deg   extracted
phase_margin_release (4)  at least 45 deg  78.7 deg       85.4 deg  64.7 deg   extracted
phase_margin_low (4)      at least 45 deg  83.8 deg       87.4 deg  75.4 deg   extracted
step_recover (1) (3)      none             65.0 us        71.8 us   59.9 us    extracted
disturb_recover (5)       at most 150 us   93.1 us        87.0 us   120.7 us   extracted
disturb_rearm_step (3)    0                0              0         0          extracted
mismatch_out1 to 3 (6)    at most 0.05     0.024, 0.025,                       extracted
                                           0.025                               
trim_monotonic            1                1              1         1          extracted
trim_range (1)            none             28.3 %         28.3 %    27.9 %     extracted
trim_step (1)             none             4.05 %         4.08 %    4.39 %     extracted
output_noise (1) (3)      none             30.7 pA        33.4 pA   27.2 pA    extracted
model_agreement           at most 1 %      0.031 %        0.030 %   0.031 %    model
model_drift (3)           at most 3 %      0.93 %         0.98 %    0.88 %     model
core_area (1)             none             14,439 um2                          layout
biasgen_area (1)          none             22,427 um2                          layout
========================  ===============  =============  ========  =========  ==========

(1) A stretch row, printed and gating nothing. supply_sensitivity misses
its limit.

(2) The worst of the 1 us and 1 ms ramps to 1.62 and 1.98 V, free and with
ctrl held low until the rail reaches 1.62 V. The 150 us target of the
start-up design is met in all twelve cases.

(3) A row of the project's own configuration, not of the specification.
startup_dead is the longest spell after the rail reaches 1.62 V with every
output below 10 nA, startup_peak the highest output current over the run,
step_recover the time back within 1 % after a 2 mV step of the amplifier's
input offset, disturb_rearm_step is 1 if the start-up re-arms under the step
from 1.62 to 1.98 V, output_noise is the rms current noise of iout1 over
0.5 to 100 Hz from .noise, and model_drift is the box-method drift of the
fitted model over 0 to 70 C in 1 C steps.

(4) Own rows: the loop at the hand-over state and near 80 nA, below the
lowest current after the hand-over. The bench solves the free loop from
nodesets of the held state.

(5) Own row. The dips to 0.9 V for 20 us and 1.0 V for 50 us re-arm the
start-up and recover within 120.7 us. The other events (dip to 1.2 V for
5 us, a move to 1.62 V, a step to 1.98 V and back) recover without a
re-arm.

(6) sigma/mean of 30 fixed-seed mismatch samples at tt.

(7) Own row: a 1 us ramp to 1.62 V and a step to 1.98 V in 1 us at 21 us,
while the start-up boosts. The state at the hand-over is printed with the
start-up runs (held current, vbias and vb - va against their settled
values, and the step over the release). The held current and the release
step meet their own rows, and vbias and vb - va stand out of reach (Design
notes, Hand-over and re-arm).

(8) Own row: the start-up runs of (2) with ss transistors and the passives
of ss_cold at 70 C, where the held current must still track the core's
final current. The worst case is the 1 us ramp to 1.62 V.

DRC and LVS of the core and the bias generator pass in run Q2. There, the
swapped amplifier inputs fail iout_typical (30.6 nA) and an MR unit
dropped from the core layout fails LVS. MD2 fed from five pg units instead
of twenty is not shown caught, because its faulted copy's model bench falls
back to ngspice's transient operating point at tt, so model_drift gives no
value there.

Every bench that solves an operating point starts it from the end of a
0.6 ms power-up in the same deck, and own rows hold its output current to
90 to 115 nA and its difference from the power-up to 0.1 % at every corner.
In run Q2 the currents lie within 0.01 % of the op bench and the
differences at or below 0.001 %. The ripple_shift row is the mean over 20
to 60 us after the ripple starts.

Typical curves
--------------

The plots below are drawn by doc/plots.py (``make plots``) from what run Q2
wrote under build/signoff/azuref/spec, and each one names that run. They
show iout1, because the three outputs agree to the printed digits at the
nominal sample. The layout pictures are drawn by doc/layout_png.py from the
GDS files that ``make layout`` writes.

.. figure:: plots/temp.png

   Output current against temperature at the three corners, from the temp
   bench's walk (15 points, solid) and from the model fitted at each corner
   (1 C steps, dashed).

.. figure:: plots/line.png

   Output current against the supply pin at the three corners, from the
   line bench.

.. figure:: plots/startup_1u.png

   Start-up at tt with the 1 us ramp to 1.62 and 1.98 V, from the startup
   bench. The dashed traces are its second copy, whose ctrl is held low
   until the rail reaches 1.62 V. The start-up holds the core 3.5 % under
   its final current at 1.62 V and 1.1 % over it at 1.98 V, and the
   amplifier takes over at 68 and 63 us.

.. figure:: plots/startup_1m.png

   Start-up at tt with the 1 ms ramp.

.. figure:: plots/loop.png

   Loop gain and phase of the amplifier loop at the nominal operating point,
   from the loop bench.

.. figure:: plots/trim.png

   Trim transfer at the three corners, from the trim bench.

.. figure:: plots/mismatch.png

   Output currents of the 30 mismatch samples at tt, from the op bench.

.. figure:: plots/noise.png

   Output current noise density of iout1 into its tail load, from the noise
   bench.

.. figure:: azuref_core_layout.png

   azuref_core, 14,439 um2 (its bounding box in run Q2).

.. figure:: azuref_biasgen_layout.png

   azuref_biasgen, 22,427 um2 (its bounding box in run Q2).

Output current noise
--------------------

azuref is not clocked, so ngspice's .noise gives its output noise directly.
The noise bench (benches/noise.spice) runs .noise on the whole reference at
its working operating point, which the deck checks, and reads the current
into the tail load of iout1 through a noiseless current-controlled source.
The figures below are from run Q2:

=======================================  ============  ============  ============
Figure                                   tt            ss_cold       ff_hot
=======================================  ============  ============  ============
rms noise, 0.5 to 100 Hz                 30.7 pA       33.4 pA       27.2 pA
relative to the output current           306 ppm       335 ppm       265 ppm
density at 1 Hz                          11.2 pA/rtHz  12.2 pA/rtHz  9.8 pA/rtHz
density at 100 Hz                        1.89 pA/rtHz  2.03 pA/rtHz  1.70 pA/rtHz
=======================================  ============  ============  ============

Flicker noise of the core and the bias generator sets the band figure. At
1 Hz the density is about 60 times the shot noise of 100 nA
(0.18 pA/rtHz). Above 100 kHz the density levels out near 0.12 to
0.13 pA/rtHz. The small peak near 20 kHz comes from the amplifier loop, and
it is highest at ff_hot, where the loop's phase margin is lowest.

Verilog-A model
---------------

model/azuref.va is a Verilog-A model of the whole reference for system
simulations. It has the same pins as the transistor top level and sources
into the same loads. Compile it with OpenVAF and load it in ngspice::

    openvaf model/azuref.va -o azuref.osdi

    .model azuref_fit azuref inom=... (one card a corner, see below)
    n1 vdd vss trim0 trim1 trim2 iout1 iout2 iout3 azuref_fit
    .control
    pre_osdi azuref.osdi
    .endc

Each output carries::

    I = inom * g(code) * (1 + tc1*dT + tc2*dT^2) * (1 + kline*(V - vnom)) * (1 + r)

where dT is the temperature less tnom, V is the supply at the pins and
g(code) is the gain of the code on the trim pins relative to code 4. The
ripple term r grows with P, the mean square of the supply's deviation from
its own 2 us average, in mV^2 and averaged over 2 us. For small ripple
r = kripple * P, and it is bounded to +-0.2 by a tanh, because a supply ramp
faster than the filter reads as a large ripple. The model draws its own
supply current iddq * (1 + iddq_tc*dT) * (1 + iddq_line*(V - vnom)) besides
the three outputs. Each output and the supply current fall to zero through a
tanh with a 0.1 V knee as their headroom goes.

The ``model`` bench fits the parameters at each corner from transistor runs
of the five blocks, with the core and the bias generator extracted: the
temp bench's points at 0, 20, 45 and 70 C for inom, tc1, tc2 and the supply
current, the line bench's points at both supply ends at the corner's
temperature for kline and iddq_line, the trim bench for the eight gains and
the ripple bench (50 mVpp at 10 MHz) for kripple. It then runs the model
and compares it with the temp bench's points at 10, 35 and 60 C, which the
fit does not use. The fitted card
of each corner is written by every sign-off run to
build/signoff/azuref/spec/model/CORNER/azuref_fit.model.

The cards below are from run Q2. Every sign-off run writes the present
cards, and these fits give the model_agreement and model_drift figures in
the table above:

==========  ==========  ==========  ==========  ==========================================
Parameter   tt          ss_cold     ff_hot      Meaning
==========  ==========  ==========  ==========  ==========================================
tnom        27          27          27          reference temperature (C)
vnom        1.8         1.62        1.98        reference supply, the corner's (V)
inom        100.52      99.42       101.60      output current at tnom, vnom, code 4 (nA)
tc1         59.8        71.6        48.8        linear temperature term (ppm/K)
tc2         3.488       3.429       3.520       curvature (ppm/K^2)
kline       -0.158      -0.023      -0.191      line sensitivity (%/V)
gain0       0.8384      0.8385      0.8383      gain of code 0 relative to code 4
gain1       0.8788      0.8792      0.8773      code 1
gain2       0.9190      0.9195      0.9170      code 2
gain3       0.9595      0.9602      0.9561      code 3
gain5       1.0404      1.0408      1.0390      code 5
gain6       1.0806      1.0810      1.0787      code 6
gain7       1.1210      1.1217      1.1178      code 7
kripple     -2.62       -2.60       -2.28       mean shift per ripple power (ppm/mV^2)
iddq        1.879       1.834       1.926       own supply current at tnom, vnom (uA)
iddq_tc     43.2        83.0        0.8         its temperature term (ppm/K)
iddq_line   6.09        6.64        5.40        its line sensitivity (%/V)
==========  ==========  ==========  ==========  ==========================================

gain4 is 1 by definition. A negative kripple means that ripple lowers the
mean current. The card itself carries each value to ten digits and in SI
units (A, 1/K, 1/K^2, 1/V, 1/mV^2). At the temperatures that the fit does not use, the
model lies within 0.031 % (tt), 0.030 % (ss_cold) and 0.031 % (ff_hot) of
the transistors, which is row model_agreement. At the fit's own four
temperatures it lies within 0.03 %. Across 0 to 70 C the model's drift is
0.93, 0.98 and 0.88 %, against 0.95, 1.00 and 0.90 % from the temp bench
on the transistors. The quadratic leaves a residual of up to 0.03 % of the
current, which is the size of that difference.

Records too long for CI come from the model. ``make model-sweep`` fits the
model at the three corners (the ``model`` bench through ``signoff sim``),
then runs each corner's model over 0 to 70 C in 1 C steps and 1.62 to
1.98 V in 10 mV steps at all eight codes, and under 1 to 100 mVpp of 10 MHz
square ripple at the corner's own temperature and supply. Run B is
``make model-sweep`` on commit ea6b77c, the first release's circuit, not
rerun for the present start-up or the present benches, on 2026-12-24
(4 min 22 s), and its fits equal those of run A to six digits. Run A
fitted the ripple term over 20 to 100 us after the ripple starts, where the
present benches use 20 to 60 us, so the kripple cards above differ from
the ones behind the ripple rows below:

===============================================  ========  ========  ========
Model figure (run B)                             tt        ss_cold   ff_hot
===============================================  ========  ========  ========
drift over 0 to 70 C, worst code and supply      1.06 %    1.17 %    0.96 %
line over 1.62 to 1.98 V, worst code and temp    0.052 %   0.017 %   0.067 %
trim range, code 0 to 7, every temp and supply   28.28 %   28.34 %   27.96 %
mean shift, 5 mVpp ripple                        0.003 %   0.002 %   0.002 %
mean shift, 10 mVpp ripple                       0.011 %   0.007 %   0.007 %
mean shift, 20 mVpp ripple                       0.044 %   0.028 %   0.028 %
mean shift, 50 mVpp ripple                       0.27 %    0.18 %    0.17 %
mean shift, 100 mVpp ripple                      1.07 %    0.71 %    0.66 %
===============================================  ========  ========  ========

At 1 and 2 mVpp the sweep gives shifts below 0.001 %. The drift, line and trim figures are the same
at every code and supply because the model's terms are separate (see the
note below), so the sweep shows only that no code or supply moves them.
The shift at 100 mVpp is twice the amplitude at which the ripple term was
fitted and has not been checked on the transistors.

Note the limits of the model. The trim gains and the line term are taken at
the corner's temperature and supply only, so the model has exactly the same
drift at every code and supply. The ripple term is fitted at one amplitude
and grows as its square, so its values at other amplitudes are an
extrapolation. Ripple slower than about 100 kHz is partly taken as a change
of supply. The model has no start-up, noise or mismatch, and its headroom
knee is not fitted to the mirror.

Application notes
-----------------

Loading
~~~~~~~

Connect each output to the diode input of an nfet tail mirror, kept between
0.3 V and vdd - 0.5 V. The figures in this datasheet are for a load of two
nfet_01v8 devices of W = 2 um and L = 4 um (the diode and one mirror output)
and 50 fF of wire. No other load was simulated.

Trim procedure
~~~~~~~~~~~~~~

The trim pins are static CMOS inputs. Code 4 (trim2 high) is the nominal
code, and each step changes all three outputs together by about 4 %, from
about -16 % at code 0 to +12 % at code 7. To trim a part, measure one output
at code 4 and choose the code whose gain in the table of model parameters
brings it nearest 100 nA. The trim bench picks the code that is best for all
three outputs together, and the iout_trimmed row is the error that is left.
The trim bench solves each code as a settled operating point, so this
datasheet gives no settling time after a code change.

Power-up and decoupling
~~~~~~~~~~~~~~~~~~~~~~~

The reference starts on its own from a supply ramp of 1 us to 1 ms. Every
output passes 10 nA within 10 us of vdd reaching 1.62 V, stays below 200 nA,
and settles within 1 % in 200 us at every corner and at 0 and 70 C (rows
startup_dead, startup_peak, startup_settle and startup_settle_slow_hot).
Allow 200 us before you rely on the outputs. The start-up arms on the
ramp, pulls the core toward nominal current while it charges the bias
generator, holds the core within a few percent of its final current from a
small copy of the core's own law, and then hands over to the amplifier in
two timed steps, 63 to 68 us after a 1 us ramp at tt. Until the hand-over
it draws 6.1 to 10.4 uA from vdd at tt, with a spike of up to 96 uA for
about 0.3 us when the hold reference starts, and the reference then
settles to about 2.2 uA in all, outputs included (startup bench and
supply_current, run Q2). If a brown-out brings the rail within about 0.4 V
of the bias generator's output, the start-up re-arms and runs again as on
power-up. The disturb bench's dips to 0.9 and 1.0 V recover within
120.7 us at every corner, and a step of the rail between 1.62 and 1.98 V
re-arms nothing (disturb_recover and disturb_rearm_step, run Q2). At
ss_cold and ff_hot every dip of 2 to 50 us to 0.6 to 1.3 V recovered within
143 us of the rail's return with an earlier hold reference (``make dip`` on
commit 2ced74f), which has not been rerun since. A rail that steps from
1.62 to 1.98 V while the start-up runs takes up to 128.0 us to settle
(step_start_settle at ss_cold, run Q2).
Every bench feeds it through 10 ohm with no decoupling capacitor, and every
row above is measured that way. Supply ripple moves the mean output current.
The ripple_shift row is the shift for 50 mVpp of square ripple at 10 MHz
through 10 ohm, and the model takes the shift to grow as the square of the
amplitude. Keep ripple at the vdd pin below 50 mVpp, or place a local
capacitor on vdd where the logic on the rail switches harder. The small-signal
sensitivity at 1 MHz (supply_sensitivity) is 76 to 99 %/V, so a 1 mV ripple
at 1 MHz moves the output current by about 0.1 % peak.
