=========================================================
Attempt 02: whole-chain improvement with the new TIA
=========================================================

1. Target
=========

The whole chain must reach at least +9 dBm in normal mode at tt and lie at
least 6 dB above test mode (project goal ``transistor_improvement_db``).
After attempt 01 the chain read +6.63 and +3.15 dBm with the first TIA.

2. What was changed
===================

The TIA was rebuilt to its budget (doc/tia_budget.rst): a 26 mS input pair
on a 2.76 mA tail for 55 ohm per side at 20 MHz with the quad held, output
branches at three times the peak signal current, an input common-mode loop
on a trim share of the bleeders, and a CMFB that senses the TIA inputs above
about 0.5 MHz, so the core's IM2 beat at 5 MHz meets about 300 ohm of
common-mode impedance instead of 2.4 kohm (design note 3.11).

3. Figures
==========

Each figure below is the twotone bench (``signoff sim signoff/ream.toml
twotone --corner CORNER``, test mode with ``--at inj=0``), lower product.

.. list-table::
   :header-rows: 1

   * - Netlists
     - tt normal (dBm)
     - tt test (dBm)
     - Improvement (dB)
     - ss_cold (dBm)
     - ff_hot (dBm)
   * - New TIA with the first-build core
     - 9.31
     - 3.97
     - 5.34
     -
     -
   * - New TIA with the attempt 01 core (schematic core)
     - 8.68
     - 4.12
     - 4.56
     - 7.79
     - 6.89

The TIA alone reads +18.5 dBm at tt (+16.8 at ss_cold, +19.2 at ff_hot) in
bench/im3_tia.sp, against +10.3 dBm for the first TIA in the same deck.

4. Why it fell short
====================

The TIA is no longer a limit. The normal-mode figure now sits at the quad's
own intercept (+9.4 to +9.6 dBm alone, doc/im3_split.rst and attempt 01),
whose IM3 is in quadrature with the transconductor's and is not reached by
the injection. Test mode is set by the transconductor (+4.2 dBm for the
core alone), so the two modes cannot lie more than about 5 dB apart while
the quad keeps its present intercept. The attempt 01 core trades 0.6 dB of
normal-mode IIP3 against the first-build core for its headroom (M1 margin,
quad gate stack at ss_cold), which the corners need.
