* write-loop crossover f_c = (M1 / Md) gm1 / (2 pi CH) with CH at its high corner: ch and in held at five
* levels in write and a current driven into x, gm1 and M1 / Md read where M1 passes the peak current

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vzero zero 0 0
vwrite wr 0 {vdd}
.include cells_ch.spice

* the sweep source gives the current into every x in uA; x is reached by its flattened name
vdrive drive 0 0
i1 vdd b1 1u
vc1 c1 0 {vin_lo}
co1 o1 0 1p
x1 vdd 0 c1 o1 b1 vrst wr zero zero c1 peakdet_ch
gx1 0 x1.x drive 0 1e-6
i2 vdd b2 1u
vc2 c2 0 {vin_lo + 0.05}
co2 o2 0 1p
x2 vdd 0 c2 o2 b2 vrst wr zero zero c2 peakdet_ch
gx2 0 x2.x drive 0 1e-6
i3 vdd b3 1u
vc3 c3 0 {(vin_lo + vin_hi) / 2}
co3 o3 0 1p
x3 vdd 0 c3 o3 b3 vrst wr zero zero c3 peakdet_ch
gx3 0 x3.x drive 0 1e-6
i4 vdd b4 1u
vc4 c4 0 {vin_hi - 0.05}
co4 o4 0 1p
x4 vdd 0 c4 o4 b4 vrst wr zero zero c4 peakdet_ch
gx4 0 x4.x drive 0 1e-6
i5 vdd b5 1u
vc5 c5 0 {vin_hi}
co5 o5 0 1p
x5 vdd 0 c5 o5 b5 vrst wr zero zero c5 peakdet_ch
gx5 0 x5.x drive 0 1e-6

.csparam peak = 7.0935e-6
.csparam ch_high = 2.64e-12

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
save all @n.x1.xkb1.nsg13_lv_pmos[ids] @n.x1.xkb2.nsg13_lv_pmos[ids] @n.x1.xkb3.nsg13_lv_pmos[ids] @n.x1.xkb4.nsg13_lv_pmos[ids] @n.x1.xka1.nsg13_lv_pmos[ids] @n.x1.xka2.nsg13_lv_pmos[ids] @n.x1.xaina1.nsg13_lv_nmos[gm] @n.x1.xaina2.nsg13_lv_nmos[gm] @n.x1.xainb1.nsg13_lv_nmos[gm] @n.x1.xainb2.nsg13_lv_nmos[gm] @n.x1.xaipa1.nsg13_lv_pmos[gm] @n.x1.xaipa2.nsg13_lv_pmos[gm] @n.x1.xaipb1.nsg13_lv_pmos[gm] @n.x1.xaipb2.nsg13_lv_pmos[gm] @n.x2.xkb1.nsg13_lv_pmos[ids] @n.x2.xkb2.nsg13_lv_pmos[ids] @n.x2.xkb3.nsg13_lv_pmos[ids] @n.x2.xkb4.nsg13_lv_pmos[ids] @n.x2.xka1.nsg13_lv_pmos[ids] @n.x2.xka2.nsg13_lv_pmos[ids] @n.x2.xaina1.nsg13_lv_nmos[gm] @n.x2.xaina2.nsg13_lv_nmos[gm] @n.x2.xainb1.nsg13_lv_nmos[gm] @n.x2.xainb2.nsg13_lv_nmos[gm] @n.x2.xaipa1.nsg13_lv_pmos[gm] @n.x2.xaipa2.nsg13_lv_pmos[gm] @n.x2.xaipb1.nsg13_lv_pmos[gm] @n.x2.xaipb2.nsg13_lv_pmos[gm] @n.x3.xkb1.nsg13_lv_pmos[ids] @n.x3.xkb2.nsg13_lv_pmos[ids] @n.x3.xkb3.nsg13_lv_pmos[ids] @n.x3.xkb4.nsg13_lv_pmos[ids] @n.x3.xka1.nsg13_lv_pmos[ids] @n.x3.xka2.nsg13_lv_pmos[ids] @n.x3.xaina1.nsg13_lv_nmos[gm] @n.x3.xaina2.nsg13_lv_nmos[gm] @n.x3.xainb1.nsg13_lv_nmos[gm] @n.x3.xainb2.nsg13_lv_nmos[gm] @n.x3.xaipa1.nsg13_lv_pmos[gm] @n.x3.xaipa2.nsg13_lv_pmos[gm] @n.x3.xaipb1.nsg13_lv_pmos[gm] @n.x3.xaipb2.nsg13_lv_pmos[gm] @n.x4.xkb1.nsg13_lv_pmos[ids] @n.x4.xkb2.nsg13_lv_pmos[ids] @n.x4.xkb3.nsg13_lv_pmos[ids] @n.x4.xkb4.nsg13_lv_pmos[ids] @n.x4.xka1.nsg13_lv_pmos[ids] @n.x4.xka2.nsg13_lv_pmos[ids] @n.x4.xaina1.nsg13_lv_nmos[gm] @n.x4.xaina2.nsg13_lv_nmos[gm] @n.x4.xainb1.nsg13_lv_nmos[gm] @n.x4.xainb2.nsg13_lv_nmos[gm] @n.x4.xaipa1.nsg13_lv_pmos[gm] @n.x4.xaipa2.nsg13_lv_pmos[gm] @n.x4.xaipb1.nsg13_lv_pmos[gm] @n.x4.xaipb2.nsg13_lv_pmos[gm] @n.x5.xkb1.nsg13_lv_pmos[ids] @n.x5.xkb2.nsg13_lv_pmos[ids] @n.x5.xkb3.nsg13_lv_pmos[ids] @n.x5.xkb4.nsg13_lv_pmos[ids] @n.x5.xka1.nsg13_lv_pmos[ids] @n.x5.xka2.nsg13_lv_pmos[ids] @n.x5.xaina1.nsg13_lv_nmos[gm] @n.x5.xaina2.nsg13_lv_nmos[gm] @n.x5.xainb1.nsg13_lv_nmos[gm] @n.x5.xainb2.nsg13_lv_nmos[gm] @n.x5.xaipa1.nsg13_lv_pmos[gm] @n.x5.xaipa2.nsg13_lv_pmos[gm] @n.x5.xaipb1.nsg13_lv_pmos[gm] @n.x5.xaipb2.nsg13_lv_pmos[gm]
dc vdrive -1 12 0.05
let ch_f = @c.x1.xch.c1[capacitance]
print ch_f

let m1_1 = @n.x1.xkb1.nsg13_lv_pmos[ids] + @n.x1.xkb2.nsg13_lv_pmos[ids] + @n.x1.xkb3.nsg13_lv_pmos[ids] + @n.x1.xkb4.nsg13_lv_pmos[ids]
let md_1 = @n.x1.xka1.nsg13_lv_pmos[ids] + @n.x1.xka2.nsg13_lv_pmos[ids]
let ratio_1 = m1_1 / md_1
let gn_1 = @n.x1.xaina1.nsg13_lv_nmos[gm] + @n.x1.xaina2.nsg13_lv_nmos[gm]
let gp_1 = @n.x1.xaipa1.nsg13_lv_pmos[gm] + @n.x1.xaipa2.nsg13_lv_pmos[gm]
let gnb_1 = @n.x1.xainb1.nsg13_lv_nmos[gm] + @n.x1.xainb2.nsg13_lv_nmos[gm]
let gpb_1 = @n.x1.xaipb1.nsg13_lv_pmos[gm] + @n.x1.xaipb2.nsg13_lv_pmos[gm]
let into_1 = i(vc1)
meas dc largest_1 max into_1 > /dev/null
meas dc ix_1 find v(drive) when into_1=peak > /dev/null
meas dc r_1 find ratio_1 when into_1=peak > /dev/null
meas dc n_1 find gn_1 when into_1=peak > /dev/null
meas dc p_1 find gp_1 when into_1=peak > /dev/null
meas dc nb_1 find gnb_1 when into_1=peak > /dev/null
meas dc pb_1 find gpb_1 when into_1=peak > /dev/null
let level_v_1 = v(c1)[0]
let largest_ua_1 = 1e6 * largest_1
let ix_ua_1 = ix_1
let m1_over_md_1 = r_1
let gm_n_us_1 = 1e6 * n_1
let gm_p_us_1 = 1e6 * p_1
let gm_n_nn_us_1 = 1e6 * nb_1
let gm_p_nn_us_1 = 1e6 * pb_1
let fc_n_mhz_1 = 1e-6 * r_1 * n_1 / (2 * pi * ch_high)
let fc_p_mhz_1 = 1e-6 * r_1 * p_1 / (2 * pi * ch_high)
let fc_both_mhz_1 = 1e-6 * r_1 * (n_1 + p_1) / (2 * pi * ch_high)
print level_v_1 largest_ua_1 ix_ua_1 m1_over_md_1 gm_n_us_1 gm_p_us_1 gm_n_nn_us_1 gm_p_nn_us_1
print fc_n_mhz_1 fc_p_mhz_1 fc_both_mhz_1

let m1_2 = @n.x2.xkb1.nsg13_lv_pmos[ids] + @n.x2.xkb2.nsg13_lv_pmos[ids] + @n.x2.xkb3.nsg13_lv_pmos[ids] + @n.x2.xkb4.nsg13_lv_pmos[ids]
let md_2 = @n.x2.xka1.nsg13_lv_pmos[ids] + @n.x2.xka2.nsg13_lv_pmos[ids]
let ratio_2 = m1_2 / md_2
let gn_2 = @n.x2.xaina1.nsg13_lv_nmos[gm] + @n.x2.xaina2.nsg13_lv_nmos[gm]
let gp_2 = @n.x2.xaipa1.nsg13_lv_pmos[gm] + @n.x2.xaipa2.nsg13_lv_pmos[gm]
let gnb_2 = @n.x2.xainb1.nsg13_lv_nmos[gm] + @n.x2.xainb2.nsg13_lv_nmos[gm]
let gpb_2 = @n.x2.xaipb1.nsg13_lv_pmos[gm] + @n.x2.xaipb2.nsg13_lv_pmos[gm]
let into_2 = i(vc2)
meas dc largest_2 max into_2 > /dev/null
meas dc ix_2 find v(drive) when into_2=peak > /dev/null
meas dc r_2 find ratio_2 when into_2=peak > /dev/null
meas dc n_2 find gn_2 when into_2=peak > /dev/null
meas dc p_2 find gp_2 when into_2=peak > /dev/null
meas dc nb_2 find gnb_2 when into_2=peak > /dev/null
meas dc pb_2 find gpb_2 when into_2=peak > /dev/null
let level_v_2 = v(c2)[0]
let largest_ua_2 = 1e6 * largest_2
let ix_ua_2 = ix_2
let m1_over_md_2 = r_2
let gm_n_us_2 = 1e6 * n_2
let gm_p_us_2 = 1e6 * p_2
let gm_n_nn_us_2 = 1e6 * nb_2
let gm_p_nn_us_2 = 1e6 * pb_2
let fc_n_mhz_2 = 1e-6 * r_2 * n_2 / (2 * pi * ch_high)
let fc_p_mhz_2 = 1e-6 * r_2 * p_2 / (2 * pi * ch_high)
let fc_both_mhz_2 = 1e-6 * r_2 * (n_2 + p_2) / (2 * pi * ch_high)
print level_v_2 largest_ua_2 ix_ua_2 m1_over_md_2 gm_n_us_2 gm_p_us_2 gm_n_nn_us_2 gm_p_nn_us_2
print fc_n_mhz_2 fc_p_mhz_2 fc_both_mhz_2

let m1_3 = @n.x3.xkb1.nsg13_lv_pmos[ids] + @n.x3.xkb2.nsg13_lv_pmos[ids] + @n.x3.xkb3.nsg13_lv_pmos[ids] + @n.x3.xkb4.nsg13_lv_pmos[ids]
let md_3 = @n.x3.xka1.nsg13_lv_pmos[ids] + @n.x3.xka2.nsg13_lv_pmos[ids]
let ratio_3 = m1_3 / md_3
let gn_3 = @n.x3.xaina1.nsg13_lv_nmos[gm] + @n.x3.xaina2.nsg13_lv_nmos[gm]
let gp_3 = @n.x3.xaipa1.nsg13_lv_pmos[gm] + @n.x3.xaipa2.nsg13_lv_pmos[gm]
let gnb_3 = @n.x3.xainb1.nsg13_lv_nmos[gm] + @n.x3.xainb2.nsg13_lv_nmos[gm]
let gpb_3 = @n.x3.xaipb1.nsg13_lv_pmos[gm] + @n.x3.xaipb2.nsg13_lv_pmos[gm]
let into_3 = i(vc3)
meas dc largest_3 max into_3 > /dev/null
meas dc ix_3 find v(drive) when into_3=peak > /dev/null
meas dc r_3 find ratio_3 when into_3=peak > /dev/null
meas dc n_3 find gn_3 when into_3=peak > /dev/null
meas dc p_3 find gp_3 when into_3=peak > /dev/null
meas dc nb_3 find gnb_3 when into_3=peak > /dev/null
meas dc pb_3 find gpb_3 when into_3=peak > /dev/null
let level_v_3 = v(c3)[0]
let largest_ua_3 = 1e6 * largest_3
let ix_ua_3 = ix_3
let m1_over_md_3 = r_3
let gm_n_us_3 = 1e6 * n_3
let gm_p_us_3 = 1e6 * p_3
let gm_n_nn_us_3 = 1e6 * nb_3
let gm_p_nn_us_3 = 1e6 * pb_3
let fc_n_mhz_3 = 1e-6 * r_3 * n_3 / (2 * pi * ch_high)
let fc_p_mhz_3 = 1e-6 * r_3 * p_3 / (2 * pi * ch_high)
let fc_both_mhz_3 = 1e-6 * r_3 * (n_3 + p_3) / (2 * pi * ch_high)
print level_v_3 largest_ua_3 ix_ua_3 m1_over_md_3 gm_n_us_3 gm_p_us_3 gm_n_nn_us_3 gm_p_nn_us_3
print fc_n_mhz_3 fc_p_mhz_3 fc_both_mhz_3

let m1_4 = @n.x4.xkb1.nsg13_lv_pmos[ids] + @n.x4.xkb2.nsg13_lv_pmos[ids] + @n.x4.xkb3.nsg13_lv_pmos[ids] + @n.x4.xkb4.nsg13_lv_pmos[ids]
let md_4 = @n.x4.xka1.nsg13_lv_pmos[ids] + @n.x4.xka2.nsg13_lv_pmos[ids]
let ratio_4 = m1_4 / md_4
let gn_4 = @n.x4.xaina1.nsg13_lv_nmos[gm] + @n.x4.xaina2.nsg13_lv_nmos[gm]
let gp_4 = @n.x4.xaipa1.nsg13_lv_pmos[gm] + @n.x4.xaipa2.nsg13_lv_pmos[gm]
let gnb_4 = @n.x4.xainb1.nsg13_lv_nmos[gm] + @n.x4.xainb2.nsg13_lv_nmos[gm]
let gpb_4 = @n.x4.xaipb1.nsg13_lv_pmos[gm] + @n.x4.xaipb2.nsg13_lv_pmos[gm]
let into_4 = i(vc4)
meas dc largest_4 max into_4 > /dev/null
meas dc ix_4 find v(drive) when into_4=peak > /dev/null
meas dc r_4 find ratio_4 when into_4=peak > /dev/null
meas dc n_4 find gn_4 when into_4=peak > /dev/null
meas dc p_4 find gp_4 when into_4=peak > /dev/null
meas dc nb_4 find gnb_4 when into_4=peak > /dev/null
meas dc pb_4 find gpb_4 when into_4=peak > /dev/null
let level_v_4 = v(c4)[0]
let largest_ua_4 = 1e6 * largest_4
let ix_ua_4 = ix_4
let m1_over_md_4 = r_4
let gm_n_us_4 = 1e6 * n_4
let gm_p_us_4 = 1e6 * p_4
let gm_n_nn_us_4 = 1e6 * nb_4
let gm_p_nn_us_4 = 1e6 * pb_4
let fc_n_mhz_4 = 1e-6 * r_4 * n_4 / (2 * pi * ch_high)
let fc_p_mhz_4 = 1e-6 * r_4 * p_4 / (2 * pi * ch_high)
let fc_both_mhz_4 = 1e-6 * r_4 * (n_4 + p_4) / (2 * pi * ch_high)
print level_v_4 largest_ua_4 ix_ua_4 m1_over_md_4 gm_n_us_4 gm_p_us_4 gm_n_nn_us_4 gm_p_nn_us_4
print fc_n_mhz_4 fc_p_mhz_4 fc_both_mhz_4

let m1_5 = @n.x5.xkb1.nsg13_lv_pmos[ids] + @n.x5.xkb2.nsg13_lv_pmos[ids] + @n.x5.xkb3.nsg13_lv_pmos[ids] + @n.x5.xkb4.nsg13_lv_pmos[ids]
let md_5 = @n.x5.xka1.nsg13_lv_pmos[ids] + @n.x5.xka2.nsg13_lv_pmos[ids]
let ratio_5 = m1_5 / md_5
let gn_5 = @n.x5.xaina1.nsg13_lv_nmos[gm] + @n.x5.xaina2.nsg13_lv_nmos[gm]
let gp_5 = @n.x5.xaipa1.nsg13_lv_pmos[gm] + @n.x5.xaipa2.nsg13_lv_pmos[gm]
let gnb_5 = @n.x5.xainb1.nsg13_lv_nmos[gm] + @n.x5.xainb2.nsg13_lv_nmos[gm]
let gpb_5 = @n.x5.xaipb1.nsg13_lv_pmos[gm] + @n.x5.xaipb2.nsg13_lv_pmos[gm]
let into_5 = i(vc5)
meas dc largest_5 max into_5 > /dev/null
meas dc ix_5 find v(drive) when into_5=peak > /dev/null
meas dc r_5 find ratio_5 when into_5=peak > /dev/null
meas dc n_5 find gn_5 when into_5=peak > /dev/null
meas dc p_5 find gp_5 when into_5=peak > /dev/null
meas dc nb_5 find gnb_5 when into_5=peak > /dev/null
meas dc pb_5 find gpb_5 when into_5=peak > /dev/null
let level_v_5 = v(c5)[0]
let largest_ua_5 = 1e6 * largest_5
let ix_ua_5 = ix_5
let m1_over_md_5 = r_5
let gm_n_us_5 = 1e6 * n_5
let gm_p_us_5 = 1e6 * p_5
let gm_n_nn_us_5 = 1e6 * nb_5
let gm_p_nn_us_5 = 1e6 * pb_5
let fc_n_mhz_5 = 1e-6 * r_5 * n_5 / (2 * pi * ch_high)
let fc_p_mhz_5 = 1e-6 * r_5 * p_5 / (2 * pi * ch_high)
let fc_both_mhz_5 = 1e-6 * r_5 * (n_5 + p_5) / (2 * pi * ch_high)
print level_v_5 largest_ua_5 ix_ua_5 m1_over_md_5 gm_n_us_5 gm_p_us_5 gm_n_nn_us_5 gm_p_nn_us_5
print fc_n_mhz_5 fc_p_mhz_5 fc_both_mhz_5
.endc

.end
