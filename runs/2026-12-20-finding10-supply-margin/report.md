# Supply current, read-buffer phase margin and read settling

Finding 10 of Design review of the plan: the supply current is held by the `hold` bench at every corner, and the read buffer (the two-stage op-amp with its Miller capacitor and triode nulling device, 1 pF on `out`) needs 60 degrees of phase margin at every corner. This run adds the read settling of `out`.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| supply current | `signoff sim /tmp/pd9254/review.toml hold --schematic -j 4 --out /tmp/pd9254/sim.hold`, run in a `git archive b9254d9` in /tmp/pd9254/src, the configuration a copy of `signoff/peakdet_sky130.toml` with its schematic pointing to the netlist built there (idd_ua: VDD current plus ibias in the read phase, 10 us to 24 us) |
| netlist | `cells.spice`, the cells of that run of `build/sky130/spice/peakdet.spice`; the commands below ran in the same archive |
| loop gain | `loop.sp`: read phase, `ch` held by an ideal source at 0.3 V, 0.9 V and 1.5 V; in a copy of the subcircuit the feedback switch's nn side (`nnf`) is a port, joined to nn by 1 MH, and nn is driven through 1 F from an AC source, so the operating point is the closed loop's and the AC loop is open. Loop gain is -v(nnf)/v(nn); phase margin is 180 degrees plus its phase at the crossover, taken continuous from 10 Hz |
| settling | `settle.sp`: `benches/peakdet/hold.sp` with a step of at most 5 ns (the bench's is 20 ns), writing `out` to /tmp; `settle.py` finds the last time after rd rises (4.60 us) that `out` is more than 0.1 mV from its value 10 us after rd rises |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-20-finding10-supply-margin loop.sp tt ss_cold ss_hot ff_cold ff_hot
runs/run-peakdet.sh runs/2026-12-20-finding10-supply-margin settle.sp tt ss_cold ss_hot ff_cold ff_hot
python3 runs/2026-12-20-finding10-supply-margin/settle.py /tmp/hinge-runs/2026-12-20-finding10-supply-margin/settle/CORNER/wave.txt
```

The loop is broken on the feedback side of the switch, so nn's gate capacitance is driven by the source and not by the loop.

## Supply current

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| idd_ua | 35.99 | 35.11 | 36.33 | 35.41 | 36.69 |

Limit 60 uA. The plan's current budget is 21 uA (hinge-cells architecture, section "Budgets").

## Loop gain in the read phase, 1 pF on out

| corner | ch | crossover | phase margin | loop gain at 10 Hz | out - ch at the operating point |
|---|---|---|---|---|---|
| tt | 0.3 V | 10.57 MHz | 98.4 deg | 87.9 dB | 5.60 mV |
| tt | 0.9 V | 26.19 MHz | 77.3 deg | 105.3 dB | 2.81 mV |
| tt | 1.5 V | 14.41 MHz | 92.1 deg | 99.5 dB | 4.15 mV |
| ss_cold | 0.3 V | 24.39 MHz | 96.3 deg | 92.2 dB | 4.51 mV |
| ss_cold | 0.9 V | 27.15 MHz | 83.1 deg | 105.6 dB | 3.69 mV |
| ss_cold | 1.5 V | 24.94 MHz | 91.5 deg | 101.3 dB | 3.74 mV |
| ss_hot | 0.3 V | 12.51 MHz | 105.6 deg | 88.9 dB | 6.13 mV |
| ss_hot | 0.9 V | 34.93 MHz | 66.6 deg | 105.8 dB | 2.90 mV |
| ss_hot | 1.5 V | 16.97 MHz | 95.2 deg | 96.8 dB | 4.66 mV |
| ff_cold | 0.3 V | 10.38 MHz | 88.9 deg | 85.1 dB | 5.10 mV |
| ff_cold | 0.9 V | 17.02 MHz | 80.0 deg | 102.6 dB | 3.12 mV |
| ff_cold | 1.5 V | 13.78 MHz | 83.4 deg | 99.5 dB | 3.66 mV |
| ff_hot | 0.3 V | 8.72 MHz | 86.7 deg | 82.9 dB | 6.71 mV |
| ff_hot | 0.9 V | 21.43 MHz | 73.5 deg | 101.6 dB | 2.86 mV |
| ff_hot | 1.5 V | 12.17 MHz | 81.0 deg | 95.6 dB | 4.57 mV |

`out - ch` is the read sink's intended shift (the bleed's twin) plus the op-amp's offset, not an error by itself.

## Read settling of out to 0.1 mV

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| after rd rises | 247 ns | 309 ns | 275 ns | 230 ns | 204 ns |
| change of out from the `peak` bench's sample (1.29 us after rd) to 10 us after rd | -0.1 uV | -0.1 uV | -0.1 uV | -0.1 uV | +0.3 uV |

The supply current is 35.1 uA to 36.7 uA, under 60 uA and 15.7 uA over the plan's budget. The phase margin holds 60 degrees at every corner and level, least 66.6 degrees at ss_hot with `ch` at 0.9 V, where both input pairs conduct. With the switch APO in series with the output source, the loop gain at 10 Hz with `ch` at 1.5 V is 1.6 dB to 4.8 dB lower than at db588dd (95.6 dB to 101.3 dB); crossover and margin move by at most 0.25 MHz and 0.3 degrees. `out` now waits at `lh` (about 0.9 V) in place of vdd, and settles to 0.1 mV within 309 ns of rd rising at every corner, 3 ns to 32 ns sooner than at db588dd, inside the 1.29 us before the bench samples it, but later than the 150 ns after rd rises at which the `hold` bench's second window starts.
