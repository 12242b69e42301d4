=======================
REAM core layout
=======================

1. Design
=========

ream_core holds the transconductor ream_gm and the quad ream_quad. It is
drawn by layout/ream_core.py with gdstk, which reads every device's size
from ip/ream_gm.spice and ip/ream_quad.spice when it runs, so ``make
layout`` after a change of widths or finger counts gives a layout of the
same floorplan. The layout is 67.83 by 96.12 um (6519.7 um2, the area
figure of ``signoff run signoff/ream_core.toml``). The picture below is
rendered from that GDS by ``make png``.

.. image:: ream_core_layout.png
   :width: 100%

The devices stand in one column of rows, each in its own substrate tap
ring, with neighbouring rings sharing an edge. Vertical met3 trunks, one
per port and bias net, run in a channel right of the column and carry the
port labels at their top ends. C_S and C_T are placed left of the column
and reach their trunks on met4. The rows are listed below from the bottom
up.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Row
     - Contents
   * - resistors
     - XRS, XRT (res_high_po) and XRP (res_generic_po), one per ring
   * - bias devices
     - XM7D with its cascode XM7C beside it, then the two fingers of XM1R
   * - tail, two rows
     - XMT folded into two islands of 17 fingers of 12.9 um, one per row,
       each with a dummy at each end, and XMTD with its cascode XMTC beside
       the lower island
   * - injection pair
     - XM7 and XM8 in one island, single fingers in the order A B B A A B
       B A A B B A, with a dummy at each end
   * - RF pair and quad
     - XM1 and XM2 in one island under the quad, XMQ1 to XMQ4 in one
       island in common centroid, in one ring placed against the trunk
       channel

Every row but the last has met2 buses above it for the source, drain and
resistor nets and below it for the gates. The buses run right into the
trunk channel. The cascode nodes NT and N7 have no trunk and stay on a met2
bus inside their row.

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
     - single fingers, M7 M8 M8 M7 M7 M8 M8 M7 M7 M8 M8 M7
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
     - second neighbours in the quad, bus crossings
   * - OP
     - 1.81
     - 1.70
     - contact stacks of the neighbouring quad strips
   * - ON
     - 1.75
     - 1.69
     - contact stacks of the neighbouring quad strips
   * - total, all nets
     - 8.60
     - 8.40
     -

CS reaches DP and DN with 0.8 fF each, VSS with 0.7 fF and QP and QN with
0.4 fF each. With met1 over the whole of each strip the same
netlists carried 3.8 fF to each of OP and ON and 12.7 fF in all on DP.

The copies of the extracted tt run in doc/attempts/04_third_build_core.rst,
with groups of capacitors removed, put 1.8 dB of normal-mode IIP3 on the
DP and DN wiring of that drawing (13.1 fF per side), 0.6 dB on the wiring
of CS and 0.4 dB on JP, JN and the M7/M8 drain node. Those runs are
diagnostic copies of the bench deck, not project benches.

4. Verification
===============

``signoff run signoff/ream_core.toml`` checks the layout and simulates
bench/core_gm.sp on the extracted netlist. That bench drives ream_core
alone from bench sources, with the LO on the quad gates at their bias level
and the outputs held at the TIA input level. Both levels are the whole
mixer schematic's at each corner (``make core-levels``). The layout checks
are listed below.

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
     - 334.3 fF
     -

The conversion transconductance of that run on the extracted netlist is
listed below. The run printed only its worst value and its range over the
three corners, so the corner of each other value is not known. The
schematic of ream_core (``signoff sim signoff/ream_core.toml core_gm
--corner CORNER --schematic``) was not rerun on this layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extracted, mS
     - Limit, mS
   * - Worst, at ff_hot
     - 2.070
     - at least 1.5
   * - Range over tt, ss_cold and ff_hot
     - 2.070 to 2.365
     - at least 1.5

The 1.5 mS limit follows from the gain budget. A conversion gain of 11 dB
with Rf = 2.5 kohm and a TIA response of 0.93 at 10 MHz needs Gc of at
least 1.5 mS.

The whole chain's two-tone IIP3 at tt on this layout is compared below
with the same netlists on schematics. The extracted figures are from the
twotone bench of ``signoff run signoff/ream.toml`` in ``.ci/run`` on a clean
clone of commit f92fa81 (the merged extraction, layout/merge_fingers.py;
Magic's per-finger netlist read +10.74 dBm in normal mode), the schematic
ones from
``signoff sim signoff/ream.toml twotone --corner tt --at inj=1,0
--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Mode
     - Extracted, dBm
     - Schematic, dBm
     - Difference, dB
   * - normal
     - +10.80
     - +13.28
     - -2.48
   * - test
     - +4.48
     - +4.39
     - +0.09

The normal mode misses the budget of 1 dB from the schematic, while the
test mode moves by only 0.09 dB. The loss rests on the wiring at the
switches' common source nodes, where a few femtofarads move the phase of
the quad's third-order term away from the transconductor's. Copies of the
twotone deck at tt with groups of wiring capacitors taken out of the
extracted core, and the model's C_S and quad-width points on the drawn
core, are recorded in doc/attempts/04_third_build_core.rst to
06_drawn_core_levers.rst. The miss is listed in signoff/pending
(``iip3_budget``).
