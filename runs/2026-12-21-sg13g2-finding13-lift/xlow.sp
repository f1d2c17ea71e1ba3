* lifted node in write with x held at vss, ch and in at the bottom, the middle and the top of the range, operating point

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vzero zero 0 0
vwrite wr 0 {vdd}
.include cells_ch.spice

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
vc1 c1 0 {vin_lo}
vc2 c2 0 {(vin_lo + vin_hi) / 2}
vc3 c3 0 {vin_hi}
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
x1 vdd 0 c1 o1 b1 vrst wr zero zero c1 peakdet_ch
x2 vdd 0 c2 o2 b2 vrst wr zero zero c2 peakdet_ch
x3 vdd 0 c3 o3 b3 vrst wr zero zero c3 peakdet_ch

* x is reached by its flattened name
vx1 x1.x 0 0
vx2 x2.x 0 0
vx3 x3.x 0 0

.control
set num_threads=1
set numdgt=10
op
let lift_v_1 = v(x1.lift)
let dn_v_1 = v(x1.dn)
let mn_pa_1 = 1e12 * (@n.x1.xwb1.nsg13_lv_nmos[ids] + @n.x1.xwb2.nsg13_lv_nmos[ids])
let m1_pa_1 = 1e12 * (@n.x1.xkb1.nsg13_lv_pmos[ids] + @n.x1.xkb2.nsg13_lv_pmos[ids] + @n.x1.xkb3.nsg13_lv_pmos[ids] + @n.x1.xkb4.nsg13_lv_pmos[ids])
let wxc_v_1 = v(x1.wxc)
print lift_v_1 dn_v_1 mn_pa_1 m1_pa_1 wxc_v_1
let lift_v_2 = v(x2.lift)
let dn_v_2 = v(x2.dn)
let mn_pa_2 = 1e12 * (@n.x2.xwb1.nsg13_lv_nmos[ids] + @n.x2.xwb2.nsg13_lv_nmos[ids])
let m1_pa_2 = 1e12 * (@n.x2.xkb1.nsg13_lv_pmos[ids] + @n.x2.xkb2.nsg13_lv_pmos[ids] + @n.x2.xkb3.nsg13_lv_pmos[ids] + @n.x2.xkb4.nsg13_lv_pmos[ids])
let wxc_v_2 = v(x2.wxc)
print lift_v_2 dn_v_2 mn_pa_2 m1_pa_2 wxc_v_2
let lift_v_3 = v(x3.lift)
let dn_v_3 = v(x3.dn)
let mn_pa_3 = 1e12 * (@n.x3.xwb1.nsg13_lv_nmos[ids] + @n.x3.xwb2.nsg13_lv_nmos[ids])
let m1_pa_3 = 1e12 * (@n.x3.xkb1.nsg13_lv_pmos[ids] + @n.x3.xkb2.nsg13_lv_pmos[ids] + @n.x3.xkb3.nsg13_lv_pmos[ids] + @n.x3.xkb4.nsg13_lv_pmos[ids])
let wxc_v_3 = v(x3.wxc)
print lift_v_3 dn_v_3 mn_pa_3 m1_pa_3 wxc_v_3
.endc

.end
