Hand-over attempt 4: hold current from a small copy of the core's law
=====================================================================

The hold current came from a pfet stack with its gate at vss, which gave
0.82 to 1.55 times the final current and followed the rail. It now comes
from a small reference of the core's own kind: a weak-inversion pair with
K_B/K_A = 4 puts eta*V_T*ln 4 across a triode stack, whose gate sits two
diode drops up. Cascodes hold the pair's drain near 0.2 V, so the current
moves about 1 % over the rail, and a kick starts the reference within
3 us of the rail. Seven copies of K_A set the hold current, about 4 %
above final because a low hold settles more slowly, and every node of the
reference is tied to a rail once the hold falls. This is the hold that
landed (Design notes, Hold from the core's law).

Run: run L, ``make release`` on a fresh clone of commit 832c277, worst
output of the free and held starts.

=========================  =========  ===========  ===========  ==============  ============
Case                       Settle     Held error   vbias error  vb - va error   Release step
=========================  =========  ===========  ===========  ==============  ============
tt, 1 us to 1.62 V         85.5 us    2.23 %       10.2 mV      2.61 mV         0.26 %
tt, 1 us to 1.98 V         143.8 us   8.03 %       34.8 mV      3.27 mV         0.69 %
tt, 1 ms to 1.62 V         109.9 us   17.10 %      55.3 mV      0.51 mV         0.81 %
tt, 1 ms to 1.98 V         127.9 us   12.40 %      52.1 mV      1.71 mV         0.81 %
ss_cold, 1 us to 1.62 V    80.9 us    2.98 %       7.6 mV       0.84 mV         0.01 %
ss_cold, 1 us to 1.98 V    152.3 us   8.56 %       25.6 mV      1.47 mV         0.53 %
ss_cold, 1 ms to 1.62 V    115.1 us   13.51 %      36.4 mV      2.52 mV         0.84 %
ss_cold, 1 ms to 1.98 V    134.0 us   8.34 %       33.1 mV      0.68 mV         0.78 %
ff_hot, 1 us to 1.62 V     135.9 us   3.91 %       3.1 mV       9.54 mV         0.90 %
ff_hot, 1 us to 1.98 V     126.1 us   1.54 %       32.8 mV      4.17 mV         0.79 %
ff_hot, 1 ms to 1.62 V     88.0 us    13.42 %      52.2 mV      2.49 mV         0.89 %
ff_hot, 1 ms to 1.98 V     89.8 us    22.32 %      117.7 mV     17.53 mV        0.83 %
rail step, tt              153.5 us   8.08 %       34.9 mV      3.25 mV         0.69 %
rail step, ss_cold         162.7 us   8.59 %       25.6 mV      1.46 mV         0.52 %
rail step, ff_hot          104.2 us   1.45 %       31.4 mV      4.06 mV         0.77 %
=========================  =========  ===========  ===========  ==============  ============

With the 1 ms ramps the hold falls while the rail is near 1.3 V, where the
reference has too little headroom (its gate diodes need about 1.45 V at
ss_cold), so the held current there is well below the final current at
the end of the ramp. vbias follows the held current at about 4 mV per
percent and is still moving when the hold falls, so the vbias and vb - va
limits would need the held current within about 0.25 %.

Result: the release step met in every case. The held error met with the
1 us ramp to 1.62 V at every corner, with the 1 us ramp to 1.98 V and
the rail step at ff_hot, and missed in the other cases. The vbias row
missed in every case and the vb - va row in every case but one.
