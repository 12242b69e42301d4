=======================
REAM core layout
=======================

1. Design
=========

ream_core holds the transconductor ream_gm and the quad ream_quad. It is
drawn by layout/ream_core.py with gdstk, which reads every device's size
from ip/ream_gm.spice and ip/ream_quad.spice when it runs, so ``make
layout`` after a size change gives a layout of the same topology.
nfet_01v8 and nfet_01v8_lvt are both drawn. The layout is 102.3 by
85.5 um (8751 um2, the area figure of ``signoff run
signoff/ream_core.toml``).

.. image:: ream_core_layout.png
   :width: 100%

The devices stand in one column of rows, each in its own substrate tap
ring, with neighbouring rings sharing an edge. Every row has met2 buses
above it for the source, drain and resistor nets and below it for the
gates. The buses run right into a channel of vertical met3 trunks, one per
net, which carry the port labels at their top ends. C_S and C_T are placed
left of the column, C_S beside the tail and RF pair rows, and reach their
trunks on met4.

The rows are listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Contents
   * - resistors
     - XRS, XRT (res_high_po) and XRP (res_generic_po), one per ring
   * - bias devices
     - XM7D and XM1R
   * - tail
     - XMT with a dummy at each end, XMTD beside it
   * - injection pair
     - XM7 and XM8 interdigitated in two-finger units, A B B A, with
       dummies at the ends
   * - RF pair
     - XM1 and XM2 interdigitated in two-finger units around the shared CS
       strips, A B B A, with dummies at the ends
   * - quad, two rows
     - half of each of MQ1 to MQ4 per row, MQ1 MQ3 MQ2 MQ4 above and MQ4
       MQ2 MQ3 MQ1 below, so all four share one centroid

2. Matching and symmetry
========================

Every dummy ties its gate, source and drain to the net of the strip beside
it, so LVS drops it. The quad halves have their drains outside, MQ1 and
MQ3 sharing OP and MQ2 and MQ4 sharing ON, which keeps the quad's dummies
and most of its diffusion off DP and DN. The bus and trunk order is the
same under an exchange of the P and N nets (QP DP OP CS ON DN QN), and the
buses of each pair are drawn to equal length.

The largest couplings of the differential nets in the extracted netlist
are listed below (``signoff extract signoff/ream_core.toml ream_core``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40 20

   * - P side
     - fF
     - N side
     - fF
   * - OP to DP
     - 12.3
     - ON to DN
     - 12.3
   * - CS to DP
     - 5.6
     - CS to DN
     - 5.5
   * - VSS to DP
     - 5.1
     - VSS to DN
     - 6.5
   * - DP to DN
     - 0.6
     -
     -

3. Verification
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
     - 17 devices and 13 ports match
     - match
   * - Wiring capacitance
     - 548.8 fF
     -

The conversion transconductance at each corner is listed below, on the
extracted netlist from that run and on the schematic of ream_core, which
has no wire loads since the layout exists (``signoff sim
signoff/ream_core.toml core_gm --corner CORNER --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Extracted, mS
     - Schematic, mS
     - Limit, mS
   * - tt
     - 2.093
     - 2.117
     - at least 1.5
   * - ss_cold
     - 2.303
     - 2.337
     - at least 1.5
   * - ff_hot
     - 2.020
     - 2.038
     - at least 1.5

The 1.5 mS limit follows from the gain budget. A conversion gain of 11 dB
with Rf = 2.5 kohm and a TIA response of 0.93 at 10 MHz needs Gc of at
least 1.5 mS.
