==============================================
Attempt 08: injection sweep with M1's current held
==============================================

1. What was changed
===================

The injection bench (bench/injection.sp) gained a second bench source,
fhold, that takes (scale - 1) times IB_INJ, times I78 over IB_INJ and over
MT's mirror ratio, out of MT's reference at IGT. With it the RF pair's
current stays within 0.5 % while IB_INJ moves (operating points at tt and
ff_hot, scale 1 to 2), so the sweep moves the injection alone. The netlists
were the third build's schematics (M7 and M8 24 um, RP 150 ohm, IB_INJ from
XMGI).
Run: ``signoff sim records/records.toml injection --corner tt,ss_cold,ff_hot
--at ibscale=1,1.3,1.6,1.9 -j 4 --schematic``.

2. Figures
==========

The normal-mode IIP3 (lower product) in dBm at each scale of IB_INJ is
listed below. Test mode does not move, because M1's current is held.

.. list-table::
   :header-rows: 1

   * - Scale
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - +14.56
     - +11.57
     - +8.63
   * - 1.3
     - +14.76
     - +11.74
     - +8.84
   * - 1.6
     - +15.55
     - +13.31
     - +8.03
   * - 1.9
     - +11.63
     - +14.53
     - +6.72

3. Why it fell short
====================

At ff_hot the sweep peaks at scale 1.3 and +8.84 dBm, under the +9 dBm of
the fourth-build budget even on schematics. DC sweeps of M7 alone (VDS
0.15 V) show why. At ff_hot a 24 um M7 at L 0.15 um reaches an even-order
coefficient a2 of 11.5 mA/V^2 near 250 uA and loses it beyond, as it leaves
moderate inversion (10.5 mA/V^2 at 340 uA), while its margin falls from 78
mV at scale 1 to 22 mV at scale 1.6 (operating points, nominal). The pair
wants about 1.3 times the a2 of tt at ff_hot (design note 2.19), so the
injection has to come from width, not current.
