# Peak error with wr falling 0.2 us and 2 us after the peak

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV, at ss -40 C and ff 85 C. This run compares the `peak` bench (wr falls 2 us after each peak) with a copy in which wr falls 0.2 us after each peak, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| 2 us | `../2026-12-20-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample; its `out_k` equal the bench's |
| 0.2 us | `peak_wr200ns.sp`: the same with wr falling at 11.75 us + 15 us (k - 1) instead of 13.55 us, and rd rising 50 ns later as in the bench (11.80 us); rd falls and the sample stays at 14.95 us and 14.9 us, so the read before the sample lasts 3.1 us instead of 1.3 us |
| configuration | /tmp/pd9254/review.toml: `signoff/peakdet_sky130.toml` with benches added for these decks (bench `peakref` to `peak_ch.sp`, `peak200` to `peak_wr200ns.sp`) and the other decks of the design-review runs, and its schematic pointing to the netlist built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands ran; `--out` keeps each run's folders in /tmp/pd9254 |

```
signoff sim /tmp/pd9254/review.toml peakref --schematic -j 4 --out /tmp/pd9254/sim.peakref
signoff sim /tmp/pd9254/review.toml peak200 --schematic -j 4 --out /tmp/pd9254/sim.peak200
```

Both ran at all five corners; the other three are in the small-pulse run (runs/2026-12-20-finding12-small-pulses). Differences are the 0.2 us run less the 2 us run, in mV; "ch before wr falls" is `ch` 10 ns before wr falls in each run, so 0.19 us and 1.99 us after the peak.

| pulse | amplitude | ss_cold: out | ss_cold: ch before wr falls | ss_cold: ch at the sample | ff_hot: out | ff_hot: ch before wr falls | ff_hot: ch at the sample |
|---|---|---|---|---|---|---|---|
| 1 | 100 % | -0.009 | +0.204 | -0.009 | -0.002 | +0.549 | -0.002 |
| 2 | 85 % | -0.007 | +0.214 | -0.007 | -0.002 | +0.711 | -0.002 |
| 3 | 70 % | -0.002 | +0.258 | -0.001 | -0.007 | +0.882 | -0.006 |
| 4 | 50 % | -0.004 | +0.513 | -0.004 | -0.013 | +0.962 | -0.013 |
| 5 | 35 % | -0.001 | +0.662 | -0.001 | -0.009 | +0.959 | -0.009 |
| 6 | 20 % | +0.005 | +0.587 | +0.005 | -0.013 | +0.656 | -0.013 |
| 7 | 10 % | +0.006 | +0.343 | +0.006 | -0.014 | +0.324 | -0.014 |
| 8 | 5 % | +0.002 | +0.163 | +0.002 | -0.014 | +0.141 | -0.014 |
| 9 | 2 % | +0.002 | +0.062 | +0.002 | -0.015 | +0.044 | -0.015 |
| error_pct, 0.2 us / 2 us | | 0.2255 / 0.2258 | | | 0.3044 / 0.3046 | | |

Limit: the two agree within 0.1 mV on every pulse.

The two agree within 0.015 mV on every pulse at both corners (0.016 mV at db588dd), so the finding holds: nothing charges CH between 0.2 us and 2 us after the peak. `ch` instead falls in that interval, by 0.04 mV to 0.96 mV (most on the mid-range pulses and at ff_hot), and the fall is undone by the read sample, where `ch` agrees as closely as `out`. In the ss_cold waveform of the write-path run (runs/2026-12-20-finding02-write-path), `ch` falls 0.36 mV while `in` returns from the peak to the baseline (11.6 us to 12.5 us) and moves 0.02 mV after, so the fall follows `in` on the op-amp's other input and is not a leak.
