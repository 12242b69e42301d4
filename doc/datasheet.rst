==============================================
REAM 2.4 GHz down-conversion mixer, datasheet
==============================================

1. Description
==============

REAM is a double-balanced active down-conversion mixer IP for the 2.4 GHz
direct-conversion receiver of a radio chip. It is built on SKY130 and runs
from a single 1.8 V supply. The RF input is converted to current by a
pseudo-differential NMOS pair, commutated at the LO rate by an NMOS
switching quad, and turned into a differential IF voltage by a
transimpedance amplifier (TIA). A bias block with its own start-up feeds
every block with reference currents, and each block builds its own gate
voltages from them.

The main figure of the mixer is its IIP3, which is raised by IM2
injection. The RF pair M1/M2 runs in strong inversion with its sources
joined at the common source node CS. Without injection, the even-order
(IM2) current of the pair lifts CS as the input grows, and that movement
of the source voltage adds a third-order term of the same sign as the
pair's own compression (A High IIP2 and IIP3 CMOS Down-Conversion Active
Mixer, Section II.A). An injection pair M7/M8 takes the same RF input
through its own coupling path. Its drains are joined, so the odd orders
cancel and only its even-order current remains, and that current is drawn
out of CS through the resistor RP. CS is then pulled down as the input
grows, which reverses the sign of the interaction term and cancels part of
the pair's third-order product.

The capacitor C_S of 4 pF from CS to VSS makes the pair pseudo-differential
at RF and shorts the sum-frequency (2 f_RF) term at CS, which a resistive
injection could not cancel. At the difference frequencies of the IF tones
(5 to 20 MHz) CS looks resistive, so the injection needs no phase setting
and the injection branch is the 200 ohm resistor RP alone. The amount of
injection is set by the bias current IB_INJ of M7/M8. M7/M8 run in moderate
inversion, where even-order current is cheap in DC current, and their DC
current is part of the tail current, so the injection costs no supply
current.

The quad gate common mode is taken from a replica quad device stacked on
the M1 drain target, so it follows the corner. The TIA is a fully
differential folded-cascode OTA with Rf (2.5 kohm) and Cf (2.47 pF) in
feedback and a resistive-sense common-mode feedback (CMFB) to VCM, which
comes from a replica of the OTA input pair. PMOS bleeders supply most of
the quad's DC current, and a slow input common-mode loop supplies the rest
from two trim sources, so the TIA inputs sit at VCM.

A static pin, INJ_EN, turns the injection off (section 9), so the IIP3 can
be measured with and without cancellation at the same output.

2. Block diagram
================

The signal path and the bias distribution are shown below.

::

    RFP/RFN --+--> M1/M2 --------> quad MQ1..MQ4 --------> TIA (OTA, Rf||Cf, CMFB) --> IFP/IFN
              |       | CS               ^ LOP/LON                ^ bleeders, VCM replica
              +--> M7/M8 --RP--+   injection                       |
    INJ_EN --> drive switch                           ream_bias (reference currents, start-up)

Each block is one SPICE subcircuit. The cells are listed below. Only
ream_core is drawn, and the sign-off benches simulate its extracted
netlist with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Cell
     - File
     - Contents
   * - ream_gm
     - ip/ream_gm.spice
     - RF pair M1/M2, tail MT, C_S, injection pair M7/M8, RP, bias diodes
   * - ream_quad
     - ip/ream_quad.spice
     - NMOS switching quad MQ1 to MQ4 (LVT)
   * - ream_core
     - ip/ream_core.spice
     - ream_gm and ream_quad, the drawn core
   * - ream_couple
     - ip/ream_couple.spice
     - RF and LO coupling, injection drive switch, INJ_EN buffer and
       pull-up, quad gate replica
   * - ream_ota
     - ip/ream_ota.spice
     - folded-cascode OTA with LVT NMOS input pair
   * - ream_cmfb
     - ip/ream_cmfb.spice
     - resistive common-mode sense and error amplifier
   * - ream_tia
     - ip/ream_tia.spice
     - OTA, CMFB, Rf, Cf, PMOS bleeders, input common-mode loop, VCM
       replica
   * - ream_bias
     - ip/ream_bias.spice
     - threshold-referenced reference with start-up, 20 uA outputs
   * - ream
     - ip/ream.spice
     - top level

3. Pins
=======

The pins of the top-level subcircuit ``ream`` are listed below. The IF
common mode is the operating point of the loops bench at tt (``signoff sim
signoff/ream.toml loops --corner tt``).

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - Pin
     - Direction
     - Level
     - Function
   * - RFP, RFN
     - input
     - AC-coupled through 2 pF, gate bias set on chip
     - RF input, driven from 100 ohm differential
   * - LOP, LON
     - input
     - AC-coupled through 1 pF, 1.2 V peak to peak differential
     - LO input, differential square wave
   * - IFP, IFN
     - output
     - common mode 0.958 V at tt, held at VCM by the CMFB
     - differential IF voltage output
   * - INJ_EN
     - input
     - static CMOS level, weak pull-up to VDD
     - high or open for normal mode, low for test mode
   * - VDD
     - supply
     - 1.7 to 1.9 V
     - supply
   * - VSS
     - supply
     - 0 V
     - ground and substrate

4. Operating conditions
=======================

The mixer is specified over the supply and temperature ranges below, and
is signed off at three corners that hold the extremes together.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD (V)
     - 1.7
     - 1.8
     - 1.9
   * - Temperature (C)
     - -40
     - 27
     - 85

The sign-off corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ff_hot
     - ff
     - 1.9
     - 85
     - low

The testbenches that run the mixer with its LO drive and load it as
listed below, and the figures of this datasheet hold under these
conditions.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Condition
     - Setting
   * - LO
     - 2.4 GHz differential square wave from two 50 ohm sources in
       antiphase, 1.2 V peak to peak differential open-circuit, 25 ps
       edges, starting at its midpoint. LO drive power is not counted.
   * - RF source
     - two 50 ohm sources in antiphase (100 ohm differential). Power in dBm
       is the available power of that source.
   * - RF signal
     - one tone at f_LO + 10 MHz and -40 dBm for gain, power and supply
       rejection; two tones at f_LO + 10 MHz and f_LO + 15 MHz and
       -27 dBm each for IIP3
   * - IF load
     - 1 pF from each output to VSS and 40 kohm between the outputs
   * - INJ_EN
     - driven through 1 kohm from VDD (normal mode) or from VSS (test mode)

Note that the conversion gain is the differential IF amplitude over the
differential RF amplitude at the RFP and RFN pins in the same run, not over
the source EMF, which would read 6 dB higher. The supply rejection is
referred to the input by that gain.

5. Specification
================

The rows of the specification and the project are listed below with their
worst figure over the corners and samples of the whole ``signoff run
signoff/ream.toml`` in ``bash .ci/run`` on this revision. Transistor rows
simulate the extracted core with the schematics of the other blocks, and
model rows come from the model bench on the same netlists. A stretch row
is printed and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 38 14 10 8 12 8 10

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Source
     - Status
   * - Voltage conversion gain at 10 MHz IF
     - at least 10
     - 12.54
     - dB
     - ff_hot
     - transistors
     - met
   * - Power from VDD, LO drive excluded
     - at most 12
     - 9.672
     - mW
     - tt
     - transistors
     - met
   * - Rejection of a 1 MHz VDD tone at the differential output, input-referred
     - at least 40
     - 45.07
     - dB
     - ss_cold sample 6
     - transistors
     - met
   * - Phase margin of the TIA common-mode feedback loop
     - at least 55
     - 68.85
     - deg
     - tt
     - transistors
     - met
   * - Phase margin of the TIA differential loop
     - at least 55
     - 58.64
     - deg
     - ss_cold
     - transistors
     - met
   * - Bias settling after the supply ramp ends
     - at most 10
     - 0.08928
     - us
     - ff_hot ramp=1u
     - transistors
     - met
   * - IIP3, transistor two-tone run, injection on
     - at least 1
     - 7.944
     - dBm
     - tt
     - transistors
     - met
   * - DSB noise figure at 10 MHz IF, estimated from .noise
     - at most 14
     - 12.92
     - dB
     - ff_hot
     - transistors
     - met (stretch)
   * - IIP3, tones at 10 and 15 MHz IF, injection on, model
     - at least 1
     - 6.761
     - dBm
     - ff_hot
     - model
     - met
   * - IIP3 with injection on over injection off, model
     - at least 6
     - 4.723
     - dB
     - tt
     - model
     - missed
   * - IIP3 at typical, model, for the comparison with the transistors
     - at least 1
     - 8.96
     - dBm
     - tt
     - model
     - met
   * - Least VDS - VDSAT of the saturated devices
     - at least 50
     - 57.1
     - mV
     - ff_hot sample 5
     - transistors
     - met
   * - IIP3, transistor two-tone run, test mode
     - at least 1
     - 3.884
     - dBm
     - tt inj=0
     - transistors
     - met (stretch)
   * - IIP3, model, test mode
     - at least 1
     - 4.237
     - dBm
     - tt
     - model
     - met (stretch)
   * - k_act/k_need, injection present over the injection that nulls the transconductor's third-order term, model
     - at least 0.9, at most 1.1
     - 0.9522
     - 
     - tt
     - model
     - met
   * - k_act/k_need at every corner, model
     - at least 0.9, at most 1.1
     - 0.5829
     - 
     - ff_hot
     - model
     - missed (stretch)
   * - IIP3, transistor two-tone run, injection on, extreme corners
     - at least 1
     - 6.453
     - dBm
     - ff_hot
     - transistors
     - met
   * - TIA input common mode from VCM, with the LO running
     - at most 50
     - 30.71
     - mV
     - ff_hot sample 5
     - transistors
     - met
   * - Differential output offset before trim
     - at most 30
     - 26.98
     - mV
     - ss_cold sample 6
     - transistors
     - met (stretch)
   * - TIA differential loop gain at 20 MHz, quad at the LO midpoint
     - at least 20
     - 22.98
     - dB
     - ff_hot
     - transistors
     - met
   * - TIA closed-loop input impedance per side at 20 MHz, quad held
     - at most 60
     - 59.05
     - ohm
     - ff_hot
     - transistors
     - met
   * - Phase margin of the bleeder reference follower loop
     - at least 55
     - 66.74
     - deg
     - ss_cold
     - transistors
     - met
   * - Phase margin of the TIA input common-mode loop
     - at least 55
     - 60.99
     - deg
     - ss_cold
     - transistors
     - met
   * - Gain with injection on less gain in test mode
     - at least -0.2, at most 0.2
     - 0.01092
     - dB
     - ff_hot
     - transistors
     - met

6. Figures at each corner
=========================

The figures of the same run at each corner are listed below, the
transistor figures over six mismatch samples where a row has them. The
model's own figures at each corner are in section 7.2.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Conversion gain
     - 13.67
     - 15.21
     - 12.54
     - dB
   * - Supply rejection, least sample
     - 46.4
     - 45.1
     - 45.6
     - dB
   * - TIA differential loop phase margin
     - 61.6
     - 58.6
     - 64.0
     - deg
   * - CMFB loop phase margin
     - 68.9
     - 70.1
     - 68.9
     - deg
   * - Bleeder follower loop phase margin
     - 72.8
     - 66.7
     - 75.5
     - deg
   * - Input common-mode loop phase margin
     - 66.1
     - 61.0
     - 71.7
     - deg
   * - TIA loop gain at 20 MHz, quad at midpoint
     - 23.9
     - 24.9
     - 23.0
     - dB
   * - TIA input impedance per side at 20 MHz, quad held
     - 55.1
     - 48.7
     - 59.0
     - ohm
   * - Two-tone IIP3, injection on
     - 7.94
     - 7.48
     - 6.45
     - dBm
   * - DSB noise figure, estimate
     - 12.80
     - 12.32
     - 12.92
     - dB
   * - Least VDS - VDSAT, worst sample
     - 101.6
     - 69.5
     - 57.1
     - mV
   * - TIA input level error, worst sample
     - 27.0
     - 25.5
     - 30.7
     - mV
   * - Output offset before trim, worst sample
     - 22.7
     - 27.0
     - 18.1
     - mV
   * - Bias settling, 1 us ramp
     - 0.058
     - 0.055
     - 0.089
     - us
   * - Gain with injection on less test mode
     - 0.011
     - 0.010
     - 0.011
     - dB
   * - Power
     - 9.67
     -
     -
     - mW

7. Linearity and the behavioural model
======================================

7.1 IIP3 of each part
---------------------

The IIP3 of each part of the chain at tt is listed below, from
``make im3-split`` (doc/im3_split.rst, schematic netlists). The figures are
the lower of the two products, with -27 dBm tones at f_LO + 10 and 15 MHz.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Part
     - Normal (dBm)
     - Test (dBm)
     - Step (dB)
   * - Core alone, into DC sources at the TIA input level
     - 9.87
     - 4.39
     - 5.49
   * - Quad alone, on a linear pair
     - 9.88
     - 9.91
     - -0.03
   * - TIA alone, linear current drive
     - 17.83
     - 17.80
     - 0.03
   * - Whole chain
     - 8.97
     - 4.20
     - 4.77

In normal mode the quad's own third-order term is as large as the whole
core's, and it lies in quadrature with what the injection leaves of the
transconductor's term, so the injection cannot cancel it. This caps the
step between the modes below the specification's 6 dB. On the extracted
core the whole chain reads +7.94 dBm in normal mode and +3.88 dBm in test
mode at tt (section 5).

7.2 Model
---------

The behavioural model (model/) is a weakly nonlinear Volterra model of the
chain. Its transconductor carries M1's gm, g'm and g''m, the shift of M1's
gm with CS and with its drain, the even-order coefficient of M7, and the
coupling ratio from the RF gates to the injection gates in each mode, all
from DC sweeps and AC runs of the netlist under sign-off at the corner. CS
and the drain common mode are reached through two transimpedances each,
one for current made in the pair's channels and one for current drawn out
of CS, at f2 - f1 and at 2 f_RF. The quad's and the TIA's own third-order
terms come from block two-tones at the corner (the quad on a linear pair,
as its schematic, and the TIA driven at the IF through the core's output
impedance), and the TIA's transimpedance and input impedance from AC runs.
The parts' third-order terms are added as phasors.

The model's figures at each corner are listed below. They come from
``signoff sim signoff/ream.toml model --corner tt``, ``ss_cold`` and
``ff_hot``, which the sign-off runs as the ``model`` bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - IIP3, normal mode
     - 8.96
     - 8.77
     - 6.76
     - dBm
   * - IIP3, test mode
     - 4.24
     - 3.56
     - 3.99
     - dBm
   * - Improvement
     - 4.72
     - 5.21
     - 2.77
     - dB
   * - k_act/k_need
     - 0.95
     - 1.08
     - 0.58
     -
   * - Transconductor alone, normal mode
     - 15.58
     - 14.11
     - 8.42
     - dBm
   * - Quad alone
     - 10.22
     - 9.86
     - 10.12
     - dBm
   * - TIA alone
     - 17.39
     - 14.39
     - 18.48
     - dBm
   * - Conversion gain
     - 13.16
     - 14.71
     - 12.06
     - dB
   * - DSB noise figure
     - 12.80
     - 12.32
     - 12.92
     - dB

At tt the model reads 1.02 dB above the transistors in normal mode and
0.36 dB above them in test mode. At ss_cold and ff_hot the transistor
two-tone reads +7.48 and +6.45 dBm in normal mode, 1.29 and 0.31 dB under
the model. k_act/k_need is the injection present over the injection that
brings the transconductor's third-order term nearest zero. It is 0.58 at
ff_hot, where M7 cannot give more even-order current at any IB_INJ from
0.5 to 2 times its present value (section 7.3).

7.3 Curves
----------

The curves below come from ``make model-sweeps`` (doc/model_sweeps.rst).
Each model point has its own block runs at its corner and setting, and the
circles are transistor runs: the two-tone of doc/injection_sweep.rst
against IB_INJ, the two-tone level sweep at -33, -27 and -21 dBm in both
modes, and the twotone and conversion benches at 10 MHz.

.. figure:: plots/model_iip3_injection.png

   IIP3 against the scale of IB_INJ at the three corners, both modes.

.. figure:: plots/model_twotone_level.png

   Fundamental and IM3 output against tone level at tt, both modes.

.. figure:: plots/model_if.png

   Conversion gain and IIP3 against IF at tt, second tone 5 MHz above.

8. Stability, supply rejection and layout
=========================================

The curves below are made by ``make plots`` (tools/plots.py), which runs
the named benches at tt with the extracted core and plots what they write.

8.1 TIA loop gains
------------------

Both TIA loops are broken at their loop-break ports and measured by
Tian's method, with the quad at the LO midpoint, where all four switches
conduct, and with the quad held in one state. The unity-gain frequency and
phase margin of each loop are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Loop
     - Quad state
     - Unity gain (MHz)
     - Phase margin (deg)
   * - differential
     - LO midpoint
     - 572
     - 64.8
   * - differential
     - held
     - 570
     - 61.6
   * - common-mode feedback
     - LO midpoint
     - 75.4
     - 68.9
   * - common-mode feedback
     - held
     - 74.1
     - 69.5

.. figure:: plots/tia_diff_loop.png
   :width: 90%

   Differential loop gain of the TIA at tt, ``signoff sim
   signoff/ream.toml loops --corner tt``.

.. figure:: plots/tia_cmfb_loop.png
   :width: 90%

   CMFB loop gain of the TIA at tt, ``signoff sim signoff/ream.toml loops
   --corner tt``.

8.2 Supply rejection
--------------------

A 1 MHz tone of 10 mV peak on VDD is applied with the LO and a -40 dBm RF tone
running. The 1 MHz differential output is referred to the input by the
conversion gain of the same run. Each bar is one of the six fixed-seed
mismatch samples. The least, 46.4 dB in sample 6, is the figure that the
specification's 40 dB limit judges at this corner.

.. figure:: plots/supply_rejection.png
   :width: 90%

   Supply rejection over six mismatch samples at tt, ``signoff sim
   signoff/ream.toml supply --corner tt --samples 6``.

8.3 Core layout
---------------

The transconductor, injection branch and quad are drawn as one core,
with the quad in common centroid. The layout and its checks are described
in the core layout document.

.. figure:: ream_core_layout.png
   :width: 90%

   Layout of ream_core, rendered by ``make png``.

9. Test mode
============

When INJ_EN is low, the injection drive is opened and the mixer runs in
test mode. The drive reaches each gate of M7/M8 through two series
coupling capacitors. The node between them is held at VSS by a 25 kohm
resistor, and an NMOS series switch at that node carries the drive. Its
channel sits at 0 V, so its gate sees the full supply at every corner. A
low INJ_EN turns both switches off through a two-inverter buffer.

Test mode removes only the RF drive of M7/M8, and with it the even-order
current drawn out of CS. M7/M8 keep their gate bias and their DC current,
so the tail current, the output common mode and the conversion gain stay
as they are in normal mode. The IIP3 in test mode is the mixer's own, with
the pair's interaction term uncancelled.

A production tester measures the two-tone IIP3 at IFP/IFN once with INJ_EN
high and once with INJ_EN low, with the same tones and the same output
level calibration, and takes the difference as the improvement that the
injection brings. A small difference points to a broken injection path. INJ_EN has a weak PMOS pull-up to VDD, so an open pin selects normal
mode. No testbench runs the pin open.

The checks that use test mode are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Check
     - Figure
     - Where
   * - test_mode_gain
     - gain with injection on less gain in test mode, within 0.2 dB
     - conversion bench, both modes, every corner
   * - iip3_test_mode
     - transistor two-tone IIP3 in test mode (stretch)
     - twotone bench with ``--at inj=0``, tt
   * - transistor_improvement_db
     - IIP3 with injection on over test mode, transistors (goal)
     - twotone bench in both modes, tt
   * - iip3_improvement
     - IIP3 with injection on over test mode, model
     - behavioural model, tt

10. Output offset before trim
=============================

The output offset is the differential DC voltage between IFP and IFN with
the LO and an RF tone running. It is reported before trim, and the mixer
carries no trim in this revision. Its main source is a current difference
between the two TIA inputs. Any difference between the current that a
bleeder and its trim source supply and the DC current that the quad draws
from that input flows through Rf, so 4 uA of difference gives 10 mV at the
output. The input common-mode loop corrects only the sum of the two
currents, not their difference. The input offset of the OTA and any DC
that the quad makes from LO leakage (self-mixing) add to it.

The model estimates the offset sigma from the kit's VT matching
coefficients for the bleeder pair, the trim pair and the OTA input pair,
with the TIA's DC transresistance from an AC run. It reads 5.0, 7.0 and
3.7 mV at tt, ss_cold and ff_hot. The six transistor samples below spread
wider than that, so the estimate misses a contributor, which is not yet
found.

The supply bench gives the offset as the mean of IFP - IFN over its
0.2 to 1.2 us window, which holds whole periods of the 1 MHz supply tone
and the 10 MHz IF, so neither tone moves the mean. The offset is judged as
the largest magnitude over the six fixed-seed mismatch samples at every
corner, against the project row ``output_offset`` of at most 30 mV. That
row is a stretch row, printed and gating nothing. The six samples at tt of
the sign-off run of section 5 are listed below. The worst sample over the
corners reads 26.98 mV (ss_cold, sample 6).

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Sample
     - Offset (mV)
     - TIA input level (V)
     - Supply rejection (dB)
   * - 1
     - 14.33
     - 0.936
     - 51.5
   * - 2
     - 1.98
     - 0.938
     - 57.8
   * - 3
     - 14.73
     - 0.969
     - 60.3
   * - 4
     - 16.18
     - 0.958
     - 59.9
   * - 5
     - 5.37
     - 0.945
     - 53.2
   * - 6
     - 22.66
     - 0.964
     - 46.4

11. Noise estimate and its limits
=================================

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run, so the DSB noise figure of a switching mixer cannot be
simulated directly. The noise figure is an estimate built from two .noise
runs with the quad held in one state.

* The transconductor, its coupling and bias run at f_LO + 10 MHz, with the
  TIA input impedance as the quad's load. Their noise is read as a current
  density at the quad outputs.
* The TIA runs at 10 MHz with the quad's output impedance at its inputs,
  which gives the TIA's own output noise and its transimpedance.
* The RF current densities are converted to the IF by 2 (2/pi)^2, for the
  fundamental of the LO square wave and both sidebands, and by the
  transimpedance. The quad adds the white noise of its switching pairs,
  16 kT gamma <G> per pair with <G> = 2 I / (S T_LO), where I is the pair's
  current and S the LO slope at the crossings (H. Darabi and A. A. Abidi,
  "Noise in RF-CMOS mixers: a simple physical model", IEEE JSSC, January
  2000).
* The noise figure is the total output noise over the output noise of the
  100 ohm source alone.

The source term is the output noise of the two 50 ohm source resistors,
which does not depend on the AC values of the sources, and it has been
compared with a hand calculation, 2 (2/pi)^2 (Gm Rt)^2 4kT 100 ohm from
the conversion transconductance and the transimpedance of ``make
noise-check``. That run gives 3.299 mS of differential quad current per
volt of source EMF at 2.41 GHz and 2.277 kohm per side at 10 MHz, so the
term is 8.71 nV/rtHz at 27 C, and the noise bench on the same schematic
netlist (``signoff sim signoff/ream.toml noise --corner tt --schematic``)
gives 8.71 nV/rtHz.

The estimate leaves out the following, so it is not a measured or
periodic figure.

* Noise converted to the IF from the odd harmonics of the LO, from the
  source as well as from the transconductor, is not counted. Only the
  fundamental's (2/pi)^2 is used.
* The switching term takes gamma = 1, the pair current of the held state
  and the slope of the bench's LO source (1.2 V in 25 ps). Any slowing of
  the edge at the quad gates, by the coupling capacitor and the gate load,
  raises the true term.
* The flicker noise of the quad, which switching moves to the IF, is not
  included.
* The TIA sees the quad's output impedance of the held state only. At the
  LO midpoint all four switches conduct, the feedback factor is smaller
  and the TIA's noise gain larger
  (its differential loop gain at 1 kHz reads 26.0 dB there against
  41.4 dB held, section 8.1), and that part of the LO period is not
  counted.

The noise figure is the specification's stretch row, estimated from
.noise, and gates nothing. The terms at tt are listed below from
``signoff sim signoff/ream.toml noise --corner tt``, which simulates the
extracted core. The same bench on the schematic core gives a source term of
8.71 nV/rtHz and a noise figure of 12.50 dB.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Term at the IF output
     - Value
     - Unit
   * - 100 ohm source
     - 8.16
     - nV/rtHz
   * - Transconductor, couplings and bias at the RF
     - 24.58
     - nV/rtHz
   * - TIA and bias at the IF
     - 23.50
     - nV/rtHz
   * - Switching pairs
     - 6.81
     - nV/rtHz
   * - Transimpedance per side
     - 2.2775
     - kohm
   * - Quad current, both pairs
     - 1.347
     - mA
   * - DSB noise figure, estimate
     - 12.80
     - dB
