* lifted node during the first cycle of the peak bench: armed wait, full-scale pulse, write phase after the peak

vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet
.include cells.spice

vreset rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
vwrite wr 0 pwl(0 0 1.05u 0 1.06u {vdd} 13.55u {vdd} 13.56u 0)
vread rd 0 pwl(0 0 13.6u 0 13.61u {vdd})

a1 %v([p1]) pulse1
.model pulse1 filesource (file="$ROOT/tests/cases/pulses/crrc4_500ns.pwl"
+ timeoffset=11.05u amploffset=[0] amplscale=[1])
bin in 0 v = vin_lo + (vin_hi - vin_lo) * v(p1)

* as the benches
.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
save v(in) v(xdut.ch) v(xdut.md) v(xdut.lift) v(xdut.m1d) v(xdut.mid) v(xdut.x) v(xdut.dn) v(xdut.wx) v(xdut.wxb) v(xdut.wxc) v(xdut.wxd)
save @n.xdut.xkb1.nsg13_lv_pmos[ids] @n.xdut.xkb2.nsg13_lv_pmos[ids] @n.xdut.xkb3.nsg13_lv_pmos[ids] @n.xdut.xkb4.nsg13_lv_pmos[ids]
save @n.xdut.xka1.nsg13_lv_pmos[ids] @n.xdut.xka2.nsg13_lv_pmos[ids]
tran 10n 15u 0 5n

let im1 = @n.xdut.xkb1.nsg13_lv_pmos[ids] + @n.xdut.xkb2.nsg13_lv_pmos[ids] + @n.xdut.xkb3.nsg13_lv_pmos[ids] + @n.xdut.xkb4.nsg13_lv_pmos[ids]
let imd = @n.xdut.xka1.nsg13_lv_pmos[ids] + @n.xdut.xka2.nsg13_lv_pmos[ids]
let ch_f = @c.xdut.xch.c1[capacitance]
print ch_f
set wr_singlescale
set wr_vecnames
wrdata $WORK/wave.txt v(in) v(xdut.ch) v(xdut.md) v(xdut.lift) v(xdut.m1d) v(xdut.mid) v(xdut.x) v(xdut.wx) v(xdut.wxb) v(xdut.wxc) v(xdut.wxd) im1 imd
.endc

.end
