* a device of a model that the kit does not have
.subckt nmos_w2_l0p5_f1 D G S B
X0 D G S B nokit_nfet w=2 l=0.5
.ends
