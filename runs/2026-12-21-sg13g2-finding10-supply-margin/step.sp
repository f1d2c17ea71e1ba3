* read-loop step response with 1 pF on out: ch held by a source at three levels and stepped up 10 mV at 1 us
.include cells_ch.spice

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vread rd 0 {vdd}

i1 vdd b1 1u
i2 vdd b2 1u
i3 vdd b3 1u
vc1 c1 0 pwl(0 {vin_lo} 1u {vin_lo} 1.001u {vin_lo + 0.01})
vc2 c2 0 pwl(0 {(vin_lo + vin_hi) / 2} 1u {(vin_lo + vin_hi) / 2} 1.001u {(vin_lo + vin_hi) / 2 + 0.01})
vc3 c3 0 pwl(0 {vin_hi - 0.01} 1u {vin_hi - 0.01} 1.001u {vin_hi})
co1 o1 0 1p
co2 o2 0 1p
co3 o3 0 1p
x1 vdd 0 low o1 b1 vrst zero rd zero c1 peakdet_ch
x2 vdd 0 low o2 b2 vrst zero rd zero c2 peakdet_ch
x3 vdd 0 low o3 b3 vrst zero rd zero c3 peakdet_ch

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
tran 0.1n 3u 0 0.5n

* overshoot of out over its settled step, in % of that step
let k = 1
while k <= 3
  meas tran before find v(o$&k) at=0.99u > /dev/null
  meas tran after find v(o$&k) at=3u > /dev/null
  meas tran highest max v(o$&k) from=1u to=3u > /dev/null
  let overshoot_pct_$&k = 100 * (highest - after) / (after - before)
  print overshoot_pct_$&k
  let k = k + 1
end
.endc

.end
