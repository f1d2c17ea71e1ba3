# hinge_sg13g2 sign-off of the matched primitives

This run signs off the SG13G2 twins of the SKY130 test cells after Magic RC extraction (the capacitor arrays and MIM cells with C extraction only). The cells come from the same descriptions and drawers as on SKY130. The figures below were copied from `build/signoff/hinge_sg13g2/spec/values.csv` and `report.json` of the run, and the net capacitances from `build/extracted/` written by `signoff extract`.

| item | value |
|---|---|
| commit | 8b2bfd4 |
| machine | 8 cores, signoff 1.6c, ngspice one thread a run |
| command | `make all && signoff run signoff/hinge_sg13g2.toml -v` |
| verdict | SIGNOFF PASS (lock, drc, lvs, pex, spec and faults passed; lef, rebuilt and goals not applicable) |
| wall time | 39 s, with 2.6 CPU minutes |

DRC ran the kit's KLayout maximal deck on all 21 cells with no error. The fault `spacing_cut` (straps 80 nm closer to the contact columns) failed drc, as it must.

## Specification rows

The pair bench prints the NMOS pair first and the PMOS pair second. The capacitor bench prints caps_11 t1/t0, then caps_124 t1/t0 and t2/t0. The NMOS pair's common mode is 0.7 V below the supply, which is 0.5 V here and 1.1 V on SKY130.

| corner | pair offset, NMOS / PMOS (uV) | mirror ratio error (%) | capacitor ratio error (%) |
|---|---|---|---|
| tt 27 C | 0.0112 / 0.0031 | 0.0059 | 0 / 0.0228 / 0.0167 |
| ss -40 C | 0.0084 / 0.0028 | 0.0073 | 0 / 0.0209 / 0.0153 |
| ss 85 C | 0.0128 / 0.0029 | 0.0049 | 0 / 0.0227 / 0.0167 |
| ff -40 C | 0.0093 / 0.0034 | 0.0074 | 0 / 0.0228 / 0.0167 |
| ff 85 C | 0.0141 / 0.0038 | 0.0050 | 0 / 0.0250 / 0.0183 |
| limit | 100 | 0.5 | 0.5 |

The stretch row, the Monte Carlo sigma of the NMOS pair offset over 20 fixed-seed samples at tt, is 3.25 mV. `python -m hinge_cells.pelgrom build/signoff/hinge_sg13g2/report.json --extracted --kit sg13g2` holds it against 2.76 mV from the kit's threshold coefficient (3.9 mV um for `sg13_lv_nmos` in `sg13g2_moslv_mismatch.lib`) for eight 1 um x 0.5 um devices a side, a ratio of 1.177 inside the 0.65 to 1.35 band.

The deck that signoff wrote for `pairmc` was also run outside CI, in a scratch folder, with seeds 1 to 200 (seeds 1 to 20 gave 3.2458 mV, as in the sign-off run). Over 200 samples the sigma is 2.778 mV for the NMOS pair (1.007 times the estimate) and 1.576 mV for the PMOS pair (estimate 1.556 mV), so the 20-sample figure is high by about one standard error of a 20-sample sigma. With the threshold term set to zero in a scratch copy of the model, the remaining mismatch terms (mobility, width and length) gave 0.16 mV (NMOS) and 0.20 mV (PMOS).

## Matched net capacitance

Total extracted wiring capacitance of each net routed as a matched pair, from `signoff extract signoff/hinge_sg13g2.toml pair_nmos pair_pmos` and `hinge_cells.extracted.capacitance`.

| cell | da / db (fF) | difference | ga / gb (fF) | difference |
|---|---|---|---|---|
| pair_nmos | 7.211 / 7.210 | 0.000 % | 8.573 / 8.573 | 0.001 % |
| pair_pmos | 7.248 / 7.248 | 0.001 % | 8.641 / 8.641 | 0.001 % |

## Capacitor arrays

Extracted wiring capacitance between each top-plate net and the bottom plate (C extraction), from `signoff extract signoff/hinge_sg13g2.toml caps_11 caps_124`.

| cell | t0 | t1 | t2 | per unit |
|---|---|---|---|---|
| caps_11 (2, 2 units) | 25.125 fF | 25.125 fF | | 12.56 fF |
| caps_124 (1, 2, 4 units) | 14.542 fF | 29.160 fF | 58.279 fF | 14.54 to 14.58 fF |

Plate pitches read from the built GDS of both kits (MIM layer, 10 um units), which set the arrays' size:

| cell | SKY130 column / row pitch (um) | SG13G2 column / row pitch (um) |
|---|---|---|
| caps_11 | 14.82 / 12.00 | 21.42 / 15.26 |
| caps_124 | 16.64 / 12.00 | 23.44 / 15.26 |

The caps bench echoes each group's capacitance to the bottom plate on the extracted arrays (from `build/signoff/hinge_sg13g2/spec/caps/<corner>/run.log`). The tt figures are the ones that `tests/test_caparray.py` holds against the area and perimeter estimate of 151.6 fF a unit (1.5 fF/um2 and 0.04 fF/um of edge on 10 um x 10 um, from `cap_cmim`), which they exceed by 9.6 % (caps_124 t0) to 8.3 % (caps_11, two units).

| corner | caps_11 t0 / t1 (fF) | caps_124 t0 / t1 / t2 (fF) |
|---|---|---|
| tt 27 C | 328.325 / 328.325 | 166.142 / 332.36 / 664.679 |
| ss -40 C | 358.248 / 358.248 | 181.103 / 362.282 / 724.524 |
| ff 85 C | 298.384 / 298.384 | 151.171 / 302.418 / 604.796 |

## Rules that the drawers took on for SG13G2

A first build of the SKY130 drawers on SG13G2 failed the maximal deck on these rules, and each is now a kit rule that the drawers read.

| rule | where | drawn as |
|---|---|---|
| n+ takes no implant layer | NMOS strips and n-well taps | no implant shape where the kit names none |
| pSD.i, 0.30 um of pSD past a PMOS gate | PMOS strips | the implant reaches 0.30 um past the strip's top and bottom edges |
| pSD.j and pSD.d, pSD kept from NMOS gates and n+ | p-tap rings around NMOS | ring clearance of pSD.c plus pSD.j |
| M1.e, 0.22 um beside lines over 0.3 um wide | source and drain straps | the straps keep M1.e |
| M1.d, least Metal1 area | row landing pads | the pads are placed at their grown size |
| M5.f, 0.60 um beside wide Metal5 | capacitor column plates | the array keeps M5.f |
| TM1.a and TM1.b, 1.64 um | MIM top plates and the array's plane | top plates at least 1.64 um wide, plane strips and gaps of 1.64 um |
