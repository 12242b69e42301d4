=========================
REAM TIA budget
=========================

1. Design
=========

The TIA is a fully differential folded-cascode OTA with Rf (2.5 kohm) and
Cf (2.47 pF) in feedback. Its input pair carries 1.35 mA per device
(26 mS at tt), twice the current of the first build, because the input
impedance of a single-stage OTA cannot fall below about 1.25/gm whatever its
loop gain. The output branches carry 0.45 mA at tt, more than four times the
80 uA peak of two -27 dBm tones, which sets the TIA's own IM3.

The bleeders supply about 80 % of the core current at tt. An input
common-mode loop (XMEA, XMEB, XMTP, XMTN) senses the inputs through
100 kohm resistors and supplies the rest from two trim sources, so the
inputs sit at VCM. It is slow on purpose and crosses over near 0.3 MHz.

The CMFB senses the outputs through 600 kohm below about 0.5 MHz and the
inputs through 0.5 pF above it. The IM2 beat of the core at f2 - f1 leaves
the quad as a common-mode current, and with the inputs sensed the TIA
presents about 300 ohm per side to it at 5 MHz instead of about 2.4 kohm
(an AC run of the mixer at tt with the quad at the LO midpoint and a
common-mode test current at the TIA inputs).

2. Loops and break ports
========================

Every loop has a pair of break ports on ream_tia, joined by a wire in ream
and by Tian's probe in bench/loops.sp. The ports are listed below.

============  ============  ==============================================
Driver port   Load port     Loop
============  ============  ==============================================
OP, ON        FP, FN        differential loop through Rf and Cf
CMO           CMI           CMFB
BGO           BGI           follower of the bleeder reference
TRO           TRI           input common mode, trim sources
============  ============  ==============================================

3. Budget by corner
===================

The table below gives the OTA tail and cascode currents, the fold-node pole,
the closed-loop input impedance per side at 20 MHz and the differential
margin, all with the quad held in one state, and the differential loop gain
at 20 MHz with the quad at the LO midpoint. The fold-node pole is the
frequency where the fold-node voltage per volt of differential input lags
its low-frequency phase by 45 deg. Every figure comes from
``signoff sim signoff/ream.toml loops --corner CORNER`` (figures
``tail_held_ma``, ``cascode_held_ma``, ``fold_pole_held_mhz``,
``zin_held_ohm``, ``diff_gain_20mhz_mid_db`` and ``diff_pm_held_deg``).

=========  =========  ============  ===========  ========  ==========  ==========
Corner     Tail (mA)  Cascode (mA)  Fold (MHz)   Zin (Ω)   Gain (dB)   PM (deg)
=========  =========  ============  ===========  ========  ==========  ==========
Budget     2.3-2.8    > 0.24        --           <= 60     >= 20       >= 55
tt         2.70       0.45          1039         55.1      26.0        60.5
ss_cold    2.79       0.38          1043         48.7      27.7        57.6
ff_hot     2.73       0.52          1064         59.0      23.0        63.0
=========  =========  ============  ===========  ========  ==========  ==========

The input impedance is highest at ff_hot, where the pair's gm/ID falls with
temperature. A first sizing missed there by 1.3 ohm
(doc/attempts/01_tia_input_impedance.rst).

The margins of the other loops, the lower of the two quad states, are given
below from the same runs.

=========  ===========  ===========  ===========
Corner     CMFB (deg)   Bleeder      Input CM
                        (deg)        (deg)
=========  ===========  ===========  ===========
tt         68.7         72.8         66.9
ss_cold    70.1         66.7         59.6
ff_hot     68.9         75.5         76.2
=========  ===========  ===========  ===========

4. Linearity
============

The TIA alone is judged by bench/im3_tia.sp, with the real core, couplings
and bias at rest, the quad held, and a linear two-tone current at the TIA
inputs equal to what the core delivers at -27 dBm per tone
(gconv = 1.006 mS per side per volt of differential EMF at tt). The deck was
run in its own folder with the corner's sign-off model includes in place of
its .lib line, followed by ``python3 -m meas.twotone`` and
``python3 -m meas.tia_ac``.

=========  =====================  ===================
Corner     TIA alone IIP3 (dBm)   Zin at 20 MHz (Ω)
=========  =====================  ===================
Budget     >= +16                 <= 60
tt         +18.5                  55.1
ss_cold    +16.8                  48.7
ff_hot     +19.2                  59.0
=========  =====================  ===================

The first build read +10.3 dBm and 116 ohm in the same deck at tt. The whole
chain reads +9.3 dBm in normal mode and +4.0 dBm in test mode at tt
(``signoff sim signoff/ream.toml twotone --corner tt``, and the same with
``--at inj=0``), against +5.7 and +3.1 dBm for the first build.

5. Current
==========

The OTA, the CMFB, the input common-mode amplifier and the references of the
TIA draw 3.84 mA at tt against 3.9 mA. This is the current of the TIA's VDD
pin less the bleeders and trim sources, which carry the core current, plus
the three 20 uA bias currents sourced into it (ION, ICM, IVC), from the
operating point with the quad at the LO midpoint. The whole mixer draws
9.53 mW at tt (``signoff sim signoff/ream.toml conversion --corner tt``,
figure ``power_mw``).

6. Input level and offset
=========================

The supply bench runs the whole mixer with the LO and an RF tone running and
prints the TIA input common mode less VCM and the differential output offset,
both averaged over its 1 us window. The table below gives the range over the
six fixed-seed mismatch samples from
``signoff sim signoff/ream.toml supply --corner CORNER --samples 6``
(figures ``tia_cm_error_mv`` and ``offset_mv``). The input level must stay
within 50 mV of VCM.

=========  ======================  =================  ====================
Corner     Input level error (mV)  Offset (mV)        Supply rejection (dB)
=========  ======================  =================  ====================
tt         13.3 to 28.8            1.1 to 8.0         53.1 to 63.9
ss_cold    13.8 to 27.2            0.5 to 13.9        52.5 to 66.0
ff_hot     14.1 to 35.0            0.3 to 4.6         49.6 to 61.3
=========  ======================  =================  ====================

The operating point with the LO at its midpoint puts the inputs 6 to 8 mV
below VCM. The rest of the error appears only with the LO switching.
