* sign test: write phase with in stepped 10 mV, read phase with ch forced and stepped 10 mV, at three levels
.include cells.spice
.include cells_ch.spice

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0

* write: reset to vrst until 1 us, write from 1.06 us, in ramps from vin_lo to its level by 4 us and steps up 10 mV at 8 us
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd})
iw1 vdd bw1 1u
iw2 vdd bw2 1u
iw3 vdd bw3 1u
vw1 inw1 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u 0.3 8u 0.3 8.01u 0.31)
vw2 inw2 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u 0.6 8u 0.6 8.01u 0.61)
vw3 inw3 0 pwl(0 {vin_lo} 1.06u {vin_lo} 4u 0.9 8u 0.9 8.01u 0.91)
cw1 outw1 0 1p
cw2 outw2 0 1p
cw3 outw3 0 1p
xw1 vdd 0 inw1 outw1 bw1 vrst wr zero rst peakdet
xw2 vdd 0 inw2 outw2 bw2 vrst wr zero rst peakdet
xw3 vdd 0 inw3 outw3 bw3 vrst wr zero rst peakdet

* read: ch forced by a source, rd rises at 1 us, ch steps up 10 mV at 8 us
vread rd 0 pwl(0 0 1u 0 1.01u {vdd})
ir1 vdd br1 1u
ir2 vdd br2 1u
ir3 vdd br3 1u
vc1 ch1 0 pwl(0 0.3 8u 0.3 8.01u 0.31)
vc2 ch2 0 pwl(0 0.6 8u 0.6 8.01u 0.61)
vc3 ch3 0 pwl(0 0.9 8u 0.9 8.01u 0.91)
cr1 outr1 0 1p
cr2 outr2 0 1p
cr3 outr3 0 1p
xr1 vdd 0 low outr1 br1 vrst zero rd zero ch1 peakdet_ch
xr2 vdd 0 low outr2 br2 vrst zero rd zero ch2 peakdet_ch
xr3 vdd 0 low outr3 br3 vrst zero rd zero ch3 peakdet_ch

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
tran 10n 18u 0 5n

meas tran wa1 find v(xw1.ch) at=7u > /dev/null
meas tran wb1 find v(xw1.ch) at=8u > /dev/null
meas tran wc1 find v(xw1.ch) at=9u > /dev/null
meas tran wd1 find v(xw1.ch) at=11u > /dev/null
meas tran we1 find v(xw1.ch) at=18u > /dev/null
let write_in_1 = 0.3
let write_ch_before_1 = wb1
let write_in_minus_ch_mv_1 = 1e3 * (write_in_1 - wb1)
let write_drift_uv_1 = 1e6 * (wb1 - wa1)
let write_rise_1us_mv_1 = 1e3 * (wc1 - wb1)
let write_rise_3us_mv_1 = 1e3 * (wd1 - wb1)
let write_rise_10us_mv_1 = 1e3 * (we1 - wb1)
meas tran ra1 find v(outr1) at=8u > /dev/null
meas tran rb1 find v(outr1) at=18u > /dev/null
meas tran rc1 find v(outr1) at=9u > /dev/null
meas tran rmax1 max v(outr1) from=1.5u to=18u > /dev/null
meas tran rmin1 min v(outr1) from=1.5u to=18u > /dev/null
let read_ch_1 = 0.3
let read_out_minus_ch_mv_1 = 1e3 * (ra1 - read_ch_1)
let read_rise_mv_1 = 1e3 * (rb1 - ra1)
let read_gain_1 = (rb1 - ra1) / 0.01
let read_rise_1us_mv_1 = 1e3 * (rc1 - ra1)
let read_out_max_1 = rmax1
let read_out_min_1 = rmin1
print write_in_1 write_ch_before_1 write_in_minus_ch_mv_1 write_drift_uv_1 write_rise_1us_mv_1 write_rise_3us_mv_1 write_rise_10us_mv_1
print read_ch_1 read_out_minus_ch_mv_1 read_rise_1us_mv_1 read_rise_mv_1 read_gain_1 read_out_max_1 read_out_min_1

meas tran wa2 find v(xw2.ch) at=7u > /dev/null
meas tran wb2 find v(xw2.ch) at=8u > /dev/null
meas tran wc2 find v(xw2.ch) at=9u > /dev/null
meas tran wd2 find v(xw2.ch) at=11u > /dev/null
meas tran we2 find v(xw2.ch) at=18u > /dev/null
let write_in_2 = 0.6
let write_ch_before_2 = wb2
let write_in_minus_ch_mv_2 = 1e3 * (write_in_2 - wb2)
let write_drift_uv_2 = 1e6 * (wb2 - wa2)
let write_rise_1us_mv_2 = 1e3 * (wc2 - wb2)
let write_rise_3us_mv_2 = 1e3 * (wd2 - wb2)
let write_rise_10us_mv_2 = 1e3 * (we2 - wb2)
meas tran ra2 find v(outr2) at=8u > /dev/null
meas tran rb2 find v(outr2) at=18u > /dev/null
meas tran rc2 find v(outr2) at=9u > /dev/null
meas tran rmax2 max v(outr2) from=1.5u to=18u > /dev/null
meas tran rmin2 min v(outr2) from=1.5u to=18u > /dev/null
let read_ch_2 = 0.6
let read_out_minus_ch_mv_2 = 1e3 * (ra2 - read_ch_2)
let read_rise_mv_2 = 1e3 * (rb2 - ra2)
let read_gain_2 = (rb2 - ra2) / 0.01
let read_rise_1us_mv_2 = 1e3 * (rc2 - ra2)
let read_out_max_2 = rmax2
let read_out_min_2 = rmin2
print write_in_2 write_ch_before_2 write_in_minus_ch_mv_2 write_drift_uv_2 write_rise_1us_mv_2 write_rise_3us_mv_2 write_rise_10us_mv_2
print read_ch_2 read_out_minus_ch_mv_2 read_rise_1us_mv_2 read_rise_mv_2 read_gain_2 read_out_max_2 read_out_min_2

meas tran wa3 find v(xw3.ch) at=7u > /dev/null
meas tran wb3 find v(xw3.ch) at=8u > /dev/null
meas tran wc3 find v(xw3.ch) at=9u > /dev/null
meas tran wd3 find v(xw3.ch) at=11u > /dev/null
meas tran we3 find v(xw3.ch) at=18u > /dev/null
let write_in_3 = 0.9
let write_ch_before_3 = wb3
let write_in_minus_ch_mv_3 = 1e3 * (write_in_3 - wb3)
let write_drift_uv_3 = 1e6 * (wb3 - wa3)
let write_rise_1us_mv_3 = 1e3 * (wc3 - wb3)
let write_rise_3us_mv_3 = 1e3 * (wd3 - wb3)
let write_rise_10us_mv_3 = 1e3 * (we3 - wb3)
meas tran ra3 find v(outr3) at=8u > /dev/null
meas tran rb3 find v(outr3) at=18u > /dev/null
meas tran rc3 find v(outr3) at=9u > /dev/null
meas tran rmax3 max v(outr3) from=1.5u to=18u > /dev/null
meas tran rmin3 min v(outr3) from=1.5u to=18u > /dev/null
let read_ch_3 = 0.9
let read_out_minus_ch_mv_3 = 1e3 * (ra3 - read_ch_3)
let read_rise_mv_3 = 1e3 * (rb3 - ra3)
let read_gain_3 = (rb3 - ra3) / 0.01
let read_rise_1us_mv_3 = 1e3 * (rc3 - ra3)
let read_out_max_3 = rmax3
let read_out_min_3 = rmin3
print write_in_3 write_ch_before_3 write_in_minus_ch_mv_3 write_drift_uv_3 write_rise_1us_mv_3 write_rise_3us_mv_3 write_rise_10us_mv_3
print read_ch_3 read_out_minus_ch_mv_3 read_rise_1us_mv_3 read_rise_mv_3 read_gain_3 read_out_max_3 read_out_min_3
.endc

.end
