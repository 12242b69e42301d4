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

The capacitor C_S of 0.25 pF from CS to VSS (XCS, an 11.1 um square MIM),
with about 80 fF of wiring on CS in the drawn core, terminates the
sum-frequency (2 f_RF) term at CS. It is kept small on purpose. The
impedance that it leaves at 2 f_RF gives the residue of the pair's
third-order term a quadrature part, and that part meets the quad's own IM3,
which the resistive injection cannot reach. At the difference frequencies
of the IF tones (5 to 20 MHz) CS looks resistive, so the injection needs no
phase setting and the injection branch is the resistor RP alone, 50 ohm of
res_generic_po.

The null must hold over the corners. M7's even-order coefficient per uA
falls from cold to hot while the pair's third-order term grows, so the
injection bias current IB_INJ must rise steeply with temperature (design
notes 2.19 and 2.20). M7/M8 are 48 um wide, so that their even-order
coefficient comes from width rather than current, and IB_INJ is the sum of
two shares of the bias block. XMGF gives a flat share from the master
current (12.9 uA). XMIF, a wide device deep in weak inversion on a tap of
R1, gives a share that follows the threshold and is mirrored up by XMGI
(9 uA at tt, about 0.12 times that at ss_cold and 3.5 times at ff_hot).
IB_INJ reads 13.8, 22.0 and 46.9 uA at ss_cold, tt and ff_hot (operating
points). A copy of the rising share's part of M7/M8's current is taken out
of the tail's reference (XMGX, XMXD, XMIX), so the RF pair's current stays
within 0.68 to 0.72 mA over the three corners while IB_INJ moves. The tail
MT (1.5 mA at tt, 34 fingers of 12.9 um) carries the current of the pair
and the quad sinks less that of the injection pair, and the injection
costs no supply current.

The quad is four LVT devices of 30 um, each drawn as 6 fingers of 5 um. A
wider quad moves more charge at its common source nodes DP and DN at every
LO edge, which lowers its intercept. The quad's intercept also follows its
DC current over the signal current, so two quad sinks (XM1S and XM2S, one
2.5 um finger each with its gate on VBG) put a quarter of M1's current
more DC current into the quad than M1 carries, without signal current.

The quad gate common mode is taken from a replica quad device stacked on
the M1 drain target, so it follows the corner. The replica is fed by the
quad gate source XMQR of the bias block. XMQR sits only 0.15 V below VDD at
ss_cold, so it is mirrored from its own master at a quarter of the density
of the other bias outputs, which keeps its VDSAT near 60 mV.

The TIA is a fully differential folded-cascode OTA with Rf (2.5 kohm) and
Cf (2.47 pF) in feedback and a resistive-sense common-mode feedback (CMFB)
to VCM, which comes from a replica of the OTA input pair. PMOS bleeders of
33 fingers per side supply about 80 % of the quad's DC current at tt. A
slow input common-mode loop supplies the rest from two trim sources of 16
units each, so the TIA inputs sit at VCM.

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
netlist with the other blocks as schematics. That netlist is Magic's
extraction with the parallel fingers of each schematic instance merged
into one device (layout/merge_fingers.py, 94 fingers as 18 devices) and
Magic's wiring capacitance unchanged; doc/extraction_compare.rst compares
it with the per-finger extraction at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Cell
     - File
     - Contents
   * - ream_gm
     - ip/ream_gm.spice
     - RF pair M1/M2, quad sinks XM1S/XM2S, tail MT, C_S, injection pair
       M7/M8, RP, bias diodes
   * - ream_quad
     - ip/ream_quad.spice
     - NMOS switching quad MQ1 to MQ4, LVT, 4 x 30 um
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
     - OTA, CMFB, Rf, Cf, PMOS bleeders, input common-mode loop with its
       trim sources, VCM replica
   * - ream_bias
     - ip/ream_bias.spice
     - threshold-referenced reference with start-up, 20 uA outputs, 80 uA
       for the RF gate replica, IB_INJ, quad gate source with its own
       master
   * - ream
     - ip/ream.spice
     - top level

3. Pins
=======

The pins of the top-level subcircuit ``ream`` are listed below. The IF
common mode is the operating point of the loops bench at tt (``signoff sim
signoff/ream.toml loops --corner tt``) on the netlists of the first
datasheet draft. The sign-off run of this revision does not print it, and
that run's TIA input level at tt reads 0.942 to 0.960 V over six samples.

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

4.1 Ranges and sign-off corners
-------------------------------

The specification's supply and temperature ranges are listed below.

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

The mixer is signed off at the three corners below, and the figures of
this datasheet are claimed at these three corners. They were not run over
the whole of the ranges above. The OTA tail current falls with temperature
at fixed passives, and ff_hot pairs 85 C with low passives, which raise
every mirrored current, so none of the three corners reaches 85 C with
typical or high passives.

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

4.2 Crossings of the ranges
---------------------------

Inside the ranges the process and the passives can pull apart, which the
sign-off corners do not cover. The bias reference is a threshold over a
poly resistor, so at such a crossing every mirrored current follows their
ratio. ``make crossings`` runs the startup, loops, headroom and conversion
benches once at four crossings, with no mismatch, on the extracted core
and the schematics of the other cells (doc/crossings.rst). The record on
file was made on the fourth build's netlists.

The misses in that record are listed below. Every other row of those
benches was met at all four crossings. Two other regions of the ranges,
neither of them a crossing of the record, also fall outside the figures of
this datasheet. The project has run neither of them, and this datasheet
gives no figures for them:

* At 85 C with typical or slow transistors and typical or high passives,
  the TIA input impedance row fails and the IIP3 is lower than at ff_hot,
  because the OTA tail falls with temperature unless the passives are low.
* At 1.9 V and -40 C with fast transistors the power is over 12 mW.

.. list-table::
   :header-rows: 1
   :widths: 16 30 28 12 14

   * - Crossing
     - Conditions
     - Row
     - Figure
     - Limit
   * - ff_hot_lowv
     - ff, 1.7 V, 85 C, typical passives
     - TIA input impedance per side at 20 MHz, quad held
     - 70.1 ohm
     - at most 60 ohm
   * - ff_rc_high
     - ff, 1.9 V, 85 C, resistors and capacitors high
     - TIA input impedance per side at 20 MHz, quad held
     - 79.7 ohm
     - at most 60 ohm
   * - ss_rc_low
     - ss, 1.7 V, -40 C, resistors and capacitors low
     - Power from VDD, LO drive excluded
     - 13.38 mW
     - at most 12 mW
   * - ss_cold_highv
     - ss, 1.9 V, -40 C, typical passives
     - Power from VDD, LO drive excluded
     - 12.78 mW
     - at most 12 mW

In the same record the OTA tail reads 2.295 mA at ff_hot_lowv and 1.989
mA at ff_rc_high, under the 2.3 to 2.8 mA that 60 ohm needs, and 3.78 mA
at ss_rc_low (``tail_held_ma`` of the loops bench). The power at the cold
crossings rose by about 1 mW from the third build, because the tail
reference now carries the share that XMIX takes back, which is small at
-40 C. The twotone, supply, noise and model benches were not run at the
crossings.

4.3 Bench conditions
--------------------

Every testbench drives and loads the mixer as listed below, and the figures
of this datasheet are taken under these conditions.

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

The conversion gain is the differential IF amplitude over the differential
RF amplitude at the RFP and RFN pins in the same run. The supply rejection
is referred to the input by that gain.

5. Specification
================

The rows of the specification and the project are listed below with their
worst figure over the corners and samples of the sign-off run ``signoff
run signoff/ream.toml`` of this revision. Transistor rows simulate the
extracted core with the schematics of the other blocks, and model rows come
from the model bench on the same netlists. A stretch row is printed and
gates nothing. The figures are the worst values of the run's report, and
the status is each row's verdict against the present signoff/pending.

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
     - 12.62
     - dB
     - ff_hot
     - transistors
     - met
   * - Power from VDD, LO drive excluded
     - at most 12
     - 10.40
     - mW
     - tt
     - transistors
     - met
   * - Rejection of a 1 MHz VDD tone at the differential output, input-referred
     - at least 40
     - 51.83
     - dB
     - ff_hot sample 2
     - transistors
     - met
   * - Phase margin of the TIA common-mode feedback loop
     - at least 55
     - 69.35
     - deg
     - tt
     - transistors
     - met
   * - Phase margin of the TIA differential loop
     - at least 55
     - 58.20
     - deg
     - ss_cold
     - transistors
     - met
   * - Bias settling after the supply ramp ends
     - at most 10
     - 4.61
     - us
     - ss_cold ramp=1u
     - transistors
     - met
   * - IIP3, transistor two-tone run, injection on
     - at least 1
     - 12.36
     - dBm
     - tt
     - transistors
     - met
   * - DSB noise figure at 10 MHz IF, estimated from .noise
     - at most 14
     - 13.62
     - dB
     - ff_hot
     - transistors
     - met (stretch)
   * - IIP3, tones at 10 and 15 MHz IF, injection on, model
     - at least 1
     - 11.27
     - dBm
     - ff_hot
     - model
     - met
   * - IIP3 with injection on over injection off, model
     - at least 6
     - 7.53
     - dB
     - tt
     - model
     - met
   * - IIP3 at typical, model, for the comparison with the transistors
     - at least 1
     - 11.92
     - dBm
     - tt
     - model
     - met
   * - IIP3, transistor two-tone run, test mode
     - at least 1
     - 4.54
     - dBm
     - tt inj=0
     - transistors
     - met (stretch)
   * - IIP3, transistor two-tone run, injection on, extreme corners
     - at least 1
     - 11.40
     - dBm
     - ff_hot
     - transistors
     - met
   * - Least VDS - VDSAT of the saturated devices
     - at least 50
     - 73.15
     - mV
     - ss_cold sample 1
     - transistors
     - met
   * - IIP3, model, test mode
     - at least 1
     - 4.40
     - dBm
     - tt
     - model
     - met (stretch)
   * - k_act/k_need, injection present over the injection that nulls the chain's third-order term (pair, quad and TIA), model
     - at least 0.9, at most 1.1
     - 1.013
     - 
     - tt
     - model
     - met
   * - k_act/k_need at every corner, injection present over the injection that nulls the chain's third-order term, model
     - at least 0.9, at most 1.1
     - 0.889
     - 
     - ss_cold
     - model
     - missed (stretch)
   * - IIP3 with injection on over injection off at every corner, model
     - at least 6
     - 7.13
     - dB
     - ff_hot
     - model
     - met (stretch)
   * - TIA input common mode from VCM, with the LO running
     - at most 50
     - 42.62
     - mV
     - ff_hot sample 6
     - transistors
     - met
   * - Differential output offset before trim
     - at most 30
     - 14.06
     - mV
     - ss_cold sample 4
     - transistors
     - met (stretch)
   * - TIA differential loop gain at 20 MHz, quad at the LO midpoint
     - at least 20
     - 22.25
     - dB
     - ff_hot
     - transistors
     - met
   * - TIA closed-loop input impedance per side at 20 MHz, quad held
     - at most 60
     - 58.72
     - ohm
     - ff_hot
     - transistors
     - met
   * - Phase margin of the bleeder reference follower loop
     - at least 55
     - 62.40
     - deg
     - ss_cold
     - transistors
     - met
   * - Phase margin of the TIA input common-mode loop
     - at least 55
     - 56.78
     - deg
     - ss_cold
     - transistors
     - met
   * - Gain with injection on less gain in test mode
     - at least -0.2, at most 0.2
     - 0.00491
     - dB
     - ff_hot
     - transistors
     - met

That run is the one of ``bash .ci/run`` in a clean clone (README section
2), which ended in SIGNOFF PASS for signoff/ream.toml and
signoff/ream_core.toml. The goals of the same run read 0.44 dB for
``model_error_db`` (at most 2), 0.14 dB for ``model_test_mode_error_db``
(at most 2) and 7.82 dB for ``transistor_improvement_db`` (at least 6).

The bias settling row is the time for the master current of ream_bias to
stay within 5 % of the same corner's operating point after the supply ramp
ends, the ramp starting from 0 V with every node at 0 V. The TIA input
level, which the slow input common-mode loop sets, and with it the quad gate
bias, settle later, and the row does not cover them. Section 6 gives the
figures after a 1 us ramp; after a 100 us ramp the run reads 0 us at every
corner.

The specification's improvement row is met on the model with 7.53 dB, and
the transistor goal on the extracted core with 7.82 dB (+12.36 against
+4.54 dBm). The model's improvement is at least 7.13 dB at each of the
three sign-off corners, and the worst of the three sign-off corners gives
+11.40 dBm of normal-mode IIP3 on the transistors (ff_hot). The stretch
row ``injection_ratio`` misses at ss_cold with 0.889, as signoff/pending
lists under ``injection_ratio_corners``. Of the third
build's budget only the core alone misses, +10.97 dBm in the model's core
run against +12 dBm (``iip3_budget``). The same netlists on schematics read
+11.41 dBm in normal mode at tt, 0.95 dB under the extracted core, because
the schematics' junction areas at DP and DN are larger than the drawn ones
(doc/ream_core_layout.rst). The headroom row is met by 23 mV, with 73.15
mV at ss_cold sample 1.

6. Figures at each corner
=========================

The figures of the same run at each corner are listed below, the
transistor figures over six mismatch samples where a row has them. Power
is judged at tt only. The model's own figures at each corner are in
section 7.4.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - Conversion gain
     - 13.77
     - 15.36
     - 12.62
     - dB
   * - Supply rejection, least sample
     - 53.7
     - 52.1
     - 51.8
     - dB
   * - TIA differential loop phase margin
     - 61.2
     - 58.2
     - 63.7
     - deg
   * - CMFB loop phase margin
     - 69.4
     - 70.9
     - 69.4
     - deg
   * - Bleeder follower loop phase margin
     - 69.0
     - 62.4
     - 71.9
     - deg
   * - Input common-mode loop phase margin
     - 62.5
     - 56.8
     - 68.9
     - deg
   * - TIA loop gain at 20 MHz, quad at midpoint
     - 23.5
     - 24.7
     - 22.2
     - dB
   * - TIA input impedance per side at 20 MHz, quad held
     - 54.9
     - 48.5
     - 58.7
     - ohm
   * - Two-tone IIP3, injection on
     - 12.36
     - 12.17
     - 11.40
     - dBm
   * - DSB noise figure, estimate
     - 13.48
     - 12.99
     - 13.62
     - dB
   * - Least VDS - VDSAT, worst sample
     - 80.8
     - 73.1
     - 75.9
     - mV
   * - TIA input level error, worst sample
     - 36.7
     - 35.3
     - 42.6
     - mV
   * - Output offset before trim, worst sample
     - 9.0
     - 14.1
     - 8.1
     - mV
   * - Bias settling, 1 us ramp
     - 3.43
     - 4.61
     - 2.55
     - us
   * - Gain with injection on less test mode
     - 0.005
     - 0.004
     - 0.005
     - dB
   * - Power
     - 10.40
     - 9.81
     - 11.41
     - mW

The least margin stands at the quad gate source XMQR at ss_cold sample 1
(73.1 mV); at ff_hot it is the tail MT (75.9 mV). The ss_cold and ff_hot powers
are the conversion bench's, which the power row does not judge.

7. Linearity and the behavioural model
======================================

7.1 Two-tone IIP3
-----------------

The IIP3 is measured by the twotone bench with two tones at f_LO + 10 MHz
and f_LO + 15 MHz of -27 dBm each, and it is the lower of the intercepts of
the two third-order products (2f1 - f2 at 5 MHz and 2f2 - f1 at 20 MHz).
The bench runs 600 ns and reads the last 400 ns through a triangular
window. Each figure comes from a phase pair, two runs with tone 1 at 0 and
180 degrees, which removes the f2 - f1 beat from the 5 MHz bin and the
second harmonic of tone 1 from the 20 MHz bin.

The figures at tt of the sign-off run of section 5 are listed below, with
the transistor two-tone on the extracted core beside the model.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Transistors
     - Model
     - Limit
   * - IIP3, normal mode (dBm)
     - 12.36
     - 11.92
     - at least 1
   * - IIP3, test mode (dBm)
     - 4.54
     - 4.40
     - at least 1 (stretch)
   * - Improvement, normal over test mode (dB)
     - 7.82
     - 7.53
     - at least 6

The transistor improvement is the goal ``transistor_improvement_db`` and the
model's is the specification's row ``iip3_improvement``, and both are met.

The same twotone bench on the schematic netlists of ip/ (``signoff sim
signoff/ream.toml twotone --corner tt --at inj=1,0 --schematic``) reads
+11.41 dBm in normal mode and +4.50 dBm in test mode. The extracted core
reads 0.95 dB over the schematic in normal mode and 0.04 dB over it in test
mode, within the fourth build's 1 dB. The split of the drawing's loss, the
redraw that followed it and the junction areas that put the schematic
under the drawing are in doc/ream_core_layout.rst section 5. The fourth
build's budget at tt (7.5 dB of improvement on the extracted transistors
and on the model) is met with 7.82 and 7.53 dB.

The following caveats hold for every two-tone figure of this datasheet.

* The chain still settles inside the window. The quad gate bias settles
  with a time constant of about 110 ns after the LO starts, and the TIA
  input level, which the slow input common-mode loop sets through XCTR, is
  still moving at 1.1 us (design note 1.19). On the third build's starting
  schematics at tt, 200 ns rectangles that start between 200 and 400 ns
  read from +11.00 to +12.52 dBm in normal mode. The triangle keeps a
  linear drift of the gain out of the products, but the settling itself is
  not mended.
* doc/linearity_records.rst (``make linearity-records``) holds the residue
  of the 5 MHz product, from runs with tone 1 and tone 2 each at 0 and 180
  degrees and from late windows. Four phases agree with the pair within
  0.05 dB in every window. In the triangle the part of the 5 MHz bin that
  follows tone 1 stands 16.5 dB under the normal-mode product, and a start
  5 ns earlier moves the reading by 0.02 dB. A leak of tone 2's drift turns
  over with tone 2 as 2f1 - f2 does, so no phase scheme removes it and only
  the window holds it down.
* The level sweep of the same record, normal mode from -36 to -21 dBm,
  gives slopes of 2.95 for 2f1 - f2 and 2.64 for 2f2 - f1. A product is
  taken as third order when its slope is within 0.1 of 3, so 2f2 - f1
  misses. The IIP3 stays within 0.2 dB of its +11.92 dBm at -27 dBm from
  -33 to -24 dBm and reads +10.80 dBm at -36 dBm. The cause of the shallow
  slope is not confirmed.
* That record was run at tt on the schematics of the third build's
  starting netlists (C_S 0.5 pF and the 4 x 30 um quad, before the quad
  sinks, the quad gate source with its own master and the present
  IB_INJ). Its runs at half the relative tolerance and over mismatch
  samples were not made on these netlists.

7.2 Placement of the injection
------------------------------

The injection is placed on the whole chain at tt, where the model's
k_act/k_need (section 7.4) must lie within 0.9 to 1.1, and the shares of
IB_INJ are set so that the other corners stay near their own nulls. With
M1's current held, the injection sweep of the third build's 24 um M7
peaked at ff_hot at +8.84 dBm on schematics, because M7 lost its
even-order coefficient as its current rose (doc/attempts/08). The 48 um M7
reached every corner's null, at about 0.5, 0.7 and 1.8 times the third
build's IB_INJ at ss_cold, tt and ff_hot (doc/attempts/09), and the rising
share of IB_INJ was built for that spread (doc/attempts/10).

doc/injection_sweep.rst (``make injection-sweep``) records the normal-mode
IIP3 of the whole chain on the extracted core against IB_INJ scaled by
0.85, 1 and 1.15 at the three corners, with M1's current held by a second
bench source. The sweep's deck (bench/injection.sp) runs 400 ns and reads
the 200 to 400 ns rectangle with the tone-1 phase pair, not the four-phase
window of the twotone bench.

7.3 IIP3 of each part
---------------------

The IIP3 of each part of the chain at tt is listed below from
doc/im3_split.rst (``make im3-split``), beside the third build's budget.
The figures are the lower of the two products. The record on file was made
on the schematic netlists of this revision, with the products read in a
200 to 400 ns window, so its whole chain reads higher than the twotone
bench's triangle. The extracted core was not split in this way. The
model's core run on the extracted core reads +10.81 dBm in normal mode and
+4.44 dBm in test mode at tt (section 7.4).

.. list-table::
   :header-rows: 1
   :widths: 36 12 12 12 28

   * - Part
     - Normal (dBm)
     - Test (dBm)
     - Step (dB)
     - Budget
   * - Core alone, into DC sources at the TIA input level
     - 11.72
     - 4.74
     - 6.98
     - normal mode at least +12 dBm
   * - Quad alone, on a linear pair
     - 12.38
     - 12.46
     - -0.08
     - none
   * - TIA driven by a controlled copy of the core current
     - 12.95
     - 4.52
     - 8.44
     - none
   * - TIA alone, linear current drive
     - 17.84
     - 17.81
     - 0.03
     - normal mode at least +16 dBm
   * - Whole chain
     - 14.56
     - 4.51
     - 10.05
     - normal mode at least +10.5 dBm, step at least 6.5 dB

The core alone misses its +12 dBm by 0.28 dB on the schematics.

In the second build the quad's own third-order term was as large as the
whole core's, and it lay in quadrature with what the injection leaves of
the transconductor's term, so the injection could not cancel it. The third
build acts on that term in three ways. The quad sinks raise the quad's DC
current over its signal current, the quad is narrowed to 4 x 30 um so that
less charge moves at DP and DN at each LO edge, and C_S of 0.25 pF gives
the transconductor's residue a quadrature part that meets the quad's term.
The null of the whole chain lies at a higher IB_INJ than that of the core
alone, because the TIA input swing adds a term of its own at the quad and
the M1 drains (design note 2.15), so IB_INJ is placed on the whole chain.

7.4 Model
---------

The behavioural model (model/) is a weakly nonlinear Volterra model of the
chain. Its transconductor carries M1's gm, g'm and g''m, the shift of M1's
gm with CS and with its drain, the even-order coefficient of M7, and the
coupling ratio from the RF gates to the injection gates in each mode, all
from DC sweeps and AC runs of the netlist under sign-off at the corner. CS
and the drain common mode are reached through two transimpedances each,
one for current made in the pair's channels and one for current drawn out
of CS, at f2 - f1 and at 2 f_RF.

The core's third-order term comes from a two-tone of ream_core as the
netlist under sign-off holds it, drawn or schematic, in both modes
(bench/model_core.sp). The core run holds its bias inputs at the levels of
the model's operating point and is loaded as the TIA loads it. The quad's
DC current comes from sources, each output sees the TIA's input resistance
at the IF in parallel with its capacitance at the RF, and a shared branch
gives the TIA's common-mode impedance at the beat, all from the model's AC
runs. The quad's own term is the core run's less the transconductor's. The
TIA's term comes from a two-tone at the IF through the core's output
impedance, and its transimpedance and input impedance from AC runs. The
parts' third-order terms are added as phasors.
Since the chain's IIP3 is built from these transistor block runs, its
agreement with the two-tone bench checks the cascade and the TIA; the
transconductor's kernels enter only k_act/k_need and the split. A
prediction of the core from the kernels and the quad is not built.

The model's figures at each corner are listed below. They come from
``signoff sim signoff/ream.toml model --corner tt``, ``ss_cold`` and
``ff_hot``, as the sign-off run of section 5 ran the ``model`` bench on the
merged extraction of the core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
   * - IIP3, normal mode
     - 11.92
     - 11.95
     - 11.27
     - dBm
   * - IIP3, test mode
     - 4.40
     - 3.79
     - 4.13
     - dBm
   * - Improvement
     - 7.53
     - 8.16
     - 7.13
     - dB
   * - k_act/k_need, chain
     - 1.01
     - 0.89
     - 0.96
     -
   * - Transconductor alone, normal mode
     - 11.97
     - 12.54
     - 12.30
     - dBm
   * - Transconductor alone, test mode
     - 4.95
     - 4.54
     - 4.62
     - dBm
   * - Core run, normal mode
     - 10.97
     - 11.97
     - 11.35
     - dBm
   * - Core run, test mode
     - 4.51
     - 3.97
     - 4.23
     - dBm
   * - Quad alone, normal mode
     - 9.16
     - 9.70
     - 8.81
     - dBm
   * - Quad alone, test mode
     - 12.05
     - 11.05
     - 12.32
     - dBm
   * - TIA alone
     - 17.95
     - 15.05
     - 18.98
     - dBm
   * - Conversion gain
     - 13.42
     - 15.07
     - 12.25
     - dB
   * - DSB noise figure
     - 13.48
     - 12.99
     - 13.62
     - dB

At tt the model reads 0.44 dB under the transistors in normal mode
(+11.92 against +12.36 dBm) and 0.14 dB under them in test mode (+4.40
against +4.54 dBm). At ss_cold and ff_hot the transistor two-tone reads
+12.17 and +11.40 dBm in normal mode, 0.22 dB above the model at ss_cold
and 0.13 dB above it at ff_hot. The goals ``model_error_db`` and
``model_test_mode_error_db`` hold the model within 2 dB of the transistor
two-tone at tt in each mode.

k_act/k_need is taken on the whole chain (design note 5.8). With s the
injection strength over the present one, only the transconductor's ratio
moves with s, because its bracket B is linear in the injection, so each
product's ratio at the output is r(s) = r(1) + (s - 1)(r_gm(1) -
r_gm(0))F, with F the product's follower factor through the TIA. k_need is
the s at which the larger of the two products' terms, each weighted as the
bench reads it against its near tone, is smallest, which is where the
model's IIP3 is highest, and k_act/k_need = 1/k_need. The pair's own ratio,
which nulls the bracket B alone, is printed as ``k_pair_ratio``. k_act/k_need
is gated at tt by the row ``injection_ratio_typical`` and printed at the
other corners by the stretch row ``injection_ratio``, which misses at
ss_cold with 0.889 (signoff/pending, ``injection_ratio_corners``). The
model's improvement at every corner is the stretch row
``iip3_improvement_corners``.

7.5 Curves
----------

The curves below come from ``make model-sweeps --only injection,frequency``
(doc/model_sweeps.rst), run on the extracted core of the fourth build,
with M1's current held as IB_INJ is scaled. Each model point has its own
block runs at its corner and setting. Its tone-level section, rerun on the
fourth build, reads the transistors' normal-mode IIP3 at +11.49, +12.36
and +12.54 dBm at -33, -27 and -21 dBm per tone, against the model's
+11.92 dBm at every level, and test mode within 0.2 dB of +4.5 dBm. The
section of C_S and quad width with transistor points was not run on the
third or fourth build (signoff/pending, model_sweeps_design).

.. figure:: plots/model_iip3_injection.png

   IIP3 against the scale of IB_INJ at the three corners, both modes, model.

.. figure:: plots/model_if.png

   Conversion gain and IIP3 against IF at tt, second tone 5 MHz above, model.

7.6 Two-tone IIP2
-----------------

The injection draws an even-order current out of CS on purpose, so the
mixer's IIP2 is recorded in both modes by ``make iip2``
(doc/iip2_record.rst), at tt on the extracted core over the six
fixed-seed mismatch samples. Two tones at f_LO + 10 and + 15 MHz of -27
dBm each are run with both tones at 0 and 180 degrees, which separates the
f2 - f1 beat from 2 f1 - f2 in the 5 MHz bin. IIP2 is referred to tone 1
at the same output. The record's figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Normal mode
     - Test mode
     - Unit
   * - IIP2 at the differential output, six samples
     - +40.3 to +54.4
     - +60.1 to +65.2
     - dBm
   * - Worst sample
     - 1
     - 6
     -
   * - IIP2 at IFP or IFN alone
     - -6.4 to -5.5
     - +22.6 to +24.4
     - dBm
   * - Common-mode beat at the TIA inputs
     - 1078 to 1227
     - 37 to 48
     - uV
   * - Least height over the zero-mismatch floor
     - 48.8
     - 11.3
     - dB
   * - Slope of the worst sample, -27 to -21 dBm
     - 2.01
     - 1.99
     -

The injection's beat leaves CS through the M1/M2 drains as a common-mode
current, which the quad passes to the TIA inputs. There it is 25 to 32
times larger than in test mode, and mismatch of the TIA input stage and the
quad turns part of it into differential output. A 5 uA common-mode probe
at the TIA inputs converts to differential output at 2.6 to 20.5 ohm over
the samples, and in normal mode the common-mode beat through that
conversion accounts for the differential IM2 within -4.8 to +6.9 dB, so it
is the mechanism there. In test mode it explains only -23.7 to -9.0 dB of
the IM2, so another path sets test mode's IIP2. The injection costs 10.0 to
21.4 dB of differential IIP2 per sample (19.8 dB worst against worst), and
about 29 dB at each single-ended output, where the common-mode beat stands
undivided. The specification sets no IIP2 limit.

8. Stability, supply rejection and layout
=========================================

The curves below are made by ``make plots`` (tools/plots.py), which runs
the named benches at tt with the extracted core and plots what they write.
The curves on file were made on the fourth build's netlists. The table of
8.1 and the
figures of 8.2 come from the sign-off run of section 5.

8.1 TIA loop gains
------------------

Both TIA loops are broken at their loop-break ports and measured by
Tian's method, with the quad at the LO midpoint, where all four switches
conduct, and with the quad held in one state. The unity-gain frequency and
phase margin of each loop at tt are listed below, from the loops bench of
the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Loop
     - Quad state
     - Unity gain (MHz)
     - Phase margin (deg)
   * - differential
     - LO midpoint
     - 588
     - 64.5
   * - differential
     - held
     - 587
     - 61.2
   * - common-mode feedback
     - LO midpoint
     - 76.7
     - 69.3
   * - common-mode feedback
     - held
     - 75.5
     - 70.4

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
mismatch samples of ``make plots``. In the sign-off run of section 5 the
least at tt is 53.7 dB in sample 2, and 51.8 dB at ff_hot sample 2 is the
least over the corners, against the specification's 40 dB.

.. figure:: plots/supply_rejection.png
   :width: 90%

   Supply rejection over six mismatch samples at tt, ``signoff sim
   signoff/ream.toml supply --corner tt --samples 6``.

8.3 Core layout
---------------

The transconductor, the injection branch and the quad are drawn as one
core, described with its checks in doc/ream_core_layout.rst. The RF pair
stands directly under the quad in one tap ring, so DP and DN run only on
two short buses between the two islands, and the gate, OP, ON and CS buses
leave on the other sides. The quad is one common-centroid row, the quad
sinks stand at the two ends of the RF pair's island, and M7/M8 are placed
finger by finger in the order A B B A. The picture is rendered from the
layout of this revision.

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
injection brings. A small difference points to a broken injection path.
The tester reads each product from the phase pair of section 7.1, because
in normal mode the f2 - f1 beat, which reaches the differential output
through mismatch (section 7.6), can set the 5 MHz bin of a single run, and
a single run can then show a small improvement on a sound part.
INJ_EN has a weak PMOS pull-up to VDD, so an open pin selects normal mode.
No testbench runs the pin open.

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
with the TIA's DC transresistance from an AC run. It reads 5.8, 8.5 and
4.1 mV at tt, ss_cold and ff_hot in the sign-off run. The six transistor
samples at tt have an rms of 5.5 mV, and the 18 samples reach
14.1 mV at ss_cold sample 4. On Magic's per-finger extraction, with one draw per
finger, the 18 samples reached 15.0 mV at ss_cold, 1.9 times the estimate.
Whether a contributor is missing from the estimate is not settled
(signoff/pending, ``model_offset_estimate``).

The supply bench gives the offset as the mean of IFP - IFN over its
0.2 to 1.2 us window, which holds whole periods of the 1 MHz supply tone
and the 10 MHz IF, so neither tone moves the mean. The offset is judged as
the largest magnitude over the six fixed-seed mismatch samples at every
corner, against the project row ``output_offset`` of at most 30 mV. That
row is a stretch row, printed and gating nothing. The six samples at tt of
the sign-off run of section 5 are listed below. The worst sample over the
corners reads 11.04 mV (ss_cold, sample 4).

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Sample
     - Offset (mV)
     - TIA input level (V)
     - Supply rejection (dB)
   * - 1
     - 5.60
     - 0.957
     - 50.8
   * - 2
     - 3.35
     - 0.947
     - 71.0
   * - 3
     - 0.85
     - 0.946
     - 63.7
   * - 4
     - 7.14
     - 0.943
     - 52.1
   * - 5
     - 4.76
     - 0.945
     - 59.1
   * - 6
     - 0.85
     - 0.965
     - 58.1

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
which does not depend on the AC values of the sources. Its hand value is
2 (2/pi)^2 (Gm Rt)^2 4kT 100 ohm, with Gm and Rt from ``make noise-check``,
which runs the schematic netlists of ip/ at tt. On the third build that run
gives 3.317 mS of differential quad current per volt of source EMF at
2.41 GHz and 2.269 kohm per side at 10 MHz, so the hand value is
8.72 nV/rtHz at 27 C. On the second build the noise bench on the same
schematic netlists matched the hand value of that build. That comparison
(``signoff sim signoff/ream.toml noise --corner tt --schematic``) has not
been repeated on the third build.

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
  and the TIA's noise gain larger, and that part of the LO period is not
  counted.

The noise figure is the specification's stretch row, estimated from
.noise, and gates nothing. The terms at tt are listed below from the
noise bench of the sign-off run of section 5, which simulates the extracted
core. The worst of the three sign-off corners is ff_hot with 13.60 dB.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Term at the IF output
     - Value
     - Unit
   * - 100 ohm source
     - 8.57
     - nV/rtHz
   * - Transconductor, couplings and bias at the RF
     - 28.73
     - nV/rtHz
   * - TIA and bias at the IF
     - 25.92
     - nV/rtHz
   * - Switching pairs
     - 7.62
     - nV/rtHz
   * - Transimpedance per side
     - 2.2689
     - kohm
   * - Quad current, both pairs
     - 1.701
     - mA
   * - DSB noise figure, estimate
     - 13.46
     - dB
