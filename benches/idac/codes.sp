* codes bench: code swept 0 to 255, output held at 1.65 V
vdd   vdd  0    {vdd}
iref  0    iref dc 2u
vout  out  0    dc 1.65
vcode code 0    dc 0

* bit n of round(code), at vdd when set
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1)   - 2 * floor((v(code) + 0.5) / 2))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2)   - 2 * floor((v(code) + 0.5) / 4))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4)   - 2 * floor((v(code) + 0.5) / 8))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8)   - 2 * floor((v(code) + 0.5) / 16))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16)  - 2 * floor((v(code) + 0.5) / 32))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32)  - 2 * floor((v(code) + 0.5) / 64))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64)  - 2 * floor((v(code) + 0.5) / 128))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))

xdut vdd 0 iref out d0 d1 d2 d3 d4 d5 d6 d7 idac

.options klu reltol=1e-5

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
dc vcode 0 255 1
let isink = -i(vout)
wrdata codes.txt isink
.endc
.end
