#!/bin/sh
# usage: droop_op.sh RUN_FOLDER VCH, with RUN_FOLDER the hold bench's tt run folder of signoff sim
# (spec/hold/tt) and VCH the held value of ch in V. Prints the sum of the device currents into ch
# in the read phase and the rate that it gives on CH.
set -e
run=$1
work=$(mktemp -d)
printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$work/.spiceinit"

# ch held by a source, so its current is the sum of every device terminal on ch
sed 's/^XCH ch vss/vhold ch vss dc {vch}\nXCH ch vss/' "$run/cells.spice" > "$work/cells.spice"
sed -n '1,/^\.include cells.spice/p' "$run/run.sp" > "$work/op.sp"
cat >> "$work/op.sp" <<DECK
.param vch=$2
vdd vdd 0 {vdd}
iref vdd ibias 1u
vlevel vrst 0 {vin_lo - 0.05}
cout out 0 1p
xdut vdd 0 in out ibias vrst wr rd rst peakdet

* read phase after the pulse
vreset rst 0 0
vwrite wr 0 0
vread rd 0 {vdd}
vin in 0 {vin_lo}

.control
op
let leak_fa = 1e15 * i(v.xdut.vhold)
let ch_pf = 1e12 * @c.xdut.xch.c1[capacitance]
let droop_rate_mv_s = 1e3 * i(v.xdut.vhold) / @c.xdut.xch.c1[capacitance]
print leak_fa ch_pf droop_rate_mv_s
.endc
.end
DECK
cd "$work" && ngspice -b op.sp 2>&1 | grep -E '^(leak_fa|ch_pf|droop_rate_mv_s) =|rror'
rm -rf "$work"
