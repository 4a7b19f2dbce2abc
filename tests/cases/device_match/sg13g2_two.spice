* two SG13G2 devices in metres, one of them multiplied
.subckt pair D G S B
X0 D G S B sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X1 D G S B sg13_hv_pmos w=0.42u l=0.45u m=2
.ends
