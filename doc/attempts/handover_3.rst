Hand-over attempt 3: copy hold with a replica of the pg branch
==============================================================

The ctrl level came from an nfet of two ctrl units whose drain sits on a
pfet diode sized like the pg diode, in a loop that mirrors that nfet's
current and matches it to the copy's, so the ctrl nfets' drain voltage no
longer entered the held level. A second version raised the vbias precharge
from about 0.85 to 0.95 V at 1.62 V.

Run: as attempt 1.

======================  ===================  ===================
Case                    Held error, settle   With the precharge
======================  ===================  ===================
tt, 1.62 V              -5.3 %, 185.3 us     -2.8 %, 142.2 us
tt, 1.98 V              +13.4 %, 190.0 us    +22.8 %, 194.3 us
ss_cold, 1.62 V         -4.1 %, 203.7 us     -3.2 %, 178.3 us
ss_cold, 1.98 V         +15.4 %, 205.9 us    +19.8 %, 205.9 us
ff_hot, 1.62 V          -15.7 %, 218.4 us    -6.9 %, 168.0 us
ff_hot, 1.98 V          +1.6 %, 92.5 us      +17.6 %, 180.8 us
======================  ===================  ===================

vb - va stayed within 5.2 mV of its final value at the hand-over, so the
copy followed the core's law closely, but the held state converged on the
bias generator's positive-feedback mode of about 30 us, as the amplifier
does, and the hold needed as long as the amplifier to settle. Started
without the boost's hold level, the copy left ctrl below 30 mV for 60 us
at tt with 1.62 V, because it hardly conducts while vbias is low.

Result: no hand-over row met.
