# Write path at full amplitude, ss -40 C

Findings 2 and 15 of Design review of the plan: M1, S1 and Md must carry the write current of a full-scale pulse at ss -40 C, with Md's gate at least 0.3 V above the lifted node. This run takes the first cycle of the `peak` bench (reset, 10 us armed wait, the 100 % pulse peaking at 11.55 us, wr falling at 13.55 us) on the SKY130 schematic netlist at ss_cold and reads the write path's currents and voltages.

| item | value |
|---|---|
| commit | b9254d9 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| deck | `writepath.sp` (stimulus of the `peak` bench's first cycle); `figures.py` reads the waveform that the deck writes to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| corner | ss_cold: ss, -40 C, 1.8 V, capacitors high (CH = 1.140 pF from the model) |

```
runs/run-peakdet.sh runs/2026-12-20-finding02-write-path writepath.sp ss_cold
python3 runs/2026-12-20-finding02-write-path/figures.py /tmp/hinge-runs/2026-12-20-finding02-write-path/writepath/ss_cold/wave.txt 1.1400029830e-12
```

M1's current is the sum of the drain currents of its two units (K = 2). The needed current is 4.43 uA by the sizing rule (1 pF) and 5.05 uA from this corner's CH times the steepest slope of `in` (4.43 V/us at 11.30 us). S1 is the stack of the transmission gates S1A and S1B.

| quantity | at the largest M1 current (11.348 us) | at the peak (11.55 us) | limit or expectation |
|---|---|---|---|
| M1 current | 5.55 uA | 0.34 uA | at least 4.43 uA (5.05 uA with this CH) |
| V(md) - V(lift) | 0.552 V (the least in the pulse) | 0.698 V | at least 0.3 V |
| across M1 (vdd - m1d) | 0.465 V | 0.297 V | 0.3 V |
| across S1 (m1d - ch) | 0.339 V | 0.008 V | 0.2 V |
| in | 1.063 V | 1.500 V | |
| in - ch | 68.3 mV | 4.9 mV | |

`ch` 10 ns before wr falls (13.54 us): 1.49813 V, 1.87 mV below the peak.

The write path carries 5.55 uA at its largest, above the 4.43 uA of the rule and the 5.05 uA that this corner's CH needs, and Md's gate stays at least 0.552 V above the lifted node. The largest current comes 50 ns after the steepest slope of `in`, when `ch` lags `in` by 68 mV, so the loop is still catching up there. With the transmission gates S1 takes 0.34 V at that moment, under M1's 0.47 V and over the 0.2 V of the rule. At the peak the current has fallen to 0.34 uA with 0.30 V across M1 and 8 mV across S1, `ch` is 4.9 mV low, and it rises to 1.9 mV below the peak before wr falls. The figures are those of db588dd within 2 mV: the change of b9254d9 is in the output stage, which the write phase does not use.
