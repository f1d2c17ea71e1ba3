* loop gain of the read buffer with 1 pF on out: the feedback switch's nn side is broken from nn by 1 MH,
* and nn is driven through 1 F, so the operating point is the closed loop's; ch held by a source at three levels

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vread rd 0 {vdd}
.include cells_loop.spice

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
vc1 c1 0 {vin_lo}
vc2 c2 0 {(vin_lo + vin_hi) / 2}
vc3 c3 0 {vin_hi}
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
x1 vdd 0 low o1 b1 vrst zero rd zero c1 n1 f1 peakdet_loop
x2 vdd 0 low o2 b2 vrst zero rd zero c2 n2 f2 peakdet_loop
x3 vdd 0 low o3 b3 vrst zero rd zero c3 n3 f3 peakdet_loop
lb1 f1 n1 1e6
lb2 f2 n2 1e6
lb3 f3 n3 1e6
cb1 n1 j1 1
cb2 n2 j2 1
cb3 n3 j3 1
vj1 j1 0 dc 0 ac 1
vj2 j2 0 dc 0 ac 1
vj3 j3 0 dc 0 ac 1

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
op
let out_minus_ch_mv_1 = 1e3 * (v(o1) - v(c1))
let out_minus_ch_mv_2 = 1e3 * (v(o2) - v(c2))
let out_minus_ch_mv_3 = 1e3 * (v(o3) - v(c3))
print out_minus_ch_mv_1 out_minus_ch_mv_2 out_minus_ch_mv_3
ac dec 50 10 1e10

* loop gain -v(f)/v(n), its phase continuous from 0 at 10 Hz
let gain1 = db(v(f1) / v(n1))
let gain2 = db(v(f2) / v(n2))
let gain3 = db(v(f3) / v(n3))
let phase1 = 180 / pi * cph(-v(f1) / v(n1))
let phase2 = 180 / pi * cph(-v(f2) / v(n2))
let phase3 = 180 / pi * cph(-v(f3) / v(n3))
meas ac fc1 when gain1=0 fall=1
meas ac fc2 when gain2=0 fall=1
meas ac fc3 when gain3=0 fall=1
meas ac ph1 find phase1 at=fc1
meas ac ph2 find phase2 at=fc2
meas ac ph3 find phase3 at=fc3
meas ac dc1 find gain1 at=10
meas ac dc2 find gain2 at=10
meas ac dc3 find gain3 at=10
let pm_deg_1 = 180 + ph1
let pm_deg_2 = 180 + ph2
let pm_deg_3 = 180 + ph3
let fc_mhz_1 = 1e-6 * fc1
let fc_mhz_2 = 1e-6 * fc2
let fc_mhz_3 = 1e-6 * fc3
let gain_10hz_db_1 = dc1
let gain_10hz_db_2 = dc2
let gain_10hz_db_3 = dc3
print fc_mhz_1 pm_deg_1 gain_10hz_db_1 fc_mhz_2 pm_deg_2 gain_10hz_db_2 fc_mhz_3 pm_deg_3 gain_10hz_db_3
.endc

.end
