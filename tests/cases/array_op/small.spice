* small extracted array for the resistor count
.subckt idac_array X VBN VSS F_0 A_0 C_0
R0 VSS VSS__label1xn0 1.5
R1 VSS__label1xn0 VSS__label1xt2 2.0
r2 VSS__label1xt2 VSS__label1xn3 0.5
R3 X X__label0xt0 10.0
R4 X__label0xt0 VSS__label1xn0 1e12
X0 X F_0 VSS__label1xt2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
C0 X VSS 1f
.ends
