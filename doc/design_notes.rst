=====================
REAM design notes
=====================

Each entry keeps one failure met while the design was built: what was seen,
why, and what changed.

1. Benches and measurement
==========================

1.1 IIP3 rising 1 dB per dB of input
------------------------------------

:Symptom: A core two-tone run with an ideal linear transconductor read an
          IIP3 near 0 dBm, and the figure moved 10 dB for 10 dB of input.
:Cause:   The LO period was written as 416.67 ps. The IF tones then sat
          0.19 % off the 5 MHz grid of the 200 ns window, and their leakage
          into the neighbouring IM3 bins was 48 dB down, above the true IM3.
:Fix:     Every LO source repeats one exact period, {1/flo}. The core two-tone
          then reads +9 dBm for the quad alone and IM3 falls 3 dB per dB.

1.2 Headroom of PMOS devices
----------------------------

:Symptom: The first headroom run reported a margin of -384 mV at an OTA
          cascode that the operating point showed well in saturation.
:Cause:   BSIM4 reports VDS and VDSAT of a PMOS in its own polarity
          (positive), and the script negated them once more.
:Fix:     The margin is VDS - VDSAT for both device types.

1.3 Planted start-up fault read as a bench error
-----------------------------------------------

:Symptom: With the start-up turn-off device's gate tied to VSS, the six
          startup runs "gave no value", and the sign-off fault check found no
          item that went from pass to fail.
:Cause:   The measurement returned no settling time when the start-up branch
          was still on. A missing figure reads as a bench that could not run,
          which is an error, not a failed row.
:Fix:     A start-up branch that carries 1 % or more of the master current at
          the end gives the whole run after the ramp as its figure, a lower
          bound that fails the 10 us row, and the post script says why.

1.4 Repeated time stamps in a two-tone record
---------------------------------------------

:Symptom: Three points of the injection sweep stopped with "time does not
          increase".
:Cause:   wrdata prints nine digits, so two simulator points less than 1 fs
          apart at an LO breakpoint print the same time.
:Fix:     The window keeps the later of two equal time stamps and still fails
          on time that goes back.

1.5 Stand-alone runs in the wrong simulator mode
------------------------------------------------

:Symptom: The injection sweep read +2.5 dBm at the bias block's own IB_INJ,
          where the sign-off twotone run of the same deck reads +5.6 dBm.
:Cause:   The sweep and the gm/ID generator ran plain ngspice, with no
          compatibility mode. The sign-off runs in HSPICE mode (hsa), for
          which the kit's models are written; a 10 um nfet_01v8 drew 12 %
          more drain current without it.
:Fix:     Both tools write a .spiceinit with ngbehavior=hsa into each run
          folder. The gm/ID tables were rebuilt; the sizes in ip/ were
          checked against the new tables at M1 and M7 and their comments
          still hold to within 10 %.

1.6 Fold-node pole read from the magnitude
------------------------------------------

:Symptom: The fold-node response of the OTA fell 3 dB by 520 MHz at tt,
          where the operating point put the pole near 1 GHz.
:Cause:   The fold-node voltage per volt of input sags about 2 dB below
          100 MHz, because the cascode's input resistance follows the
          output impedance that it drives, which falls with frequency.
:Fix:     The loops bench reads the pole where the phase of that response
          lags its low-frequency value by 45 degrees (1.07 GHz at tt).

1.7 Subcircuit parameters in the sign-off netlist
-------------------------------------------------

:Symptom: signoff sim stopped with "Mismatch: 6 formal but 0 actual
          params" when ream_ota carried its finger counts on .param lines.
          A stand-alone run of the same files worked.
:Cause:   Not isolated. The sign-off netlist defines every cell twice, and
          ream_ota is placed inside ream_tia.
:Fix:     Sizes in ip/ are written out as numbers.

2. Transconductor and quad
==========================

2.1 Tail margin at ff_hot
-------------------------

:Symptom: The headroom bench gave 25 mV at MT at ff_hot.
:Cause:   CS was set at about 0.27 V by the M1 gate replica, while MT's
          VDSAT rises to 0.18 V at ff_hot.
:Fix:     The replica source resistor went from 15 to 18 kohm, so CS sits
          about 0.33 V. The M1 drain target is stacked on CS, so M1 keeps its
          margin. Least margin is now 77 mV at ff_hot.

3. TIA
======

3.1 Floating OTA bias
---------------------

:Symptom: The OTA outputs railed in the first operating point.
:Cause:   The ION and IOP pins were left unconnected inside the OTA, because
          the reference gate lines had internal names.
:Fix:     The pins are the reference diode nodes.

3.2 Tail current 8 to 10 % high
-------------------------------

:Symptom: An 80 mV common-mode offset at the OTA output.
:Cause:   The model bin is chosen by total width, so 3.2 um references sat in
          another bin than the wide devices they set.
:Fix:     Every reference device is at least 7 um wide.

3.3 CMFB offset of 70 to 80 mV
------------------------------

:Symptom: The output common mode sat 70 to 80 mV from VCM.
:Cause:   CMI controlled only half of the bottom sinks, which halved the
          CMFB transconductance.
:Fix:     CMI drives every sink. The offset is about 2 mV.

3.4 Loop gain short at ff_hot
-----------------------------

:Symptom: 18.5 dB of loop gain at 20 MHz at ff_hot.
:Cause:   With the real quad (about 1.5 kohm per side) the OTA is limited by
          its resistive load, with a DC loop gain near 20 dB.
:Fix:     0.7 mA per input device, 0.9 mA folding sources, a 250 um input
          pair and 150 kohm sense resistors. ff_hot reads 20.5 dB.

3.5 CMFB pair margin at ss_cold
-------------------------------

:Symptom: 36 mV of VDS - VDSAT at the CMFB pair at ss_cold.
:Cause:   The L = 0.5 um PMOS diode loads need 1.35 V of a 1.7 V supply.
:Fix:     L = 0.25 um loads. The pair keeps 163 mV.

3.6 Bleeder reference pin at 0.1 to 0.3 V
-----------------------------------------

:Symptom: The IBL pin sat too low for the sink in the bias block.
:Cause:   The bleeders run at 0.45 V of overdrive, so a plain diode puts the
          pin 0.1 to 0.3 V above VSS, below the compliance of the sink.
:Fix:     A follower holds the pin one VGS above the bleeder gate, with
          1.8 pF for its dominant pole.

3.7 TIA input impedance and two-tone short of the budget
--------------------------------------------------------

:Symptom: The TIA alone read +10.3 dBm input-referred and 116 ohm per side
          at 20 MHz with the quad held (bench/im3_tia.sp at tt).
:Cause:   A single-stage OTA sits on its input-impedance floor of about
          1.25/gm, and the 11 mS pair put it at 116 ohm. The 0.19 mA output
          branches carried the feedback current of two -27 dBm tones with
          little room.
:Fix:     1.35 mA per input device (26 mS) and 0.45 mA cascodes. The TIA
          alone reads +18.5 dBm and 55 ohm at tt.

3.8 Two-tone of the TIA set by its output branches
--------------------------------------------------

:Symptom: With the pair doubled but 0.3 mA cascodes the TIA alone read
          +15.6 dBm. A wider pair at the same currents made it worse.
:Cause:   The output branches carry the feedback current and the load
          current at once, and 0.3 mA is under four times their peak.
:Fix:     0.43 mA cascodes (+18.0 dBm). The folding sources grew to
          1.8 mA, inside the 3.9 mA of the TIA.

3.9 Input common-mode loop out of range at ff_hot
-------------------------------------------------

:Symptom: With 29 bleeder fingers the trim sources were off at ff_hot, the
          input sat 20 mV above VCM, and the loop gain was under unity.
:Cause:   The bleeders carry 82 % of the core current at ss_cold and 98 %
          at ff_hot, because the bleeder reference and the Gm tail come
          from different bias outputs.
:Fix:     26 bleeder fingers (80 % at tt) and 13 trim units, so the trim
          share runs from about 10 to 30 % over the corners.

3.10 Bleeder follower margin at ss_cold
---------------------------------------

:Symptom: The follower loop of the bleeder reference had 51 deg of margin
          at ss_cold (58 deg at tt).
:Cause:   Its second pole at the bleeder gates falls to 3 to 4 MHz at
          ss_cold, where the follower current is lowest.
:Fix:     XCBL from 1.8 to 3.5 pF. The loop keeps 67 deg at ss_cold.

3.11 Whole-chain IIP3 fell with the TIA input at VCM
----------------------------------------------------

:Symptom: With the input common-mode loop holding the TIA inputs at VCM,
          the twotone bench read +4.2 dBm at tt in normal mode and
          +3.8 dBm in test mode. Held 0.135 V above VCM, the first build's
          level, the same TIA read +7.3 and +3.8 dBm.
:Cause:   The IM2 beat of the core at 5 MHz leaves the quad as a
          common-mode current and met about 2.4 kohm per side (Rf to the
          output common mode), which put 6.8 mV of common-mode swing on the
          quad and the M1 drains. An ideal 100 ohm common-mode load at the
          inputs in a diagnostic run gave +9.7 dBm.
:Fix:     The CMFB senses the TIA inputs through 0.5 pF above 0.5 MHz and
          the outputs through 600 kohm below it, and its output stage gain
          went up 2.5 times. The inputs see about 300 ohm of common-mode
          impedance at 5 MHz, and the twotone bench reads +9.3 dBm in normal
          mode and +4.0 dBm in test mode at tt. A CMFB that sensed the inputs
          at DC as well fought the input common-mode loop. Each loop then
          had positive feedback at DC with the other closed.

3.12 Input common-mode loop margin
----------------------------------

:Symptom: The input common-mode loop had 43 deg of margin at ss_cold,
          first with a 5 pF compensation capacitor, and again once the CMFB
          sensed the inputs.
:Cause:   The loop crossed over near 10 MHz, close to the input
          common-mode pole, and later near 1 MHz, where the CMFB takes over
          the input level and removes the loop's own gain.
:Fix:     An error pair of 1 x 2 um on a 1.25 uA tail and 9.8 pF at TRO.
          The loop crosses over near 0.3 MHz and keeps 60 deg at ss_cold.
