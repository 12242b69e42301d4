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
------------------------------------------------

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

1.7 Fold-node pole read from the magnitude
------------------------------------------

:Symptom: The fold-node response of the OTA fell 3 dB by 520 MHz at tt,
          where the operating point put the pole near 1 GHz.
:Cause:   The fold-node voltage per volt of input sags about 2 dB below
          100 MHz, because the cascode's input resistance follows the
          output impedance that it drives, which falls with frequency.
:Fix:     The loops bench reads the pole where the phase of that response
          lags its low-frequency value by 45 degrees (1.07 GHz at tt).

1.8 Subcircuit parameters in the sign-off netlist
-------------------------------------------------

:Symptom: signoff sim stopped with "Mismatch: 6 formal but 0 actual
          params" when ream_ota carried its finger counts on .param lines.
          A stand-alone run of the same files worked.
:Cause:   Not isolated. The sign-off netlist defines every cell twice, and
          ream_ota is placed inside ream_tia.
:Fix:     Sizes in ip/ are written out as numbers.

1.9 Headroom bench on the extracted core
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
          CS gated by GP), and its margin is the least ``|VDS|`` - VDSAT over its
          fingers, so an exchanged finger reads right. MT, M1, M2 and M7 keep
          the LO-period margin, the least over their fingers. The other
          blocks stay on the probe lists of bench/headroom.sp, which is now
          the template of the deck that the command writes.

1.10 Held quad counted with the Gm stage on the drawn core
----------------------------------------------------------

:Symptom: The noise bench read 12.97 dB at tt on the extracted core, and
          7.9 % of its Gm-stage density came from core fingers of the LVT
          quad.
:Cause:   The extracted core is flat, so the quad's fingers lost the xquad
          segment by which the script sets the held quad apart from the Gm
          stage (the quad counts through the switching term).
:Fix:     The script takes the quad fingers from the simulated netlist, as
          the core devices gated by QP or QN, and fails on a flat core
          device when no netlist is there. The same run reads 12.80 dB
          (``signoff sim signoff/ream.toml noise --corner tt``).

1.11 Copy-driven TIA deck behind the TIA's ports
------------------------------------------------

:Symptom: bench/im3_copy.sp instantiated ream_tia with 15 nodes, while the
          subcircuit has 19 since the bleeder gate and trim ports (BGO, BGI,
          TRO, TRI) were brought out. This was found by comparing the deck
          with ip/ream_tia.spice before make im3-split was run.
:Cause:   The split decks are not run in CI, so the port change reached
          only the decks that signoff runs.
:Fix:     The deck closes the ports as ream does (``BG BG TR TR``).

1.12 TIA-alone drive from an old core
-------------------------------------

:Symptom: bench/im3_tia.sp drove the TIA at a fixed conversion
          transconductance of 1.006 mS per side. The core-alone run of
          make im3-split on the final schematics gives 1.076 mS in normal
          mode and 1.080 mS in test mode, so the TIA-alone IIP3 read about
          0.6 dB high.
:Cause:   The constant was taken from a transient of the core before the
          headroom rebuild.
:Fix:     tools/im3_split.py measures the conversion transconductance in
          the core-alone run (IF tone current per side over the source EMF)
          and drives the TIA-alone run of the same mode with it. The TIA
          alone then reads +17.83 dBm at tt (make im3-split).

1.13 Records read a missed row as a failed run
----------------------------------------------

:Symptom: tools/records.py dropped every figure of a crossing when one row
          missed there, ran four simulations at once, and its level sweep
          asked for 28 twotone runs where 7 were meant.
:Cause:   signoff sim exits with 1 for a missed row as well as for a failed
          run. Without ``--samples 0`` the two-sample mismatch row of
          records/records.toml ran at every level, and the test-mode row
          ran at every level too.
:Fix:     A run is finished when signoff sim prints its closing
          ``Not a sign-off.`` line. Failed runs and missed rows are listed
          apart in the record. The sweep and the half-reltol run take
          ``--samples 0`` and run normal mode only, and at most three
          simulations run at once.

1.14 Level sweep refused by signoff
-----------------------------------

:Symptom: ``signoff sim records/records.toml twotone --at ptone=-36,...``
          stopped with "the deck of bench twotone never uses {ptone}".
:Cause:   signoff sim reads the expression after an equals sign only up to
          the first space, and bench/twotone.sp writes
          ``{sqrt(0.8*pow(10, ptone/10))/2}``.
:Fix:     bench/twotone.sp writes that expression without spaces, so the
          sweep runs the bench itself with ``--at ptone=...``. The copy
          bench/im3_levels.sp that stood in for it is gone.

1.15 Two-tone products off the third-order slope
------------------------------------------------

:Symptom: In the level sweep of make linearity-records on the extracted
          core (doc/linearity_records.rst) the 2f1 - f2 product fell only
          2.72 dB per dB over -36 to -18 dBm and the 2f2 - f1 product
          3.22 dB per dB. The IIP3 holds within 0.3 dB from -30 to -21 dBm
          (+7.82 to +8.15 dBm) and falls to +4.01 dBm at -36 dBm and
          +6.53 dBm at -18 dBm.
:Cause:   Below -30 dBm the 5 MHz product lies more than 90 dB under the
          fundamental and stops falling with the input, which points to a
          floor in that bin (the beat that the phase pair removes shares
          it). At -18 dBm the outputs swing 0.56 V peak per side, past the
          0.3 V of the swing budget (0.20 V at -27 dBm). Neither
          was confirmed by a separate run in this pass.
:Fix:     None. The bench level of -27 dBm lies on the flat part, and half
          the reltol moves its IIP3 by under 0.01 dB. The floor was the
          residue of 1.17. With the triangle window on the third build's
          schematics, 2f1 - f2 falls 2.95 dB per dB over -36 to -21 dBm and
          2f2 - f1 only 2.64 dB per dB, its intercept rising from +10.8 to
          +13.8 dBm while that of 2f1 - f2 stays within 1.1 dB. A
          fifth-order part opposing the nulled third-order term would do
          this; it was not confirmed by a separate run, and test mode was
          not swept.

1.16 CI over 30 minutes with the model
--------------------------------------

:Symptom: ``bash .ci/run`` on a clean clone took 31 min 50 s once the
          model bench, its fault and the sampled rows at every corner were
          in.
:Cause:   The 18 supply runs and three conversion runs fill the cores for
          the first 15 minutes, so the last two-tone runs start late, and
          the tests ran after the sign-off.
:Fix:     The supply bench steps at up to 8 ps and the conversion bench at
          up to 4 ps. At tt with six samples the supply figures move by at
          most 0.15 dB and 0.1 mV (``signoff sim signoff/ream.toml supply
          --corner tt --samples 6 --at tmax=8p``), and the conversion gain
          by 0.001 dB at tt and ff_hot (``--at tmax=4p``). The gm/ID tables
          and the tests run beside the sign-off. A window of 100 to 300 ns
          for the two-tone was tried as well and dropped, because it moved
          IIP3 at tt by 0.86 dB, which says that the chain is still
          settling before 200 ns.

1.17 Machine path in the injection sweep record
-----------------------------------------------

:Symptom: doc/injection_sweep.rst printed its run as ``signoff sim ...
          --out`` followed by an absolute folder of the machine it ran on.
:Cause:   tools/injection_sweep.py resolved --out before it built the
          command that the record prints.
:Fix:     The folder is given to signoff relative to the project's root, an
          absolute --out is refused, and a test holds the record free of
          absolute paths. The tool takes --schematic to run the schematic
          core, and the record says which core it ran.

1.18 Quad-alone deck without the sinks' current
-----------------------------------------------

:Symptom: With the quad sinks of 2.12 in ream_gm, make im3-split fed the
          quad-alone deck 0.663 mA per side, M1's current alone, while the
          quad carries 0.83 mA.
:Cause:   The operating point of tools/im3_split.py read the drain current
          of M1 only.
:Fix:     It reads M1 and XM1S together. M1's gm still sets the linear
          transconductance of the deck, since the sinks carry no signal.

1.19 Residue of the 5 MHz product
---------------------------------

:Symptom: The level sweep flattened below -30 dBm on 2f1 - f2 only, and
          a 100 to 300 ns window read 0.86 dB above the 200 to 400 ns one
          (1.15, 1.16). On the third build's schematics at tt, rectangular
          windows starting at 200, 250, 300, 350 and 400 ns of a 600 ns
          run read +12.52, +11.00, +12.35, +11.67 and +11.91 dBm in normal
          mode. Four phases and the pair agreed within 0.05 dB in every
          window.
:Cause:   The normal-mode product lies 78 dB under the tones, and the
          chain's gain still drifts: IQR settles with 110 ns (5.7), and the
          TIA input level, set by the slow loop on XCTR, still moves at
          1.1 us. The drift puts sidebands on the tones that a 200 ns
          rectangle reads into the next bins. A leak from tone 2 turns over
          with tone 2 as 2f1 - f2 does, so no phase scheme removes it. The
          parts of the 5 MHz bin that follow neither tone, or both, were
          40 dB under the product.
:Fix:     The bench runs 600 ns and reads the last 400 ns through a
          triangle, the mean of the 200 ns rectangles that start in its
          first half, so a linear drift does not leak at all. Moving the
          window 5 ns changes the normal-mode reading by 0.02 dB where the
          rectangle changed by 0.25 dB, and the part of the 5 MHz bin that
          follows tone 1 falls from +0.4 to -16.5 dB against the product
          (doc/linearity_records.rst). The bench reads +11.92 and +4.07 dBm
          at tt on schematics, against +12.47 and +4.22 dBm in the old
          window. The settling itself belongs to the design and is not
          mended here.

1.20 CI over its CPU budget with the per-finger extraction
----------------------------------------------------------

:Symptom: ``bash .ci/run`` on a clean clone took 2743 to 2963 s on 8
          cores with the third build, against 30 minutes and 180
          CPU-minutes; on 2 cores it would have run past CI's 120 minutes.
:Cause:   Magic extracts every finger as its own device, so the drawn core
          put 94 transistor fingers (99 devices with the MIM capacitors and
          resistors) into each time point where its schematic has 18
          transistors. The locked runs alone (18 supply runs, conversion,
          loops, start-up) took about three hours of CPU, and the
          project's two-tone rows started after them.
:Fix:     layout/merge_fingers.py merges the parallel fingers of Magic's
          extraction into one device per schematic instance (94 fingers
          as 18 devices, wiring capacitance unchanged), and the sign-off
          simulates that netlist through signoff's ``extracted`` key.
          ``make extraction-compare`` ran every bench at tt on both
          netlists (doc/extraction_compare.rst): every row without
          mismatch moves by at most 0.06 dB or 0.4 % (k_act/k_need 0.952
          to 0.955), and the figures of the sampled benches, run without
          mismatch, by at most 0.06 dB or 0.05 %; the sampled
          rows move by more because a sample draws once per device in the
          merged netlist and once per finger in Magic's. The calls took
          19.4 CPU-minutes merged against 33.2 per finger. The two-tone
          rows now stand first among the project's rows.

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

2.10 Tail margin of the drawn core at ff_hot
--------------------------------------------

:Symptom: With the extracted core, the headroom bench read 51.6 mV at MT
          at ff_hot, and 4 of 6 mismatch samples fell under 50 mV.
:Cause:   The RF gate replica XM1R was four 0.42 um fingers at 20 uA. The
          kit's corner shifts for that width differ from those of M1's
          2.5 um fingers by about 33 mV of VGS at ss and ff, so CS moved
          25 mV from its schematic level on the drawn core, and the small
          replica added to the spread over the samples.
:Fix:     XM1R is two 2.5 um fingers, as M1's, fed 80 uA by a fourfold
          XMGG, with XRS at 5.4 kohm. The least sample margin is 55.5 mV at
          ff_hot (M7), 75.8 mV at ss_cold and 100 mV at tt
          (``signoff sim signoff/ream.toml headroom --corner
          tt,ss_cold,ff_hot``, extracted core, six samples each).

2.11 Quad gate source short of room at ss_cold
----------------------------------------------

:Symptom: The starting netlists of the third build (C_S 0.5 pF, quad
          4 x 30 um, replica XMQR 1.8 um) read 48.1 mV at ss_cold sample 6
          in the headroom bench, at XMQR of ream_bias, with 61 mV at the
          nominal point (``signoff sim signoff/ream.toml headroom --corner
          ss_cold --schematic``). With the quad sinks of 2.12 the nominal
          margin fell to 46 mV and the worst sample to 25 mV.
:Cause:   XMQR sits only 0.15 V below VDD at ss_cold, and it mirrored G at
          the density of M3, with a VDSAT of 98 mV. The sinks raise the
          quad's current by a quarter, which lifts the quad gate by about
          15 mV at the LO midpoint. Over the six samples the quad gate
          spreads by 60 mV, mostly through CS (0.294 to 0.335 V) and the
          small LVT replica (20 mV).
:Fix:     XMQR is mirrored from its own master XMQM, fed 20 uA by XMQS from
          N, at a quarter of the density of M3, which brings its VDSAT to
          60 mV. Its nominal margin at ss_cold is 89 mV.

2.12 Quad intercept against its DC current
------------------------------------------

:Symptom: With the starting netlists the core alone into DC sources read
          +12.07 dBm in normal mode at tt and the quad alone +11.35 dBm
          (``python3 tools/im3_split.py --parts core quad tia``), just
          above the third build's +12 dBm.
:Cause:   The quad's IM3 follows its DC current over the signal current.
          Ideal sinks at DP and DN in a copy of the netlists raised the
          core alone to +13.00, +13.67 and +14.03 dBm at 15, 30 and 45 %
          of M1's current.
:Fix:     XM1S and XM2S, one M1 finger per side gated from VBG, add a
          quarter of M1's current to the quad with no signal current. Their
          current follows M1 over the corners, and MT grows by their
          current. Sunk into CS they also lower the impedance at CS, so the
          injection null moved to a higher IB_INJ (2.15).

2.13 Wider quad with the sinks
------------------------------

:Symptom: To win back the quad gate room of 2.11 the quad was widened with
          the sinks in place. The core alone at tt with IB_INJ forced to
          24 uA read +15.37 dBm at 4 x 30 um, +12.98 dBm at 4 x 36 um and
          +12.06 dBm at 4 x 42 um.
:Cause:   The wider quad moves more charge at DP and DN at every LO edge,
          and its quadrature IM3 no longer meets the transconductor's
          through C_S.
:Fix:     The quad stays at 4 x 30 um. C_S was swept at the same point
          (+15.29, +15.37, +14.71 and +14.17 dBm at 0.4, 0.5, 0.65 and
          0.8 pF) and stays at 0.5 pF.

2.14 Poly resistor type for the corner spread of CS
---------------------------------------------------

:Symptom: XRS and XRT were made of res_generic_po, 4 % below their
          res_high_po values, so that CS and the M1 drain target would sit
          lower at ss_cold and higher at ff_hot. CS moved from 0.310 to
          0.316 V at ss_cold and from 0.219 to 0.195 V at ff_hot, where MT
          fell to 67 mV.
:Cause:   Against the bias resistor R1 (res_high_po), res_generic_po reads
          about 5 % higher at ss_cold and 1 to 3 % lower at ff_hot, the
          opposite of what the temperature coefficients alone suggest.
:Fix:     Both stay res_high_po. The quad gate room came from XMQR's own
          master instead (2.11).

2.15 Whole chain short of the core
----------------------------------

:Symptom: With the sinks and IB_INJ at 22.6 uA the core alone read
          +15.21 dBm and the copy-driven TIA +15.76 dBm at tt, but the
          whole chain only +12.34 dBm, under the starting +12.47 dBm.
:Cause:   The TIA input swing reaches the quad and the M1 drains, and the
          third-order term that it makes adds to the core's. Its in-phase
          part is met by the injection, so the null of the chain lies at a
          higher IB_INJ than that of the core alone. The chain at tt read
          +10.79, +11.61, +12.34, +13.21, +13.78, +13.64 and +12.27 dBm at
          18, 20, 23, 26, 29, 34 and 38 uA (``signoff sim records/records.toml
          injection --corner tt --schematic``).
:Fix:     IB_INJ is placed on the whole chain at the three corners
          (doc/injection_sweep.rst), and MT is cut by the injection pair's
          extra current, so M1 keeps 0.668 mA at tt.

2.16 Injection reference margin at ff_hot
-----------------------------------------

:Symptom: At IB_INJ 33 uA the headroom bench read 37 mV at XM7D and 52 mV
          at M7 in the worst of six samples at ff_hot.
:Cause:   The cascode XM7C, 0.42 x 0.2 um, ran at 1.7 times M1's current
          per W/L, so it held the drain of XM7D 30 to 40 mV below CS. M7's
          VDSAT and the drop across RP rise with its current.
:Fix:     XM7C is 0.72 um wide, back at M1's current per W/L, and RP is
          100 ohm. The least of six samples at ff_hot is 73.8 mV. The
          cascode brought XM7D's drain up, so M7 lost 8 % of its current
          at the same IB_INJ, and XMGI was widened to 36 uA to keep M7 at
          0.20 mA.

2.17 Drawn core 3.2 dB under its schematic
------------------------------------------

:Symptom: With C_S at 0.5 pF the twotone bench at tt read +13.11 dBm in
          normal mode on schematics and +9.89 dBm on the extracted core,
          while test mode moved by 0.05 dB (doc/attempts/04).
:Cause:   The chain's intercept rests on the quad's term meeting the
          transconductor's 2 f_RF term, and the wiring moves both. Copies
          of the extracted run with capacitor groups removed put 1.8 dB on
          the 13 fF at each of DP and DN, 0.6 dB on the 0.1 pF of wiring
          on CS and 0.4 dB on the injection nets.
:Fix:     The strips of the pair and the quad carry met1 over half their
          length (4.10), and
          XCS is 0.25 pF, so that C_S with the drawn wiring sits where the
          model on the extracted core reads highest (doc/attempts/06).

2.18 M7 margin at the injection sweep's peak
--------------------------------------------

:Symptom: With XMGI at 93 um (36 uA, the worst corner's peak of the
          injection sweep) the headroom bench on the extracted core read
          45.9 mV at M7 in one of six samples at ff_hot.
:Cause:   M7's VDSAT and the drop across RP both rise with its current, and
          CS is low at ff_hot. Raising CS by a longer XRS moved CS only
          5.5 mV at ff_hot and took 11.6 mV from the quad gate source XMQR
          at ss_cold (48.9 mV).
:Fix:     XMGI is back at 81 um (31 uA, scale 1 of the sweep), 0.16 dB under
          the sweep's peak at ff_hot on schematics, and MT is back at
          1.34 mA.

2.19 Transconductor short of its null at ff_hot
-----------------------------------------------

:Symptom: The model's transconductor with injection read +8.3 dBm at
          ff_hot against +13.4 dBm at tt (k_act/k_need 0.60 on the pair's
          term), and the injection sweep with M1's current held (bench
          fhold) peaked at scale 1.3 at +8.84 dBm on schematics and fell
          to +6.72 dBm at 1.9.
:Cause:   M7's even-order coefficient a2 falls from 12.5 to 9.6 mA/V^2 at
          ff_hot as its gm/ID falls from 15.2 to 13.5 at 85 C, while the
          pair's g3 grows from 5.74 to 6.80 mA/V^3 and the coupling ratio
          falls from 0.895 to 0.882, so the pair wants 1.29 times the a2 of
          tt and gets 0.77 times. A 24 um M7 at L 0.15 um cannot make it up
          with current. In DC sweeps at VDS 0.15 V its a2 at ff_hot reaches
          11.5 mA/V^2 near 250 uA and falls beyond as it leaves moderate
          inversion, and its margin falls by about 28 mV per 0.3 of scale
          (78 mV nominal at scale 1, 22 mV at 1.6).
:Fix:     a2 is taken from width, not current. The 48 um M7 gives 16.2
          mA/V^2 at 169 uA at ff_hot, and the sweep with M1's current held
          rises to +15.51 dBm at scale 1.8 at ff_hot on schematics
          (doc/attempts/09). RP is 50 ohm, so M7 keeps 93 mV of nominal
          margin at ff_hot with IB_INJ rising there (2.20).

2.20 Injection null that moved with temperature
-----------------------------------------------

:Symptom: With the 48 um M7 and M1's current held, the injection sweep on
          schematics peaked near 0.5 of the third build's IB_INJ at
          ss_cold, 0.7 at tt and 1.8 or more at ff_hot (doc/attempts/09).
:Cause:   IB_INJ came from the master current, which is flat over the
          corners by design, while M7's even-order coefficient per uA falls
          from cold to hot and the pair's third-order term grows.
:Fix:     IB_INJ is made of a flat share from the master (XMGF) and a share
          from a weak-inversion device on a tap of R1 (XMIF), which rises
          about 3.5 times from tt to ff_hot. A copy of the rising share's
          part of M7 and M8's current is taken out of MT's reference
          (XMGX, XMXD, XMIX), so M1's current holds (doc/attempts/10).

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

3.13 Input impedance and power at the crossings
-----------------------------------------------

:Symptom: At the crossings of make crossings (doc/crossings.rst) the TIA
          input impedance per side at 20 MHz with the quad held read
          70.6 ohm at ff_hot_lowv and 80.3 ohm at ff_rc_high, against at
          most 60 ohm. Power read 12.38 mW at ss_rc_low, against at most
          12 mW.
:Cause:   The bias reference is a threshold over a poly resistor. At the
          sign-off corners the two move together, but at the crossings the
          process and the resistor corner pull apart, and every mirrored
          current follows the ratio. The OTA tail falls
          to 2.29 mA at ff_hot_lowv and 1.98 mA at ff_rc_high, under the
          2.3 to 2.8 mA that 60 ohm needs, and rises to 3.78 mA at
          ss_rc_low, where the threshold is highest and the resistor low.
:Fix:     None in this pass, since the design is frozen. Both cases are
          listed in doc/crossings.rst.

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

4.5 Cascode nodes missing from the bus order
--------------------------------------------

:Symptom: ``make layout`` stopped with "'N7' is not in list" after the
          cascodes XMTC and XM7C were added to ream_gm.
:Cause:   The script ordered every row's buses by the trunk list, which
          held no entry for the new internal nets NT and N7.
:Fix:     NT and N7 are drawn on a met2 bus inside their row with no trunk,
          and each cascode stands beside the diode it serves.

4.6 DP to DN coupling with the 12-finger quad
---------------------------------------------

:Symptom: The first layout of the redesigned core read 1.14 fF between DP
          and DN against 0.6 fF before (extracted netlist of ``signoff run
          signoff/ream_core.toml``).
:Cause:   With six fingers per quad half, each quad row has six source
          columns of the upper one of DP and DN, and every one of them
          crossed the lower bus, which was drawn to its mate's full length.
:Fix:     In the quad rows the DP and DN buses start at their own first
          column, so only the three columns of the far island cross the
          lower bus, and the upper quad row has its buses in the exchanged
          order to even out the lengths. The same run now reads 0.70 fF.

4.7 LO gate buses beside DP and DN
----------------------------------

:Symptom: The second build's script, run on the third build's starting
          sizes (C_S 0.5 pF, quad 4 x 30 um), drew DP with 54.7 fF of
          wiring capacitance, 9.8 fF of it to QP and 20.6 fF to OP, and DN
          with 11.3 fF to QN (``signoff extract`` of that layout, printed
          by layout/node_caps.py).
:Cause:   The RF pair and the quad stood in separate rows, DP and DN ran on
          buses and trunks through the trunk channel, and the quad's gate
          buses lay beside them.
:Fix:     The RF pair stands under the quad in one ring. DP and DN run only
          on two short buses between the islands, and the gate, OP, ON and
          CS buses leave on the other sides. The same netlists then gave
          14.9 fF on DP in all, 0.6 fF of it to QP.

4.8 Contact coupling inside the quad
------------------------------------

:Symptom: The redrawn core read +10.01 dBm of normal-mode IIP3 in the whole
          chain at tt, against +12.47 dBm for the same netlists on
          schematics (``signoff sim signoff/ream.toml twotone --corner
          tt``, with and without ``--schematic``).
:Cause:   Diagnostic runs on copies of that twotone deck, with the
          extracted core's fingers merged per device and groups of
          extracted capacitors taken out, read +9.98 dBm as extracted,
          +11.18 dBm without the capacitance between DP or DN and OP or ON
          (4.9 fF for each pair of nets), +10.27 dBm without the rest of
          the DP and DN capacitance, +11.96 dBm without any of it, +9.95
          dBm without the QP and QN capacitance, and +12.65 dBm without any
          wiring capacitance. The DP and DN coupling to OP and ON lies
          between the li and met1 contact stacks of each source strip and
          of the drain strips beside it.
:Fix:     The pair and the quad have their contacts every 0.51 um on a
          0.2 um met1 spine, which brings DP to 3.9 fF against each of OP
          and ON and to 12.3 fF in all. The same chain run reads
          +10.19 dBm. Runs of the same kind on this layout read +10.67 dBm
          without any CS capacitance, of which 1.4 to 1.5 fF couples CS to
          each of DP and DN inside the pair, and +10.41 dBm with only the
          DP and DN capacitance kept. The rest grows with the quad's width
          and stays listed in signoff/pending.

4.9 Enclosures at the pad rows of the redrawn pair and quad
-----------------------------------------------------------

:Symptom: The first draw of the pair and quad island failed li.3, via2.5
          and via2.4a in both DRC decks.
:Cause:   The li strap from each dummy gate to its outer strip was
          narrower than the pad, which left 0.05 um notches. The met3
          columns ended 0.065 um past their via2 cuts, and the met2 pads
          and bus ends held the cuts by 0.04 to 0.06 um.
:Fix:     The dummy straps are as tall as the pads, the met3 columns end
          0.085 um past the cuts, the met2 pads are 0.3 um wide and the
          buses start 0.2 um before their first cut.

4.10 DP and DN coupling between the pair and quad strips
--------------------------------------------------------

:Symptom: After the redraw DP and DN still carried 3.8 fF to each of OP
          and ON, most of their 12.7 fF of wiring.
:Cause:   Every source strip of the quad has drain strips of OP and ON on
          both sides, and their contact stacks face each other over the
          whole 5 um of the strip.
:Fix:     Each strip keeps its licons over the whole length but has met1
          only over the half next to its exit, with li1 alone over the
          rest. DP and DN fall to 8.6 and 8.4 fF, 1.8 fF of it to each of OP
          and ON. The li1 run adds resistance that the C-only extraction
          does not hold (layout/ream_core.py, SPINE_SHARE).

4.11 Extracted core 2.6 times slower than the schematic
-------------------------------------------------------

:Symptom: A twotone run of the extracted chain took 21 minutes at tt
          against 8 minutes on schematics, so the sign-off's longest run
          did not fit in the CI time.
:Cause:   The extraction lists every finger as its own device, 127 in
          all, 62 of them MT, where the schematic core has 17 instances.
:Fix:     MT is drawn as 34 fingers of 12.9 um. A twotone step of 4 ps in
          place of 2 ps was tried as well and dropped, because it moved
          normal-mode IIP3 at tt by 0.25 dB on schematics (+12.86 against
          +13.11 dBm).

5. Model
========

5.1 Gmin stepping at every point of the DC sweeps
-------------------------------------------------

:Symptom: The first DC deck of the model took three minutes at tt, and its
          log held "Dynamic gmin stepping failed" for every sweep point.
:Cause:   The deck kept ream_bias with its start-up branch and follower
          loops, and every ``dc`` restarts from an operating point that
          the bias loops reach only through gmin stepping at reltol 1e-6.
:Fix:     The DC deck holds VBG, VBJ, IGT and IQR at the levels of the
          model's operating point in place of ream_bias. The whole model
          bench now runs in about 40 s per corner
          (``signoff sim signoff/ream.toml model --corner tt``).

5.2 No quad subcircuit in the extracted core
--------------------------------------------

:Symptom: The quad two-tone of the model stopped with "unknown subckt
          ream_quad" in the sign-off run.
:Cause:   The extracted ream_core is flat, so the netlist that signoff
          hands to a bench defines ream_core alone.
:Fix:     The quad deck includes ip/ream_quad.spice wherever the netlist
          does not define ream_quad. The quad's own third-order term was
          therefore taken on its schematic. Since 5.5 the core run takes
          ream_core of the netlist under sign-off, drawn or schematic.

5.3 Injection that added to the pair's own term
-----------------------------------------------

:Symptom: The hand-calculation test of the third-order bracket and the
          null test disagreed with the kernel code on the sign of the
          injected term.
:Cause:   The AC run gives z_dr as CS volts per ampere drawn out of CS,
          which is already negative, and the code subtracted it again.
:Fix:     The injected term enters as ``+ z_dr*a2*cc/2``; the test
          ``test_drawn_current_opposes_channel_current`` holds the sign.

5.4 Conversion gain 6 dB high
-----------------------------

:Symptom: The model read 19.2 dB of conversion gain at tt against about
          13.5 dB from the conversion bench.
:Cause:   The TIA test current of the AC run enters one input and leaves
          the other, so the differential current is twice the source, and
          the transimpedance was taken per ampere of source.
:Fix:     The transimpedance per ampere of differential current is half the
          AC run's; the model now reads 13.16 dB at tt.

5.5 Quad term added to the transconductor's
-------------------------------------------

:Symptom: With C_S at 0.5 pF and the 4 x 30 um quad the model read
          +8.75 dBm in normal mode at tt (transconductor alone +12.64 dBm,
          quad alone +11.03 dBm), where the twotone bench on the same
          schematics read +12.47 dBm.
:Cause:   The quad block drove the quad from a linear transconductance, so
          its term missed the IM3 that the quad makes by mixing the pair's
          even-order common-mode current, which the injection makes four
          times larger in normal mode. A core two-tone with sense sources
          between pair and quad gave the pair's own r as 1.14e-4 at -70 deg
          (the kernels 1.09e-4 at -76 deg) and the rest as 1.95e-4 at
          +73 deg in normal mode and 0.85e-4 at -88 deg in test mode, where
          the quad block gave 1.58e-4 at -103 deg in both. The beat kernel
          also entered 2f1 - f2 without its conjugate.
:Fix:     The core's r comes from a two-tone of the core netlist under
          sign-off in both modes (bench/model_core.sp), and the quad's term
          is that less the transconductor's. The beat kernel of 2f1 - f2 is
          conjugated; a test holds the bracket against a product computed
          on a grid, for both products.

5.6 Core two-tone set by its load
---------------------------------

:Symptom: The core two-tone read +12.95 dBm in normal mode into the TIA's
          51 ohm and +12.15 dBm into DC sources. With a load of 51 ohm in
          parallel with 3 pF the model read +12.58 dBm on schematics and
          +9.54 dBm on the core drawn by the present script, where the
          twotone bench read +11.92 and +7.69 dBm. Test mode agreed within
          0.1 dB. A chain run with IQR and the TIA input loop held read
          +7.74 dBm on the drawn core, so the bench's settling was not the
          cause.
:Cause:   Three parts of the load. The quad outputs carry the commutated
          RF current, and the TIA input is 51 ohm at the IF but about 3 pF
          per side at the RF. The quad's DC current through the 51 ohm put
          the outputs 34 mV under the TIA input level. And the pair's
          even-order current reaches the outputs in common mode, where the
          TIA shows about 250 ohm per side at the beat (AC run with the quad
          held), so its beat swing on the drains was six times too small.
:Fix:     The quad's DC current comes from sources, each output sees the IF
          resistance in parallel with the RF capacitance, and a shared
          branch adds the common-mode impedance at the beat, all from the
          model's AC runs. The model reads +11.45 and +4.07 dBm on
          schematics and +8.04 and +3.80 dBm on the drawn core, against
          +11.92 and +4.07 dBm and +7.69 and +3.86 dBm of the bench.

5.7 Core two-tone still settling in its window
----------------------------------------------

:Symptom: With the bias block in place the core two-tone read IM3 that
          followed tone 1 at 40 % of the normal-mode product in the 200 to
          400 ns window, and the product moved by 2.6 dB for a 10 ns shift.
:Cause:   The quad gate bias IQR settles with a 110 ns time constant after
          the LO starts (XCQG behind the replica XMQR), and DP moves with
          it.
:Fix:     The core run holds VBG, VBJ, IQR and IGT at the operating point's
          levels, as the DC deck does. The tone-1 part falls to 2 % at
          200 ns and the pair removes it. Holding IQR alone with the bias
          block in place reads 0.16 dB higher.

5.8 Injection ratio that pointed the wrong way
----------------------------------------------

:Symptom: k_act/k_need read 0.77 at the transistors' best point of the tt
          sweep, 1.08 at ss_cold where the transistors still gained with
          more injection, and 0.60 at ff_hot where they peaked.
:Cause:   The ratio nulled the transconductor's bracket B alone. The quad's
          term, which stands in quadrature with the transconductor's
          residue, and the TIA's term move the chain's null.
:Fix:     k_need is the injection strength s at which the chain's IIP3, read
          as the twotone bench reads it, is highest. Only the
          transconductor's ratio moves with s, r(s) = r(1) + (s - 1)(r_gm(1)
          - r_gm(0))F for each product, and s_need minimises the larger of
          the two products' weighted |r(s)|. The pair's own ratio is printed
          as k_pair_ratio.

