* compliance bench: code 255, output swept from 0.4 V to the supply in 50 mV steps
vdd  vdd  0    {vdd}
iref 0    iref dc 2u
vout out  0    dc 1.65 ac 1

vd0 d0 0 dc {vdd}
vd1 d1 0 dc {vdd}
vd2 d2 0 dc {vdd}
vd3 d3 0 dc {vdd}
vd4 d4 0 dc {vdd}
vd5 d5 0 dc {vdd}
vd6 d6 0 dc {vdd}
vd7 d7 0 dc {vdd}

xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac

.options klu reltol=1e-5
.csparam vdd_end = {vdd}

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
dc vout 0.4 $&vdd_end 0.05
let isink = -i(vout)
wrdata compliance.txt isink

* small-signal output resistance at 1.65 V from the admittance at 1 Hz; a
* difference of two DC points resolves it no better than the tolerances
ac lin 1 1 1
let rout_mohm = -1e-6 / real(i(vout))
print rout_mohm
.endc
.end
