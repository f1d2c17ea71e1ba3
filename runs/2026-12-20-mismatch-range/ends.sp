* signed peak error at a full-scale pulse and then a 2 % pulse, the ends of the range, as the mc bench

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* the mc bench's short cycle twice: peaks at 1.55 us and 5.65 us, samples at 3.9 us and 8.0 us
vreset rst 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 4.1u 0 4.11u {vdd} 4.6u {vdd} 4.61u 0)
vwrite wr 0 pwl(0 0 0.55u 0 0.56u {vdd} 3.05u {vdd} 3.06u 0 4.65u 0 4.66u {vdd} 7.15u {vdd} 7.16u 0)
vread rd 0 pwl(0 0 3.1u 0 3.11u {vdd} 4.0u {vdd} 4.01u 0 7.2u 0 7.21u {vdd})

a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=1.05u
+ amploffset=[0] amplscale=[1])
a2 %v([p2]) pulse2
.model pulse2 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=5.15u
+ amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * (v(p1) + 0.02 * v(p2))

.csparam hi = {vin_hi}
.csparam lo = {vin_lo + 0.02 * (vin_hi - vin_lo)}

* the figures are a few mV or less on 1.5 V, under the default reltol of 1e-3, and move with
* the step at that tolerance
.option reltol=1e-4

.control
set numdgt=10
* steps of at most 1 % of the peaking time, since a step across the peak adds to the held value
tran 10n 8.1u 0 5n
* differences taken before meas, which keeps only seven digits
let e1 = v(out) - hi
let e2 = v(out) - lo
let offset = v(out) - v(xdut.ch)
meas tran e1_v find e1 at=3.9u > /dev/null
meas tran e2_v find e2 at=8.0u > /dev/null
meas tran o1_v find offset at=3.9u > /dev/null
meas tran o2_v find offset at=8.0u > /dev/null
let hi_error_mv = 1e3 * e1_v
let lo_error_mv = 1e3 * e2_v
print hi_error_mv
print lo_error_mv
let hi_offset_mv = 1e3 * o1_v
let lo_offset_mv = 1e3 * o2_v
print hi_offset_mv
print lo_offset_mv
.endc

.end
