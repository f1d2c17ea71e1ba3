# Hold windows and read-entry step, ff 85 C

Case 2 of Design review, section "Second review of the plan": a read-entry step and a leak of opposite signs must not cancel in the droop, so the `hold` bench prints the larger of two absolute 20 us changes of V(ch), one from just before wr falls (4.54 us) and one from 200 ns after wr falls (4.75 us). This run prints both windows separately, with their signs, and the step on entering the read phase at ff_hot, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | 594de78, benches as committed |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| deck | `windows.sp`: `benches/peakdet/hold.sp` with the extra prints below; wr falls at 4.55 us, rd rises at 4.60 us |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, step at most 5 ns |
| corner | ff_hot: ff, 85 C, 1.8 V, capacitors low |

```
./run.sh windows.sp ff_hot
```

| figure | value |
|---|---|
| droop_mv (the bench's figure) | 1.0722 mV |
| first window, 4.54 us to 24.54 us, absolute / signed | 1.0722 mV / +1.0722 mV |
| second window, 4.75 us to 24.75 us, absolute / signed | 0.0058 mV / -0.0058 mV |
| ch at 4.59 us (wr fallen, rd not yet risen) less ch at 4.54 us | +0.582 mV |
| ch at 4.66 us (50 ns after rd rises) less ch at 4.54 us | +1.781 mV |
| ch at 4.75 us less ch at 4.54 us (the step in the first window) | +1.078 mV |
| droop_rate_mv_s | 290.8 mV/s |
| idd_ua | 24.54 uA |

Limit of droop_mv: 2 mV.

The droop at ff_hot is the read-entry step: `ch` rises 0.58 mV when wr falls, peaks 1.78 mV high 50 ns after rd rises and settles to +1.08 mV by 4.75 us, then falls only 5.8 uV over the next 20 us. The step and the leak are of opposite sign but the leak is 0.5 % of the step, so nothing cancels that matters, and the printed 1.07 mV is under the 2 mV limit and over the plan's 1.0 mV allocation for the read-entry step.
