* no_top.spice: written by the project as a test input for floating.py, a netlist without the idac cell
.subckt idac_core VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
xs S D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends idac_core
