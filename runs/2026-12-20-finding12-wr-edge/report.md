# Peak error with wr falling 0.2 us and 2 us after the peak

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV, at ss -40 C and ff 85 C. This run compares the `peak` bench (wr falls 2 us after each peak) with a copy in which wr falls 0.2 us after each peak, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | db588dd, benches as committed (reltol 1e-4) |
| 2 us | `../2026-12-20-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample; its `out_k` equal the bench's |
| 0.2 us | `peak_wr200ns.sp`: the same with wr falling at 11.75 us + 15 us (k - 1) instead of 13.55 us, and rd rising 50 ns later as in the bench (11.80 us); rd falls and the sample stays at 14.95 us and 14.9 us, so the read before the sample lasts 3.1 us instead of 1.3 us |
| configuration | /tmp/rv588/review.toml: `signoff/peakdet_sky130.toml` with benches added for these decks (bench `peakref` to `peak_ch.sp`, `peak200` to `peak_wr200ns.sp`) and the other decks of the design-review runs, and its schematic pointing to the netlist built from db588dd; `--out` keeps each run's folders in /tmp/rv588 |

```
signoff sim /tmp/rv588/review.toml peakref --schematic -j 3 --out /tmp/rv588/sim.peakref
signoff sim /tmp/rv588/review.toml peak200 --schematic -j 3 --out /tmp/rv588/sim.peak200
```

Both ran at all five corners; the other three are in the small-pulse run (runs/2026-12-20-finding12-small-pulses). Differences are the 0.2 us run less the 2 us run, in mV; "ch before wr falls" is `ch` 10 ns before wr falls in each run, so 0.19 us and 1.99 us after the peak.

| pulse | amplitude | ss_cold: out | ss_cold: ch before wr falls | ss_cold: ch at the sample | ff_hot: out | ff_hot: ch before wr falls | ff_hot: ch at the sample |
|---|---|---|---|---|---|---|---|
| 1 | 100 % | +0.000 | +0.202 | +0.001 | -0.007 | +0.546 | -0.007 |
| 2 | 85 % | +0.007 | +0.215 | +0.007 | -0.005 | +0.708 | -0.006 |
| 3 | 70 % | +0.000 | +0.258 | +0.000 | -0.012 | +0.880 | -0.012 |
| 4 | 50 % | -0.002 | +0.513 | -0.002 | -0.013 | +0.958 | -0.013 |
| 5 | 35 % | -0.001 | +0.662 | -0.001 | -0.010 | +0.958 | -0.010 |
| 6 | 20 % | -0.005 | +0.587 | -0.005 | -0.011 | +0.655 | -0.011 |
| 7 | 10 % | -0.010 | +0.343 | -0.010 | -0.013 | +0.325 | -0.014 |
| 8 | 5 % | -0.002 | +0.162 | -0.003 | -0.011 | +0.144 | -0.012 |
| 9 | 2 % | +0.009 | +0.061 | +0.009 | -0.016 | +0.043 | -0.016 |
| error_pct, 0.2 us / 2 us | | 0.2255 / 0.2257 | | | 0.3157 / 0.3162 | | |

Limit: the two agree within 0.1 mV on every pulse.

The two agree within 0.016 mV on every pulse at both corners, so the finding holds: nothing charges CH between 0.2 us and 2 us after the peak. `ch` instead falls in that interval, by 0.04 mV to 0.96 mV (most on the mid-range pulses and at ff_hot), and the fall is undone by the read sample, where `ch` agrees as closely as `out`. In the ss_cold waveform of the write-path run (runs/2026-12-20-finding02-write-path), `ch` falls 0.36 mV while `in` returns from the peak to the baseline (11.6 us to 12.5 us) and moves 0.02 mV after, so the fall follows `in` on the op-amp's other input and is not a leak.
