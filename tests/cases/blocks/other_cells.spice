* a mirror, none of the IDAC's analog blocks
.subckt mirror_1to4 DR DO S B
xMR DR DR S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=2 m=2
xMO DO DR S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 mult=8 m=8
.ends mirror_1to4
