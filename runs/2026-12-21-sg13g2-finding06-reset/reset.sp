* reset of ch after the full-scale pulse: the first cycle of the peak bench and the reset that follows
.include cells.spice

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 15u 0 15.01u {vdd} 16u {vdd} 16.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 13.55u {vdd} 13.56u 0)
vread rd 0 pwl(0 0 13.6u 0 13.61u {vdd} 14.95u {vdd} 14.96u 0)

a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl"
+ timeoffset=11.05u amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * v(p1)

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
tran 10n 16.5u 0 5n
let err = v(xdut.ch) - v(vrst)
meas tran held find v(xdut.ch) at=14.99u > /dev/null
meas tran err_end_uv find err at=16u > /dev/null
let reset_start_ch_v = held
let reset_end_error_uv = 1e6 * err_end_uv
let ch_f = @c.xdut.xch.c1[capacitance]
print reset_start_ch_v reset_end_error_uv ch_f
set wr_singlescale
set wr_vecnames
wrdata $WORK/wave.txt err
.endc

.end
