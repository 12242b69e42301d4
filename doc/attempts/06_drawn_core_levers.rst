================================================
Attempt 06: C_S, quad width and strips on the drawn core
================================================

1. What was changed
===================

Attempt 04 put the drawn core's loss on its wiring. Variants of the
netlists and of the layout script were drawn, extracted and run through
the model bench at tt, which reads the extracted chain within 0.1 dB in both
modes (attempt 04). Each variant was a copy of the project with its own
ip/ and GDS, and each ran ``signoff sim signoff/ream.toml model --corner
tt`` on its extracted core. The strips variant draws each strip of the pair and the quad with
met1 over the half next to its exit only (design note 4.10). A quad of
4 x 20 um has its replica XMQR scaled to the same density.

2. Figures
==========

The model's IIP3 at tt in dBm and the improvement in dB are listed below,
all with IB_INJ at 36 uA.

.. list-table::
   :header-rows: 1

   * - Quad
     - C_S (pF)
     - Strips
     - Normal
     - Test
     - Improvement
   * - 4 x 30 um
     - 0.5
     - as drawn in attempt 04
     - +9.81
     - +4.42
     - 5.39
   * - 4 x 30 um
     - 0.5
     - half met1
     - +10.32
     - +4.38
     - 5.94
   * - 4 x 30 um
     - 1.0 / 0.7 / 0.35 / 0.25
     - as drawn in attempt 04
     - +9.35 / +9.58 / +10.04 / +10.25
     - +4.46 / +4.44 / +4.40 / +4.38
     - 4.89 / 5.14 / 5.65 / 5.87
   * - 4 x 30 um
     - 0.25
     - half met1
     - +10.83
     - +4.35
     - 6.48
   * - 4 x 40 um
     - 0.5
     - as drawn in attempt 04
     - +9.10
     - +4.39
     - 4.71
   * - 4 x 20 um
     - 0.5
     - as drawn in attempt 04
     - +10.98
     - +4.51
     - 6.47
   * - 4 x 20 um
     - 0.25
     - as drawn in attempt 04
     - +11.46
     - +4.48
     - 6.98
   * - 4 x 20 um
     - 0.5 / 0.35 / 0.25 / 0.125
     - half met1
     - +11.29 / +11.52 / +11.72 / +12.06
     - +4.48 / +4.47 / +4.46 / +4.43
     - 6.81 / 7.05 / 7.26 / 7.63

On the drawn core C_S is best at the smallest value run, where the
schematic's optimum was near 0.5 pF, because about 0.1 pF of wiring on CS
adds to it and the DP/DN wiring shifts the quad term's phase.

3. Why it fell short
====================

The 4 x 20 um quad gives the most, but with its replica scaled to the same
density the headroom bench on the extracted core read 21 mV at M7 in one
of six samples at ff_hot (CS 27 mV and the M1 drain target 37 mV lower than
with the 4 x 30 um quad), and the bias was not re-centred. The built
design takes the two levers that leave the bias alone: the half-met1
strips and C_S at 0.25 pF with the 4 x 30 um quad. With IB_INJ at 36 uA it
read 6.43 dB on the model at tt, but M7's margin fell under 50 mV at
ff_hot (design note 2.18), so IB_INJ went back to 31 uA.
