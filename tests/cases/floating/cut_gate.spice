* cut_gate.spice: written by the project as a test input for floating.py, a gate Y undriven when D4 and D5 differ
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
xp Y D4 PU VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xq PU D5 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn Y D4 ND VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xm ND D5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xs N Y X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends idac
