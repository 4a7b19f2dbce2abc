* mini_idac.spice: top of a sky130 IDAC around the built idac_array, decoded for codes 0 and 255
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7

* reference: four unit devices share the 2 uA
rin IREF VBN 1
xmr0 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
xmr1 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
xmr2 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
xmr3 VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12

* a unit device held in triode at 0.2 V, the smallest headroom
xmt   HOLD VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
vhold HOLD VSS dc 0.2

* cascode and an ideal amplifier holding X at 0.5 V
xmc   IOUT VG X VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vvref VREF VSS dc 0.5
eamp  VG VSS VREF X 100

* lines follow D7: rows 0 to 14 full, row 15 active, columns 0 to 14 on
ra0 A_0 VSS 1k
ra1 A_1 VSS 1k
ra2 A_2 VSS 1k
ra3 A_3 VSS 1k
ra4 A_4 VSS 1k
ra5 A_5 VSS 1k
ra6 A_6 VSS 1k
ra7 A_7 VSS 1k
ra8 A_8 VSS 1k
ra9 A_9 VSS 1k
ra10 A_10 VSS 1k
ra11 A_11 VSS 1k
ra12 A_12 VSS 1k
ra13 A_13 VSS 1k
ra14 A_14 VSS 1k
* and a 1 MOhm supply load that only code 0 draws
ef0 F_0 VSS D7 VSS 1
ef1 F_1 VSS D7 VSS 1
ef2 F_2 VSS D7 VSS 1
ef3 F_3 VSS D7 VSS 1
ef4 F_4 VSS D7 VSS 1
ef5 F_5 VSS D7 VSS 1
ef6 F_6 VSS D7 VSS 1
ef7 F_7 VSS D7 VSS 1
ef8 F_8 VSS D7 VSS 1
ef9 F_9 VSS D7 VSS 1
ef10 F_10 VSS D7 VSS 1
ef11 F_11 VSS D7 VSS 1
ef12 F_12 VSS D7 VSS 1
ef13 F_13 VSS D7 VSS 1
ef14 F_14 VSS D7 VSS 1
ea15 A_15 VSS D7 VSS 1
ec0 C_0 VSS D7 VSS 1
ec1 C_1 VSS D7 VSS 1
ec2 C_2 VSS D7 VSS 1
ec3 C_3 VSS D7 VSS 1
ec4 C_4 VSS D7 VSS 1
ec5 C_5 VSS D7 VSS 1
ec6 C_6 VSS D7 VSS 1
ec7 C_7 VSS D7 VSS 1
ec8 C_8 VSS D7 VSS 1
ec9 C_9 VSS D7 VSS 1
ec10 C_10 VSS D7 VSS 1
ec11 C_11 VSS D7 VSS 1
ec12 C_12 VSS D7 VSS 1
ec13 C_13 VSS D7 VSS 1
ec14 C_14 VSS D7 VSS 1
rload VDD D7 1meg

xarray X VBN VSS F_0 F_1 F_2 F_3 F_4 F_5 F_6 F_7 F_8 F_9 F_10 F_11 F_12 F_13 F_14
+ A_0 A_1 A_2 A_3 A_4 A_5 A_6 A_7 A_8 A_9 A_10 A_11 A_12 A_13 A_14 A_15
+ C_0 C_1 C_2 C_3 C_4 C_5 C_6 C_7 C_8 C_9 C_10 C_11 C_12 C_13 C_14 idac_array
.ends idac
