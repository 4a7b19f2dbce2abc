* extracted_idac.spice: flat idac top in the extracted form, two cascode fingers with RC pieces
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7
X0 IOUT__label3xt0 VG__label9xt0 X__label5xt1 VSS__label2xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=5 l=1
X1 X__label5xt2 VG__label9xt1 IOUT__label3xt1 VSS__label2xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=5 l=1
X2 X__label5xt3 VBN__label1xt0 VSS__label2xt2 VSS__label2xt3 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=12
Rw0 IOUT IOUT__label3xt0 1.5
Rw1 IOUT IOUT__label3xt1 1.5
Rw2 VG VG__label9xt0 20.4
Rw3 VG__label9xt0 VG__label9xt1 20.4
Rw4 X X__label5xt1 2.2
Rw5 X X__label5xt2 2.2
Rw6 X X__label5xt3 2.2
Rw7 VSS VSS__label2xt0 0.5
Rw8 VSS VSS__label2xt1 0.5
Rw9 VSS VSS__label2xt2 0.5
Rw10 VSS VSS__label2xt3 0.5
Cw0 IOUT__label3xt0 VSS 1.2e-15
Cw1 VG__label9xt1 X__label5xt2 3.4e-16
.ends idac
