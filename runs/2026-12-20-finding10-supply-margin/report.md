# Supply current, read-buffer phase margin and read settling

Finding 10 of Design review of the plan: the supply current is held by the `hold` bench at every corner, and the read buffer (the two-stage op-amp with its Miller capacitor and triode nulling device, 1 pF on `out`) needs 60 degrees of phase margin at every corner. This run adds the read settling of `out`.

| item | value |
|---|---|
| commit | 594de78, benches as committed |
| supply current | `signoff sim signoff/peakdet_sky130.toml hold --schematic -j 3` (idd_ua: VDD current plus ibias in the read phase, 10 us to 24 us) |
| netlist | `cells.spice`, the cells of that run of `build/sky130/spice/peakdet.spice` |
| loop gain | `loop.sp`: read phase, `ch` held by an ideal source at 0.3 V, 0.9 V and 1.5 V; in a copy of the subcircuit the feedback switch's nn side (`nnf`) is a port, joined to nn by 1 MH, and nn is driven through 1 F from an AC source, so the operating point is the closed loop's and the AC loop is open. Loop gain is -v(nnf)/v(nn); phase margin is 180 degrees plus its phase at the crossover, taken continuous from 10 Hz |
| settling | `settle.sp`: `benches/peakdet/hold.sp` writing `out` to /tmp; `settle.py` finds the last time after rd rises (4.60 us) that `out` is more than 0.1 mV from its value 10 us after rd rises |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15 |

```
./run.sh loop.sp tt ss_cold ss_hot ff_cold ff_hot
./run.sh settle.sp tt ss_cold ss_hot ff_cold ff_hot
python3 settle.py /tmp/hinge-runs/2026-12-20-finding10-supply-margin/settle/CORNER/wave.txt
```

The loop is broken on the feedback side of the switch, so nn's gate capacitance is driven by the source and not by the loop.

## Supply current

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| idd_ua | 24.08 | 23.53 | 24.31 | 23.72 | 24.54 |

Limit 60 uA. The plan's current budget is 21 uA (hinge-cells architecture, section "Budgets").

## Loop gain in the read phase, 1 pF on out

| corner | ch | crossover | phase margin | loop gain at 10 Hz |
|---|---|---|---|---|
| tt | 0.3 V | 7.68 MHz | 80.5 deg | 90.5 dB |
| tt | 0.9 V | 15.45 MHz | 67.1 deg | 103.5 dB |
| tt | 1.5 V | 10.44 MHz | 71.8 deg | 99.3 dB |
| ss_cold | 0.3 V | 8.60 MHz | 89.2 deg | 92.8 dB |
| ss_cold | 0.9 V | 12.00 MHz | 80.6 deg | 102.4 dB |
| ss_cold | 1.5 V | 11.21 MHz | 82.1 deg | 100.7 dB |
| ss_hot | 0.3 V | 6.93 MHz | 84.5 deg | 89.4 dB |
| ss_hot | 0.9 V | 15.46 MHz | 73.0 deg | 102.9 dB |
| ss_hot | 1.5 V | 9.50 MHz | 76.6 deg | 97.5 dB |
| ff_cold | 0.3 V | 8.95 MHz | 76.2 deg | 90.6 dB |
| ff_cold | 0.9 V | 13.38 MHz | 64.6 deg | 101.7 dB |
| ff_cold | 1.5 V | 11.66 MHz | 67.1 deg | 99.7 dB |
| ff_hot | 0.3 V | 7.56 MHz | 74.7 deg | 86.5 dB |
| ff_hot | 0.9 V | 15.63 MHz | **58.2 deg** | 100.0 dB |
| ff_hot | 1.5 V | 10.46 MHz | 64.1 deg | 94.6 dB |

## Read settling of out to 0.1 mV

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| after rd rises | 201 ns | 257 ns | 257 ns | 210 ns | 175 ns |
| change of out from the `peak` bench's sample (1.29 us after rd) to 10 us after rd | 0.2 uV | 0.2 uV | 0.2 uV | 0.1 uV | 1.4 uV |

The supply current is 23.5 uA to 24.5 uA, far under 60 uA and 3.5 uA over the plan's budget. The phase margin misses 60 degrees at ff_hot with `ch` at 0.9 V (58.2 degrees), where both input pairs conduct; every other corner and level has 64 degrees or more. `out` settles to 0.1 mV within 257 ns of rd rising at every corner, well inside the 1.29 us before the bench samples it.
