=========================================
Attempt 01: core IIP3 into DC sources
=========================================

1. Target
=========

The core alone, working into DC sources at the TIA input level, must reach
at least +14 dBm in normal mode at tt and stay well above test mode. The
first build read +9.8 dBm in normal mode and +4.2 dBm in test mode
(``python3 tools/im3_split.py --out build/im3_split_first``, first-build
netlists, IB_INJ 19.1 uA).

2. What was changed
===================

The core was rebuilt for headroom (doc/stack.rst): M1 drain target raised to
CS + 0.35 V, LVT quad and replica, CS lowered to 0.25 V with a wider tail,
and the tail and injection references cascoded so that their mirrors work at
the VDS of MT and M7. Three knobs were then tried for linearity, each on
the core-alone deck (bench/im3_core.sp) at tt in normal mode.

3. Figures
==========

The IB_INJ sweep below was made with the quad at 4 x 30 um
(``python3 tools/im3_split.py --out build/ib_sweep1 --ib-inj 8 12 16`` and
``--ib-inj 20 25 32``). The bias block's own IB_INJ is 19.1 uA, where the
same netlist read +9.43 dBm.

.. list-table::
   :header-rows: 1

   * - IB_INJ (uA)
     - 8
     - 12
     - 16
     - 20
     - 25
     - 32
   * - IIP3, lower product (dBm)
     - 7.19
     - 8.93
     - 9.57
     - 9.33
     - 9.03
     - 9.49

The in-phase part of the normalised IM3 phasor crosses zero between 20 and
25 uA, while a quadrature part of about 2.2e-4 (relative to the fundamental
at -27 dBm per tone) stays at every point. The injection moves only the
in-phase part, so the intercept flattens near +9.5 dBm.

The quad alone on a linear transconductor with the pair's DC current was
then run with several quad sizes, in a diagnostic deck under build/ that
became bench/im3_quad.sp (it lacked that deck's 20 fF wire loads at the M1
drains and took 0.632 mA and 3.44 mS for the pair). The last two
rows of the next table are the full core deck at IB_INJ 19.1 uA.

.. list-table::
   :header-rows: 1

   * - Variant
     - IIP3 (dBm)
   * - Quad alone, 4 x 20 um LVT
     - 7.83
   * - Quad alone, 4 x 30 um LVT
     - 9.43
   * - Quad alone, 4 x 30 um regular threshold
     - 9.10
   * - Quad alone, 4 x 30 um LVT, 200 fF more at each M1 drain
     - 6.45
   * - Quad alone, 4 x 60 um LVT
     - 9.62
   * - Core, quad 4 x 30 um, C_S doubled to 8 pF
     - 9.15
   * - Core, quad 4 x 60 um
     - 10.24

The netlists of this revision (quad 4 x 60 um, XM1R in four fingers, XRS
20 kohm) were then varied on the core deck at IB_INJ 19.1 uA, each in a
copy of ip/ under build/. The transconductor alone, its drains held at
0.596 V by DC sources and its IM3 read at RF, gives the last two rows.

.. list-table::
   :header-rows: 1

   * - Variant
     - IIP3 (dBm)
   * - Core, LO coupling 2 pF with 10 kohm bias resistors
     - 10.24
   * - Core, M1/M2 at L = 0.18 um, W/L kept
     - 10.20
   * - Core, M1/M2 at L = 0.25 um, W/L kept
     - 10.07
   * - Core, M1/M2 at L = 0.25 um, quad 4 x 30 um
     - 8.99
   * - Transconductor alone at RF, normal mode
     - 12.67
   * - Transconductor alone at RF, test mode
     - 4.88

The netlists of this revision, run by ``make im3-split``
(doc/im3_split.rst), give +10.42 dBm in normal mode and +4.24 dBm in test
mode for the core, and +9.45 dBm for the quad alone. The whole chain reads
+6.63 and +3.15 dBm.

A short IB_INJ sweep on the same netlists
(``python3 tools/im3_split.py --out build/ib_sweep_final --ib-inj 12 16 24``)
read +9.48, +10.57 and +9.91 dBm. The bias block's 19.1 uA sits within
0.2 dB of the best point, so XMGI was left as it is.

The quad-alone figure holds within 0.1 dB at -21 dBm per tone and at a
quarter of the relative tolerance, so it is distortion and not the
simulator's floor.

4. Why it fell short
====================

The transconductor with its injection reaches +12.7 dBm on its own, and
its residual there is in phase, so a finer IB_INJ could raise it further.
The quad and its interaction with the M1 drains set the core's intercept. The residual in the core is in quadrature with the transconductor's IM3,
so the injection cannot reach it. The quad alone shows a quadrature IM3
of the same size that grows with the capacitance at the M1 drains, which
points at the charge that the common source node of each quad pair moves
at every LO edge. That charge depends on the signal current through the
switches' gate-source voltage. The quad alone and the core show this term
with opposite signs, so part of it must come from M1 working into the
swinging quad source node (M1 has gm/gds of 7.4), which a longer M1 did
not remove. The 60 um quad is kept because it gains
0.8 dB and lowers the quad gate bias. Reaching +14 dBm needs a quad whose
common source node moves less at the LO edges (a larger LO swing at the
gates, or a lower capacitance at the M1 drains), which the transconductor
and injection cannot provide.
