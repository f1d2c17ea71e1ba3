* signed peak error and op-amp offset of the peak detector at one mid-range pulse

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* short cycle: reset, write with the peak at 1.55 us, read sampled at 3.9 us
vreset rst 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
vwrite wr 0 pwl(0 0 0.55u 0 0.56u {vdd} 3.05u {vdd} 3.06u 0)
vread rd 0 pwl(0 0 3.1u 0 3.11u {vdd})

* half-scale unit pulse
a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=1.05u
+ amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + 0.10 * (vin_hi - vin_lo) * v(p1)

.csparam truth = {vin_lo + 0.10 * (vin_hi - vin_lo)}

* the figures are a few mV or less on 1.5 V, under the default reltol of 1e-3, and move with
* the step at that tolerance
.option reltol=1e-4

.control
set numdgt=10
* steps of at most 1 % of the peaking time, since a step across the peak adds to the held value
tran 10n 4u 0 5n

* differences taken before meas, which keeps only seven digits
let error = v(out) - truth
let offset = v(out) - v(xdut.ch)
meas tran error_v find error at=3.9u > /dev/null
meas tran offset_v find offset at=3.9u > /dev/null
let peak_error_mv = 1e3 * error_v
let offset_mv = 1e3 * offset_v

print peak_error_mv
print offset_mv
.endc

.end
