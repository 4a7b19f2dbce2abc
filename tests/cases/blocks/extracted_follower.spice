* idac_bias as an extraction writes it: fingers apart, port nets in RC pieces
.subckt idac_bias VDD VSS IREF VBN VREF VBP VCN VCP
X0 VDD__label0xt1 VIN VBN__label3xt0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4
X1 VBN__label3xt1 VIN VDD__label0xt2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4
X2 VDD__label0xt1 VDD__label0xt1 VDD__label0xt2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=4
X3 VBN__label3xt0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.65 l=8
Rw0 VDD VDD__label0xt1 2.1
Rw1 VDD VDD__label0xt2 2.3
Rw2 VBN VBN__label3xt0 4.2
Rw3 VBN VBN__label3xt1 4.4
Cw0 VBN VSS 1.2e-15
.ends idac_bias
