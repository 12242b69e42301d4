================================================
Attempt 03: injection null placed at the corners
================================================

1. What was changed
===================

The RF gate replica was rebuilt so CS holds on the drawn core (design note
2.10), the M1 drain target was raised 15 mV, and the injection bias was
swept at all three corners on the extracted core (doc/injection_sweep.rst,
``make injection-sweep``).

2. Figures
==========

With the bias block's own IB_INJ (scale 1.0) the extracted chain reads
+7.94 dBm at tt, +7.48 dBm at ss_cold and +6.45 dBm at ff_hot. The lowest
corner is highest at a scale of 1.45 (+7.96, +7.76 and +7.33 dBm). Test
mode at tt read +4.12 dBm on the schematic core (attempt 02), so the best
improvement at tt is about 3.8 to 4.1 dB.

3. Why it fell short
====================

Moving IB_INJ only moves the in-phase part of the residual IM3. The quad's
quadrature IM3 (attempt 01) stays, and the drawn core adds about 46 fF of
wiring at each M1 drain, which costs a further 0.7 dB in normal mode. The
scale of 1.45 was not put into XMGI, because it raises M7's current at
ff_hot, where M7 already sets the least headroom sample (55.5 mV), and no
headroom run with the larger current was made.
