* leakage into ch in the read phase, ch held by a source at four levels, operating point

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vread rd 0 {vdd}
.include cells_ch.spice

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
i4 vdd b4 1u
vc1 c1 0 {vin_lo}
vc2 c2 0 0.25
vc3 c3 0 {(vin_lo + vin_hi) / 2}
vc4 c4 0 {vin_hi}
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
co4 o4 0 1p
x1 vdd 0 low o1 b1 vrst zero rd zero c1 peakdet_ch
x2 vdd 0 low o2 b2 vrst zero rd zero c2 peakdet_ch
x3 vdd 0 low o3 b3 vrst zero rd zero c3 peakdet_ch
x4 vdd 0 low o4 b4 vrst zero rd zero c4 peakdet_ch

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
op
* current the devices push into ch, positive upwards
let ch_f = @c.x1.xch.c1[capacitance]
let level_v_1 = v(c1)
let level_v_2 = v(c2)
let level_v_3 = v(c3)
let level_v_4 = v(c4)
let leak_pa_1 = 1e12 * i(vc1)
let leak_pa_2 = 1e12 * i(vc2)
let leak_pa_3 = 1e12 * i(vc3)
let leak_pa_4 = 1e12 * i(vc4)
let rate_mv_s_1 = 1e3 * i(vc1) / ch_f
let rate_mv_s_2 = 1e3 * i(vc2) / ch_f
let rate_mv_s_3 = 1e3 * i(vc3) / ch_f
let rate_mv_s_4 = 1e3 * i(vc4) / ch_f
* gate current pushed into ch by the input units, whose gates are on ch, and by the dummies S1D, whose
* source and drain are both ch; the kit's pmos reports its terminal currents with the sign turned
let gates_pa_1 = 1e12 * (@n.x1.xaipa1.nsg13_lv_pmos[ige] + @n.x1.xaipa2.nsg13_lv_pmos[ige] - @n.x1.xaina1.nsg13_lv_nmos[ige] - @n.x1.xaina2.nsg13_lv_nmos[ige])
let dummies_pa_1 = 1e12 * (@n.x1.xs1dn.nsg13_lv_nmos[ige] - @n.x1.xs1dp.nsg13_lv_pmos[ige])
let gates_pa_2 = 1e12 * (@n.x2.xaipa1.nsg13_lv_pmos[ige] + @n.x2.xaipa2.nsg13_lv_pmos[ige] - @n.x2.xaina1.nsg13_lv_nmos[ige] - @n.x2.xaina2.nsg13_lv_nmos[ige])
let dummies_pa_2 = 1e12 * (@n.x2.xs1dn.nsg13_lv_nmos[ige] - @n.x2.xs1dp.nsg13_lv_pmos[ige])
let gates_pa_3 = 1e12 * (@n.x3.xaipa1.nsg13_lv_pmos[ige] + @n.x3.xaipa2.nsg13_lv_pmos[ige] - @n.x3.xaina1.nsg13_lv_nmos[ige] - @n.x3.xaina2.nsg13_lv_nmos[ige])
let dummies_pa_3 = 1e12 * (@n.x3.xs1dn.nsg13_lv_nmos[ige] - @n.x3.xs1dp.nsg13_lv_pmos[ige])
let gates_pa_4 = 1e12 * (@n.x4.xaipa1.nsg13_lv_pmos[ige] + @n.x4.xaipa2.nsg13_lv_pmos[ige] - @n.x4.xaina1.nsg13_lv_nmos[ige] - @n.x4.xaina2.nsg13_lv_nmos[ige])
let dummies_pa_4 = 1e12 * (@n.x4.xs1dn.nsg13_lv_nmos[ige] - @n.x4.xs1dp.nsg13_lv_pmos[ige])
let out_minus_ch_mv_1 = 1e3 * (v(o1) - v(c1))
let out_minus_ch_mv_2 = 1e3 * (v(o2) - v(c2))
let out_minus_ch_mv_3 = 1e3 * (v(o3) - v(c3))
let out_minus_ch_mv_4 = 1e3 * (v(o4) - v(c4))
print ch_f
print level_v_1 leak_pa_1 rate_mv_s_1 gates_pa_1 dummies_pa_1 out_minus_ch_mv_1
print level_v_2 leak_pa_2 rate_mv_s_2 gates_pa_2 dummies_pa_2 out_minus_ch_mv_2
print level_v_3 leak_pa_3 rate_mv_s_3 gates_pa_3 dummies_pa_3 out_minus_ch_mv_3
print level_v_4 leak_pa_4 rate_mv_s_4 gates_pa_4 dummies_pa_4 out_minus_ch_mv_4
.endc

.end
