* limits.spice: written by the project as a test input for floating.py, the limits of each rule
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7

* S between a switch to VSS on D0 and one to IOUT on D1
xs0 S D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xs1 S D1 IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* P pulled to VDD by a PMOS switch on D3
xp P D3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* T a dead end on the analog gate IREF to VSS
xt T IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* U a dead end through two fingers to IOUT
xu0 U IREF IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xu1 IOUT IREF U VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* W between analog channels to IOUT and to IREF
xw0 W IREF IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xw1 W IREF IREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* Y a dead end to Z, which a switch on D2 joins to VSS
xy Y IREF Z VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xz Z D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5

* G on gates and a capacitor only, B on a bulk only
xg VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
cg G VSS 1f
xb VDD IREF VDD B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* H held by an ideal source
xh H IREF IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vh H VSS 1.5
.ends idac
