* both_ways.spice: written by the project as a test input for floating.py, F_0 driven by two inverters
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
xp0 F_0 D0 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn0 F_0 D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp1 F_0 D1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
xn1 F_0 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xs N F_0 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends idac
