* undriven_line.spice: written by the project as a test input for floating.py, F_1 reaches only a gate
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
xs N F_1 X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends idac
