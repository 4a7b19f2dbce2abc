* idac_bias whose VBN is the reference's own gate, with no follower
.subckt idac_bias VDD VSS IREF VBN VREF VBP VCN VCP
xMN0 IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8 mult=2 m=2
xMSR VREF VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12 mult=16 m=16
xMKR VBN VBC VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 mult=16 m=16
xMP1 VBN VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 mult=8 m=8
.ends idac_bias
