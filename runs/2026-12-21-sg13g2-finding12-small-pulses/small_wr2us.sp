* the first three cycles of the peak bench with pulses of 2 %, 5 % and 10 %, rising; ch printed as in peak_ch.sp
.include cells.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* one 15 us cycle a pulse: reset, a 10 us armed wait, the peak, 2 us of write, read at 14.9 us
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0
+ 15u 0 15.01u {vdd} 16u {vdd} 16.01u 0
+ 30u 0 30.01u {vdd} 31u {vdd} 31.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 13.55u {vdd} 13.56u 0
+ 16.05u 0 16.06u {vdd} 28.55u {vdd} 28.56u 0
+ 31.05u 0 31.06u {vdd} 43.55u {vdd} 43.56u 0)
vread rd 0 pwl(0 0 13.6u 0 13.61u {vdd} 14.95u {vdd} 14.96u 0
+ 28.6u 0 28.61u {vdd} 29.95u {vdd} 29.96u 0
+ 43.6u 0 43.61u {vdd} 44.95u {vdd} 44.96u 0)

* unit pulses, each peaking 500 ns after its offset, summed at their amplitudes; the 2 % pulse is
* the first write after power-up
a1 %v([p1]) pulse1
a2 %v([p2]) pulse2
a3 %v([p3]) pulse3
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl"
+ timeoffset=11.05u amploffset=[0] amplscale=[1])
.model pulse2 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl"
+ timeoffset=26.05u amploffset=[0] amplscale=[1])
.model pulse3 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl"
+ timeoffset=41.05u amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * (0.02 * v(p1) + 0.05 * v(p2) + 0.10 * v(p3))

.csparam base = {vin_lo}
.csparam span = {vin_hi - vin_lo}

* the figures are a few mV or less on 1.0 V, under the default reltol of 1e-3, and move with
* the step at that tolerance
.option reltol=1e-4

.control
set numdgt=10
* steps of at most 1 % of the peaking time, since a step across the peak adds to the held value;
* 4 ns and not the bench's 5 ns, because with 5 ns the 2 us deck stops at tt at 26.48 us with too small a step
tran 10n 45u 0 4n
compose amplitude values 0.02 0.05 0.10

* the true peak takes the file's peak, which is exactly 1
let k = 1
while k <= 3
  let at = 15e-6 * (k - 1) + 14.9e-6
  meas tran held find v(out) at=$&at > /dev/null
  let out_$&k = held
  let true_$&k = base + span * amplitude[k - 1]
  print out_$&k
  print true_$&k
  let before = 15e-6 * (k - 1) + 13.54e-6
  meas tran chw find v(xdut.ch) at=$&before > /dev/null
  meas tran chs find v(xdut.ch) at=$&at > /dev/null
  let chw_$&k = chw
  let ch_$&k = chs
  print chw_$&k
  print ch_$&k
  let k = k + 1
end
.endc

.end
