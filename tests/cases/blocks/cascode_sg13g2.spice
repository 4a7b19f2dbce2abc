* idac_cascode on the SG13G2 devices
.subckt idac_cascode IOUT VG X VSS
xMC IOUT VG X VSS sg13_hv_nmos w=40u l=0.45u ng=8
.ends idac_cascode
