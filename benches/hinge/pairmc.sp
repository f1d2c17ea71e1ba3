* signed input offset of the common-centroid pairs under mismatch

.param vcmn = 'vdd - 0.7'
.param vcmp = 0.4

vdd vdd 0 {vdd}
vid id 0 0

* nmos pair, tail current into s
ega gan 0 vol='vcmn + v(id)/2'
egb gbn 0 vol='vcmn - v(id)/2'
vdan dan 0 {vdd - 0.5}
vdbn dbn 0 {vdd - 0.5}
itn sn 0 10u
xn dan dbn gan gbn sn 0 pair_nmos

* pmos pair, tail current from vdd
eha gap 0 vol='vcmp + v(id)/2'
ehb gbp 0 vol='vcmp - v(id)/2'
vdap dap 0 0.5
vdbp dbp 0 0.5
itp vdd sp 10u
xp dap dbp gap gbp sp vdd pair_pmos

.control
dc vid -50m 50m 50u
let diffn = i(vdan) - i(vdbn)
let diffp = i(vdap) - i(vdbp)
meas dc crossn when diffn = 0 > /dev/null
meas dc crossp when diffp = 0 > /dev/null

* positive when side a needs the higher gate voltage
let offset_mv = crossn * 1e3
echo "offset_mv = $&offset_mv"
let pmos_offset_mv = crossp * 1e3
echo "pmos_offset_mv = $&pmos_offset_mv"
.endc

.end
