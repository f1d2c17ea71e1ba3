# Write path at full amplitude, ss -40 C

Findings 2 and 15 of Design review of the plan: M1, S1 and Md must carry the write current of a full-scale pulse at ss -40 C, with Md's gate at least 0.3 V above the lifted node. This run takes the first cycle of the `peak` bench (reset, 10 us armed wait, the 100 % pulse peaking at 11.55 us, wr falling at 13.55 us) on the SKY130 schematic netlist at ss_cold and reads the write path's currents and voltages.

| item | value |
|---|---|
| commit | 594de78 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| deck | `writepath.sp` (stimulus of the `peak` bench's first cycle); `figures.py` reads the waveform that the deck writes to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, step at most 5 ns |
| corner | ss_cold: ss, -40 C, 1.8 V, capacitors high (CH = 1.140 pF from the model) |

```
./run.sh writepath.sp ss_cold
python3 figures.py /tmp/hinge-runs/2026-12-20-finding02-write-path/writepath/ss_cold/wave.txt 1.1400029830e-12
```

M1's current is the sum of the drain currents of its four units. The needed current is 4.4 uA by the sizing rule (1 pF) and 5.05 uA from this corner's CH times the steepest slope of `in` (4.43 V/us at 11.30 us).

| quantity | at the largest M1 current (11.284 us) | at the peak (11.55 us) | limit or expectation |
|---|---|---|---|
| M1 current | 6.42 uA | 0.48 uA | at least 4.4 uA (5.05 uA with this CH) |
| V(md) - V(lift) | 0.586 V (the least in the pulse) | 0.715 V | at least 0.3 V |
| across M1 (vdd - m1d) | 0.455 V | 0.303 V | 0.3 V |
| across S1 (m1d - ch) | 0.654 V | 0.011 V | 0.2 V |
| in | 0.783 V | 1.500 V | |
| in - ch | 91.9 mV | 13.8 mV | |

`ch` 10 ns before wr falls: 1.49222 V.

The write path carries 6.42 uA at its largest, above both 4.4 uA and the 5.05 uA that this corner's CH needs, and Md's gate stays at least 0.586 V above the lifted node. At the steepest rise `ch` lags `in` by 92 mV and S1 takes 0.65 V of the headroom, more than M1; at the peak the current has fallen to 0.48 uA, M1 has 0.30 V and S1 11 mV across it, and `ch` is still 13.8 mV low, then rises to 7.8 mV below the peak before wr falls.
