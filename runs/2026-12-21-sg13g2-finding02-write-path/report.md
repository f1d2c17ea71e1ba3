# Write path of the SG13G2 peak detector at full amplitude, ss -40 C

Findings 2 and 15 of Design review of the plan: M1, S1 and Md must carry the write current of a full-scale pulse at ss -40 C with VDD less vin_hi across M1 and S1, with Md's gate at least 0.3 V above the lifted node. This run reads the write path on the SG13G2 schematic netlist at ss_cold in two ways. The first deck takes the first cycle of the `peak` bench (reset, 10 us armed wait, the 100 % pulse peaking at 11.55 us, wr falling at 13.55 us). The second holds `ch` and `in` at 1.0 V and drives a current into X, as the sizing test does.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| decks | `writepath.sp` (stimulus of the `peak` bench's first cycle), read by `figures.py` from the waveform that the deck writes to /tmp; `sweep.sp` (write phase, `ch` and `in` held at vin_hi, a current from -1 uA to 12 uA driven into X through its flattened node name, DC sweep) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| corner | ss_cold: mos_ss, -40 C, 1.2 V, res and cap wcs (CH = 2.646 pF from the model) |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding02-write-path writepath.sp ss_cold
python3 runs/2026-12-21-sg13g2-finding02-write-path/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding02-write-path/writepath/ss_cold/wave.txt 2.6457854477e-12
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding02-write-path sweep.sp ss_cold
```

The transient took 22 s and the sweep 5 s of wall time. M1's current is the sum of the drain currents of its four units and Md's that of its two (K = 2). S1 is the stack of S1A and S1B. The peak current of the sizing rule is 7.09 uA (CH = 2.4 pF times the steepest slope of a full-scale pulse, 2.96 V/us).

## Full-scale pulse

This corner's CH times the steepest slope of `in` (at 11.298 us) asks 7.82 uA.

| quantity | at the largest M1 current (11.258 us) | at the peak (11.55 us) | limit or expectation |
|---|---|---|---|
| M1 current | 8.22 uA | 0.64 uA | at least 7.09 uA (7.82 uA with this CH) |
| M1 / Md | 2.04 | 1.91 | |
| V(md) - V(lift) | 0.518 V (0.5178 V the least in the pulse, at 11.323 us) | 0.621 V | at least 0.3 V |
| across M1 (vdd - m1d) | 0.652 V | 0.197 V | |
| across S1 (m1d - ch) | 0.136 V | 7.5 mV | |
| in | 0.448 V | 1.000 V | |
| in - ch | 36.2 mV | 4.7 mV | |

The current into CH, CH times the slope of `ch`, reaches 8.07 uA on the rise. Only for a few ns at 11.138 us, when the detector closes S1A, is it larger (18.5 uA at one step): M1 has charged its own drain while S1A and the dump were both open, and that charge moves onto CH, so `ch` steps by 3.7 mV in 5 ns. The X detector opens S1A (S1AN's gate wxc below VDD/2) at 11.857 us, 307 ns after the peak, where the earlier detector opened it 27 ns after the peak. `ch` 50 ns before wr falls (13.50 us) is 0.99776 V, 2.24 mV below the peak (0.99732 V on the earlier netlist).

## CH and in at 1.0 V

| quantity | simulated | by hand | limit |
|---|---|---|---|
| largest current into `ch` | 13.76 uA | | at least 7.09 uA |
| current into X where `ch` takes 7.09 uA | 4.13 uA | | |
| M1 / Md there | 1.739 | 1.86 (K times 0.93) | |
| V(md) - V(lift) there | 0.519 V | 0.571 V | at least 0.3 V |
| across S1 there | 74.4 mV | 72.8 mV | |
| across M1 there | 0.126 V | 0.127 V | 4 kT/q = 80 mV at -40 C |
| lifted node with no current into X, and its rise at 7.09 uA | 0.1558 V, +2.8 mV | 0.174 V | a rise of at most 50 mV |

The write path meets finding 2 at ss -40 C. In the pulse M1 carries 8.22 uA at its largest, above the 7.09 uA of the rule and the 7.82 uA that this corner's CH needs, and with `ch` held at the top of the range it can deliver 13.76 uA. Md's gate stays at least 0.518 V above the lifted node in the pulse and 0.519 V at the peak current with `ch` at 1.0 V, so finding 15's floor of 0.3 V holds with 0.22 V to spare. The hand figures of the sizing code agree with the sweep within 10 %. The sweep gives the same figures as on the earlier netlist (ded073021af6), because the detector holds S1A closed there (wxc at 1.2 V) and the Miller plate has no part in the write loop's operating point.

S1 is not the tight part of the headroom on SG13G2. At 1.0 V it takes 74 mV at the peak current, and M1 is left 0.126 V, above 4 kT/q but close to the hand figure's margin. In the pulse the drop across S1 is larger (0.136 V at the largest current, with `ch` at 0.41 V, where the pmos halves of both transmission gates have little gate drive at ss -40 C), but M1 then has 0.65 V across it. M1 / Md falls from 2.04 at the bottom of the range to 1.74 at the top, because M1 has far less drain voltage than the diode Md there.

The largest M1 current comes 40 ns before the steepest slope of `in`, while `ch` lags `in` by 36 mV. `ch` stands 4.7 mV below `in` at the peak and ends 2.2 mV below it before wr falls. Between the peak and wr falling it rises by 3.0 mV, until the detector opens S1A, and then falls back by 0.6 mV while `in` returns to the baseline (runs/2026-12-21-sg13g2-finding13-lift).
