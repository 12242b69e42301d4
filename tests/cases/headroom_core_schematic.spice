* -----------------------------------------------------------------------------
* headroom_core_schematic.spice  hierarchical core stand-in
* -----------------------------------------------------------------------------
.subckt ream_gm DP DN GP GN JP JN VBG VBJ CS IGT VSS
XM1 DP GP CS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.7 as=1.1 pd=5.6 ps=8.4 $ two fingers
XM2 DN GN CS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.56 as=0.56 pd=2.95 ps=2.95
XMT CS VBT VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.4 as=2.2 pd=11 ps=17
XM7 D78 JP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=0.9 as=0.9 pd=4.45 ps=4.45
XRP CS D78 sky130_fd_pr__res_generic_po w=1 l=4
XCS CS VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends ream_gm

.subckt ream_quad DP DN QP QN OP ON VSS
XMQ1 OP QP DP VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.1 as=1.1 pd=5.45 ps=5.45
.ends ream_quad

.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
xgm   DP DN GP GN JP JN VBG VBJ CS IGT VSS ream_gm
xquad DP DN QP QN OP ON VSS ream_quad
.ends ream_core
