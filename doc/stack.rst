=========================================
REAM core voltage stack
=========================================

1. Design
=========

Two stacks share the supply in the core. The drain stack carries the RF
current from VSS to VDD through the tail MT, the RF pair M1/M2, the quad
and the TIA's PMOS bleeders. The gate stack sets the quad gate common mode
IQR: the tail holds CS, the replica resistor XRT of ream_couple carries the
quad gate current (20 uA from XMQR of ream_bias) and puts its source QT at
the M1 drain target, and the LVT replica XMQR of ream_couple adds one quad
gate-source voltage at the LO-midpoint current density. The quad then puts
the M1 drains close to QT at every corner, whatever its threshold.

Every saturated device must keep VDS - VDSAT of at least 50 mV, and the
bias block's quad gate source XMQR must keep VSD - VSDAT of at least 50 mV
with the LO high level (IQR + 0.3 V) at most 1.95 V. The quad is judged at
the LO midpoint, where both devices of a pair carry half the M1 current.

2. Drain stack
==============

The drain stack is the sum

    VDD = VDS(MT) + VDS(M1) + VDS(MQ) + VSD(MBP),

and it holds with margin when

    VDD >= VDSAT(MT) + VDSAT(M1) + VDSAT(MQ) + VSDAT(MBP) + 4 x 50 mV.

The table gives each term as VDS (VDSAT) in volts at the three extreme
corners, from the operating point of the headroom bench with the LO at its
midpoint.

.. list-table::
   :header-rows: 1

   * - Term
     - ss_cold, 1.7 V, -40 C
     - ff_hot, 1.9 V, 85 C
     - ff, 1.7 V, 85 C
   * - MT (CS)
     - 0.300 (0.086)
     - 0.206 (0.128)
     - 0.204 (0.128)
   * - M1
     - 0.361 (0.157)
     - 0.319 (0.205)
     - 0.315 (0.205)
   * - MQ1 at the LO midpoint
     - 0.406 (0.071)
     - 0.577 (0.098)
     - 0.539 (0.098)
   * - Bleeder XMBP (source-drain)
     - 0.622 (0.373)
     - 0.788 (0.475)
     - 0.631 (0.471)
   * - Sum of VDS
     - 1.688
     - 1.889
     - 1.689
   * - Sum of VDSAT plus 4 x 50 mV
     - 0.886
     - 1.107
     - 1.102

The VDS figures are the model's internal ones, after the series
resistance of source and drain, so their sum falls about 10 mV short of
VDD. The stack has 0.6 to 0.8 V to spare, and nearly all of it sits at the quad
and the bleeder, because the TIA input is at 1.07 to 1.11 V in this
netlist. The TIA input must stay within 0.05 V of its common mode VCM. At
the window's low edge at ff_hot and at 1.7 V (VCM about 0.85 V, so 0.80 V
at the TIA input) the quad keeps 0.80 - 0.534 = 0.27 V against a VDSAT of
0.10 V, and the M1 drains sit at 0.53 V.

3. Gate stack
=============

The gate stack is

    IQR = VDS(MT) + I(XMQR) x R(XRT) + VGS(XMQR replica),

and it holds when

    VDD - IQR >= VSDAT(XMQR, ream_bias) + 50 mV   and   IQR + 0.3 V <= 1.95 V.

The table gives each term in volts from the same runs.

.. list-table::
   :header-rows: 1

   * - Term
     - ss_cold, 1.7 V, -40 C
     - ff_hot, 1.9 V, 85 C
     - ff, 1.7 V, 85 C
   * - CS
     - 0.300
     - 0.206
     - 0.204
   * - Drop on XRT (QT - CS)
     - 0.381
     - 0.343
     - 0.342
   * - VGS of the replica XMQR
     - 0.790
     - 0.595
     - 0.595
   * - IQR
     - 1.471
     - 1.144
     - 1.141
   * - VDD - IQR
     - 0.229
     - 0.756
     - 0.559
   * - VSDAT(XMQR) + 50 mV
     - 0.148
     - 0.178
     - 0.178
   * - LO high level, IQR + 0.3 V
     - 1.771
     - 1.444
     - 1.441

ss_cold binds, with 81 mV over the limit at the nominal netlist. Over the
six mismatch samples the bias block's XMQR keeps at least 109 mV of VSD -
VSDAT there.

4. Runs
=======

Every figure above comes from the operating point of the headroom bench,
whose node levels are in headroom_levels.txt and whose device figures are
in headroom_op.txt of each run:

.. code-block:: sh

    signoff sim signoff/ream.toml headroom --corner ss_cold
    signoff sim signoff/ream.toml headroom --corner ff_hot
    signoff sim signoff/ream.toml headroom --corner ff_hot --at vdd=1.7

The mismatch figures come from the same bench with ``--samples 6``.
