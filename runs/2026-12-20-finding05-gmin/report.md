# Droop rate and leakage into CH against gmin, tt 27 C

Finding 5 of Design review of the plan: ngspice's gmin passes more current than the SKY130 devices leak, so the droop-rate row must be read at gmin 1e-15 and held against the leakage at an operating point divided by CH. This run does both at tt with gmin 1e-15 (the configuration's value) and 1e-12 (ngspice's default), on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| decks | `hold.sp`: `benches/peakdet/hold.sp` with the signed slope of `ch` over the last 10 us (14.55 us to 24.55 us) and CH added; `leak.sp`: read phase, `ch` held by an ideal source at 0.3 V, 0.9 V and 1.5 V in a copy of the subcircuit with `ch` as a port, operating point |
| corners | `corners/tt.sp` (gmin 1e-15) and `corners/tt_gmin12.sp`, the same with gmin 1e-12 |
| simulator | ngspice-45, one thread, signoff's start-up settings, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-20-finding05-gmin hold.sp tt tt_gmin12
runs/run-peakdet.sh runs/2026-12-20-finding05-gmin leak.sp tt tt_gmin12
```

The copy of the bench at gmin 1e-15 printed the same droop_mv, droop_rate_mv_s and idd_ua as `signoff sim /tmp/pd9254/review.toml hold --schematic` at tt (run in a `git archive b9254d9` in /tmp/pd9254/src; the configuration is a copy of `signoff/peakdet_sky130.toml` with its schematic pointing to the netlist built there). Currents are those the devices push into `ch` (positive raises `ch`), and the rates divide them by CH = 1.0139 pF (the model's value at tt).

| figure | gmin 1e-15 | gmin 1e-12 |
|---|---|---|
| hold bench droop_mv | 0.8092 | 0.7120 |
| hold bench droop_rate_mv_s (second window, from 200 ns after wr falls) | 2141.1 | 7099.1 |
| slope of ch from 10 us to 20 us of the read, held value 1.499 V | -14.7 mV/s | -4974 mV/s |
| leakage into ch at 1.5 V | -0.0151 pA (-14.9 mV/s) | -5.110 pA (-5040 mV/s) |
| leakage into ch at 0.9 V | -0.0109 pA (-10.7 mV/s) | -0.910 pA (-898 mV/s) |
| leakage into ch at 0.3 V | +0.2166 pA (+213.7 mV/s) | +3.513 pA (+3465 mV/s) |
| droop_rate_27c limit (stretch) | 250 mV/s | |

At gmin 1e-15 the operating-point leakage at 1.5 V (-14.9 mV/s) agrees with the slope of the held value late in the bench's read (-14.7 mV/s), while gmin 1e-12 moves both by about 5000 mV/s, over three hundred times the real figure. The bench's droop_rate_mv_s (2141 mV/s, falling; 4993 mV/s at db588dd) is not the leakage: its second window starts 200 ns after wr falls, 150 ns after rd rises, and the finding 10 run times `out` to 0.1 mV at 247 ns after rd rises at tt, so the window still holds the end of the read-entry settling of `ch`. The leakage itself is 15 mV/s at the full-scale value and 214 mV/s at the bottom of the range, under 250 mV/s; the stretch row fails only through its window. The leakage and the late slope are those of db588dd to the printed digits; the change of b9254d9 only shortens the read-entry settling that the window holds.
