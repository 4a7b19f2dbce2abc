* four fingers of 2 um at L = 1 um, in the form of a Magic extraction
.subckt nmos_w8_l1_f4 D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X1 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=1
X2 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29
+ w=2 l=1
X3 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
Rw0 D D_1 39.1
C0 D B 1.2f
.ends
