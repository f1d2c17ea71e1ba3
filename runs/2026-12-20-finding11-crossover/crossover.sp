* input devices of the first stage in the write phase, settled at three input levels, for f_c = K gm1 / (2 pi CH), K = 2
.include cells.spice

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vzero zero 0 0
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd})

* in ramps from vin_lo to its level by 4 us and stays
i1 vdd b1 1u
v1 in1 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u {vin_lo})
co1 o1 0 1p
x1 vdd 0 in1 o1 b1 vrst wr zero rst peakdet
i2 vdd b2 1u
v2 in2 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u 0.9)
co2 o2 0 1p
x2 vdd 0 in2 o2 b2 vrst wr zero rst peakdet
i3 vdd b3 1u
v3 in3 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u {vin_hi})
co3 o3 0 1p
x3 vdd 0 in3 o3 b3 vrst wr zero rst peakdet

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
save @m.x1.xaina1.msky130_fd_pr__nfet_01v8[gm] @m.x1.xaina2.msky130_fd_pr__nfet_01v8[gm] @m.x1.xainb1.msky130_fd_pr__nfet_01v8[gm] @m.x1.xainb2.msky130_fd_pr__nfet_01v8[gm]
save @m.x1.xaipa1.msky130_fd_pr__pfet_01v8[gm] @m.x1.xaipa2.msky130_fd_pr__pfet_01v8[gm] @m.x1.xaipb1.msky130_fd_pr__pfet_01v8[gm] @m.x1.xaipb2.msky130_fd_pr__pfet_01v8[gm]
save @m.x2.xaina1.msky130_fd_pr__nfet_01v8[gm] @m.x2.xaina2.msky130_fd_pr__nfet_01v8[gm] @m.x2.xainb1.msky130_fd_pr__nfet_01v8[gm] @m.x2.xainb2.msky130_fd_pr__nfet_01v8[gm]
save @m.x2.xaipa1.msky130_fd_pr__pfet_01v8[gm] @m.x2.xaipa2.msky130_fd_pr__pfet_01v8[gm] @m.x2.xaipb1.msky130_fd_pr__pfet_01v8[gm] @m.x2.xaipb2.msky130_fd_pr__pfet_01v8[gm]
save @m.x3.xaina1.msky130_fd_pr__nfet_01v8[gm] @m.x3.xaina2.msky130_fd_pr__nfet_01v8[gm] @m.x3.xainb1.msky130_fd_pr__nfet_01v8[gm] @m.x3.xainb2.msky130_fd_pr__nfet_01v8[gm]
save @m.x3.xaipa1.msky130_fd_pr__pfet_01v8[gm] @m.x3.xaipa2.msky130_fd_pr__pfet_01v8[gm] @m.x3.xaipb1.msky130_fd_pr__pfet_01v8[gm] @m.x3.xaipb2.msky130_fd_pr__pfet_01v8[gm]
save v(in1) v(x1.ch) v(in2) v(x2.ch) v(in3) v(x3.ch)
tran 10n 10u 0 5n

* values at the last point, 6 us after in stops
let last = length(time) - 1
let ch_f = @c.x1.xch.c1[capacitance]
print ch_f
let in_v_1 = v(in1)[last]
let in_minus_ch_mv_1 = 1e3 * (v(in1)[last] - v(x1.ch)[last])
let ga = @m.x1.xaina1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x1.xaina2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_us_1 = 1e6 * (ga[last] + gb[last])
let ga = @m.x1.xaipa1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x1.xaipa2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_us_1 = 1e6 * (ga[last] + gb[last])
let ga = @m.x1.xainb1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x1.xainb2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_nn_us_1 = 1e6 * (ga[last] + gb[last])
let ga = @m.x1.xaipb1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x1.xaipb2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_nn_us_1 = 1e6 * (ga[last] + gb[last])
let gm1_us_1 = (gm_n_us_1 + gm_p_us_1 + gm_n_nn_us_1 + gm_p_nn_us_1) / 2
let fc_mhz_1 = 2 * gm1_us_1 / (2 * pi * ch_f) * 1e-12
print in_v_1 in_minus_ch_mv_1 gm_n_us_1 gm_p_us_1 gm_n_nn_us_1 gm_p_nn_us_1 gm1_us_1 fc_mhz_1
let in_v_2 = v(in2)[last]
let in_minus_ch_mv_2 = 1e3 * (v(in2)[last] - v(x2.ch)[last])
let ga = @m.x2.xaina1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x2.xaina2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_us_2 = 1e6 * (ga[last] + gb[last])
let ga = @m.x2.xaipa1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x2.xaipa2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_us_2 = 1e6 * (ga[last] + gb[last])
let ga = @m.x2.xainb1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x2.xainb2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_nn_us_2 = 1e6 * (ga[last] + gb[last])
let ga = @m.x2.xaipb1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x2.xaipb2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_nn_us_2 = 1e6 * (ga[last] + gb[last])
let gm1_us_2 = (gm_n_us_2 + gm_p_us_2 + gm_n_nn_us_2 + gm_p_nn_us_2) / 2
let fc_mhz_2 = 2 * gm1_us_2 / (2 * pi * ch_f) * 1e-12
print in_v_2 in_minus_ch_mv_2 gm_n_us_2 gm_p_us_2 gm_n_nn_us_2 gm_p_nn_us_2 gm1_us_2 fc_mhz_2
let in_v_3 = v(in3)[last]
let in_minus_ch_mv_3 = 1e3 * (v(in3)[last] - v(x3.ch)[last])
let ga = @m.x3.xaina1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x3.xaina2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_us_3 = 1e6 * (ga[last] + gb[last])
let ga = @m.x3.xaipa1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x3.xaipa2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_us_3 = 1e6 * (ga[last] + gb[last])
let ga = @m.x3.xainb1.msky130_fd_pr__nfet_01v8[gm]
let gb = @m.x3.xainb2.msky130_fd_pr__nfet_01v8[gm]
let gm_n_nn_us_3 = 1e6 * (ga[last] + gb[last])
let ga = @m.x3.xaipb1.msky130_fd_pr__pfet_01v8[gm]
let gb = @m.x3.xaipb2.msky130_fd_pr__pfet_01v8[gm]
let gm_p_nn_us_3 = 1e6 * (ga[last] + gb[last])
let gm1_us_3 = (gm_n_us_3 + gm_p_us_3 + gm_n_nn_us_3 + gm_p_nn_us_3) / 2
let fc_mhz_3 = 2 * gm1_us_3 / (2 * pi * ch_f) * 1e-12
print in_v_3 in_minus_ch_mv_3 gm_n_us_3 gm_p_us_3 gm_n_nn_us_3 gm_p_nn_us_3 gm1_us_3 fc_mhz_3
.endc

.end
