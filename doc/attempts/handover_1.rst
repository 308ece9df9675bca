Hand-over attempt 1: copy hold
==============================

After the boost, ctrl sat on a diode fed from a copy of branch B: nine
MA-like fingers (W 10 L 10) with their gate on va over eight MR units
(W 7 L 20) with their gate on vbias, mirrored 11 to 15 pg-sized pfets into
a two-unit ctrl diode. The copy's current follows the core's law at the
present vbias, so the hold regulates the core without the amplifier. The
boost kept the hold reference's level on the same diode.

Run: scratch copies of the startup deck (not part of the project), free
start, 1 us ramp, core and bias generator extracted, at tt, ss_cold and
ff_hot with 1.62 and 1.98 V.

======================  ==========  ==========  ==========
Case                    Held error  vbias       Settling
======================  ==========  ==========  ==========
tt, 1.62 V              -4.4 %      -8.6 mV     172.2 us
tt, 1.98 V              +25.5 %     +52.1 mV    191.9 us
ss_cold, 1.62 V         -5.6 %      -6.4 mV     196.9 us
ss_cold, 1.98 V         +26.6 %     +54.8 mV    205.8 us
ff_hot, 1.62 V          -12.1 %     -37.5 mV    196.2 us
ff_hot, 1.98 V          +13.6 %     +21.6 mV    145.6 us
======================  ==========  ==========  ==========

Result: no hand-over row met. Opening the copy's bottom at the release
moved vbias by 9 mV, because the MR units' channel charge changed.
