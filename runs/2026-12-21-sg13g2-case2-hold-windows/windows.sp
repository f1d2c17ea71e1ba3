* the hold bench with its two windows, their signed ends and the read-entry step printed separately
.include cells.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* reset, a 1 us armed wait, the peak at 2.55 us, 2 us of write, then read to the end
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 4.55u {vdd} 4.56u 0)
vread rd 0 pwl(0 0 4.6u 0 4.61u {vdd})

* full-scale unit pulse
a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=2.05u
+ amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * v(p1)

* the figures are a few mV or less on 1.0 V, under the default reltol of 1e-3, and move with
* the step at that tolerance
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

* the step: ch just before wr falls against ch 50 ns after rd rises and at the second window's start
meas tran at_rd find drift at=4.66u > /dev/null
meas tran at_wr find drift at=4.59u > /dev/null
let first_change_mv = 1e3 * first_change
let second_change_mv = 1e3 * second_change
let first_signed_mv = 1e3 * (first_end - first_start)
let second_signed_mv = 1e3 * (second_end - second_start)
let step_to_wr_edge_mv = 1e3 * (at_wr - first_start)
let step_to_read_mv = 1e3 * (at_rd - first_start)
let step_to_window_mv = 1e3 * (second_start - first_start)
print first_change_mv second_change_mv first_signed_mv second_signed_mv
print step_to_wr_edge_mv step_to_read_mv step_to_window_mv
.endc

.end
