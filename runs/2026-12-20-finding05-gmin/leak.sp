* leakage into ch in the read phase, ch held by a source at three levels, operating point

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vread rd 0 {vdd}
.include cells_ch.spice

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
vc1 c1 0 0.3
vc2 c2 0 0.9
vc3 c3 0 1.5
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
x1 vdd 0 low o1 b1 vrst zero rd zero c1 peakdet_ch
x2 vdd 0 low o2 b2 vrst zero rd zero c2 peakdet_ch
x3 vdd 0 low o3 b3 vrst zero rd zero c3 peakdet_ch

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
op
* current the devices push into ch, positive upwards
let leak_pa_1 = 1e12 * i(vc1)
let leak_pa_2 = 1e12 * i(vc2)
let leak_pa_3 = 1e12 * i(vc3)
let ch_f = @c.x1.xch.c1[capacitance]
let rate_mv_s_1 = 1e3 * i(vc1) / ch_f
let rate_mv_s_2 = 1e3 * i(vc2) / ch_f
let rate_mv_s_3 = 1e3 * i(vc3) / ch_f
let out_minus_ch_mv_3 = 1e3 * (v(o3) - v(c3))
print leak_pa_1 leak_pa_2 leak_pa_3 rate_mv_s_1 rate_mv_s_2 rate_mv_s_3 ch_f out_minus_ch_mv_3
.endc

.end
