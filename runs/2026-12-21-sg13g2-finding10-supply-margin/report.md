# Supply current and read-buffer phase margin, SG13G2

Finding 10 of Design review of the plan: the supply current is held by the `hold` bench at every corner, and the read buffer (the two-stage op-amp with its Miller capacitor and triode nulling device, 1 pF on `out`) needs 60 degrees of phase margin at every corner. This run measures both on the SG13G2 schematic netlist, the supply current with a full-scale value held and with a value at the bottom of the range, and adds the step response of the read loop as a check of the margin.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137; earlier runs on 4a9fa70's netlist (sha256 92e66310df65) and first on d474aeb's (sha256 ded073021af6), whose Miller plate is 23.485 um square against 33.585 um now |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of 7c4bdaa |
| supply current | `supply.sp`: `benches/peakdet/hold.sp` with two copies of the block, each on its own supply with its own 1 uA into ibias, one holding a full-scale pulse and one a 2 % pulse (0.216 V); idd is the supply current, ibias included, averaged over the read from 10 us to 24 us as in the bench |
| loop gain | `loop.sp`: read phase, `ch` held by an ideal source at 0.2 V, 0.6 V and 1.0 V; in a copy of the subcircuit the feedback switch's nn side (`nnf`) is a port, joined to nn by 1 MH, and nn is driven through 1 F from an AC source, so the operating point is the closed loop's and the AC loop is open. Loop gain is -v(nnf)/v(nn); phase margin is 180 degrees plus its phase at the crossover, taken continuous from 10 Hz |
| step response | `step.sp`: read phase with the loop closed, `ch` held by a source at the same three levels and stepped up by 10 mV in 1 ns; the overshoot of `out` over its value 2 us after the step, in % of its step, with a step limit of 0.5 ns |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding10-supply-margin supply.sp tt ss_cold ss_hot ff_cold ff_hot
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding10-supply-margin loop.sp tt ss_cold ss_hot ff_cold ff_hot
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding10-supply-margin step.sp tt ss_cold ss_hot ff_cold ff_hot
```

Each corner ran as its own call of the script. The full-scale copy of `supply.sp` gave the `hold` bench's idd_ua of signoff's run of the same netlist (runs/2026-12-21-peakdet-sg13g2-schematic) within 0.0005 uA at every corner. The loop is broken on the feedback side of the switch, so nn's gate capacitance is driven by the source and not by the loop, and the margins below leave that load out.

## Supply current in read

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| full scale (ch 0.997 V to 0.999 V), uA | 34.32 | 31.89 | 33.47 | 35.29 | 37.31 |
| 2 % (ch 0.212 V to 0.213 V), uA | 40.01 | 37.16 | 39.09 | 41.19 | 42.67 |

Limit 60 uA. The plan's current budget for SG13G2 is 31 uA (hinge-cells architecture, section "Budgets").

## Loop gain in the read phase, 1 pF on out

| corner | ch | crossover | phase margin | loop gain at 10 Hz | out - ch at the operating point | overshoot of out |
|---|---|---|---|---|---|---|
| tt | 0.2 V | 5.95 MHz | 82.6 deg | 65.6 dB | 4.73 mV | 0.0 % |
| tt | 0.6 V | 9.85 MHz | 75.7 deg | 76.4 dB | 2.63 mV | 0.7 % |
| tt | 1.0 V | 5.43 MHz | 78.7 deg | 68.6 dB | 4.51 mV | 0.0 % |
| ss_cold | 0.2 V | 6.15 MHz | 100.4 deg | 67.7 dB | 4.46 mV | 0.0 % |
| ss_cold | 0.6 V | 13.80 MHz | 96.2 deg | 79.8 dB | 2.13 mV | 0.0 % |
| ss_cold | 1.0 V | 6.48 MHz | 92.3 deg | 75.0 dB | 3.48 mV | 0.0 % |
| ss_hot | 0.2 V | 5.52 MHz | 94.7 deg | 62.6 dB | 5.65 mV | 0.0 % |
| ss_hot | 0.6 V | 9.94 MHz | 90.6 deg | 74.1 dB | 3.29 mV | 0.0 % |
| ss_hot | 1.0 V | 4.60 MHz | 88.2 deg | 61.6 dB | 5.72 mV | 0.0 % |
| ff_cold | 0.2 V | 6.81 MHz | 74.4 deg | 67.3 dB | 4.11 mV | 0.0 % |
| ff_cold | 0.6 V | 11.67 MHz | 62.8 deg | 79.0 dB | 2.06 mV | 8.8 % |
| ff_cold | 1.0 V | 6.80 MHz | 71.0 deg | 74.5 dB | 3.48 mV | 0.7 % |
| ff_hot | 0.2 V | 7.83 MHz | 70.5 deg | 57.3 dB | 5.51 mV | 2.3 % |
| ff_hot | 0.6 V | 9.27 MHz | 66.5 deg | 62.0 dB | 4.35 mV | 5.4 % |
| ff_hot | 1.0 V | 5.51 MHz | 72.9 deg | 47.3 dB | 6.46 mV | 0.7 % |

`out - ch` is the read sink's intended shift (the bleed's twin) plus the op-amp's offset, not an error by itself.

## Results

The supply current is 31.9 uA to 37.3 uA with a full-scale value held and 37.2 uA to 42.7 uA at the bottom of the range, under 60 uA at every corner and up to 11.7 uA over the plan's 31 uA budget. The X detector of 7c4bdaa draws no more than the earlier one: every current is within 0.04 uA of that on 4a9fa70's netlist. As on SKY130 the current is highest with a low held value, where the read sink and the PMOS input pair both conduct.

With the Miller plate of 33.585 um square the read buffer keeps at least 62.8 degrees of phase margin at every corner and level, least at ff_cold with `ch` at 0.6 V, where both input pairs conduct and the crossover is highest (11.7 MHz), and `out` overshoots at most 8.8 %. Every margin is within 0.1 degree of that on 4a9fa70's netlist. On d474aeb's netlist, with the plate of 23.485 um square that the Miller rule's margin of 2.2 gave, the margin was 53.0 degrees at tt with `ch` at 0.6 V, 41.9 to 58.4 degrees at ff_cold and 45.0 to 55.5 degrees at ff_hot, with 12 % to 32 % of overshoot; the plate was then swept with `loop.sp` (28 um, 32 um and 34 um square gave at least 52.6, 60.2 and 63.4 degrees), and the SG13G2 rule now takes a margin of 4.5. The figures leave out nn's gate capacitance, since the loop is broken on the feedback side of the switch.

The loop gain at 10 Hz, which is the gain of both stages, is under 60 dB at ff_hot with `ch` at 0.2 V (57.3 dB) and at 1.0 V (47.3 dB), and 61.6 dB to 79.8 dB elsewhere. The plan asks at least 60 dB of the first stage alone at every corner and at both ends of the range. This run does not measure the first stage separately, but both stages together already fall short at ff_hot.

The read settling of `out` (the `settle.sp` deck of the SKY130 run) was not run on SG13G2.
