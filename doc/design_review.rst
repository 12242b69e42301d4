==================================
REAM design review of the plan
==================================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation.
The table below keeps each finding in short form, with the fix carried into
the design and the run that covers it. "Pending" names the part of the work
that will bring the covering run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first-order injection ratio misplaced the null. With C_S shorting
       2 f_RF the ratio is 1 - (3/4) g''m gm / g'm^2, and injected current
       returning through the M1/M2 drains moves CS further than the pair's
       own current, so one CS impedance cannot model both paths.
     - serious
     - The null is placed on transistors by sweeping IB_INJ and setting it
       about 10 % above the typical optimum. The model takes two
       transimpedances to CS.
     - ``make injection-sweep`` (doc/injection_sweep.rst), whose normal-mode
       IIP3 peaks near 17 uA. The bias block gives 19.1 uA at tt. The
       model bench measures both transimpedances (section 5).
   * - R2
     - A switch at the M7/M8 gate bias level has almost no overdrive at
       ss_cold, so normal mode silently turns into test mode.
     - serious
     - Two series capacitors with the switch channel held at VSS by a
       resistor, so the switch gate sees the full supply. M7/M8 keep their
       bias in test mode.
     - headroom bench prints ``switch_vov_mv`` at every corner. The model
       bench's AC run from RFP to the M7 gate at every corner gives the
       coupling ratio it uses (0.89 in normal and 0.048 in test mode at
       tt).
   * - R3
     - Bias tuned at tt only. A constant-gm bias moves currents by 0.36 to
       2.4 times over the corners, and the worst-corner IIP3 misses +1 dBm.
     - serious
     - M1 overdrive of at least 0.22 V at ss_cold, bias currents within
       0.7 to 1.4 times tt, IB_INJ generated to hold k_act/k_need within
       10 %.
     - startup and headroom benches at every corner. The transistor
       two-tone runs at ss_cold and ff_hot in CI (project row
       ``iip3_corners``), and ``make injection-sweep`` places the null
       at all three corners. Model row ``iip3`` (section 5).
   * - R4
     - The model had no quad or TIA distortion, so its agreement with the
       transistors and the 6 dB improvement could not both hold.
     - serious
     - The model carries third-order terms of the quad and TIA. The TIA
       alone must reach +14 dBm input-referred.
     - ``make im3-split`` records the TIA alone (bench/im3_tia.sp) and the
       TIA on a copy of the core current. The model and its goal
       ``model_error_db`` (section 5).
   * - R5
     - A fixed quad gate common mode leaves M1/M2 in triode at ss_cold,
       because the quad threshold with body effect is near 0.9 V there.
     - serious
     - The quad gate common mode comes from a replica quad device stacked on
       the M1 drain target.
     - headroom bench (project row ``headroom``, at least 50 mV) at every
       corner, from the operating point and one LO period.
   * - R6
     - Nothing set the TIA input level but Rf and the bleeder error, so the
       OTA tail and M7/M8 lost saturation at ff_hot.
     - serious
     - VCM from a replica of the OTA input pair and tail, bleeders mirrored
       from the tail reference, LVT input pair, RP I78 at most 0.08 V.
     - headroom bench at every corner. The supply bench prints
       ``tia_in_cm_v`` in each mismatch sample.
   * - R7
     - A start-up target of one design value fails at two corners, and a
       target taken from the corner's own operating point passes a start-up
       branch that never turns off.
     - serious
     - Target from the corner's operating point. Unless the start-up
       branch carries under 1 % of the master current at the end, the run
       gives no settling time: its figure is the whole run after the ramp, a
       lower bound that fails the row (a missing figure would read as a
       bench error, not a failure).
     - startup bench at three corners and two ramps. Planted fault
       ``startup_stuck`` must fail ``bias_startup``.
   * - R8
     - 2f1 - f2 shares its bin with the f2 - f1 beat and 2f2 - f1 with the
       second harmonic of tone 1, so the lower IIP3 reads a polluted bin.
     - serious
     - Phase pair of two-tone runs, tone 1 at 0 and 180 degrees.
     - twotone bench at tt, which also prints ``iip3_unpaired_dbm``.
       ``make linearity-records`` runs mismatch samples with and without
       the pair (doc/linearity_records.rst).
   * - R9
     - At -20 dBm per tone the outputs leave the swing budget, and at
       -26 dBm the IM3 sits below the default tolerances.
     - minor
     - -27 dBm per tone, reltol 1e-5, tmax 2 ps in CI. Level sweep and a
       rerun at half the reltol outside CI.
     - twotone prints the peak output per side. ``make
       linearity-records`` records the level sweep and the rerun at half
       the reltol (doc/linearity_records.rst).
   * - R10
     - A .noise at 10 MHz drives the RF port where the coupling network
       dominates, and bleeders at low overdrive set the noise figure.
     - minor
     - Two .noise runs (Gm stage at f_LO + 10 MHz, TIA at 10 MHz) combined
       with (2/pi)^2 and the switching-pair term. Bleeder overdrive at least
       0.45 V at tt.
     - noise bench prints its contributors. Its combining script is tested
       against 2 (2/pi)^2 (gm1 Rf)^2 4kT 100 ohm.

2. Second review
================

A second reading of the plan raised three more cases. They are kept below
with their status in the design.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No transistor run had INJ_EN low, so a dead test mode would pass
       every row, and the gain step between modes was never measured.
     - serious
     - The conversion bench runs both modes and prints their difference.
       The injection sweep runs the two-tone in both modes.
     - project row ``test_mode_gain`` (conversion bench, every corner) and
       ``make injection-sweep``. The model bench's AC run in both modes
       and its row ``iip3_model_test_mode`` (section 5).
   * - S2
     - The conversion gain row judged the schematic, while the
       specification binds it on the extracted core. Drain parasitics of
       about 150 fF can take 1.2 dB off.
     - serious
     - A configuration of kind analog for ream_core runs the whole-mixer
       conversion bench with the extracted core at every corner.
     - signoff/ream.toml gives ream_core its layout key, so the
       ``conversion_gain`` row and every other bench run on the extracted
       core. signoff/ream_core.toml judges DRC, LVS and the core's
       transconductance (row ``core_transconductance``).
   * - S3
     - The gain's input reference was undefined. Referred to the available
       source voltage it reads 6 dB above the gain from the RF pins.
     - serious
     - Gain is the differential IF amplitude over the differential RF
       amplitude simulated at RFP/RFN in the same run. The supply bench
       refers its output by that gain.
     - conversion and supply benches, and their tests in tests/.

3. Review of the first build
============================

The first build was read as netlists and operating points, with split
runs of its two-tone beside the project's benches. The table keeps each
finding with its fix and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Injection raised the whole chain by only 2.6 dB (+5.7 against
       +3.1 dBm at tt). The TIA added its own IM3 near +10 dBm and let its
       input swing 9 mV per tone into the quad and the M1 drains.
     - serious
     - TIA with a 26 mS input pair (60 ohm per side), CMFB that senses the
       TIA inputs at the IF beat, M1 drain target raised, null placed at
       all three corners.
     - Project row ``iip3_test_mode`` (stretch), goal
       ``transistor_improvement_db`` and row ``iip3_corners``;
       ``make im3-split`` and ``make injection-sweep``. The goal is still
       unmet and stands in signoff/pending with its best figure; the three
       attempts are in doc/attempts/.
   * - B2
     - The TIA input common mode spread from 0.91 to 1.29 V over six
       samples, and headroom was judged on the nominal netlist only.
     - serious
     - Tail reference cascoded to MT's VDS, and an input common-mode loop
       on a trim share of the bleeder current.
     - Project row ``tia_input_level`` (supply bench, six samples, every
       corner) and the ``headroom`` row with six samples.
   * - B3
     - The loops bench judged only the LO-midpoint state.
     - serious
     - The loops bench runs the midpoint and one held state, and each
       margin is the lower of the two.
     - Locked rows ``tia_phase_margin`` and ``cmfb_phase_margin``.
   * - B4
     - The conversion gain row binds on the extracted core, and the core
       was not drawn.
     - serious
     - ream_core drawn by layout/ream_core.py and given its layout key.
     - ``conversion_gain`` on the extracted core at every corner, and
       signoff/ream_core.toml (DRC, LVS, ``core_transconductance``,
       planted fault ``quad_half_swap``).
   * - B5
     - The noise bench drives both RF sources while .noise names one, and
       its source term had not been compared with a hand calculation.
     - minor
     - None needed. The source term comes from the output noise of the
       two 50 ohm source resistors, which does not depend on the AC values
       of the sources, and the named source only scales the input-referred
       spectrum, which the script reads in the IF run alone.
     - ``make noise-check`` gives at tt a differential quad current of
       3.303 mS per volt of source EMF at 2.41 GHz and 2.280 kohm per side
       at 10 MHz, so 2 (2/pi)^2 (Gm Rt)^2 4kT 100 ohm is 8.73 nV/rtHz,
       equal to the noise bench's ``noise_source_nv`` of 8.73 nV/rtHz on
       the same netlist. With M1's own gm and the gate share (3.63 mS) the
       term would read 0.8 dB higher, the RF current lost at the M1 drains.

4. Review of the revised plan
=============================

The revised plan was read against the first build's netlists by hand
calculation. Each finding is kept below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - 40 ohm of TIA input impedance cannot be bought with loop gain,
       because a single-stage OTA's input swings i/gm.
     - serious
     - Budget of 60 ohm per side at 20 MHz with the quad held, reached
       with 2.76 mA of OTA tail. Tail, cascode current, fold pole and
       margins are tabled in doc/tia_budget.rst.
     - Project rows ``tia_input_impedance`` and ``tia_loop_gain``, the
       loops bench in both quad states at every corner, and the locked
       ``power`` row.
   * - C2
     - The quad gate stack did not fit 1.7 V at ss_cold, leaving the bias
       block's XMQR under its VSDAT.
     - serious
     - LVT quad and replica, CS lowered with a wider tail, cascoded tail
       and injection references.
     - ``headroom`` row (every bias output source, XMQR included, six
       samples, every corner) and doc/stack.rst (``make stack``).
   * - C3
     - The bleeder reference is a feedback loop of its own with no
       measured margin, and a loop that drives the bleeder gate has no
       room at ss_cold.
     - serious
     - The input common-mode loop steers a trim share of the bleeder
       current. Both loops have break ports.
     - Project rows ``bleeder_loop_margin`` and
       ``input_level_loop_margin`` (loops bench, both quad states, every
       corner).
   * - C4
     - A window of 0.1 V on the TIA input common mode fails at ff_hot and
       fast-hot 1.7 V.
     - serious
     - Window of 0.05 V, and the stack written per extreme corner.
     - Project row ``tia_input_level`` and doc/stack.rst.

5. Cases covered by the model
=============================

The model bench (``model``, model/bench.py) covers four of the cases above.
Each line names the run that now covers it. The figures are those of
``signoff sim signoff/ream.toml model --corner tt``, ``--corner ss_cold``
and ``--corner ff_hot`` on the netlists of this revision, the drawn core
extracted.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Covered by
   * - R1
     - The model bench measures both transimpedances to CS (channel-made and
       CS-drawn current) at f2 - f1 and 2 f_RF at every corner and takes
       M1's gm-VDS term from DC sweeps in place. At tt the two are
       100.6 and -103 ohm at 5 MHz. ``make model-sweeps``
       (doc/model_sweeps.rst) sets the model beside the transistor two-tone
       at each IB_INJ step of doc/injection_sweep.rst.
   * - R3
     - Model row ``iip3`` at every corner, with k_act/k_need printed at
       each and gated at tt by row ``injection_ratio_typical``. IIP3 reads
       +8.96, +8.77 and +6.76 dBm (tt, ss_cold, ff_hot), and k_act/k_need
       0.95, 1.08 and 0.58. The ±10 % window of R3 is missed at ff_hot
       (stretch row ``injection_ratio``), which stands in signoff/pending.
   * - R4
     - The model carries the quad's third-order term (quad two-tone on a
       linear pair, its schematic) and the TIA's (IF two-tone through the
       core's output impedance) from block runs at the corner. Goal
       ``model_error_db`` compares it with the transistors at tt.
   * - B1
     - The model prints IIP3 in both modes; row ``iip3_improvement``
       reads 4.72 dB at tt, short of 6 dB as the transistors are, and
       goal ``model_test_mode_error_db`` holds the model's test mode
       within 2 dB of the transistor row ``iip3_test_mode``.
