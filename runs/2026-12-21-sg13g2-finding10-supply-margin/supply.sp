* the hold bench's supply current in read with a full-scale pulse and with a 2 % pulse held, each copy on its own supply
.include cells.spice

vfull vdd_full 0 {vdd}
vlow vdd_low 0 {vdd}
iref_full vdd_full ibias_full 1u
iref_low vdd_low ibias_low 1u
vlevel vrst 0 {vin_lo - 0.05}
cout_full out_full 0 1p
cout_low out_low 0 1p
xfull vdd_full 0 in_full out_full ibias_full vrst wr rd rst peakdet
xlow vdd_low 0 in_low out_low ibias_low vrst wr rd rst peakdet

* reset, a 1 us armed wait, the peak at 2.55 us, 2 us of write, then read to the end
vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 4.55u {vdd} 4.56u 0)
vread rd 0 pwl(0 0 4.6u 0 4.61u {vdd})

* unit pulse at full scale and at 2 % of the range
a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl" timeoffset=2.05u
+ amploffset=[0] amplscale=[1])
bfull in_full 0 v = vin_lo + (vin_hi - vin_lo) * v(p1)
blow in_low 0 v = vin_lo + 0.02 * (vin_hi - vin_lo) * v(p1)

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
tran 10n 24.8u 0 20n

* the bench's window, ibias included
meas tran supply_full avg i(vfull) from=10u to=24u > /dev/null
meas tran supply_low avg i(vlow) from=10u to=24u > /dev/null
let idd_full_ua = -1e6 * supply_full
let idd_low_ua = -1e6 * supply_low
meas tran held_full find v(xfull.ch) at=10u > /dev/null
meas tran held_low find v(xlow.ch) at=10u > /dev/null
let ch_full_v = held_full
let ch_low_v = held_low
print idd_full_ua idd_low_ua ch_full_v ch_low_v
.endc

.end
