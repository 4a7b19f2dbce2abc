* idac_bias whose follower units are MOS lines rather than subcircuit instances
.subckt idac_bias VDD VSS IREF VBN VREF VBP VCN VCP
xMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8 mult=2 m=2
M1A VDD VIN VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.75 l=4
M1B VBN VIN VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.75 l=4
xMNF VBN IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8 mult=4 m=4
.ends idac_bias
