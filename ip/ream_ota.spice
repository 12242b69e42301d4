* -----------------------------------------------------------------------------
* ream_ota.spice  fully differential folded-cascode OTA
* -----------------------------------------------------------------------------
.subckt ream_ota INP INN OP ON CMI ION IOP VDD VSS

* input pair
XM1   FA INP T VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.35 nf=50 ad=36.2 as=37.7 pd=264 ps=275  $ gm/ID 18, 0.69 mA, gm 12 mS for 20 dB at 20 MHz
XM2   FB INN T VSS sky130_fd_pr__nfet_01v8_lvt w=250 l=0.35 nf=50 ad=36.2 as=37.7 pd=264 ps=275  $ as XM1

* tail
XMT   T ION VSS VSS sky130_fd_pr__nfet_01v8 w=504 l=0.5 nf=140 ad=73.1 as=74.1 pd=545 ps=552    $ 70 x ION, 1.4 mA, gm/ID 15, Vds-Vdsat 0.19 V at ff_hot

* folding sources
XMP1  FA IOP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473 ps=473      $ 45 x IOP, 0.9 mA, gm/ID 10, Vds-Vdsat 83 mV at ss_cold
XMP2  FB IOP VDD VDD sky130_fd_pr__pfet_01v8 w=450 l=0.5 nf=45 ad=66.7 as=66.7 pd=473 ps=473      $ as XMP1

* pmos cascodes
XMC1  OP VCP FA VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=20 ad=13 as=14.4 pd=95.8 ps=105       $ gm/ID 12, 0.21 mA, fold pole above 1 GHz
XMC2  ON VCP FB VDD sky130_fd_pr__pfet_01v8 w=90 l=0.25 nf=20 ad=13 as=14.4 pd=95.8 ps=105       $ as XMC1

* nmos cascodes
XMN1  OP VCN SA VSS sky130_fd_pr__nfet_01v8 w=18.4 l=0.25 nf=4 ad=2.67 as=4 pd=19.6 ps=29.3      $ gm/ID 12, 0.21 mA
XMN2  ON VCN SB VSS sky130_fd_pr__nfet_01v8 w=18.4 l=0.25 nf=4 ad=2.67 as=4 pd=19.6 ps=29.3      $ as XMN1

* sinks
XMQ1  SA CMI VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=20 ad=10.4 as=11.5 pd=77.8 ps=85.6     $ 2 x CMFB diode, 0.21 mA, gm/ID 15
XMQ2  SB CMI VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=20 ad=10.4 as=11.5 pd=77.8 ps=85.6     $ as XMQ1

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
CFA   FA  VSS 10f                                                                     $ est. wire load
CFB   FB  VSS 10f                                                                     $ est. wire load
COP   OP  VSS 20f                                                                     $ est. wire load
CON   ON  VSS 20f                                                                     $ est. wire load
CT    T   VSS 10f                                                                     $ est. wire load
.ends ream_ota
