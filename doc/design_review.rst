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
       model's transimpedance run and the three-step comparison are pending
       with the model.
   * - R2
     - A switch at the M7/M8 gate bias level has almost no overdrive at
       ss_cold, so normal mode silently turns into test mode.
     - serious
     - Two series capacitors with the switch channel held at VSS by a
       resistor, so the switch gate sees the full supply. M7/M8 keep their
       bias in test mode.
     - headroom bench prints ``switch_vov_mv`` at every corner. The AC
       coupling run for the model is pending with the model.
   * - R3
     - Bias tuned at tt only. A constant-gm bias moves currents by 0.36 to
       2.4 times over the corners, and the worst-corner IIP3 misses +1 dBm.
     - serious
     - M1 overdrive of at least 0.22 V at ss_cold, bias currents within
       0.7 to 1.4 times tt, IB_INJ generated to hold k_act/k_need within
       10 %.
     - startup and headroom benches at every corner. Model row ``iip3`` and
       the corner two-tone record are pending.
   * - R4
     - The model had no quad or TIA distortion, so its agreement with the
       transistors and the 6 dB improvement could not both hold.
     - serious
     - The model carries third-order terms of the quad and TIA. The TIA
       alone must reach +14 dBm input-referred.
     - Pending with the model (block two-tone of the TIA, goal
       ``model_error_db``).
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
     - twotone bench at tt. The mismatch run with and without the pair is
       pending.
   * - R9
     - At -20 dBm per tone the outputs leave the swing budget, and at
       -26 dBm the IM3 sits below the default tolerances.
     - minor
     - -27 dBm per tone, reltol 1e-5, tmax 2 ps in CI. Level sweep and a
       rerun at half the reltol outside CI.
     - twotone prints the peak output per side. Level sweep and reltol
       rerun are pending.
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
       ``make injection-sweep``. The model's coupling run in both modes is
       pending with the model.
   * - S2
     - The conversion gain row judged the schematic, while the
       specification binds it on the extracted core. Drain parasitics of
       about 150 fF can take 1.2 dB off.
     - serious
     - A configuration of kind analog for ream_core runs the whole-mixer
       conversion bench with the extracted core at every corner.
     - Pending with the layout of ream_core.
   * - S3
     - The gain's input reference was undefined. Referred to the available
       source voltage it reads 6 dB above the gain from the RF pins.
     - serious
     - Gain is the differential IF amplitude over the differential RF
       amplitude simulated at RFP/RFN in the same run. The supply bench
       refers its output by that gain.
     - conversion and supply benches, and their tests in tests/.
