* written by armed.py: the mc deck with a 3 us armed wait, 8 us a pulse

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* one 15 us cycle a pulse, as the peak bench runs it: reset, a 10 us armed wait, the peak,
* 2 us of write, read 1.3 us after rd rises
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 8u 0 8.01u {vdd} 9u {vdd} 9.01u 0 16u 0 16.01u {vdd} 17u {vdd} 17.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 6.55u {vdd} 6.56u 0 9.05u 0 9.06u {vdd} 14.55u {vdd} 14.56u 0 17.05u 0 17.06u {vdd} 22.55u {vdd} 22.56u 0)
vread rd 0 pwl(0 0 6.6u 0 6.61u {vdd} 7.95u {vdd} 7.96u 0 14.6u 0 14.61u {vdd} 15.95u {vdd} 15.96u 0 22.6u 0 22.61u {vdd} 23.95u {vdd} 23.96u 0)

* unit pulses: half scale first, as the bench ran it alone, then full scale and 2.5 %
a1 %v([p1]) pulse1
a2 %v([p2]) pulse2
a3 %v([p3]) pulse3
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=4.05u
+ amploffset=[0] amplscale=[1])
.model pulse2 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=12.05u
+ amploffset=[0] amplscale=[1])
.model pulse3 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=20.05u
+ amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * (0.5 * v(p1) + v(p2) + 0.025 * v(p3))

.csparam base = {vin_lo}
.csparam span = {vin_hi - vin_lo}

* the figures are a few mV or less on 1.5 V, under the default reltol of 1e-3, and move with
* the step at that tolerance
.option reltol=1e-4

.control
set numdgt=10
* steps of at most 1 % of the peaking time, since a step across the peak adds to the held value
tran 10n 24u 0 5n

* differences taken before meas, which keeps only seven digits
let offset = v(out) - v(xdut.ch)
let error = v(out) - base - 0.5 * span
meas tran error_v find error at=7.9u > /dev/null
meas tran offset_v find offset at=7.9u > /dev/null
let peak_error_mv = 1e3 * error_v
let offset_mv = 1e3 * offset_v
let error = v(out) - base - span
meas tran error_v find error at=15.9u > /dev/null
meas tran offset_v find offset at=15.9u > /dev/null
let full_error_mv = 1e3 * error_v
let full_offset_mv = 1e3 * offset_v
let error = v(out) - base - 0.025 * span
meas tran error_v find error at=23.9u > /dev/null
meas tran offset_v find offset at=23.9u > /dev/null
let small_error_mv = 1e3 * error_v
let small_offset_mv = 1e3 * offset_v

print peak_error_mv
print offset_mv
print full_error_mv
print full_offset_mv
print small_error_mv
print small_offset_mv
.endc

.end
