* -----------------------------------------------------------------------------
* ream_cmfb.spice  resistive common-mode sense and error amplifier
* -----------------------------------------------------------------------------
.subckt ream_cmfb SP SN VCM CMO ICM VDD VSS

* common-mode sense
XRSP  SP S VSS sky130_fd_pr__res_high_po w=0.5 l=230                                  $ 150 kohm, light beside the 40 kohm load
XRSN  SN S VSS sky130_fd_pr__res_high_po w=0.5 l=230                                  $ as XRSP
XCSP  SP S sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                         $ 0.1 pF, cancels the sense pole at the pair gate
XCSN  SN S sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                         $ as XCSP

* tail
XMCR  ICM ICM VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6      $ unit of the OTA tail, 20 uA
XMCT  CT ICM VSS VSS sky130_fd_pr__nfet_01v8 w=43.2 l=0.5 nf=12 ad=6.26 as=7.31 pd=46.7 ps=54.5     $ 6 x ICM, 112 uA, Vds-Vdsat 0.17 V at ff_hot

* error pair
XMC1  D1 S CT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7     $ gm/ID 17, 56 uA, OTA pair current density
XMC2  D2 VCM CT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7   $ as XMC1

* loads
XMCL1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.25 nf=6 ad=4.18 as=5.57 pd=30.5 ps=40.7     $ gm/ID 12, short for pair headroom at 1.7 V
XMCL2 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=28.8 l=0.25 nf=6 ad=4.18 as=5.57 pd=30.5 ps=40.7     $ as XMCL1, keeps the pair balanced

* output mirror
XMCM  CMO D1 VDD VDD sky130_fd_pr__pfet_01v8 w=57.6 l=0.25 nf=12 ad=8.35 as=9.74 pd=61.1 ps=71.3   $ 2 x XMCL1, 114 uA
XMCD  CMO CMO VSS VSS sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=10 ad=5.22 as=6.26 pd=38.9 ps=46.7     $ half of each OTA sink, gm/ID 15

* est. wire loads
CS    S   VSS 10f                                                                     $ est. wire load
CCMO  CMO VSS 20f                                                                     $ est. wire load
.ends ream_cmfb
