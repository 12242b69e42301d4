* -----------------------------------------------------------------------------
* ream_cmfb.spice  resistive common-mode sense and error amplifier
* -----------------------------------------------------------------------------
.subckt ream_cmfb SP SN IP IN VCM CMO ICM VDD VSS

* common-mode sense
* The resistors sense the outputs below about 0.5 MHz and the capacitors the
* inputs above it. The input level at the IF beat (5 MHz) then sees a few
* hundred ohms instead of Rf, which keeps the IM2 beat of the core off the
* quad and the M1 drains.
XRSP  SP S VSS sky130_fd_pr__res_high_po w=0.5 l=920                                  $ 600 kohm, input weight 0.9 at 5 MHz
XRSN  SN S VSS sky130_fd_pr__res_high_po w=0.5 l=920                                  $ as XRSP
XCIP  IP S sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                       $ 0.5 pF, crossover near 0.5 MHz
XCIN  IN S sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                       $ as XCIP

* tail
XMCR  ICM ICM VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6      $ unit of the OTA tail, 20 uA
XMCT  CT ICM VSS VSS sky130_fd_pr__nfet_01v8 w=21.6 l=0.5 nf=6 ad=3.13 as=4.18 pd=23.3 ps=31.1      $ 3 x ICM, 56 uA

* error pair
XMC1  D1 S CT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2      $ gm/ID 17, 28 uA, OTA pair current density
XMC2  D2 VCM CT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2    $ as XMC1

* loads
XMCL1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.25 nf=3 ad=2.78 as=2.78 pd=20.3 ps=20.3     $ gm/ID 12, short for pair headroom at 1.7 V
XMCL2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.25 nf=3 ad=2.78 as=2.78 pd=20.3 ps=20.3     $ as XMCL1, keeps the pair balanced

* output mirror
XMCM  CMO D1 VDD VDD sky130_fd_pr__pfet_01v8 w=14.4 l=0.25 nf=3 ad=2.78 as=2.78 pd=20.3 ps=20.3    $ as XMCL1, 28 uA
XMCD  CMO CMO VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6     $ 1/17 of each OTA sink, for CMFB gain at the IF beat

* est. wire loads
CS    S   VSS 10f                                                                     $ est. wire load
CCMO  CMO VSS 20f                                                                     $ est. wire load
.ends ream_cmfb
