* leakage into ch in the read phase split by device terminal, ch held by a source at the top and bottom of the range
.include $ROOT/runs/2026-12-21-sg13g2-case2-hold-windows/cells_split.spice

vdd vdd 0 {vdd}
vlevel vrst 0 {vin_lo - 0.05}
vlow low 0 {vin_lo}
vzero zero 0 0
vread rd 0 {vdd}

i1 vdd b1 1u
i2 vdd b2 1u
vc1 c1 0 {vin_hi}
vc2 c2 0 {vin_lo}
co1 o1 0 1p
co2 o2 0 1p
x1 vdd 0 low o1 b1 vrst zero rd zero c1 peakdet_split
x2 vdd 0 low o2 b2 vrst zero rd zero c2 peakdet_split

.option reltol=1e-4

.control
set num_threads=1
set numdgt=10
op

* current from ch into each device terminal in fA, positive lowers ch; copy 1 at the top, 2 at the bottom
let s1bp_1 = 1e15 * i(v.x1.vs1bp_s)
let s1bn_1 = 1e15 * i(v.x1.vs1bn_s)
let s1dp_1 = 1e15 * (i(v.x1.vs1dp_d) + i(v.x1.vs1dp_s))
let s1dn_1 = 1e15 * (i(v.x1.vs1dn_d) + i(v.x1.vs1dn_s))
let r1_1 = 1e15 * i(v.x1.vr1_d)
let nmos_pair_1 = 1e15 * (i(v.x1.vaina1_g) + i(v.x1.vaina2_g))
let pmos_pair_1 = 1e15 * (i(v.x1.vaipa1_g) + i(v.x1.vaipa2_g))
let hold_cap_1 = 1e15 * i(v.x1.vch_top)
let sum_1 = s1bp_1 + s1bn_1 + s1dp_1 + s1dn_1 + r1_1 + nmos_pair_1 + pmos_pair_1 + hold_cap_1
let source_1 = -1e15 * i(vc1)
print s1bp_1 s1bn_1 s1dp_1 s1dn_1 r1_1 nmos_pair_1 pmos_pair_1 hold_cap_1 sum_1 source_1

let s1bp_2 = 1e15 * i(v.x2.vs1bp_s)
let s1bn_2 = 1e15 * i(v.x2.vs1bn_s)
let s1dp_2 = 1e15 * (i(v.x2.vs1dp_d) + i(v.x2.vs1dp_s))
let s1dn_2 = 1e15 * (i(v.x2.vs1dn_d) + i(v.x2.vs1dn_s))
let r1_2 = 1e15 * i(v.x2.vr1_d)
let nmos_pair_2 = 1e15 * (i(v.x2.vaina1_g) + i(v.x2.vaina2_g))
let pmos_pair_2 = 1e15 * (i(v.x2.vaipa1_g) + i(v.x2.vaipa2_g))
let hold_cap_2 = 1e15 * i(v.x2.vch_top)
let sum_2 = s1bp_2 + s1bn_2 + s1dp_2 + s1dn_2 + r1_2 + nmos_pair_2 + pmos_pair_2 + hold_cap_2
let source_2 = -1e15 * i(vc2)
print s1bp_2 s1bn_2 s1dp_2 s1dn_2 r1_2 nmos_pair_2 pmos_pair_2 hold_cap_2 sum_2 source_2
* the nodes that set the stacks' leakage
let out_minus_ch_mv_1 = 1e3 * (v(o1) - v(c1))
let out_minus_ch_mv_2 = 1e3 * (v(o2) - v(c2))
let mid_minus_ch_mv_1 = 1e3 * (v(x1.mid) - v(c1))
let mid_minus_ch_mv_2 = 1e3 * (v(x2.mid) - v(c2))
let midr_minus_ch_mv_1 = 1e3 * (v(x1.midr) - v(c1))
let midr_minus_ch_mv_2 = 1e3 * (v(x2.midr) - v(c2))
print out_minus_ch_mv_1 out_minus_ch_mv_2 mid_minus_ch_mv_1 mid_minus_ch_mv_2 midr_minus_ch_mv_1 midr_minus_ch_mv_2

* the fall rate that the sum gives on CH
let ch_pf = 1e12 * @c.x1.xch.c1[capacitance]
let rate_mv_s_1 = -sum_1 / ch_pf
let rate_mv_s_2 = -sum_2 / ch_pf
print ch_pf rate_mv_s_1 rate_mv_s_2
.endc

.end
