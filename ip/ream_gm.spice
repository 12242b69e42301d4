* -----------------------------------------------------------------------------
* ream_gm.spice  RF transconductor with IM2 injection
* -----------------------------------------------------------------------------
.subckt ream_gm DP DN GP GN JP JN VBG VBJ CS IGT VSS

* rf pair
XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.73 as=0.87 pd=6.5 ps=8.7    $ gm/ID 5, 0.66 mA, gm 3.4 mS
XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=0.73 as=0.87 pd=6.5 ps=8.7    $ as M1

* tail
XMT CS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=145 l=0.5 nf=29 ad=21 as=21.8 pd=174 ps=180  $ gm/ID 10, 1.19 mA, Vdsat 0.16 V at CS 0.3 V
XMTD IGT IGT VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ 20 uA from IGT, 1/58 of MT
XRT IGT VBT VSS sky130_fd_pr__res_high_po w=0.35 l=20                                       $ 19 kohm, tail gate filter with XCT
XCT VBT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                           $ 0.8 pF

* sum-frequency short
XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45                                            $ 4 pF, 2 f_RF short at CS

* injection pair
XM7 D78 JP VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=1.74 as=2.03 pd=14.6 ps=17  $ gm/ID 18, 72 uA, moderate inversion
XM8 D78 JN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=1.74 as=2.03 pd=14.6 ps=17  $ as M7
XRP CS D78 sky130_fd_pr__res_generic_po w=1 l=4                                            $ 200 ohm, RP*I78 30 mV
XM7D VBJ VBJ VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6  $ IB_INJ reference, 19 uA, 1/6 of M7 in width

* rf gate bias replica
XM1R VBG VBG SR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ 20 uA reference, gm/ID 6
XRS SR VSS VSS sky130_fd_pr__res_high_po w=0.35 l=18.5                                      $ 18 kohm, sets CS about 0.33 V

.ends ream_gm
