* -----------------------------------------------------------------------------
* ream_quad.spice  NMOS switching quad
* -----------------------------------------------------------------------------
.subckt ream_quad DP DN QP QN OP ON VSS
XMQ1 OP QP DP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74 $ LVT, gm/ID 19 at the LO midpoint for a low gate bias and linear switching
XMQ2 ON QN DP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74 $ as MQ1
XMQ3 OP QN DN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74 $ as MQ1
XMQ4 ON QP DN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.2 pd=63.5 ps=74 $ as MQ1
.ends ream_quad
