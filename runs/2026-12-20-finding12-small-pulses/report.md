# Finding 12 on small pulses, at all five corners

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. The wr-edge run (runs/2026-12-20-finding12-wr-edge) checks it at ss -40 C and ff 85 C; this run checks the bench's nine pulses at all five corners, and adds pulses of 2 %, 5 % and 10 % in rising order, the 2 % pulse as the first write after power-up, so that the small pulses are also seen with no larger value written before them. SKY130 schematic netlist.

| item | value |
|---|---|
| commit | db588dd, benches as committed (reltol 1e-4) |
| nine pulses, 2 us | `../2026-12-20-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample |
| nine pulses, 0.2 us | `../2026-12-20-finding12-wr-edge/peak_wr200ns.sp`: the same with wr falling 0.2 us after each peak and rd rising 50 ns later |
| small pulses, 2 us | `small_wr2us.sp`: the bench's first three 15 us cycles with pulses of 2 %, 5 % and 10 % |
| small pulses, 0.2 us | `small_wr200ns.sp`: the same with wr falling 0.2 us after each peak and rd rising 50 ns later |
| configuration | /tmp/rv588/review.toml: `signoff/peakdet_sky130.toml` with benches added for these decks (`peakref`, `peak200`, `small`, `small200`), and its schematic pointing to the netlist built from db588dd; `--out` keeps each run's folders in /tmp/rv588 |

```
signoff sim /tmp/rv588/review.toml peakref --schematic -j 3 --out /tmp/rv588/sim.peakref
signoff sim /tmp/rv588/review.toml peak200 --schematic -j 3 --out /tmp/rv588/sim.peak200
signoff sim /tmp/rv588/review.toml small --schematic -j 4 --out /tmp/rv588/sim.small
signoff sim /tmp/rv588/review.toml small200 --schematic -j 4 --out /tmp/rv588/sim.small200
```

Differences are the 0.2 us run less the 2 us run, of `out` at the read sample, in mV. Limit: within 0.1 mV on every pulse.

## The bench's nine pulses

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.002 | +0.000 | +0.005 | +0.001 | -0.007 |
| 2 | 85 % | +0.002 | +0.007 | +0.005 | +0.003 | -0.005 |
| 3 | 70 % | +0.002 | +0.000 | +0.000 | +0.001 | -0.012 |
| 4 | 50 % | +0.001 | -0.002 | +0.002 | -0.000 | -0.013 |
| 5 | 35 % | +0.001 | -0.001 | -0.001 | -0.009 | -0.010 |
| 6 | 20 % | +0.002 | -0.005 | -0.004 | -0.001 | -0.011 |
| 7 | 10 % | -0.002 | -0.010 | +0.006 | +0.003 | -0.013 |
| 8 | 5 % | +0.006 | -0.002 | +0.001 | -0.004 | -0.011 |
| 9 | 2 % | -0.001 | +0.009 | -0.001 | -0.003 | -0.016 |
| error_pct, 0.2 us / 2 us | | 0.2359 / 0.2357 | 0.2255 / 0.2257 | 0.2741 / 0.2737 | 0.2030 / 0.2028 | 0.3157 / 0.3162 |

## Pulses of 2 %, 5 % and 10 %, rising

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.000 | -0.000 | -0.005 | -0.001 | -0.017 |
| 2 | 5 % | +0.001 | -0.007 | +0.002 | +0.003 | -0.014 |
| 3 | 10 % | +0.001 | +0.008 | +0.004 | -0.001 | -0.013 |

Error of each small pulse, out - true peak (mV), 2 us / 0.2 us:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.847 / +0.847 | +1.848 / +1.848 | +0.533 / +0.528 | +0.926 / +0.925 | +2.785 / +2.767 |
| 2 | 5 % | +0.273 / +0.275 | +1.667 / +1.660 | +0.599 / +0.601 | +0.043 / +0.047 | +0.558 / +0.545 |
| 3 | 10 % | +0.915 / +0.917 | +0.908 / +0.916 | +0.884 / +0.888 | +0.996 / +0.995 | +1.570 / +1.556 |

The same pulse in the rising order less in the bench's falling train, both with wr 2 us after the peak (mV):

| amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 % | -0.003 | -0.002 | +0.013 | -0.002 | +0.304 |
| 5 % | -0.000 | +0.006 | +0.000 | -0.003 | +0.000 |
| 10 % | +0.002 | -0.010 | +0.003 | +0.003 | -0.000 |

The two edges of wr agree within 0.016 mV on the nine pulses and within 0.017 mV on the small ones at every corner, so the limit holds everywhere, the largest differences at ff_hot. `ch` 10 ns before wr falls is 0.04 mV to 0.36 mV higher with the early edge on the small pulses, as on the nine (see the wr-edge run), and the read undoes it. A small pulse reads within 0.013 mV of the same pulse in the falling train, except the 2 % pulse at ff_hot as the first write after power-up, 0.30 mV higher; the 2 % pulse reads +0.5 mV to +2.8 mV high at every corner in either order.
