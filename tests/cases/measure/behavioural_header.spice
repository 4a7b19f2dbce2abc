* behavioural_header.spice: supply, temperature and a linear stand-in for the sky130 5 V NMOS
.param vdd=3.3
.temp 27

* drain current 0.1 mS times the gate voltage, 10 pF from gate to bulk
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1
gchannel d s g b 1e-4
cgate    g b 10p
.ends
