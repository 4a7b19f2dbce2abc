* mirror bench: 1:4 ratioed mirror, 2 uA in, output held at the input's drain voltage
vdd  vdd  0  {vdd}
iin  vdd  dr  dc 2u
xdut dr do 0 0 mirror_1to4

* the output follows the reference drain, and vsense reads its current
ehold hold 0 dr 0 1
vsense hold do dc 0

.control
op
let ratio = i(vsense) / 2e-6
let error = 100 * abs(ratio / 4 - 1)
let signed = 100 * (ratio / 4 - 1)
let vref = v(dr)
echo "ratio_error_pct = $&error"
echo "ratio_signed_pct = $&signed"
echo "reference_v = $&vref"
.endc
.end
