* a device line that lost its width
.subckt nmos_w2_l0p5_f1 D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 l=0.5
.ends
