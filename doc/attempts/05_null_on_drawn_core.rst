==================================================
Attempt 05: injection null placed on the drawn core
==================================================

1. What was changed
===================

The model bench, which reads the extracted chain within 0.1 dB at tt in
both modes (attempt 04), was run on the extracted core with IB_INJ scaled
by 1, 1.15, 1.3 and 1.45 at every corner, to find whether the drawn core's
loss is a null that moved.
Run: ``signoff sim signoff/ream.toml model --corner tt,ss_cold,ff_hot
--at ibscale=1,1.15,1.3,1.45 -j 8``.

2. Figures
==========

The model's IIP3 in dBm and the improvement at tt in dB are listed below.

.. list-table::
   :header-rows: 1

   * - Scale
     - tt normal
     - tt test
     - tt improvement
     - ss_cold normal
     - ff_hot normal
     - k_act/k_need at tt
   * - 1
     - +9.81
     - +4.42
     - 5.39
     - +9.64
     - +7.09
     - 0.92
   * - 1.15
     - +10.14
     - +4.70
     - 5.44
     - +10.18
     - +7.22
     - 0.87
   * - 1.3
     - +10.24
     - +4.96
     - 5.29
     - +10.71
     - +7.11
     - 0.77
   * - 1.45
     - +9.90
     - +5.22
     - 4.68
     - +11.02
     - +6.80
     - 0.59

3. Why it fell short
====================

More IB_INJ raises test mode as much as normal mode, because M7/M8's
current joins the pair's through CS in both modes, and k_act/k_need falls
instead of rising. The improvement peaks at 5.44 dB, so the null is not
what the drawing moved. The worst corner (ff_hot) is highest at 1.15, by
0.13 dB, which is within the model's error, and XMGI was left at the
schematic sweep's 93 um.
