* -----------------------------------------------------------------------------
* ream_quad.spice  NMOS switching quad
* -----------------------------------------------------------------------------
.subckt ream_quad DP DN QP QN OP ON VSS
XMQ1 OP QP DP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.74 pd=11.7 ps=14   $ 0.7 mA on, Vds about 0.1 V
XMQ2 ON QN DP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.74 pd=11.7 ps=14   $ as MQ1
XMQ3 OP QN DN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.74 pd=11.7 ps=14   $ as MQ1
XMQ4 ON QP DN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=1.45 as=1.74 pd=11.7 ps=14   $ as MQ1
.ends ream_quad
