* behavioural_idac.spice: linear IDAC whose regulation loop has two known poles
.subckt idac VDD VSS IREF IOUT D0 D1 D2 D3 D4 D5 D6 D7

* reference input, bias and supply loads
rref  IREF VSS 100k
rbias VDD  VBN 1meg
rvbn  VBN  VSS 1meg

* unit sinks, 0.5 uA per LSB with the bit at vdd
gbit0 X VSS D0 VSS {0.5u * 1 / vdd}
gbit1 X VSS D1 VSS {0.5u * 2 / vdd}
gbit2 X VSS D2 VSS {0.5u * 4 / vdd}
gbit3 X VSS D3 VSS {0.5u * 8 / vdd}
gbit4 X VSS D4 VSS {0.5u * 16 / vdd}
gbit5 X VSS D5 VSS {0.5u * 32 / vdd}
gbit6 X VSS D6 VSS {0.5u * 64 / vdd}
gbit7 X VSS D7 VSS {0.5u * 128 / vdd}

* cascode: 0.1 mS into 100 kOhm and 1.59 pF at X, 100 MOhm output resistance
xmc  IOUT VG X VSS sky130_fd_pr__nfet_g5v0d10v5
rout IOUT VSS 100meg
rx  X VSS 100k
cx  X VSS 1.59p

* amplifier: 0.1 mS into 1 MOhm and 149 pF, plus the cascode's 10 pF gate
vref  VREF VSS dc 0.5
gamp  VG VSS X VREF 1e-4
ramp  VG VSS 1meg
camp  VG VSS 149p
.ends idac
