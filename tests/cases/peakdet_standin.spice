* behavioural stand-in for the peak detector, a test input for the benches only
.subckt peakdet vdd vss in out ibias vrst wr rd rst
rbias ibias vss 500k
chold ch vss 1p
rfloor ch vss 1e15

* write: ch charged towards in while in is above it
bwrite vss ch i = v(wr, vss) > 0.5 * v(vdd, vss) ? 3m * max(v(in, ch), 0) : 0

* reset to vrst
breset vss ch i = v(rst, vss) > 0.5 * v(vdd, vss) ? 3m * v(vrst, ch) : 0

* read buffer
eread out vss ch vss 1
.ends
