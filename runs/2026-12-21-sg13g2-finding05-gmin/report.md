# Droop rate and leakage into CH of the SG13G2 peak detector, tt 27 C and ff 85 C

Finding 5 of Design review of the plan: ngspice's gmin can pass more current than the devices leak, so the droop-rate row must be read at gmin 1e-15 and held against the leakage at an operating point divided by CH. This run does both on the SG13G2 schematic netlist at tt and ff_hot, with the held value at full scale and at 0.25 V, and repeats tt with gmin at 1e-12 (ngspice's default).

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| decks | `hold.sp`: `benches/peakdet/hold.sp` with the signed slope of `ch` over the last 10 us (14.55 us to 24.55 us) and CH added; `hold_low.sp`: the same with the pulse scaled to peak at 0.25 V; `leak.sp`: read phase, `ch` held by an ideal source at 0.2 V, 0.25 V, 0.6 V and 1.0 V in a copy of the subcircuit with `ch` as a port, operating point |
| corners | `corners/tt.sp` and `corners/ff_hot.sp` (gmin 1e-15), and `corners/tt_gmin12.sp`, the tt file with gmin 1e-12 |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding05-gmin hold.sp tt ff_hot tt_gmin12
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding05-gmin hold_low.sp tt ff_hot tt_gmin12
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding05-gmin leak.sp tt ff_hot tt_gmin12
```

Each corner was run as its own call of the script. A `hold` run took 10 s to 14 s of wall time and an operating point 6 s to 11 s. The copy of the bench printed the same droop_mv, droop_rate_mv_s and idd_ua as signoff's `hold` runs of the same netlist (0.9436 mV and 3350.5 mV/s at tt, 1.0355 mV at ff_hot). Currents are those the devices push into `ch` (positive raises `ch`), and the rates divide them by the model's CH, 2.406 pF at tt and 2.167 pF at ff_hot (cap bcs).

## Held value against the operating point

| figure | tt, full scale | tt, 0.25 V | ff_hot, full scale | ff_hot, 0.25 V |
|---|---|---|---|---|
| `hold` droop_mv | 0.9436 | 0.0992 | 1.0355 | 0.5468 |
| `hold` droop_rate_mv_s (second window, from 200 ns after wr falls) | 3350.5 | 1466.3 | 13873.4 | 19123.8 |
| slope of `ch` from 10 us to 20 us of the read | -2790 mV/s | +2997 mV/s | -13389 mV/s | +20413 mV/s |
| leakage into `ch` at the operating point (1.0 V or 0.25 V) | -6.80 pA | +7.17 pA | -29.54 pA | +44.03 pA |
| the same as a rate | -2825 mV/s | +2981 mV/s | -13633 mV/s | +20319 mV/s |
| `hold` idd_ua | 34.32 | 40.00 | 37.30 | 42.67 |

The late slope of the held value agrees with the operating-point leakage within 1.8 % in all four cases, so the cross-check of finding 5 holds on SG13G2. The bench's second window does not. It starts 200 ns after wr falls, 150 ns after rd rises, and with the Miller plate of 33.585 um `out` is then still 21 mV above its settled value at 0.25 V and tt. `ch` falls by 0.09 mV over the next 0.25 us as the read settles, so at 0.25 V and tt the second window sees a net fall of `ch` (1466 mV/s as a magnitude) while the leakage raises it, and at full scale it reads 3350 mV/s against 2825 mV/s of leakage. A run of `hold_low.sp` at tt on the earlier netlist with only the plate changed from 23.485 um to 33.585 um, not kept in this folder, gave the same kind of second window (-1558 mV/s, against +2141 mV/s with the old plate), so the change comes from the plate and not from the detector.

## Leakage by level and gmin

| level | tt, gmin 1e-15 | tt, gmin 1e-12 | ff_hot, gmin 1e-15 | gate current of the input units, tt / ff_hot | gate current of the S1D dummies, tt / ff_hot | `out - ch`, tt / ff_hot |
|---|---|---|---|---|---|---|
| 0.2 V | +9.163 pA (+3808 mV/s) | +9.163 pA | +55.59 pA (+25654 mV/s) | +3.90 / +17.93 pA | +4.77 / +25.41 pA | 4.73 / 5.51 mV |
| 0.25 V | +7.173 pA (+2981 mV/s) | +7.173 pA | +44.03 pA (+20319 mV/s) | +3.32 / +14.72 pA | +3.40 / +18.25 pA | 3.81 / 5.08 mV |
| 0.6 V | +0.648 pA (+269 mV/s) | +0.648 pA | +6.22 pA (+2870 mV/s) | +0.87 / +1.98 pA | -0.31 / -1.51 pA | 2.63 / 4.35 mV |
| 1.0 V | -6.799 pA (-2825 mV/s) | -6.792 pA | -29.54 pA (-13633 mV/s) | -3.03 / -14.67 pA | -3.15 / -14.11 pA | 4.51 / 6.46 mV |

Limits: droop_rate_27c (stretch) at most 250 mV/s; the sizing budgets 100 pA of leakage on CH (1 mV over the 20 us hold).

Unlike on SKY130, gmin does not set the leakage on SG13G2. Raising it to 1e-12 moves the leakage by at most 0.007 pA, the bench's droop_mv and idd_ua by less than 0.06 % and its second-window rate by up to 0.3 % (3341 mV/s against 3350 mV/s at full scale). The leakage is the gate current of the PSP models. The four input units have their gates on `ch`, and the dummies S1DP and S1DN have their source and drain on `ch` with their gates at the opposite rail in read (S1DP's gate on wr at 0 V, S1DN's on wrb at 1.2 V). At either end of the range they carry 91 % to 95 % of the leakage at tt and 75 % to 97 % at ff_hot. The rest is junction current and the share of the gate current of S1B and R1 that their terminals on `ch` carry. The sign follows the level: `ch` is pulled towards the middle of the supply, up at the bottom of the range and down at the top.

The leakage stays within the sizing's 100 pA line at every level, 55.6 pA at the worst (0.2 V, ff_hot), which moves the 2.17 pF of CH by 0.51 mV over a 20 us hold. The stretch row droop_rate_27c fails at tt on the leakage itself: 2825 mV/s at full scale and 2981 mV/s at 0.25 V, eleven to twelve times the 250 mV/s limit. The bench's second window (3350 mV/s at tt) also holds the end of the read entry, but the leakage alone is far over the limit, so mending the window would not bring the row within it. The sizing figure off_current_held, which counts the subthreshold current of the devices on CH and leaves the gate current out, does not describe this leakage, although the bound that the sizing test draws from it (73 pA at 0.2 V and 85 pA at 1.0 V with the offsets above, ff_hot) happens to lie above it.
