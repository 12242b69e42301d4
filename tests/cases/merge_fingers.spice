* merge_fingers.py test input, Magic's extraction format
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.5 ps=3.0 w=2.5 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.0 as=0.1 ps=1.0 w=2.5
+ l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.4 ps=2.5 w=2.5 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=5 l=0.15
X4 D D D B sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.9 ps=6 w=5 l=0.15
X5 B B B B sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=5 l=0.15
X6 D B sky130_fd_pr__res_generic_po w=1 l=3
C0 D S 1.5e-15
.ends cell
