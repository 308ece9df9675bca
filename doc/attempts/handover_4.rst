Hand-over attempt 4: hold current from a small copy of the core's law
=====================================================================

The hold current came from a pfet stack with its gate at vss, which gave
0.82 to 1.55 times the final current and followed the rail. It now comes
from a small reference of the core's own kind: a weak-inversion pair with
K_B/K_A = 4 puts eta*V_T*ln 4 across a triode stack, whose gate sits two
diode drops up. Cascodes hold the pair's drain at about 0.2 V, so the
current moves about 1 % over the rail, and a kick starts the reference
within 3 us of the rail. Seven copies of K_A set the hold current, and the
reference is off once the hold falls.

Run: signoff sim of the startup and startup_step benches at each corner
on the design as built, worst output of the free and held starts.

=========================  =========  ===========  ===========  ==============  ============
Case                       Settle     Held error   vbias error  vb - va error   Release step
=========================  =========  ===========  ===========  ==============  ============
tt, 1 us to 1.62 V         99.6 us    1.91 %       2.05 mV      1.08 mV         0.08 %
tt, 1 us to 1.98 V         128.0 us   3.34 %       22.6 mV      3.34 mV         0.37 %
tt, 1 ms to 1.62 V         89.2 us    20.2 %       61.3 mV      1.93 mV         0.94 %
tt, 1 ms to 1.98 V         99.6 us    15.4 %       57.8 mV      2.01 mV         0.93 %
ss_cold, 1 us to 1.62 V    113.2 us   1.60 %       0.34 mV      0.67 mV         0.18 %
ss_cold, 1 us to 1.98 V    134.7 us   3.65 %       15.5 mV      2.26 mV         0.28 %
ss_cold, 1 ms to 1.62 V    71.7 us    16.7 %       42.5 mV      3.60 mV         0.95 %
ss_cold, 1 ms to 1.98 V    92.1 us    11.7 %       39.1 mV      1.80 mV         0.89 %
ff_hot, 1 us to 1.62 V     144.9 us   7.64 %       13.7 mV      8.47 mV         0.63 %
ff_hot, 1 us to 1.98 V     88.0 us    3.11 %       14.5 mV      2.09 mV         0.41 %
ff_hot, 1 ms to 1.62 V     103.1 us   17.0 %       70.0 mV      2.58 mV         0.63 %
ff_hot, 1 ms to 1.98 V     85.9 us    24.6 %       120.8 mV     14.8 mV         0.78 %
rail step, tt              139.4 us   3.44 %       23.1 mV      3.45 mV         0.38 %
rail step, ss_cold         145.9 us   3.69 %       15.7 mV      2.28 mV         0.27 %
rail step, ff_hot          97.2 us    2.93 %       15.4 mV      2.99 mV         0.41 %
=========================  =========  ===========  ===========  ==============  ============

With the 1 ms ramps the hold falls while the rail is near 1.3 V, where the
reference has too little headroom (its gate diodes need about 1.45 V at
ss_cold), so the held current there is 12 to 25 % low against the final
current at the end of the ramp. At ff_hot the reference gives about 5 %
less than at tt, hence 7.6 % at 1.62 V. vbias follows the held current at
about 4 mV per percent and is still moving when the hold falls, so the
vbias and vb - va limits would need the held current within about 0.25 %.

Result: the release step met in every case, and the held error met in
every case with the 1 us ramp but ff_hot at 1.62 V and in every rail-step
case. The vbias row was met in one case and the vb - va row in none.
