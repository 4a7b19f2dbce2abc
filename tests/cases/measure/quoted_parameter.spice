* quoted_parameter.spice: one quoted parameter among bare ones, which flatten must refuse
.subckt leg A B
xm0 A A B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 As=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 m=1
xm1 A A B B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 ad=0.58 As=0.58 pd=4.58 ps=4.58 nrd='0.29 / w' nrs=0.145 m=1
r1 A B 1k
.ends leg

.subckt top IN OUT
xleg IN OUT leg
.ends top
