* -----------------------------------------------------------------------------
* ream_gm.spice  RF transconductor with IM2 injection
* -----------------------------------------------------------------------------
.subckt ream_gm DP DN GP GN JP JN VBG VBJ CS IGT VSS

* rf pair
XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7 $ gm/ID 5.2, 0.67 mA, gm 3.5 mS, overdrive 0.27 V
XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.2 ps=16.7 $ as M1

* quad sinks
* One M1 finger per side with its gate on VBG adds a quarter of M1's DC
* current to the quad and no signal current, because the quad's intercept
* follows its DC current over the signal current.
XM1S DP VBG CS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 0.17 mA, M1's finger and density
XM2S DN VBG CS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ as XM1S

* tail
* The reference diode is cascoded by XMTC, gated from VBG, so its drain sits
* near CS as MT's does and the ratio holds at MT's own VDS.
XMT CS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=438.5 l=0.5 nf=34 ad=63.58 as=67.32 pd=448.4 ps=474.7 $ gm/ID 14, 1.51 mA, pair and sinks less the injection pair (1.24 mA ff_hot, 1.67 mA ss_cold), Vdsat 0.13 V at ff_hot; 12.9 um fingers halve the drawn devices
XMTD NT IGT VSS VSS sky130_fd_pr__nfet_01v8 w=6.45 l=0.5 nf=1 ad=1.87 as=1.87 pd=13.5 ps=13.5  $ 22 uA at tt, IGT less the injection share, 1/68 of MT in width, half an MT finger
XMTC IGT VBG NT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4  $ M1 current per W/L, holds NT at the CS level
XRT IGT VBT VSS sky130_fd_pr__res_high_po w=0.35 l=20                                       $ 19 kohm, tail gate filter with XCT
XCT VBT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                           $ 0.8 pF

* 2 f_RF termination
* C_S sets the impedance of CS at 2 f_RF, which gives the pair's residue a
* quadrature part that can meet the quad's own IM3.
XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1                                        $ 0.25 pF with about 80 fF of wiring on CS in the drawn core

* injection pair
* The reference is cascoded like the tail's, because M7 at L = 0.15 um moves
* 30 % in current between its diode's VDS and its own.
XM7 D78 JP VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.4 ps=59.9 $ gm/ID 19 at 0.11 mA (tt), 14 at 0.23 mA (ff_hot), a2 from width, not current
XM8 D78 JN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.4 ps=59.9 $ as M7
XRP CS D78 sky130_fd_pr__res_generic_po w=1 l=1                                            $ 50 ohm, RP*I78 7 to 23 mV, M7 margin at ff_hot
XM7D N7 VBJ VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6 ps=17.2    $ IB_INJ reference, 1/6 of M7 in width, I78 about 10 IB_INJ
XM7C VBJ VBG N7 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=0.2 nf=1 ad=0.42 as=0.42 pd=3.46 ps=3.46  $ M1 current per W/L at IB_INJ, M7D drain at the M7 drain level

* rf gate bias replica
XM1R VBG VBG SR VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16   $ 80 uA, two M1-width fingers, so it bins and mismatches as M1 does
XRS SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=11.3                                      $ 5.4 kohm, sets CS about 0.28 V (0.33 V ss_cold)

.ends ream_gm
