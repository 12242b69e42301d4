==================================
REAM design review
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
     - The null is placed on the whole chain's transistor two-tone by
       sweeping IB_INJ at the three corners and taking the scale at which
       the lowest corner's normal-mode IIP3 is highest. The model takes
       two transimpedances to CS.
     - ``make injection-sweep`` (doc/injection_sweep.rst), on the
       schematic netlists, with IB_INJ from 0.85 to 1.45 times the 31 uA
       of XMGI at 81 um. The lowest corner is highest at a scale of 1.15
       (+8.42 dBm at ff_hot, 0.16 dB over scale 1). At 36 uA M7's margin
       fell under 50 mV at ff_hot on the extracted core (design note
       2.18), so XMGI stays at 81 um, scale 1. The sweep reads the 200 to
       400 ns rectangle, not the twotone bench's triangle (D3).
       The model bench measures both transimpedances (section 5).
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
       the pair (doc/linearity_records.rst). That section was not run on
       the third build's netlists.
   * - R9
     - At -20 dBm per tone the outputs leave the swing budget, and at
       -26 dBm the IM3 sits below the default tolerances.
     - minor
     - -27 dBm per tone, reltol 1e-5, tmax 2 ps in CI. Level sweep and a
       rerun at half the reltol outside CI.
     - twotone prints the peak output per side. ``make
       linearity-records`` records the level sweep and the rerun at half
       the reltol (doc/linearity_records.rst). The rerun at half the
       reltol was not made on the third build's netlists (D3).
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
     - signoff/ream.toml gives ream_core its layout key, so the
       conversion bench and every other bench of the mixer simulate the
       extracted core at every corner. A configuration of kind analog,
       signoff/ream_core.toml, judges the drawn core alone.
     - ``conversion_gain`` in ``signoff run signoff/ream.toml``.
       ``signoff run signoff/ream_core.toml`` runs DRC, LVS and PEX of
       ream_core, the core_gm bench on the extracted core alone at tt,
       ss_cold and ff_hot (row ``core_transconductance``, at least
       1.5 mS), and the layout fault ``quad_half_swap``, which must fail
       LVS. It does not run the whole-mixer conversion bench.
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
       ``transistor_improvement_db`` and row ``iip3_corners``, with
       ``make im3-split`` and ``make injection-sweep``. The goal was
       unmet on the second build after the three attempts in
       doc/attempts/, and the third build was made for it (D1).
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
     - ``make noise-check`` on the third build's schematic netlists gives
       at tt a differential quad current of 3.317 mS per volt of source
       EMF at 2.41 GHz and 2.269 kohm per side at 10 MHz, so
       2 (2/pi)^2 (Gm Rt)^2 4kT 100 ohm is 8.72 nV/rtHz. With M1's own gm
       (3.705 mS) and the gate share (0.982), 3.64 mS, the term would read
       0.8 dB higher, the RF current lost at the M1 drains. The noise
       bench's ``noise_source_nv`` on the same netlists (``signoff sim
       signoff/ream.toml noise --corner tt --schematic``) matched the hand
       value on the second build and was not rerun on the third.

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
       and injection references. In the third build the bias block's
       XMQR is mirrored from its own master for room at ss_cold (design
       note 2.11).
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
Each line names the run that now covers it. The sign-off run
``signoff run signoff/ream.toml`` runs the model bench at tt, ss_cold and
ff_hot on the netlists under sign-off, the drawn core extracted, and the
datasheet gives the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - No.
     - Covered by
   * - R1
     - The model bench measures both transimpedances to CS (channel-made and
       CS-drawn current) at f2 - f1 and 2 f_RF at every corner and takes
       M1's gm-VDS term from DC sweeps in place. ``make model-sweeps``
       (doc/model_sweeps.rst) sets the model beside the transistor two-tone
       at each IB_INJ step of doc/injection_sweep.rst.
   * - R3
     - Model row ``iip3`` at every corner, with k_act/k_need printed at
       each and gated at tt by row ``injection_ratio_typical``. The window
       of 10 % that R3 asks for at the other corners is the stretch row
       ``injection_ratio``, listed in signoff/pending while it misses.
   * - R4
     - The model's core term comes from a two-tone of ream_core of the
       netlist under sign-off in both modes (bench/model_core.sp), and the
       quad's term is that run's less the transconductor's (D2). The TIA's
       term comes from an IF two-tone through the core's output impedance.
       Goal ``model_error_db`` compares the model with the transistors at
       tt.
   * - B1
     - The model prints IIP3 in both modes. Row ``iip3_improvement`` judges
       its improvement at tt, and goal ``model_test_mode_error_db`` holds
       its test mode within 2 dB of the transistor row
       ``iip3_test_mode``.

6. Review of the second build
=============================

The second build was read as netlists, benches, model, layout and
documents, and the project was tried from a fresh clone. Each finding is
kept below with its fix as built in the third build and the run or record
that covers it. Where a figure comes from the final sign-off run, the run
is named and the figure is left to the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The specification's improvement row missed. The model read 4.72 dB
       at tt and the transistors 4.06 dB on the extracted core (+7.94
       against +3.88 dBm). The quad alone read +9.88 dBm
       (doc/im3_split.rst), in quadrature with the transconductor's
       residue, and the LO gate buses ran beside DP and DN in the drawn
       core (design note 4.7).
     - serious
     - C_S of 0.25 pF (XCS) as the 2 f_RF termination of CS with the
       drawn wiring (about 0.1 pF) beside it, the quad at
       4 x 30 um LVT, quad sinks XM1S/XM2S that add a quarter of M1's
       current to the quad's DC current, the bias block's XMQR mirrored
       from its own master to keep room for them at ss_cold, IB_INJ placed
       on the whole chain at 31 uA (R1) with MT cut so that M1 keeps its
       current, and the RF pair drawn under the quad so that DP and DN run
       only between the two islands, the pair and quad strips with met1 over half
       their length (design notes 2.11 to 2.18, 4.7 to 4.10).
     - ``signoff run signoff/ream.toml``: row ``iip3_improvement`` met on
       the model (6.28 dB) and goal ``transistor_improvement_db`` met on
       the extracted core (6.26 dB). ``make im3-split``
       (doc/im3_split.rst) for each part on the final schematics. The
       third build's own budget (6.5 dB, within 1 dB of the schematic,
       core alone +12 dBm) is missed after attempts 04 to 06 and stays in
       signoff/pending (iip3_budget).
   * - D2
     - The model's quad term came from the schematic quad on an ideal pair
       with a typed wire load at DP and DN, while the drawn core carries
       its own wiring there, so the model could report a null that the
       drawn core does not show. It read 1.02 dB above the extracted
       transistors at tt.
     - serious
     - The core's term comes from a two-tone of ream_core as the netlist
       under sign-off holds it, drawn or schematic, in both modes
       (bench/model_core.sp). The run is loaded as the TIA loads it and
       holds its bias at the operating point. The quad's term is that
       run's less the transconductor's (design notes 5.5 to 5.7).
     - Goal ``model_error_db`` in the sign-off run. tests/test_model.py
       with known phasors in both orders
       (``test_quad_term_is_the_core_run_less_the_transconductor``,
       ``test_opposed_core_and_tia_cancel_in_either_order``). ``make
       model-sweeps`` (IB_INJ and IF sections on the extracted core; the
       C_S and quad-width section with transistor points was not run).
   * - D3
     - The 5 MHz product kept a residue that the phase pair did not
       remove. The level sweep flattened below -30 dBm on 2f1 - f2 only
       (slope 2.72), and a 100 to 300 ns window read 0.86 dB above the
       bench's 200 to 400 ns (design notes 1.15 and 1.16).
     - serious
     - Four-phase runs and late windows showed a leak of the tones' own
       drift while the chain settles, which turns over with tone 2 as
       2f1 - f2 does. The twotone bench runs 600 ns and reads the last
       400 ns through a triangle, with the phase pair. The settling itself
       is not mended (design note 1.19).
     - doc/linearity_records.rst (``make linearity-records``). Four phases
       agree with the pair within 0.05 dB, and a start 5 ns earlier moves
       the triangle's normal-mode reading by 0.02 dB. The level sweep from
       -36 to -21 dBm gives slopes of 2.95 (2f1 - f2) and 2.64
       (2f2 - f1), so 2f2 - f1 is not within 0.1 of 3. The record ran on
       the third build's starting schematics, and its half-reltol and
       mismatch sections were not run.
   * - D4
     - M7/M8 were recorded as interdigitated A B B A, but with six fingers
       the script fell back to alternation, so their centroids sat two
       fingers apart.
     - minor
     - layout/ream_core.py places M7 and M8 finger by finger in the order
       M7 M8 M8 M7 repeated three times, and doc/ream_core_layout.rst
       records that order.
     - doc/ream_core_layout.rst against ``common_centroid`` in
       layout/ream_core.py, and LVS in ``signoff run
       signoff/ream_core.toml``.
   * - D5
     - A fresh clone failed ``make``, because the conversion target did
       not build the layout that the sign-off simulates. Decks named the
       kit by an absolute path, and generated documents carried machine
       paths.
     - serious
     - ``make`` builds the layout, every deck takes the kit from
       $PDK_ROOT, .ci/run runs the README's two commands as written, and
       the README shows how to run one bench by hand (``make hand
       BENCH=NAME``). The record tools print run folders relative to the
       project's root (design note 1.17).
     - ``.ci/run`` on a clean clone. doc/model_sweeps.rst was rerun and
       prints run folders relative to the project's root.
   * - D6
     - The datasheet said that the figures hold over 1.7 to 1.9 V and
       -40 to 85 C, while the crossings record shows misses inside those
       ranges. R1, S2 and B5 of this review were stale.
     - minor
     - The datasheet names each miss of doc/crossings.rst, made on the
       fourth build, and claims its figures at the three sign-off corners
       only (sections 4.1 and 4.2, F2). R1, S2 and B5 are corrected.
     - doc/datasheet.rst and this review, read at the next review.
   * - D7
     - The model did not follow C_S. On the C_S 0.5 pF, 4 x 30 um
       schematics it read +8.75 dBm in normal mode at tt where the twotone
       bench read +12.47 dBm, because it added the transconductor's term
       and the quad's where the transistors show them cancelling (design
       note 5.5).
     - serious
     - The relative phase of the two terms is taken from the core run
       (D2) in place of a separate quad block, and the beat kernel of
       2f1 - f2 is conjugated. No parameter was tuned.
     - Goal ``model_error_db`` in the sign-off run (0.14 dB at tt, test
       mode 0.15 dB) and the two tests of tests/test_model.py named under
       D2. The model on the extracted core follows C_S and the quad width
       in doc/attempts/06_drawn_core_levers.rst, but ``make model-sweeps``
       over C_S and the quad width with transistor points was not run
       (signoff/pending, model_sweeps_design).

Two minor points were raised with these findings. The datasheet's remark
that the gain over the source EMF would read 6 dB higher was wrong for an
unterminated input and is removed. The corner levels vq and vtia of
signoff/ream_core.toml are copied from ``make core-levels`` on the final
netlists, and they must be copied again after every netlist change that
moves them.

Review of the third build
=========================

The third build was read as netlists, model, layout record and documents,
and .ci/run was run on a clean clone. Each finding is kept below with the
fix as built where there is one and the run that covers it (the fourth
build for E2, E3, E4, E6, E7, E8 and E11), and with the signoff/pending key where the
work is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - CI took 2648 to 2963 s on a clean clone against 30 minutes, and
       its runs added up to about 250 CPU-minutes against 180, so a
       2-core machine would run past CI's 120 minutes. The extracted core
       held 99 devices, and the project's two-tone rows started after its
       18 headroom runs.
     - serious
     - The sign-off simulates the merged extraction (E9), and the
       project's two-tone rows stand first among its rows (design note
       1.20). Time steps are unchanged.
     - ``.ci/run`` under /usr/bin/time on a clean clone of commit
       f92fa81: 609 s wall and 56.7 CPU-minutes on 8 cores (README
       section 2).
   * - E2
     - The extracted chain stood 0.26 dB above the 6 dB row at tt (6.26
       dB) and 2.54 dB under the same netlists on schematics in normal
       mode; the loss was not split among wiring, finger geometry,
       junction areas and the li1 strip runs.
     - serious
     - The loss was split by runs of the core deck with groups of wiring
       removed and with the schematic given the drawn junction areas, and
       the core was redrawn after it (tail islands that end on VSS, D78
       local, rows against the trunks). The extracted chain reads +12.36
       dBm at tt against +11.41 dBm on schematics, and the improvement
       7.82 dB on the transistors and 7.53 dB on the model.
     - ``make drawn-core-split`` (doc/ream_core_layout.rst section 5,
       doc/attempts/07), the sign-off run of README section 2 and ``signoff
       sim signoff/ream.toml twotone --corner tt --at inj=1,0 --schematic``.
   * - E3
     - The null holds at tt and ss_cold only: the model reads 3.30 dB of
       improvement at ff_hot with k_act/k_need 0.60, and normal mode
       reads +7.21 dBm there.
     - serious
     - M7/M8 are 48 um wide and IB_INJ has a flat and a
       temperature-rising share (design notes 2.19 and 2.20). The model's
       improvement reads 7.53, 8.16 and 7.13 dB at tt, ss_cold and ff_hot,
       and the worst sign-off corner's normal mode +11.40 dBm (ff_hot).
     - The stretch row ``iip3_improvement_corners``, the row
       ``iip3_corners`` and doc/injection_sweep.rst (``make
       injection-sweep``), doc/attempts/08 to 10.
   * - E4
     - IIP2 is measured in neither mode, while the injection draws an
       even-order current out of CS on purpose.
     - serious
     - A two-tone IIP2 record at tt over the six fixed-seed samples in
       both modes, with four tone phases, the common-mode beat at the TIA
       inputs, a common-mode probe, a zero-mismatch floor and the slope.
     - ``make iip2`` (doc/iip2_record.rst) and datasheet section 7.6.
   * - E5
     - The model's chain IIP3 composes transistor block runs (the core's
       two-tone and the TIA's), so its agreement with the two-tone bench
       checks the cascade and the TIA; the transconductor's kernels enter
       only k_act/k_need and the split.
     - minor
     - README section 3 and datasheet section 7.4 say so. A prediction of
       the core from the kernels and the quad is not built.
     - Read at the next review.
   * - E6
     - The crossings, the stack, the plots of make plots and the model
       sweeps with transistor points come from the second build, and the
       headroom row stood 0.44 mV above its limit.
     - minor
     - The injection sweep, the crossings, the stack and the plots of
       make plots were rerun on the fourth build. The crossings still miss
       the TIA input impedance and the power, and the datasheet's
       figures are claimed at the three sign-off corners only. The model
       sweeps were not rerun.
     - doc/injection_sweep.rst, doc/crossings.rst, doc/stack.rst,
       doc/plots/; signoff/pending ``model_sweeps_design``,
       ``crossing_input_impedance``, ``crossing_power``.
   * - E7
     - More IB_INJ raises M1/M2's current with it, since MT mirrors IGT
       alone, and k_act/k_need at tt falls as IB_INJ rises.
     - serious
     - XMGX, XMXD and XMIX take the rising share's part of M7/M8's
       current out of MT's reference, so M1 holds 0.68 to 0.72 mA over the
       corners; the injection sweep and the model's IB_INJ scale hold M1's
       current with a second bench source.
     - doc/attempts/08 (sweep with M1 held), the headroom row (73.15 mV
       at worst) and doc/injection_sweep.rst.
   * - E8
     - k_act/k_need nulls the pair's term alone, so a budget on it at the
       corners would steer the wrong way.
     - serious
     - k_act/k_need nulls the chain's third-order term, pair, quad and
       TIA, with known-answer tests; the pair's own ratio is printed as
       k_pair_ratio (design note 5.8). The row keeps its 0.9 to 1.1 and
       reads 1.013 at tt.
     - tests/test_model.py and the row ``injection_ratio_typical``; the
       stretch row ``injection_ratio`` misses at ss_cold (signoff/pending
       ``injection_ratio_corners``).
   * - E9
     - No lever of the CPU plan reached the budget: the locked runs came
       to about 178 CPU-minutes before the two-tones could start.
     - serious
     - layout/merge_fingers.py merges the parallel fingers of Magic's
       extraction into one device per schematic instance (94 fingers as
       18 devices), which signoff's ``extracted`` key signs off on. Every
       bench at tt on both netlists: every row without mismatch within
       0.06 dB or 0.4 %, the sampled benches without mismatch within
       0.06 dB or 0.05 %, 19.4 CPU-minutes merged against 33.2 per
       finger. The sampled rows move by more, since a sample draws per
       device in one netlist and per finger in the other.
     - ``make extraction-compare`` (doc/extraction_compare.rst), the
       tests of layout/merge_fingers.py, and ``.ci/run`` on a clean
       clone.
   * - E10
     - Re-fingering for CPU would move devices across the kit's 7 um bin
       edge, and the per-cell rows first planned did not see the coupling
       ratio or the TIA's margin.
     - serious
     - Open: ream_couple, ream_tia and ream_bias are not drawn. The
       merged extraction keeps the schematics' fingers in the drawing.
     - signoff/pending ``cells_drawn``.
   * - E11
     - In normal mode the injection's beat leaves CS as a common-mode
       current into the quad and the TIA, so IIP2 may fall far under test
       mode's.
     - serious
     - The IIP2 record gives the common-mode beat at the TIA inputs per
       sample and mode, and the conversion of a known common-mode current.
     - ``make iip2`` (doc/iip2_record.rst).

Findings after the fourth build
===============================

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The uic transient started from the .nodeset guess, so settling read
       0.067 us at tt.
     - serious
     - No .nodeset; the post script fails a run not starting from zero
       current.
     - tests/test_startup.py; startup bench, 4.61 us worst.
   * - F2
     - The datasheet claimed the corners bound the ranges, and its tester
       read one run's 5 MHz bin.
     - minor
     - Figures claimed at the three corners, 85 C and cold-fast misses
       named; the tester reads phase pairs.
     - Datasheet sections 4.1, 4.2, 5 and 9.
