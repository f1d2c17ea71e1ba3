# Finding 12 on small pulses, at all five corners

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. The wr-edge run (runs/2026-12-20-finding12-wr-edge) checks it at ss -40 C and ff 85 C; this run checks the bench's nine pulses at all five corners, and adds pulses of 2 %, 5 % and 10 % in rising order, the 2 % pulse as the first write after power-up, so that the small pulses are also seen with no larger value written before them. SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| nine pulses, 2 us | `../2026-12-20-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample |
| nine pulses, 0.2 us | `../2026-12-20-finding12-wr-edge/peak_wr200ns.sp`: the same with wr falling 0.2 us after each peak and rd rising 50 ns later |
| small pulses, 2 us | `small_wr2us.sp`: the bench's first three 15 us cycles with pulses of 2 %, 5 % and 10 % |
| small pulses, 0.2 us | `small_wr200ns.sp`: the same with wr falling 0.2 us after each peak and rd rising 50 ns later |
| configuration | /tmp/pd9254/review.toml: `signoff/peakdet_sky130.toml` with benches added for these decks (`peakref`, `peak200`, `small`, `small200`), and its schematic pointing to the netlist built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands ran; `--out` keeps each run's folders in /tmp/pd9254 |

```
signoff sim /tmp/pd9254/review.toml peakref --schematic -j 4 --out /tmp/pd9254/sim.peakref
signoff sim /tmp/pd9254/review.toml peak200 --schematic -j 4 --out /tmp/pd9254/sim.peak200
signoff sim /tmp/pd9254/review.toml small --schematic -j 3 --out /tmp/pd9254/sim.small
signoff sim /tmp/pd9254/review.toml small200 --schematic -j 3 --out /tmp/pd9254/sim.small200
```

Differences are the 0.2 us run less the 2 us run, of `out` at the read sample, in mV. Limit: within 0.1 mV on every pulse.

## The bench's nine pulses

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.003 | -0.009 | +0.004 | -0.001 | -0.002 |
| 2 | 85 % | -0.010 | -0.007 | -0.008 | -0.006 | -0.002 |
| 3 | 70 % | +0.000 | -0.002 | +0.002 | +0.000 | -0.007 |
| 4 | 50 % | +0.000 | -0.004 | +0.003 | -0.003 | -0.013 |
| 5 | 35 % | -0.003 | -0.001 | -0.001 | +0.000 | -0.009 |
| 6 | 20 % | +0.005 | +0.005 | +0.001 | +0.004 | -0.013 |
| 7 | 10 % | +0.004 | +0.006 | -0.005 | -0.000 | -0.014 |
| 8 | 5 % | +0.006 | +0.002 | +0.002 | -0.003 | -0.014 |
| 9 | 2 % | +0.000 | +0.002 | -0.005 | +0.000 | -0.015 |
| error_pct, 0.2 us / 2 us | | 0.2359 / 0.2357 | 0.2255 / 0.2258 | 0.2737 / 0.2734 | 0.2018 / 0.2023 | 0.3044 / 0.3046 |

## Pulses of 2 %, 5 % and 10 %, rising

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.000 | +0.000 | -0.002 | -0.003 | -0.016 |
| 2 | 5 % | +0.006 | -0.004 | +0.003 | -0.006 | -0.013 |
| 3 | 10 % | +0.002 | +0.001 | +0.000 | -0.000 | -0.015 |

Error of each small pulse, out - true peak (mV), 2 us / 0.2 us:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.894 / +0.894 | +1.856 / +1.856 | +0.517 / +0.515 | +0.925 / +0.922 | +2.431 / +2.415 |
| 2 | 5 % | +0.280 / +0.286 | +1.666 / +1.662 | +0.594 / +0.597 | +0.050 / +0.044 | +0.481 / +0.467 |
| 3 | 10 % | +0.911 / +0.913 | +0.906 / +0.906 | +0.882 / +0.882 | +0.990 / +0.990 | +1.509 / +1.495 |

The same pulse in the rising order less in the bench's falling train, both with wr 2 us after the peak (mV):

| amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 % | -0.006 | +0.003 | -0.006 | +0.000 | -0.003 |
| 5 % | +0.000 | -0.000 | -0.001 | +0.005 | -0.000 |
| 10 % | +0.002 | -0.002 | -0.002 | -0.001 | -0.000 |

The two edges of wr agree within 0.015 mV on the nine pulses and within 0.016 mV on the small ones at every corner, so the limit holds everywhere, the largest differences at ff_hot. `ch` 10 ns before wr falls is 0.04 mV to 0.36 mV higher with the early edge on the small pulses, as on the nine (see the wr-edge run), and the read undoes it. A small pulse reads within 0.006 mV of the same pulse in the falling train at every corner. At db588dd the 2 % pulse at ff_hot read 0.30 mV higher as the first write after power-up; with `out` resting at `lh` from reset it now reads 0.003 mV lower. The 2 % pulse reads +0.5 mV to +2.4 mV high at every corner in either order.
