==============================================
Attempt 04: third-build core on the drawn core
==============================================

1. What was changed
===================

C_S was cut from 4 to 0.5 pF and the quad from 4 x 60 to 4 x 30 um, so the
transconductor's 2 f_RF term meets the quad's own third-order term instead
of adding to it. The quad sinks XM1S/XM2S put a quarter of M1's current
more DC current into the quad than M1 carries, the quad gate source was
given its own master in ream_bias, and IB_INJ was placed at 36 uA (XMGI
93 um) from the injection sweep on schematics (doc/injection_sweep.rst),
with MT cut to 1.31 mA to hold M1's current. The core was redrawn with the
pair under the quad and DP/DN only between them (doc/ream_core_layout.rst).

2. Figures
==========

The parts at tt on schematics meet the third-build budget
(doc/im3_split.rst, ``make im3-split``, window 200 to 400 ns): core alone
+12.42 dBm, quad alone +12.39 dBm, whole chain +14.35 and +4.61 dBm,
9.74 dB apart.

The twotone bench (600 ns, triangular window) at tt reads:

.. list-table::
   :header-rows: 1

   * - Core
     - Normal (dBm)
     - Test (dBm)
     - Improvement (dB)
   * - Schematic
     - +13.11
     - +4.46
     - 8.65
   * - Extracted
     - +9.89
     - +4.51
     - 5.38

Runs: ``signoff sim signoff/ream.toml twotone --corner tt --at inj=1,0
--schematic -j 2`` and the same without ``--schematic``. The extracted core
reads +9.69 dBm at ss_cold and +7.09 dBm at ff_hot (``--corner
ss_cold,ff_hot``). The model bench on the extracted core reads +9.81 and
+4.42 dBm (5.39 dB), on the schematic +12.63 and +4.46 dBm (8.17 dB)
(``signoff sim signoff/ream.toml model --corner tt``, with and without
``--schematic``).

3. Why it fell short
====================

The drawn core loses 3.2 dB in normal mode and nothing in test mode. Copies
of the extracted tt run with groups of wiring capacitors removed (diagnostic
copies of the bench deck, read in the 200 to 400 ns rectangle, where the
schematic reads +14.35 dBm and the extracted core +10.73 dBm) put the loss
on the wiring:

.. list-table::
   :header-rows: 1

   * - Wiring capacitors removed
     - Normal (dBm)
   * - none
     - +10.73
   * - every capacitor of the extracted core
     - +14.20
   * - those on DP or DN (13.1 fF per side)
     - +12.54
   * - those on CS (118 fF, 86 fF of it to VSS)
     - +11.33
   * - those on JP, JN and the M7/M8 drain node
     - +11.13

The chain's intercept rests on the quad's term meeting the
transconductor's, so a few femtofarads at the switches' common source
nodes move the quad term's phase and undo much of the meeting. The model
on the extracted core puts k_act/k_need at 0.92 against 1.03 on the
schematic.
