* a 10 us armed wait with in 50 mV below ch, ch reset to three levels, with and without the x detector
.include cells.spice
.include $ROOT/runs/2026-12-21-sg13g2-case1-armed-wait/cells_bare.spice

vdd vdd 0 {vdd}

* reset to the level, then wr rises at 1.06 us and stays high to the end of the wait at 11.06 us
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd})
vread rd 0 0

* copies 1 to 3 with the detector, 4 to 6 without it
i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
i4 vdd b4 1u
i5 vdd b5 1u
i6 vdd b6 1u
vr1 r1 0 0.25
vr2 r2 0 0.6
vr3 r3 0 0.95
vr4 r4 0 0.25
vr5 r5 0 0.6
vr6 r6 0 0.95
vi1 i1 0 0.2
vi2 i2 0 0.55
vi3 i3 0 0.9
vi4 i4 0 0.2
vi5 i5 0 0.55
vi6 i6 0 0.9
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
co4 o4 0 1p
co5 o5 0 1p
co6 o6 0 1p
x1 vdd 0 i1 o1 b1 r1 wr rd rst peakdet
x2 vdd 0 i2 o2 b2 r2 wr rd rst peakdet
x3 vdd 0 i3 o3 b3 r3 wr rd rst peakdet
x4 vdd 0 i4 o4 b4 r4 wr rd rst peakdet_bare
x5 vdd 0 i5 o5 b5 r5 wr rd rst peakdet_bare
x6 vdd 0 i6 o6 b6 r6 wr rd rst peakdet_bare

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
tran 10n 11.1u 0 20n

* ch against its reset level, because meas keeps only seven digits
let drift_1 = v(x1.ch) - v(r1)
let drift_2 = v(x2.ch) - v(r2)
let drift_3 = v(x3.ch) - v(r3)
let drift_4 = v(x4.ch) - v(r4)
let drift_5 = v(x5.ch) - v(r5)
let drift_6 = v(x6.ch) - v(r6)
let k = 1
while k <= 6
  meas tran at_edge find drift_$&k at=1.06u > /dev/null
  meas tran at_start find drift_$&k at=2.06u > /dev/null
  meas tran at_end find drift_$&k at=11.06u > /dev/null
  let entry_mv_$&k = 1e3 * at_start
  let creep_mv_$&k = 1e3 * (at_end - at_start)
  let wait_mv_$&k = 1e3 * (at_end - at_edge)
  print entry_mv_$&k creep_mv_$&k wait_mv_$&k
  let k = k + 1
end

* the write path at the end of the wait
meas tran m1d_v_1 find v(x1.m1d) at=11.06u
meas tran m1d_v_2 find v(x2.m1d) at=11.06u
meas tran m1d_v_3 find v(x3.m1d) at=11.06u
meas tran m1d_v_4 find v(x4.m1d) at=11.06u
meas tran m1d_v_5 find v(x5.m1d) at=11.06u
meas tran m1d_v_6 find v(x6.m1d) at=11.06u
meas tran md_v_3 find v(x3.md) at=11.06u
meas tran md_v_6 find v(x6.md) at=11.06u
meas tran x_v_3 find v(x3.x) at=11.06u
meas tran x_v_6 find v(x6.x) at=11.06u
meas tran wx_v_3 find v(x3.wx) at=11.06u
meas tran wxb_v_3 find v(x3.wxb) at=11.06u
meas tran wxc_v_3 find v(x3.wxc) at=11.06u
meas tran wxd_v_3 find v(x3.wxd) at=11.06u
.endc

.end
