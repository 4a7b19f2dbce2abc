* extracted_unit.spice: written by the project as a test input for floating.py, one unit in RC pieces
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7

* MS, MWC on D0, MWA on D1, MWF on D2, MC and the reference
X0 N__a VBN__a VSS__a VSS__b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
X1 M__a D0__a N__b VSS__c sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
X2 X__a D1__a M__b VSS__d sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
X3 N__c D2__a X__b VSS__e sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
X4 IOUT__a VG__a X__c VSS__f sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
X5 VBN__b VBN__c VSS__g VSS__h sky130_fd_pr__nfet_g5v0d10v5 w=2 l=12
Rn0 N N__a 1.2
Rn1 N N__b 1.2
Rn2 N__b N__c 0.8
Rm0 M__a M__b 2.1
Rx0 X X__a 1.5
Rx1 X__a X__b 1.5
Rx2 X X__c 1.5
Rd0 D0 D0__a 3.0
Rd1 D1 D1__a 3.0
Rd2 D2 D2__a 3.0
Rb0 VBN VBN__a 4.4
Rb1 VBN VBN__b 4.4
Rb2 VBN__b VBN__c 4.4
Rs0 VSS VSS__a 0.5
Rs1 VSS VSS__b 0.5
Rs2 VSS VSS__c 0.5
Rs3 VSS VSS__d 0.5
Rs4 VSS VSS__e 0.5
Rs5 VSS VSS__f 0.5
Rs6 VSS VSS__g 0.5
Rs7 VSS VSS__h 0.5
Rg0 VG VG__a 20.4
Ro0 IOUT IOUT__a 1.5
Rin IREF VBN 1k
vg VG VSS 2.5
Cm0 M__a VSS 1.1e-15
Cx0 X__b VG__a 3.4e-16
.ends idac
