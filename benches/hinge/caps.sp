* ratio error of the unit-capacitor arrays, each top plate against the bottom plate

* bottom plates driven, every top plate held at ground through its own probe
vbot11 bot11 0 dc {vdd} ac 1
va0 a0 0 0
va1 a1 0 0
xa a0 a1 bot11 caps_11

vbot124 bot124 0 dc {vdd} ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
xb b0 b1 b2 bot124 caps_124

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitance in fF from the probe current at 1 V
let c_caps11_t0_ff = abs(imag(i(va0))) / omega * 1e15
let c_caps11_t1_ff = abs(imag(i(va1))) / omega * 1e15
let c_caps124_t0_ff = abs(imag(i(vb0))) / omega * 1e15
let c_caps124_t1_ff = abs(imag(i(vb1))) / omega * 1e15
let c_caps124_t2_ff = abs(imag(i(vb2))) / omega * 1e15
echo "c_caps11_t0_ff = $&c_caps11_t0_ff"
echo "c_caps11_t1_ff = $&c_caps11_t1_ff"
echo "c_caps124_t0_ff = $&c_caps124_t0_ff"
echo "c_caps124_t1_ff = $&c_caps124_t1_ff"
echo "c_caps124_t2_ff = $&c_caps124_t2_ff"

* each group against the one of fewest units
let ratio_error_pct = abs(c_caps11_t1_ff / c_caps11_t0_ff - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
let ratio_error_pct = abs((c_caps124_t1_ff / c_caps124_t0_ff) / 2 - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
let ratio_error_pct = abs((c_caps124_t2_ff / c_caps124_t0_ff) / 4 - 1) * 100
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
