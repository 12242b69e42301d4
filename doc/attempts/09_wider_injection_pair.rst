=======================================
Attempt 09: M7 and M8 at twice the width
=======================================

1. What was changed
===================

M7 and M8 were drawn at 48 um (nf 12, 4 um fingers as before) with XM7D at
8 um and XM7C at 1.44 um, so IB_INJ sets the same current at a higher gm/ID.
DC sweeps give a2 at 169 uA of 21.1 mA/V^2 at tt and 16.2 mA/V^2 at ff_hot
(13.3 and 11.1 at 24 um). The sweep of attempt 08, with M1's current held,
was run on these schematics.
Run: ``signoff sim records/records.toml injection --corner tt,ff_hot
--at ibscale=0.8,1,1.2,1.4 -j 3 --schematic`` and the same at the scales
listed below for ss_cold and for the points added at tt and ff_hot.

2. Figures
==========

The normal-mode IIP3 (lower product) in dBm at each scale of the third
build's IB_INJ (31.3 uA at tt) is listed below. A dash marks a point not run.

.. list-table::
   :header-rows: 1

   * - Scale
     - tt
     - ss_cold
     - ff_hot
   * - 0.3
     - ``-``
     - +9.54
     - ``-``
   * - 0.4
     - ``-``
     - +12.68
     - ``-``
   * - 0.5
     - +11.34
     - +14.30
     - ``-``
   * - 0.6
     - +13.99
     - ``-``
     - ``-``
   * - 0.7
     - +14.93
     - +9.58
     - ``-``
   * - 0.8
     - +12.50
     - ``-``
     - +8.20
   * - 1
     - +9.86
     - +6.90
     - +9.49
   * - 1.2
     - +8.53
     - ``-``
     - +10.96
   * - 1.4
     - +7.79
     - ``-``
     - +12.61
   * - 1.6
     - ``-``
     - ``-``
     - +14.28
   * - 1.8
     - ``-``
     - ``-``
     - +15.51

3. Why it fell short
====================

The wide pair reaches every corner's null, but each corner wants a very
different IB_INJ: about 0.5 of the old value at ss_cold, 0.7 at tt and 1.8
or more at ff_hot. A reference that is flat over the corners, as XMGI was,
can hold only one of them, and at the tt null (0.7) ff_hot reads about
+7.5 dBm. The reference has to rise by more than twice from tt to ff_hot
while it falls only by a quarter from tt to ss_cold (attempt 10).
