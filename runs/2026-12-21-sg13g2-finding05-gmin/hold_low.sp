* the hold bench with the slope of ch over the last 10 us of the read and the capacitance of CH printed, the pulse peaking at 0.25 V

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet
.include cells.spice

* reset, a 1 us armed wait, the peak at 2.55 us, 2 us of write, then read to the end
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 4.55u {vdd} 4.56u 0)
vread rd 0 pwl(0 0 4.6u 0 4.61u {vdd})

* unit pulse scaled to peak at 0.25 V
a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=2.05u
+ amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (0.25 - vin_lo) * v(p1)

* the figures are a few mV or less, under the default reltol of 1e-3, and move with the step at
* that tolerance
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
* the droop is taken from the held value, so the peak needs no fine step
tran 10n 24.8u 0 20n

* ch taken against its settled value, because meas keeps only seven digits
meas tran settled find v(xdut.ch) at=4.75u > /dev/null
let drift = v(xdut.ch) - settled
meas tran first_start find drift at=4.54u > /dev/null
meas tran first_end find drift at=24.54u > /dev/null
meas tran second_start find drift at=4.75u > /dev/null
meas tran second_end find drift at=24.75u > /dev/null

* the first window holds the read-entry step, the second the leakage alone
let first_change = abs(first_end - first_start)
let second_change = abs(second_end - second_start)
if first_change > second_change
  let droop_mv = 1e3 * first_change
else
  let droop_mv = 1e3 * second_change
end
let droop_rate_mv_s = 1e3 * second_change / 20e-6

meas tran supply avg i(vdd) from=10u to=24u > /dev/null
let idd_ua = -1e6 * supply

print droop_mv
print droop_rate_mv_s
print idd_ua

meas tran late_start find drift at=14.55u > /dev/null
meas tran late_end find drift at=24.55u > /dev/null
let late_rate_mv_s = 1e3 * (late_end - late_start) / 10e-6
let second_rate_signed_mv_s = 1e3 * (second_end - second_start) / 20e-6
let ch_f = @c.xdut.xch.c1[capacitance]
print late_rate_mv_s
print second_rate_signed_mv_s
print ch_f
.endc

.end
