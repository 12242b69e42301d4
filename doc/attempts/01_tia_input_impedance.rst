=====================================
Attempt 01: TIA input impedance
=====================================

1. Change
=========

The OTA input pair went from 250 um at 0.69 mA per device to 620 um at
1.32 mA (25 mS at tt), with 0.43 mA cascodes and 1.76 mA folding sources.
The budget asks for at most 60 ohm per side at 20 MHz with the quad held.

2. Figures
==========

The closed-loop input impedance per side at 20 MHz with the quad held was
read by ``python3 -m meas.tia_ac`` from runs of bench/im3_tia.sp with each
sizing of ream_ota in a scratch copy of ip/, under the sign-off model
includes of each corner. The kept sizing reads the same in
``signoff sim signoff/ream.toml loops --corner CORNER`` (figure
``zin_held_ohm``) to 0.1 ohm.

===============================================  =======  ========  ========
Input pair and currents                          tt (Ω)   ss_cold   ff_hot
                                                          (Ω)       (Ω)
===============================================  =======  ========  ========
500 um, 1.3 mA, 0.3 mA cascodes                  65.1     --        --
550 um, 1.32 mA, 0.42 mA cascodes                60.4     54.1      64.2
620 um, 1.32 mA, 0.43 mA cascodes                57.3     50.8      61.3
700 um, 1.32 mA, 0.43 mA cascodes                57.0     50.6      60.9
680 um, 1.35 mA, 0.45 mA, 324 um cascodes (kept)  55.1     48.7      59.0
===============================================  =======  ========  ========

3. Outcome
==========

The 620 um sizing missed at ff_hot. The floor is about 1.25/gm, and gm/ID of
the pair falls at 85 C. A wider pair alone buys under half an ohm per 80 um
and lowers the TIA's own IIP3 at ss_cold (+16.0 dBm at 700 um against
+16.5 dBm). The kept sizing adds 2 % of tail current, 2 % of folding current
and a wider PMOS cascode, whose higher gm loses less of the pair's current
into the folding sources. It meets 60 ohm at every corner with the TIA at
3.84 mA against its 3.9 mA.
