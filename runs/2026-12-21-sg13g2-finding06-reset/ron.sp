* on-resistance of the reset stack from ch to vrst, ch held by a source at three levels, operating point

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vreset rst 0 {vdd}
.include cells_ch.spice

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
vc1 c1 0 {vin_lo - 0.05 + 0.001}
vc2 c2 0 {(vin_lo + vin_hi) / 2}
vc3 c3 0 {vin_hi}
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
x1 vdd 0 low o1 b1 vrst zero zero rst c1 peakdet_ch
x2 vdd 0 low o2 b2 vrst zero zero rst c2 peakdet_ch
x3 vdd 0 low o3 b3 vrst zero zero rst c3 peakdet_ch

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
op
let ron_kohm_1 = 1e-3 * (v(c1) - v(vrst)) / -i(vc1)
let ron_kohm_2 = 1e-3 * (v(c2) - v(vrst)) / -i(vc2)
let ron_kohm_3 = 1e-3 * (v(c3) - v(vrst)) / -i(vc3)
let ch_f = @c.x1.xch.c1[capacitance]
let limit_kohm = 1e-3 * 1e-6 / (9.5 * ch_f)
let limit_drawn_kohm = 1e-3 * 1e-6 / (9.5 * 2.4e-12)
print ron_kohm_1 ron_kohm_2 ron_kohm_3 ch_f limit_kohm limit_drawn_kohm
.endc

.end
