* unknown_element.spice: written by the project as a test input for floating.py, a resistor cell the check cannot judge
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
xs S D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xr S IOUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends idac
