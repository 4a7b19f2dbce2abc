* idac_cascode whose source is tied inside, so it has no port X
.subckt idac_cascode IOUT VG VSS
xMC IOUT VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=8
.ends idac_cascode
