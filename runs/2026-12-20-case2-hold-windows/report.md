# Hold windows and read-entry step, ff 85 C

Case 2 of Design review, section "Second review of the plan": a read-entry step and a leak of opposite signs must not cancel in the droop, so the `hold` bench prints the larger of two absolute 20 us changes of V(ch), one from just before wr falls (4.54 us) and one from 200 ns after wr falls (4.75 us). This run prints both windows separately, with their signs, and the step on entering the read phase at ff_hot, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4, step at most 20 ns) |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| deck | `windows.sp`: `benches/peakdet/hold.sp` with the extra prints below; wr falls at 4.55 us, rd rises at 4.60 us |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15 |
| corner | ff_hot: ff, 85 C, 1.8 V, capacitors low |

```
runs/run-peakdet.sh runs/2026-12-20-case2-hold-windows windows.sp ff_hot
```

| figure | value |
|---|---|
| droop_mv (the bench's figure) | 1.2433 mV |
| first window, 4.54 us to 24.54 us, absolute / signed | 1.2433 mV / +1.2433 mV |
| second window, 4.75 us to 24.75 us, absolute / signed | 0.0181 mV / -0.0181 mV |
| ch at 4.59 us (wr fallen, rd not yet risen) less ch at 4.54 us | +0.248 mV |
| ch at 4.66 us (50 ns after rd rises) less ch at 4.54 us | +0.979 mV |
| ch at 4.75 us less ch at 4.54 us (the step in the first window) | +1.261 mV |
| droop_rate_mv_s | 904.8 mV/s |
| idd_ua | 36.69 uA |

Limit of droop_mv: 2 mV.

The droop at ff_hot is the read-entry step: `ch` rises 0.25 mV when wr falls, stands +0.98 mV 50 ns after rd rises and +1.26 mV by 4.75 us, then falls 18 uV over the next 20 us. With `out` waiting at `lh` in place of vdd, the rise 50 ns after rd rises is a third of db588dd's (+2.94 mV) and the step 0.15 mV smaller. The step and the fall are of opposite sign, and the fall is 1.4 % of the step, so nothing that matters cancels. The printed 1.24 mV is under the 2 mV limit and still 0.24 mV over the plan's 1.0 mV allocation for the read-entry step.
