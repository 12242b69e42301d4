* -----------------------------------------------------------------------------
* ream_couple.spice  couplings, injection drive, INJ_EN, quad gate bias
* -----------------------------------------------------------------------------
.subckt ream_couple RFP RFN LOP LON INJ_EN GP GN JP JN QP QN VBG VBJ CS IQR VDD VSS

* rf coupling
XCGP RFP GP sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                 $ 2 pF, 33 ohm at 2.4 GHz
XCGN RFN GN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRGP VBG GP VSS sky130_fd_pr__res_high_po w=0.35 l=12                            $ 12 kohm, 24 ns with CGP
XRGN VBG GN VSS sky130_fd_pr__res_high_po w=0.35 l=12

* injection drive, positive side
XCJ1P RFP AP sky130_fd_pr__cap_mim_m3_1 w=22 l=22                               $ 1 pF
XRAP AP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25                            $ 25 kohm, holds the switch channel at VSS
XSWP AP SW BP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2 $ Vgs = VDD, about 60 ohm on
XRBP BP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
XCJ2P BP JP sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                $ 1 pF
XRJP VBJ JP VSS sky130_fd_pr__res_high_po w=0.35 l=25                            $ 25 kohm gate bias

* injection drive, negative side
XCJ1N RFN AN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRAN AN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
XSWN AN SW BN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2
XRBN BN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
XCJ2N BN JN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRJN VBJ JN VSS sky130_fd_pr__res_high_po w=0.35 l=25

* INJ_EN pull-up and buffer
XMPU INJ_EN VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak, about 10 uA
XMI1N ENB INJ_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI1P ENB INJ_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMI2N SW ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMI2P SW ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* lo coupling
XCQP LOP QP sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                 $ 1 pF against about 0.2 pF of quad gate
XCQN LON QN sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRQP IQR QP VSS sky130_fd_pr__res_high_po w=0.35 l=20                            $ 20 kohm, 20 ns with CQP
XRQN IQR QN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* quad gate replica
XMQR IQR IQR QT VSS sky130_fd_pr__nfet_01v8_lvt w=1.44 l=0.15 nf=1 ad=0.42 as=0.42 pd=3.46 ps=3.46 $ 1/21 of a quad device, at its LO-midpoint density with the sinks' current
XRT QT CS VSS sky130_fd_pr__res_high_po w=0.35 l=18.5                           $ 18.5 kohm, M1 drain target CS + 0.37 V
XCQG IQR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                               $ 1.8 pF, decouples the quad gate bias
.ends ream_couple
