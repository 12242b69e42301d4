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

1.6 Bias sources missing from the headroom figure
-------------------------------------------------

:Symptom: An operating point of the first build at ss_cold put the bias
          block's quad gate source XMQR at VSD 85 mV against VSDAT 104 mV,
          while the headroom bench reported 78 mV as its least margin.
:Cause:   The bench probed only the core and the OTA, so the bias block's
          output sources and the quad gate replica were never judged.
:Fix:     The bench probes every output source of ream_bias (XMGT, XMGG,
          XMGI, XMQR, XMON, XMCM, XMVC, XMOP, XMBL) and the replica XMQR of
          ream_couple. Its probe lists sit at the top of the control block,
          so the core names can follow the extracted netlist.

1.7 Headroom bench on the extracted core
----------------------------------------

:Symptom: With ream_core given its layout in signoff/ream.toml, the headroom
          bench stopped with "no such device" at
          ``@m.xdut.xcore.xgm.xmt.msky130_fd_pr__nfet_01v8[vds]``.
:Cause:   The extracted core is flat, one device per finger (X0, X1, ...),
          numbered anew by each extraction. About half the fingers come out
          with drain and source exchanged, dummies tie gate, drain and
          source to one net, and inner nets read ``xgm_d78`` for
          ``xgm/D78``. A fixed list of core device names can't follow that.
:Fix:     The bench is a command (``python3 -m meas.headroom``) that reads
          the netlist that the run simulates, flattens ream_core, drops the
          dummies and groups the remaining fingers by model, gate and
          drain-source pair. Each group takes the name of the schematic
          device on the same nets (``xgm.xm1`` for the fingers between DP and
          CS gated by GP), and its margin is the least |VDS| - VDSAT over its
          fingers, so an exchanged finger reads right. MT, M1, M2 and M7 keep
          the LO-period margin, the least over their fingers. The other
          blocks stay on the probe lists of bench/headroom.sp, which is now
          the template of the deck that the command writes.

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

2.2 M1 drain headroom
---------------------

:Symptom: M1/M2 at VDS - VDSAT of 0.10 V at tt and gm/gds of 5.5, with the
          TIA input swing reaching the drains through the quad.
:Cause:   The replica resistor XRT put the M1 drain target only 0.29 V above
          CS.
:Fix:     XRT is 17.7 kohm, so the target is CS + 0.36 V. M1 keeps 0.16 V at
          tt and 0.12 V at ff_hot, and gm/gds rises to 7.4 at tt.

2.3 Quad gate stack at ss_cold
------------------------------

:Symptom: The bias block's XMQR had VSD 85 mV against VSDAT 104 mV at
          ss_cold, and the higher M1 drain target raised the quad gate
          common mode by a further 0.06 V.
:Cause:   A regular-threshold quad with its body at VSS needs about 0.98 V of
          gate to source at the LO midpoint at ss_cold, on top of CS
          (0.36 V) and the M1 drain target.
:Fix:     LVT quad and replica, the quad widened to 60 um per device so it
          sits at gm/ID 19 at the LO midpoint, and CS lowered to 0.30 V at
          ss_cold. CS could only come down because MT moved to gm/ID 14
          (VDSAT 0.12 V at ff_hot). XMQR keeps 81 mV over its limit at
          ss_cold. The stack is in doc/stack.rst.

2.4 Tail mirror error
---------------------

:Symptom: MT carried 3.6 % more than 58 times its reference at tt and 9 %
          more at ss_cold, and the difference reached the TIA input as a
          common-mode error through the feedback resistors.
:Cause:   The reference diode MTD sat at VDS 0.80 V while MT sat at CS
          (0.32 V), and its 2.5 um finger sat in another width bin than
          MT's 5 um fingers.
:Fix:     XMTC, gated from VBG at the M1 current per W/L, cascodes MTD and
          holds its drain near CS, and MT is built of 58 fingers equal to
          MTD. The ratio
          is within 1.5 % of 58 at tt and ss_cold and 3.1 % low at ff_hot,
          where NT sits 44 mV above CS.

2.5 Injection current at ff_hot
-------------------------------

:Symptom: With CS lowered, M7 carried 0.66 times its tt current at ff_hot,
          outside the 0.7 to 1.4 window of the bias currents.
:Cause:   M7 at L = 0.15 um sat at VDS 0.18 V while its diode M7D sat at
          0.64 V, and the drain-induced threshold shift moved the ratio by
          30 %.
:Fix:     XM7C cascodes M7D as XMTC does MTD. M7 now carries 0.76 to 1.26
          times its tt current over the corners.

2.6 CS spread over mismatch samples
-----------------------------------

:Symptom: With CS at 0.19 V at ff_hot, two of the six headroom samples
          there left MT 4 to 5 mV above VDSAT.
:Cause:   CS is VBG less VGS(M1), and VBG came from a single 0.42 x 0.15 um
          replica XM1R, whose threshold mismatch put CS anywhere from 0.13
          to 0.23 V over the samples.
:Fix:     XM1R has four such fingers, and XRS went to 20 kohm to keep the
          level. CS is 0.21 V at ff_hot and the least sample margin there is
          55 mV, at MT.

2.7 The quad limits the core two-tone
-------------------------------------

:Symptom: The core alone into DC sources read +9.4 dBm in normal mode at
          tt with a 30 um quad, and a sweep of IB_INJ from 8 to 32 uA moved
          it only between +7.2 and +9.6 dBm.
:Cause:   The quad by itself, fed by an ideal linear transconductor with the
          same DC current, reads +9.4 dBm (diagnostic deck, quad 4 x 30 um
          LVT). Its IM3 lies in quadrature with the transconductor's, so the
          injection, which only moves the in-phase part, cannot cancel it.
          200 fF more at the M1 drains cost 3 dB in the same deck, so the
          charge moved at the quad's common source node at each LO edge is
          the likely source.
:Fix:     The quad went to 60 um per device, which gains about 0.8 dB.
          The core still misses +14 dBm, and the record is
          doc/attempts/01_core_iip3.rst.

2.8 CS level of the drawn core at the corners
---------------------------------------------

:Symptom: On the extracted core of the redesigned layout, the headroom
          bench gave 51.6 mV at MT at ff_hot against 78.0 mV on the
          schematic, and CS sat at 0.181 V against 0.206 V. At ss_cold CS
          sat 26 mV higher than on the schematic. At tt the two agree within
          0.5 mV (``signoff sim signoff/ream.toml headroom --corner ff_hot``,
          and the same with ``--schematic``). With ``--samples 6`` at ff_hot
          the extracted core reads 0.4 to 79.9 mV at MT, with CS from 0.138
          to 0.210 V, and the schematic 55.4 to 99.2 mV.
:Cause:   At the ss and ff corners the kit's models give a multi-finger
          instance other currents than the same fingers drawn as separate
          devices, most of all for narrow fingers. The schematic's XM1R is
          one 1.68 um instance with nf=4, and the layout draws four 0.42 um
          devices. A diagnostic deck with 20 uA into each form put their VGS
          33 mV apart at ss_cold and 32 mV apart at ff_hot, in the direction
          of the CS shift, and equal at tt. The high-resistance poly of XRS
          reads the same in both forms, and wiring capacitance plays no part
          in an operating point.
:Fix:     None in the bench, which judges the extracted netlist. The
          schematic matches the layout at the corners only once its
          narrow multi-finger devices are written as one instance per
          drawn finger, and CS must then be centred again for the
          ff_hot margin. The wider CS spread of the extracted core over
          mismatch samples is not explained yet.

2.9 Wire load at the M1 drains
------------------------------

:Symptom: The least margin of M1 and M2 over one LO period reads 239 mV on
          the extracted core at tt and 207 mV on the schematic, while their
          operating points agree within 0.1 mV (headroom bench at tt, with
          and without ``--schematic``).
:Cause:   The extracted DP and DN carry 46 and 47 fF of wiring, 28 fF of it
          to OP and ON, and the schematic of ream_core estimates none. This
          capacitance holds the drains up through the LO crossing. The
          schematic deck with 45 fF added from DP and from DN to ground read
          238 mV.
:Fix:     None in the bench. The ream_core schematic needs an estimated
          wire load of about 45 fF on DP and DN.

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

4. Core layout
==============

4.1 Dummies counted as devices in LVS
-------------------------------------

:Symptom: The first extraction of ream_core held 16 device classes against
          the schematic's 12, with extra source/drain terminals on CS, DP
          and DN.
:Cause:   The end dummies had their gates on VSS and both diffusions on the
          strip's net. LVS drops only dummies whose gate, source and drain
          all sit on one net.
:Fix:     Every dummy ties its gate to the net of the strip beside it.

4.2 Contact spacing on shared tap rings
---------------------------------------

:Symptom: KLayout and Magic reported licon.2, ct.2 and ct.1_b errors along
          the tap rings, and psdm.1 between the two capacitor rings.
:Cause:   Neighbouring rings share an edge, and each ring centred its own
          cut array on it, so two arrays landed 0.0 to 0.17 um apart. The
          capacitor rings were stacked with a gap under the implant spacing.
:Fix:     The cuts of all rings are placed once, at the end, on one grid,
          and the capacitor rings share an edge when they are close.

4.3 Implant width of the 0.35 um resistors
------------------------------------------

:Symptom: rpm.1a in the KLayout deck at XRT and XRS.
:Cause:   RPM drawn 0.2 um around a 0.35 um resistor is 0.75 um wide, under
          the 1.27 um minimum.
:Fix:     RPM is drawn at least 1.27 um wide across the resistor.

4.4 Core transconductance lost to the quad's source diffusion
-------------------------------------------------------------

:Symptom: The first layout read 2.001 mS of conversion transconductance at
          tt against 2.117 mS for the schematic
          (``signoff sim signoff/ream_core.toml core_gm --corner tt``, with
          and without ``--schematic``).
:Cause:   The quad halves had their sources outside with dummies on DP and
          DN, so each of DP and DN carried 24.75 um2 of diffusion against
          4.2 um2 in the schematic, and the DP and DN buses ran side by
          side with 15.7 fF between them.
:Fix:     The quad halves are drawn with drains outside, MQ1 and MQ3
          sharing OP and MQ2 and MQ4 sharing ON, so the dummies sit on the
          TIA inputs. The bus order puts OP, ON or CS between DP and DN.
          The same run now reads 2.093 mS, with 11.25 um2 on each of DP and
          DN and 0.6 fF between them.
