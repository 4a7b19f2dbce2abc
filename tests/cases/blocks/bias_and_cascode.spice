* idac_bias and idac_cascode without idac_amplifier
.subckt idac_bias VDD VSS IREF VBN VREF VBP VCN VCP
xMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8 mult=2 m=2
xMSR VREF VBR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 mult=8 m=8
xM1 VDD VIN VBN VSS sky130_fd_pr__nfet_g5v0d10v5 w=12.75 l=4 mult=4 m=4
xMNF VBN IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8 mult=4 m=4
xMP0 VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 mult=2 m=2
xMBN VCN VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
xMBP VCP VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends idac_bias

.subckt idac_cascode IOUT VG X VSS
xMC IOUT VG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
.ends idac_cascode
