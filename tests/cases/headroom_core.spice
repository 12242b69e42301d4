* -----------------------------------------------------------------------------
* headroom_core.spice  flat core stand-in with exchanged fingers and dummies
* -----------------------------------------------------------------------------
.subckt ream_core OP ON GP GN JP JN QP QN VBG VBJ CS IGT VSS
X3 dp GP CS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=2.95 as=0.56 ps=2.95 w=2.5 l=0.15
X1 CS GP dp VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=2.95 as=0.56 ps=2.95 w=2.5 l=0.15
X2 dn GN CS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=2.95 as=0.56 ps=2.95
+ w=2.5 l=0.15
X0 CS xgm_vbt VSS VSS sky130_fd_pr__nfet_01v8 ad=1.1 pd=5.45 as=1.1 ps=5.45 w=5 l=0.5
X5 VSS xgm_vbt CS VSS sky130_fd_pr__nfet_01v8 ad=1.1 pd=5.45 as=1.1 ps=5.45 w=5 l=0.5
X6 xgm_d78 JP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=4.45 as=0.9 ps=4.45 w=4 l=0.15
X7 OP QP dp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.1 pd=5.45 as=1.1 ps=5.45 w=5 l=0.15
X8 CS CS CS VSS sky130_fd_pr__nfet_01v8 ad=1.1 pd=5.9 as=1.1 ps=5.9 w=2.5 l=0.15
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=8.9 as=1.8 ps=8.9 w=4 l=0.15
X10 CS xgm_d78 sky130_fd_pr__res_generic_po w=1 l=4
X11 CS VSS sky130_fd_pr__cap_mim_m3_1 l=45 w=45
C0 CS GP 3.9e-15
.ends ream_core
