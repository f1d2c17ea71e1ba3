# Droop rate and leakage into CH against gmin, tt 27 C

Finding 5 of Design review of the plan: ngspice's gmin passes more current than the SKY130 devices leak, so the droop-rate row must be read at gmin 1e-15 and held against the leakage at an operating point divided by CH. This run does both at tt with gmin 1e-15 (the configuration's value) and 1e-12 (ngspice's default), on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | db588dd, benches as committed (reltol 1e-4) |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| decks | `hold.sp`: `benches/peakdet/hold.sp` with the signed slope of `ch` over the last 10 us (14.55 us to 24.55 us) and CH added; `leak.sp`: read phase, `ch` held by an ideal source at 0.3 V, 0.9 V and 1.5 V in a copy of the subcircuit with `ch` as a port, operating point |
| corners | `corners/tt.sp` (gmin 1e-15) and `corners/tt_gmin12.sp`, the same with gmin 1e-12 |
| simulator | ngspice-45, one thread, signoff's start-up settings, reltol 1e-4 |

```
./run.sh hold.sp tt tt_gmin12
./run.sh leak.sp tt tt_gmin12
```

The copy of the bench at gmin 1e-15 printed the same droop_mv, droop_rate_mv_s and idd_ua as `signoff sim /tmp/rv588/review.toml hold --schematic` at tt (a copy of `signoff/peakdet_sky130.toml` with its schematic pointing to the netlist built from db588dd). Currents are those the devices push into `ch` (positive raises `ch`), and the rates divide them by CH = 1.0139 pF (the model's value at tt).

| figure | gmin 1e-15 | gmin 1e-12 |
|---|---|---|
| hold bench droop_mv | 0.8105 | 0.7115 |
| hold bench droop_rate_mv_s (second window, from 200 ns after wr falls) | 4993.3 | 9952.5 |
| slope of ch from 10 us to 20 us of the read, held value 1.499 V | -14.7 mV/s | -4974 mV/s |
| leakage into ch at 1.5 V | -0.0151 pA (-14.9 mV/s) | -5.110 pA (-5040 mV/s) |
| leakage into ch at 0.9 V | -0.0109 pA (-10.7 mV/s) | -0.910 pA (-898 mV/s) |
| leakage into ch at 0.3 V | +0.2166 pA (+213.7 mV/s) | +3.513 pA (+3465 mV/s) |
| droop_rate_27c limit (stretch) | 250 mV/s | |

At gmin 1e-15 the operating-point leakage at 1.5 V (-14.9 mV/s) agrees with the slope of the held value late in the bench's read (-14.7 mV/s), while gmin 1e-12 moves both by about 5000 mV/s, over three hundred times the real figure. The bench's droop_rate_mv_s (4993 mV/s, falling) is not the leakage: its second window starts 200 ns after wr falls, 150 ns after rd rises, and the finding 10 run times `out` to 0.1 mV at 264 ns after rd rises at tt, so the window still holds the end of the read-entry settling of `ch`. The leakage itself is 15 mV/s at the full-scale value and 214 mV/s at the bottom of the range, under 250 mV/s; the stretch row fails only through its window.
