* -----------------------------------------------------------------------------
* ream_quad.spice  NMOS switching quad
* -----------------------------------------------------------------------------
.subckt ream_quad DP DN QP QN OP ON VSS
XMQ1 OP QP DP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3 $ LVT for a low gate bias; 30 um, since a wider quad moves more charge at each LO edge
XMQ2 ON QN DP VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3 $ as MQ1
XMQ3 OP QN DN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3 $ as MQ1
XMQ4 ON QP DN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.7 ps=42.3 $ as MQ1
.ends ream_quad
