============================================
Attempt 10: an injection reference that rises with temperature
============================================

1. What was changed
===================

The bias block's flat IB_INJ source (XMGI at 81 um from the master gate G)
was replaced by two shares. XMGF, from G, gives a flat share. XMIF, a wide
NMOS in weak inversion on a tap of R1 (XR1A and XR1B), gives a share that
follows the threshold about as exp(-0.4 VT/nVt), and XMID and XMGI mirror
it up. XMGX with the mirror XMXD and XMIX takes the rising share's part of
M7 and M8's current, over MT's ratio, out of MT's reference at IGT, and
XMGT sources 24.2 uA, so that M1's current stays at 0.68 to 0.72 mA over
the three corners. M7 and M8 are 48 um wide (attempt 09) and RP is 50 ohm,
which leaves M7 99 mV of nominal margin at ff_hot. Every run below is on
the extracted core (make extract with these netlists), with no mismatch.
Runs: ``signoff sim signoff/ream.toml twotone --corner tt,ss_cold,ff_hot
--samples 0 --at inj=1 -j 3`` and ``signoff sim signoff/ream.toml model
--corner tt,ss_cold,ff_hot --samples 0 -j 3``.

2. Figures
==========

Four versions of the shares were run on the third build's drawing with the
48 um M7 drawn in. Each row gives IB_INJ from the operating point, the
transistors' normal-mode IIP3, and the model's normal-mode IIP3,
improvement and k_act/k_need. Versions A and B ran before the model's ratio
was taken on the chain, so their k is the pair's own (k_pair_ratio); C and
D give the chain's.

.. list-table::
   :header-rows: 1

   * - Version and corner
     - IB_INJ (uA)
     - Transistors (dBm)
     - Model (dBm)
     - Model improvement (dB)
     - k_act/k_need
   * - A, tap 25/34 (k of the pair), flat 6.75 uA, tt
     - 19.1
     - +10.99
     - +10.80
     - 6.32
     - 0.96
   * - A, ss_cold
     - 10.5
     - +9.24
     - +9.43
     - 5.60
     - 0.81
   * - A, ff_hot
     - 33.7
     - +8.41
     - +8.59
     - 4.44
     - 0.76
   * - B, tap 20/34, flat 11.5 uA, tt (k of the pair)
     - 19.4
     - +11.06
     - +10.86
     - 6.39
     - 0.97
   * - B, ss_cold
     - 12.4
     - +10.19
     - +10.59
     - 6.71
     - 0.92
   * - B, ff_hot
     - 40.8
     - +9.34
     - +9.51
     - 5.38
     - 0.86
   * - C, tap 20/34, flat 11.5 uA, rising share 8.7 uA, tt
     - 20.1
     - +11.37
     - +11.13
     - 6.62
     - 0.88
   * - C, ss_cold
     - 12.5
     - +10.24
     - +10.64
     - 6.76
     - 0.80
   * - C, ff_hot
     - 43.4
     - +9.67
     - +9.90
     - 5.64
     - 0.83
   * - D, flat 13.8 uA, rising share 9.4 uA, tt
     - 22.2
     - +11.85
     - +11.47
     - 7.04
     - 0.94
   * - D, ss_cold
     - 13.9
     - +10.68
     - +11.28
     - 7.39
     - 0.85
   * - D, ff_hot
     - 47.6
     - +10.20
     - +10.27
     - 6.24
     - 0.90

Version C's transistors read +4.68 dBm in test mode at tt, so 6.70 dB of
improvement. Its headroom bench at ff_hot over six samples read 63.4 mV
at worst (``signoff sim signoff/ream.toml headroom --corner ff_hot
--samples 6``), against 53.3 mV in the third build.

3. Result on the redrawn core
=============================

Version D was kept and run on the core as redrawn in attempt 07 (make
extract), with no mismatch. Runs: ``signoff sim signoff/ream.toml model
--corner tt,ss_cold,ff_hot --samples 0 -j 3`` and ``signoff sim
signoff/ream.toml twotone --corner tt,ss_cold,ff_hot --samples 0 --at inj=1
-j 3``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (dBm)
     - Model (dBm)
     - Model, test mode (dBm)
     - Model improvement (dB)
     - k_act/k_need
   * - tt
     - +12.67
     - +12.38
     - +4.38
     - 7.99
     - 1.00
   * - ss_cold
     - +11.62
     - +12.34
     - +3.89
     - 8.45
     - 0.90
   * - ff_hot
     - +11.12
     - +11.19
     - +4.00
     - 7.18
     - 0.95

The model's improvement is at least 6 dB at every corner and the worst
corner's normal-mode IIP3 on the transistors is +11.12 dBm (ff_hot). The
null still moves a little with the corner (k 0.90 at ss_cold), because the
rising share cannot rise from ss_cold to tt as little as the null wants
while it rises from tt to ff_hot as much. The sign-off figures with
mismatch are in the datasheet.
