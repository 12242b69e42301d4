* node_caps.py test input, Magic's extraction format
.subckt cell OP ON QP QN VSS
X0 dp QP OP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 dn QN OP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
C0 OP dp 2.5e-15
C1 dp OP 1.5f
C2 dp ON 3.0e-15
C3 QP dp 0.4e-15
C4 dn QN 0.2e-15
C5 dp dn 1.1e-15
C6 dn ON 6.0e-15
C7 dn OP 2e-15
.ends cell
