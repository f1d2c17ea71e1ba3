# Droop rate and leakage into CH against gmin, tt 27 C

Finding 5 of Design review of the plan: ngspice's gmin passes more current than the SKY130 devices leak, so the droop-rate row must be read at gmin 1e-15 and held against the leakage at an operating point divided by CH. This run does both at tt with gmin 1e-15 (the configuration's value) and 1e-12 (ngspice's default), on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | 594de78, benches as committed |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| decks | `hold.sp`: `benches/peakdet/hold.sp` with the signed slope of `ch` over the last 10 us (14.55 us to 24.55 us) and CH added; `leak.sp`: read phase, `ch` held by an ideal source at 0.3 V, 0.9 V and 1.5 V in a copy of the subcircuit with `ch` as a port, operating point |
| corners | `corners/tt.sp` (gmin 1e-15) and `corners/tt_gmin12.sp`, the same with gmin 1e-12 |
| simulator | ngspice-45, one thread, signoff's start-up settings |

```
./run.sh hold.sp tt tt_gmin12
./run.sh leak.sp tt tt_gmin12
```

The copy of the bench at gmin 1e-15 printed the same droop_mv, droop_rate_mv_s and idd_ua as `signoff sim signoff/peakdet_sky130.toml hold --schematic` at tt. Currents are those the devices push into `ch` (positive raises `ch`), and the rates divide them by CH = 1.0139 pF (the model's value at tt).

| figure | gmin 1e-15 | gmin 1e-12 |
|---|---|---|
| hold bench droop_mv | 0.7852 | 0.7742 |
| hold bench droop_rate_mv_s (second window, from 200 ns after wr falls) | 3012.9 | 3571.2 |
| slope of ch from 10 us to 20 us of the read, held value 1.49 V | +19.1 mV/s | -540.6 mV/s |
| leakage into ch at 1.5 V | +0.0195 pA (+19.2 mV/s) | -0.580 pA (-572 mV/s) |
| leakage into ch at 0.9 V | +0.0218 pA (+21.5 mV/s) | +1.820 pA (+1795 mV/s) |
| leakage into ch at 0.3 V | +0.2475 pA (+244.1 mV/s) | +4.443 pA (+4383 mV/s) |
| droop_rate_27c limit (stretch) | 250 mV/s | |

At gmin 1e-15 the operating-point leakage at 1.5 V (19.2 mV/s) agrees with the slope of the held value late in the bench's read (19.1 mV/s), while gmin 1e-12 moves them by 560 mV/s and 591 mV/s, thirty times the real figure. The bench's droop_rate_mv_s (3013 mV/s) is not the leakage: its second window starts 200 ns after wr falls, 150 ns after rd rises, before the read has settled (the finding 10 run times `out` to 0.1 mV at 201 ns after rd rises at tt), and the leakage itself is 19 mV/s at the full-scale value and 244 mV/s at the bottom of the range, just under 250 mV/s.
