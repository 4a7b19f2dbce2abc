* step bench: code 0 to 255 at 100 ns with 1 ns edges, output held at 1.65 V
vdd  vdd  0    {vdd}
iref 0    iref dc 2u
vout out  0    dc 1.65

* the post script takes the edge at 100 ns; dc 0 is the code the final operating point alters
vd0 d0 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd1 d1 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd2 d2 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd3 d3 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd4 d4 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd5 d5 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd6 d6 0 dc 0 pwl(0 0 100n 0 101n {vdd})
vd7 d7 0 dc 0 pwl(0 0 100n 0 101n {vdd})

xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac

.options klu method=gear
.tran 1n 3u 0 5n

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
run
let isink = -i(vout)
wrdata step.txt isink v(xdut.vg) v(xdut.vbn)

* operating point at code 255, the final value of the step
let top = @vdd[dc]
alter @vd0[dc] = top
alter @vd1[dc] = top
alter @vd2[dc] = top
alter @vd3[dc] = top
alter @vd4[dc] = top
alter @vd5[dc] = top
alter @vd6[dc] = top
alter @vd7[dc] = top
op
let isink = -i(vout)
wrdata final.txt isink v(xdut.vg) v(xdut.vbn)
.endc
.end
