* write path with ch and in held at the top of the range and a current driven into x, as the sizing test

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
vzero zero 0 0
vwrite wr 0 {vdd}
vin in 0 {vin_hi}
vch ch 0 {vin_hi}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr zero zero ch peakdet_ch
.include cells_ch.spice

* x is reached by its flattened name
ix 0 xdut.x 0

.csparam vdd_v = {vdd}
.csparam peak = 7.0935e-6

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
save all @n.xdut.xkb1.nsg13_lv_pmos[ids] @n.xdut.xkb2.nsg13_lv_pmos[ids] @n.xdut.xkb3.nsg13_lv_pmos[ids] @n.xdut.xkb4.nsg13_lv_pmos[ids] @n.xdut.xka1.nsg13_lv_pmos[ids] @n.xdut.xka2.nsg13_lv_pmos[ids]
dc ix -1u 12u 0.05u
let m1 = @n.xdut.xkb1.nsg13_lv_pmos[ids] + @n.xdut.xkb2.nsg13_lv_pmos[ids] + @n.xdut.xkb3.nsg13_lv_pmos[ids] + @n.xdut.xkb4.nsg13_lv_pmos[ids]
let md = @n.xdut.xka1.nsg13_lv_pmos[ids] + @n.xdut.xka2.nsg13_lv_pmos[ids]
let into_ch = i(vch)
compose drive start=-1u stop=12u step=0.05u
let headroom = v(xdut.md) - v(xdut.lift)
let s1 = v(xdut.m1d) - v(ch)
let m1_vsd = vdd_v - v(xdut.m1d)
let ratio = m1 / md
meas dc into_ch_max max into_ch > /dev/null
meas dc lift_zero find v(xdut.lift) at=0 > /dev/null
meas dc x_zero find v(xdut.x) at=0 > /dev/null
meas dc ix_peak find drive when into_ch=peak > /dev/null
meas dc lift_peak find v(xdut.lift) when into_ch=peak > /dev/null
meas dc md_gate_peak find headroom when into_ch=peak > /dev/null
meas dc s1_peak find s1 when into_ch=peak > /dev/null
meas dc m1_vsd_peak find m1_vsd when into_ch=peak > /dev/null
meas dc m1_over_md_peak find ratio when into_ch=peak > /dev/null
meas dc wxc_peak find v(xdut.wxc) when into_ch=peak > /dev/null
let largest_ua = 1e6 * into_ch_max
let ix_peak_ua = 1e6 * ix_peak
let lift_rise_mv = 1e3 * (lift_peak - lift_zero)
print largest_ua lift_zero x_zero ix_peak_ua lift_peak lift_rise_mv md_gate_peak s1_peak m1_vsd_peak m1_over_md_peak wxc_peak
.endc

.end
