* compliance bench: code 255, output swept from 0.4 V to the supply in 50 mV steps
vdd  vdd  0    {vdd}
iref 0    iref dc 2u
vout out  0    dc 1.65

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

* two points 5 mV either side of 1.65 V for rout, appended
set appendwrite
unset wr_vecnames
dc vout 1.645 1.655 0.01
let isink = -i(vout)
wrdata compliance.txt isink
.endc
.end
