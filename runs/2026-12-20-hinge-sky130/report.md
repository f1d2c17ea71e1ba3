# hinge_sky130 sign-off of the matched primitives

This run signs off the SKY130 test cells of the matched primitives after Magic RC extraction (the capacitor arrays with C extraction only). The figures below were copied from `build/signoff/hinge_sky130/spec/values.csv` and `report.json` of the run, and the net capacitances from `build/extracted/` written by `signoff extract`.

| item | value |
|---|---|
| commit | d7a5442 |
| machine | 8 cores, signoff 1.6c, ngspice one thread a run |
| command | `make all && signoff run signoff/hinge_sky130.toml -v` |
| verdict | SIGNOFF PASS (lock, drc, lvs, pex, spec and faults passed; lef, rebuilt and goals not applicable) |
| wall time | 112 s, with 12.4 CPU minutes |

## Specification rows

The pair bench prints the NMOS pair first and the PMOS pair second. The capacitor bench prints caps_11 t1/t0, then caps_124 t1/t0 and t2/t0.

| corner | pair offset, NMOS / PMOS (uV) | mirror ratio error (%) | capacitor ratio error (%) |
|---|---|---|---|
| tt 27 C | 0.0029 / 0.0021 | 0.0225 | 0 / 0.0052 / 0.0065 |
| ss -40 C | 0.0028 / 0.0016 | 0.0256 | 0 / 0.0046 / 0.0058 |
| ss 85 C | 0.0030 / 0.0020 | 0.0202 | 0 / 0.0052 / 0.0065 |
| ff -40 C | 0.0029 / 0.0022 | 0.0259 | 0 / 0.0052 / 0.0065 |
| ff 85 C | 0.0031 / 0.0028 | 0.0204 | 0 / 0.0058 / 0.0073 |
| limit | 100 | 0.5 | 0.5 |

The stretch row, the Monte Carlo sigma of the NMOS pair offset over 20 fixed-seed samples at tt, is 3.83 mV. `python -m hinge_cells.pelgrom build/signoff/hinge_sky130/report.json --extracted` holds it against 3.57 mV from the kit's mismatch coefficients for eight 1 um x 0.5 um devices a side (the extracted netlist has one device a finger), a ratio of 1.073 inside the 0.65 to 1.35 band.

## Matched net capacitance

Total extracted wiring capacitance of each net routed as a matched pair, from `signoff extract signoff/hinge_sky130.toml pair_nmos pair_pmos` and `hinge_cells.extracted.capacitance`.

| cell | da / db (fF) | difference | ga / gb (fF) | difference |
|---|---|---|---|---|
| pair_nmos | 6.919 / 6.913 | 0.094 % | 8.307 / 8.302 | 0.070 % |
| pair_pmos | 6.967 / 6.960 | 0.095 % | 8.341 / 8.335 | 0.072 % |

## Earlier layouts

Two earlier layouts of the pair were measured on the way, with the same benches. With the row ABBA (two units a side of 2 um x 2 fingers) and the dummies' drain, gate and source on s, the extracted offset was 30 uV (NMOS) and 93 to 94 uV (PMOS) at the five corners, and the gate nets differed by 2.9 %. Tying each dummy's gate and outer column to the ring left 30 uV and 81 uV. The remaining offset came from the end source columns, each of which carries one finger's current where every inner source column carries two, so the fingers at the row ends see less source degeneration. In ABBA both ends belong to side A. The row is now ABBABAAB, which puts one unit of each side at an end.

## Capacitor array wiring

Extracted capacitance between each top-plate net and the bottom plate, from `signoff extract signoff/hinge_sky130.toml caps_11 caps_124` (C extraction). This is the wiring alone, since the MIM units themselves are model devices.

| cell | t0 | t1 | t2 | per unit |
|---|---|---|---|---|
| caps_11 (2, 2 units) | 35.933 fF | 35.933 fF | | 17.97 fF |
| caps_124 (1, 2, 4 units) | 19.550 fF | 39.123 fF | 78.259 fF | 19.55 to 19.56 fF |

The top plates also couple to each other and to the substrate (2.2 to 5.5 fF a net). The caps bench holds every top plate and the substrate at AC ground, so these do not enter the ratio.

## Capacitance measured by the caps bench

The caps bench echoes each group's capacitance to the bottom plate on the extracted arrays (from `build/signoff/hinge_sky130/spec/caps/<corner>/run.log`). The tt figures are the ones that `tests/test_caparray.py` holds against the area and perimeter estimate of 207.6 fF a unit (2 fF/um2 and 0.19 fF/um on 10 um x 10 um), which they exceed by 8.7 % (caps_124 t0) to 7.9 % (caps_11, two units).

| corner | caps_11 t0 / t1 (fF) | caps_124 t0 / t1 / t2 (fF) |
|---|---|---|
| tt 27 C | 448.023 / 448.023 | 225.595 / 451.213 / 902.439 |
| ss -40 C | 504.055 / 504.055 | 253.611 / 507.245 / 1014.5 |
| ff 85 C | 395.86 / 395.86 | 199.513 / 399.05 / 798.112 |
