* -----------------------------------------------------------------------------
* ream_ota.spice  fully differential folded-cascode OTA
* -----------------------------------------------------------------------------
.subckt ream_ota INP INN OP ON CMI ION IOP VDD VSS

* input pair
XM1   FA INP T VSS sky130_fd_pr__nfet_01v8_lvt w=680 l=0.35 nf=136
+ ad=98.6 as=100.05
+ pd=720.8 ps=731.4                           $ gm/ID 19, 1.35 mA, gm 26 mS for 60 ohm at the input
XM2   FB INN T VSS sky130_fd_pr__nfet_01v8_lvt w=680 l=0.35 nf=136
+ ad=98.6 as=100.05
+ pd=720.8 ps=731.4                           $ as XM1

* tail
XMT   T ION VSS VSS sky130_fd_pr__nfet_01v8 w=993.6 l=0.5 nf=276
+ ad=143.52 as=144.56
+ pd=1073.6 ps=1081.4                           $ 138 x ION, 2.76 mA, gm/ID 15, Vds-Vdsat 0.19 V at ff_hot

* folding sources
XMP1  FA IOP VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90
+ ad=130.5 as=133.4
+ pd=927 ps=947.6                           $ 90 x IOP, 1.8 mA, gm/ID 10, Vds-Vdsat 0.1 V at ss_cold
XMP2  FB IOP VDD VDD sky130_fd_pr__pfet_01v8 w=900 l=0.5 nf=90
+ ad=130.5 as=133.4
+ pd=927 ps=947.6                           $ as XMP1

* pmos cascodes
XMC1  OP VCP FA VDD sky130_fd_pr__pfet_01v8 w=324 l=0.25 nf=72
+ ad=46.8 as=48.1
+ pd=345.6 ps=355.2                             $ gm/ID 14, 0.45 mA, over four times the two-tone peak
XMC2  ON VCP FB VDD sky130_fd_pr__pfet_01v8 w=324 l=0.25 nf=72
+ ad=46.8 as=48.1
+ pd=345.6 ps=355.2                             $ as XMC1

* nmos cascodes
XMN1  OP VCN SA VSS sky130_fd_pr__nfet_01v8 w=36.8 l=0.25 nf=8
+ ad=5.32 as=6.65
+ pd=39.2 ps=49                             $ gm/ID 12, 0.45 mA
XMN2  ON VCN SB VSS sky130_fd_pr__nfet_01v8 w=36.8 l=0.25 nf=8
+ ad=5.32 as=6.65
+ pd=39.2 ps=49                             $ as XMN1

* sinks
XMQ1  SA CMI VSS VSS sky130_fd_pr__nfet_01v8 w=122.4 l=0.5 nf=34
+ ad=17.68 as=18.72
+ pd=132.26 ps=140.04                           $ 17 x CMFB diode, 0.45 mA, gm/ID 15
XMQ2  SB CMI VSS VSS sky130_fd_pr__nfet_01v8 w=122.4 l=0.5 nf=34
+ ad=17.68 as=18.72
+ pd=132.26 ps=140.04                           $ as XMQ1

* nmos reference
XMNR  NR ION VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6     $ unit of tail and sinks, 20 uA, same W bin
XMNRC ION VCN NR VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.25 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6   $ holds NR at the sink drain level

* pmos reference
XMPR  PR IOP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6        $ unit of folding sources, 20 uA
XMPRC IOP VCP PR VDD sky130_fd_pr__pfet_01v8 w=9 l=0.25 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6      $ holds PR at the fold node level

* nmos cascode bias
XMBN  VCN IOP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6        $ 20 uA from IOP
XMDN  VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58     $ narrow diode, VGS of cascode plus sink margin

* pmos cascode bias
XMBP  VCP ION VSS VSS sky130_fd_pr__nfet_01v8 w=7.2 l=0.5 nf=2 ad=1.04 as=2.09 pd=7.78 ps=15.6    $ 20 uA from ION
XMDP  VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4.4 l=1 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38       $ narrow diode, VSG of cascode plus source margin

* est. wire loads
CFA   FA  VSS 20f                                                                     $ est. wire load
CFB   FB  VSS 20f                                                                     $ est. wire load
COP   OP  VSS 20f                                                                     $ est. wire load
CON   ON  VSS 20f                                                                     $ est. wire load
CT    T   VSS 20f                                                                     $ est. wire load
.ends ream_ota
