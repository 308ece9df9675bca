Hand-over attempt 2: copy hold at the core's ratio
==================================================

The copy of attempt 1 at the core's density ratio of 4: eighteen MA-like
fingers over thirteen MR units, a cascode on the copy's drain with its gate
on vbias, the copy's gates switched from va and vbias to vss after the
release and its top opened instead of its bottom, so that the release left
vbias alone.

Run: as attempt 1.

======================  ==========  ==========  ==========
Case                    Held error  vbias       Settling
======================  ==========  ==========  ==========
tt, 1.62 V              +6.4 %      +4.1 mV     160.5 us
tt, 1.98 V              +37.4 %     +67.3 mV    204.4 us
ss_cold, 1.62 V         +6.7 %      +8.8 mV     183.5 us
ss_cold, 1.98 V         +40.6 %     +73.3 mV    220.4 us
ff_hot, 1.62 V          -4.1 %      -30.6 mV    183.9 us
ff_hot, 1.98 V          +22.4 %     +30.5 mV    187.2 us
======================  ==========  ==========  ==========

With vbias forced to 1.05 V by a source (diagnosis only) the hold sat
9.5 % high at tt with 1.62 V and 19.0 % at 1.98 V. The ctrl nfets' drain
sits at pg, 0.2 to 0.6 V above the hold diode's, which moves their current
about 9 % per volt, and the pfet mirrors add about 1.6 % over the supply
range. The copy's loop gain of 0.42 and the positive feedback multiply
each ratio error by about 2.9.

Result: no hand-over row met.
