=======================
REAM core layout
=======================

1. Design
=========

ream_core holds the transconductor ream_gm and the quad ream_quad. It is
drawn by layout/ream_core.py with gdstk, which reads every device's size
from ip/ream_gm.spice and ip/ream_quad.spice when it runs, so ``make
layout`` after a change of widths or finger counts gives a layout of the
same floorplan. The layout is 68.72 by 91.12 um (6262.6 um2, the area
figure of ``signoff run signoff/ream_core.toml``). The picture below is
rendered from that GDS by ``make png``.

.. image:: ream_core_layout.png
   :width: 100%

The devices stand in one column of rows, each in its own substrate tap
ring, with neighbouring rings sharing an edge. Each row's devices are
placed against its right edge. Vertical met3 trunks, one per port and bias
net, run in a channel right of the column and carry the port labels at
their top ends. C_S and C_T are placed left of the column and reach their
trunks on met4. The rows are listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Contents
   * - resistors
     - XRS and XRT (res_high_po), one per ring
   * - bias devices
     - XM7D with its cascode XM7C beside it, then the two fingers of XM1R
   * - tail, two rows
     - XMT folded into islands of 16 and 18 fingers of 12.9 um, one per
       row, each starting and ending on a VSS strip with a dummy at each
       end, and XMTD with its cascode XMTC beside the lower island
   * - injection pair
     - XRP (res_generic_po), then XM7 and XM8 in one island, single
       fingers in the order A B B A A B B A A B B A, with a dummy at each
       end
   * - RF pair and quad
     - XM1 and XM2 in one island under the quad, XMQ1 to XMQ4 in one
       island in common centroid, in one ring placed against the trunk
       channel

Every row but the last has met2 buses above it for the source, drain and
resistor nets and below it for the gates. The buses run right into the
trunk channel. The cascode nodes NT and N7 and the M7/M8 drain node D78
have no trunk and stay on a met2 bus inside their row. VSS has the bus next
to the devices on both sides, and the JP and JN buses have an empty track
between them. The trunks stand in the order below, from the column
outwards, with an empty track at each end of the run from JP to JN, so
that both injection gates see the same neighbours.

.. code-block:: text

   -  JP  GP  QP  OP  CS  ON  QN  GN  JN  -  VBT  IGT  VBJ  VBG  SR  VSS

The tail's CS strips carry a contact pad every 1.02 um on a 0.2 um met1
spine, against a full contact column every 0.34 um on the other strips of
these rows, because their li1 and met1 fringe adds to C_S. They are MT's
drains, where the contact resistance moves no current. A tail island with
an odd finger count would end on a CS strip, and Magic gives the dummy
beside it the area and perimeter of the whole CS diffusion again (about
120 um2 and 560 um), so both tail islands hold an even count.

2. RF pair and quad
===================

The RF pair stands directly under the quad, so DP and DN, the common
source nodes of the switches, are drawn between the two islands and
nowhere else. Each source strip of the quad drops on met1 to one of two
short met2 buses between the islands, and the pair's drain strips rise to
the same buses. Each drain strip of the pair stands straight under a quad
strip of the same net. The quad's gates leave above the quad on two rows
of pads with a met2 bus each, and OP and ON rise on met3 columns to met2
buses one empty row further up. The pair's gates and CS leave below the
pair in the same way. No gate bus, OP, ON or CS wire runs beside DP or DN.

The finger orders are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Devices
     - Order
     - Strips
   * - XMQ1 to XMQ4
     - MQ1 MQ2 MQ4 MQ3 MQ3 MQ4 MQ2 MQ1, three times
     - OP DP ON DN OP DN ON DP OP ..., 25 strips, a dummy on OP at each end
   * - XM1, XM2, XM1S, XM2S
     - two-finger units around a CS strip, M1 M2 M2 M1, with the sinks at
       the two ends of the island
     - CS DP CS DN CS DN CS DP CS for the pair, XM1S and XM2S at the two
       ends of the island in place of its dummies
   * - XM7, XM8
     - single fingers, M7 M8 M8 M7 repeated six times (12 fingers each)
     - VSS and D78 in turn, a dummy on VSS at each end

The quad's order is the chain of its devices on shared strips followed
by its mirror image, and that period is repeated for half the fingers.
Each period has its own centroid, so all four devices share one, and half
of the source strips have a strip of the same net as their second
neighbour.
The script builds it from the netlist's nodes and needs one even finger
count for the four devices. The RF pair and the injection pair have their
centroids at the middle of their islands as well. Every dummy ties its
gate, source and drain to the net of the strip beside it, so LVS drops it.

The strips of the pair and the quad are 0.29 um wide, the width that the
netlists' junction areas assume. Their contacts are placed every 0.51 um
and joined by a 0.2 um met1 spine, against 0.34 um and 0.26 um in the
other rows, because most of the wiring capacitance of DP and DN lies
between the contact stacks of neighbouring strips (section 3). For the
same reason each strip of the pair and the quad carries met1 only over
the half next to the side where it leaves, with li1 alone over the other
half. The li1 run puts up to 180 ohm between the far contacts of a quad
strip and its met1 (90 ohm on a pair strip), which the C-only extraction
does not hold. Each of DP and DN carries
10.87 um2 of drawn diffusion, against 13.77 um2 in the schematic.

3. Capacitance of DP and DN
===========================

The extracted capacitance of DP and DN to every net above 1 fF is listed
below, from ``signoff extract signoff/ream_core.toml ream_core --out DIR``
(the extraction whose fingers layout/merge_fingers.py merges for the
mixer's sign-off, keeping its capacitors unchanged), printed by ``python3
layout/node_caps.py DIR/netlists/ream_core.spice --net DP --net DN``.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - DP, fF
     - DN, fF
     - Where
   * - DN or DP
     - 2.42
     - 2.42
     - second neighbours in the quad and the pair, bus crossings
   * - OP
     - 1.81
     - 1.70
     - contact stacks of the neighbouring quad strips
   * - ON
     - 1.75
     - 1.69
     - contact stacks of the neighbouring quad strips
   * - total, all nets
     - 8.59
     - 8.40
     -

CS reaches DP and DN with 0.8 fF each, VSS with 0.7 fF and QP and QN with
0.4 fF each. With met1 over the whole of each strip the same
netlists carried 3.8 fF to each of OP and ON and 12.7 fF in all on DP.

The other nets on which the split of section 5 finds IIP3 carry the
wiring below, from the same command, against the drawing of the third
build (commit f92fa81).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - This drawing, fF
     - Third build, fF
     - Change
   * - CS
     - 80.8
     - 107.3
     - tail CS contacts every 1.02 um, XRP beside M7/M8
   * - JP
     - 10.09
     - 14.37
     - rows against the channel, trunk order, bus gap
   * - JN
     - 9.78
     - 11.13
     - as JP
   * - D78
     - 10.29
     - 26.90
     - no trunk, bus inside the injection row

The wiring capacitance of the whole core is 291.7 fF, against 334.3 fF in
the third build. The figures of this section were taken with M7 and M8 at
24 um. With the fourth build's 48 um M7/M8 and 50 ohm RP, drawn by the same
script in the same rows and area, the sign-off of ``bash .ci/run`` (README
section 2) reads 308.8 fF of wiring.

4. Verification
===============

``signoff run signoff/ream_core.toml`` checks the layout and simulates
bench/core_gm.sp on the extracted netlist. That bench drives ream_core
alone from bench sources, with the LO on the quad gates at their bias level
and the outputs held at the TIA input level. Both levels are the whole
mixer schematic's at each corner (``make core-levels``). The run of
``bash .ci/run`` on the fourth build ended in SIGNOFF PASS with the planted LVS fault caught, and its
layout checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - Result
     - Limit
   * - DRC, KLayout deck and Magic full rules
     - no violation
     - none
   * - LVS
     - match
     - match
   * - Wiring capacitance
     - 308.8 fF
     -

The conversion transconductance of that run on the extracted netlist is
listed below, read from its post.log at each corner. The schematic of
ream_core (``signoff sim signoff/ream_core.toml core_gm --corner CORNER
--schematic``) was not rerun on this layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Extracted, mS
     - Limit, mS
   * - tt
     - 2.127
     - at least 1.5
   * - ss_cold
     - 2.362
     - at least 1.5
   * - ff_hot
     - 2.065
     - at least 1.5

The 1.5 mS limit follows from the gain budget. A conversion gain of 11 dB
with Rf = 2.5 kohm and a TIA response of 0.93 at 10 MHz needs Gc of at
least 1.5 mS.

The whole chain's two-tone IIP3 at tt on this layout is compared below
with the same netlists on schematics and with the third build's drawing.
The figures come from ``signoff sim signoff/ream.toml twotone --corner tt
--samples 0 --at inj=1,0``, run on the merged extraction of this drawing
(``make extract``) and again with ``--schematic``. The third build's
figures are from the twotone bench of ``signoff run signoff/ream.toml`` in
``.ci/run`` on a clean clone of commit f92fa81.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Mode
     - Extracted, dBm
     - Schematic, dBm
     - Difference, dB
     - Third build, dBm
   * - normal
     - +12.08
     - +13.28
     - -1.20
     - +10.80
   * - test
     - +4.43
     - +4.39
     - +0.04
     - +4.48

The improvement on the extracted core is 7.65 dB, against 6.32 dB for the
third build's drawing. The normal mode still misses the budget of 1 dB
from the schematic, by 0.20 dB. The redraws and their figures are recorded
in doc/attempts/07_drawn_core_split.rst, and the miss stays listed in
signoff/pending (``iip3_budget``).

5. Split of the drawn core's loss
=================================

The loss is split with the model's core run (bench/model_core.sp), which
drives ream_core through ream_couple into the TIA inputs held at their
level, with the bias nodes on sources, in both modes. The core block of
that deck is replaced by one variant at a time, and every variant runs
with the levels and TIA terms of one model bench run on the extracted
core. Each core run is read in two ways: as the core alone (each IM3
product against its neighbouring tone at the core output, the lower of
the two, as the model's ``iip3_core_dbm``) and as the model composes the
whole chain from it with the same TIA run (``iip3_dbm``). The chain figure
is the one that moves with the drawing, because the phase of the core's
IM3 against the TIA's counts as much as its size. It reads 0.2 to 0.3 dB
under the twotone bench on the extracted core and 0.9 dB under it on the
schematic run with the extracted core's levels.

The variants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Variant
     - Core block
   * - extracted
     - the merged extraction as signed off
   * - group removed
     - the extraction without every wiring capacitor that touches a net
       of the group; a capacitor between two groups leaves with either,
       so the gains do not add up
   * - schematic
     - ip/ream_core.spice flattened
   * - junctions
     - the schematic with the junction areas, perimeters and finger
       counts of the extraction, device by device
   * - junctions and dummies
     - as junctions, with the extraction's dummies and the junctions
       Magic gives them
   * - schematic with wiring
     - the schematic's devices with every wiring capacitor of the
       extraction

The groups are DP/DN, CS, JP/JN, D78, the gate nets (GP, GN, QP, QN, VBG,
VBJ, VBT and IGT) and the rest. Two parts of the DP/DN group are also run
alone, the capacitors from DP to DN and those from DP and DN to OP and ON.

The split of the third build's drawing, which named what was redrawn, is
listed below, wiring in fF summed over the group's capacitors. It was made
by ``python3 tools/drawn_core_split.py --extraction MERGED --template
RUN/model_core.sp --out DIR``, where MERGED is the merged extraction of the
drawing of commit f92fa81 and RUN the folder of ``signoff sim
signoff/ream.toml model --corner tt --samples 0`` on it.

.. list-table::
   :header-rows: 1
   :widths: 36 10 12 12 12 12 12

   * - Core
     - Wiring, fF
     - Chain normal, dBm
     - Chain test, dBm
     - Core normal, dBm
     - Core test, dBm
     - Chain normal change, dB
   * - extracted
     - 334.3
     - +10.61
     - +4.33
     - +10.82
     - +4.44
     - +0.00
   * - DP/DN removed
     - 14.6
     - +11.68
     - +4.42
     - +12.08
     - +4.54
     - +1.07
   * - DP to DN removed
     - 2.4
     - +10.79
     - +4.34
     - +11.03
     - +4.45
     - +0.18
   * - DP and DN to OP and ON removed
     - 7.0
     - +11.16
     - +4.34
     - +11.45
     - +4.45
     - +0.55
   * - CS removed
     - 107.3
     - +11.14
     - +4.33
     - +11.37
     - +4.44
     - +0.53
   * - JP/JN removed
     - 21.2
     - +11.05
     - +4.32
     - +11.15
     - +4.43
     - +0.44
   * - D78 removed
     - 26.9
     - +10.92
     - +4.32
     - +11.11
     - +4.44
     - +0.31
   * - gate nets removed
     - 183.6
     - +10.78
     - +4.43
     - +10.98
     - +4.54
     - +0.17
   * - rest removed
     - 23.3
     - +10.62
     - +4.33
     - +10.83
     - +4.44
     - +0.01
   * - all wiring removed
     - 0
     - +13.16
     - +4.42
     - +12.43
     - +4.54
     - +2.55
   * - schematic
     -
     - +12.42
     - +4.36
     - +11.40
     - +4.48
     - +1.81
   * - junctions
     -
     - +13.44
     - +4.37
     - +12.20
     - +4.48
     - +2.83
   * - junctions and OP dummies
     -
     - +13.43
     - +4.37
     - +12.20
     - +4.48
     - +2.82
   * - junctions and CS dummies
     -
     - +13.15
     - +4.42
     - +12.42
     - +4.53
     - +2.54
   * - junctions and dummies
     -
     - +13.15
     - +4.41
     - +12.43
     - +4.53
     - +2.54
   * - schematic with wiring
     - 334.3
     - +10.96
     - +4.26
     - +11.16
     - +4.38
     - +0.35

Test mode moves by 0.1 dB at most in every variant. In normal mode the
wiring costs 2.5 dB, the whole of the drawn core's loss and more: with no
wiring the extraction reads as the schematic given the drawn junctions
(+13.16 against +13.15 dBm). The drawn junctions gain 1.0 dB over the
schematic's, because DP and DN carry 10.5 um2 of diffusion against the
13.8 um2 that the netlists assume, and the dummy on CS gives back 0.3 dB.
The wiring cost is led by DP and DN (1.07 dB for 14.6 fF, of it 0.55 dB
from DP and DN to OP and ON), then CS, JP/JN and D78. Per femtofarad, DP
and DN count about 0.07 dB, JP and JN 0.02 dB, D78 0.01 dB and CS 0.005 dB.

The same split of this drawing is listed below, from ``make
drawn-core-split`` (tools/drawn_core_split.py, with the levels of its own
model bench run on this extraction).

.. list-table::
   :header-rows: 1
   :widths: 36 10 12 12 12 12 12

   * - Core
     - Wiring, fF
     - Chain normal, dBm
     - Chain test, dBm
     - Core normal, dBm
     - Core test, dBm
     - Chain normal change, dB
   * - extracted
     - 291.7
     - +11.75
     - +4.27
     - +11.93
     - +4.39
     - +0.00
   * - DP/DN removed
     - 14.6
     - +13.38
     - +4.37
     - +13.92
     - +4.48
     - +1.63
   * - DP to DN removed
     - 2.4
     - +12.04
     - +4.29
     - +12.25
     - +4.40
     - +0.29
   * - DP and DN to OP and ON removed
     - 7.0
     - +12.57
     - +4.29
     - +12.83
     - +4.40
     - +0.82
   * - CS removed
     - 80.8
     - +12.36
     - +4.28
     - +11.94
     - +4.39
     - +0.61
   * - JP/JN removed
     - 17.4
     - +12.10
     - +4.26
     - +11.18
     - +4.37
     - +0.35
   * - D78 removed
     - 10.3
     - +11.88
     - +4.27
     - +11.79
     - +4.39
     - +0.13
   * - gate nets removed
     - 170.1
     - +11.75
     - +4.38
     - +11.87
     - +4.50
     - +0.00
   * - rest removed
     - 21.6
     - +11.78
     - +4.27
     - +11.96
     - +4.39
     - +0.03
   * - all wiring removed
     - 0
     - +13.44
     - +4.38
     - +12.20
     - +4.49
     - +1.69
   * - schematic
     -
     - +12.42
     - +4.36
     - +11.40
     - +4.48
     - +0.67
   * - junctions
     -
     - +13.44
     - +4.37
     - +12.20
     - +4.48
     - +1.69
   * - junctions and dummies (OP only)
     -
     - +13.43
     - +4.37
     - +12.20
     - +4.48
     - +1.68
   * - schematic with wiring
     - 291.7
     - +11.47
     - +4.27
     - +11.38
     - +4.38
     - -0.28

The wiring now costs 1.7 dB in normal mode, and the model's chain reads
0.67 dB under the schematic (the twotone bench 1.20 dB). Nearly all of it
lies on DP and DN (1.63 dB for 14.6 fF), most of that on their wiring to
OP and ON inside the quad island (0.82 dB for 7.0 fF), where the li1 runs
and contact stacks of neighbouring strips face each other at the 0.44 um
strip pitch. CS follows with 0.61 dB for 80.8 fF, most of it the fringe of
the tail's CS strips. Each femtofarad counts for more than in the third
build, because the null lies nearer. Either could be cut further only with
less li1 or met1 on the strips, which adds source and drain resistance that
the C-only extraction does not hold. The junction lump on the quad's OP
dummies does not move the figure (0.01 dB).
