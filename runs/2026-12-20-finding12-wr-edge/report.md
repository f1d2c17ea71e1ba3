# Peak error with wr falling 0.2 us and 2 us after the peak

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV, at ss -40 C and ff 85 C. This run compares the `peak` bench (wr falls 2 us after each peak) with a copy in which wr falls 0.2 us after each peak, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | 594de78, benches as committed (default reltol) |
| 2 us | `../2026-12-20-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample; its `out_k` equal the bench's |
| 0.2 us | `peak_wr200ns.sp`: the same with wr falling at 11.75 us + 15 us (k - 1) instead of 13.55 us, and rd rising 50 ns later as in the bench (11.80 us); rd falls and the sample stays at 14.95 us and 14.9 us, so the read before the sample lasts 3.1 us instead of 1.3 us |
| second check | `peak_wr2us_reltol.sp` and `peak_wr200ns_reltol.sp`: both decks with `.option reltol=1e-4` |
| configuration | /tmp/review.toml: `signoff/peakdet_sky130.toml` with its benches pointing to these decks (bench `peak` to `peak_wr200ns.sp`, `peakref` to `peak_ch.sp`, `peakr4` and `peakrefr4` to the reltol copies) |

```
signoff sim /tmp/review.toml peak --schematic --corner ss_cold -j 1      # and ff_hot
signoff sim /tmp/review.toml peakref --schematic --corner ss_cold -j 1   # and ff_hot
signoff sim /tmp/review.toml peakr4 --schematic --corner ss_cold -j 1    # and ff_hot
signoff sim /tmp/review.toml peakrefr4 --schematic --corner ss_cold -j 1 # and ff_hot
```

## Default reltol, as the bench is committed

Differences are the 0.2 us run less the 2 us run, in mV.

| pulse | amplitude | ss_cold: out | ss_cold: ch before wr falls | ff_hot: out | ff_hot: ch before wr falls |
|---|---|---|---|---|---|
| 1 | 100 % | +0.043 | +0.097 | +0.005 | +0.178 |
| 2 | 85 % | +0.018 | +0.077 | **-0.459** | +0.221 |
| 3 | 70 % | +0.020 | +0.102 | **+0.340** | +0.270 |
| 4 | 50 % | +0.006 | +0.179 | -0.020 | +0.286 |
| 5 | 35 % | **-0.119** | +0.078 | -0.015 | +0.281 |
| 6 | 20 % | **-0.273** | -0.125 | -0.013 | +0.174 |
| 7 | 10 % | **-0.294** | -0.225 | -0.030 | +0.055 |
| 8 | 5 % | **-0.327** | -0.309 | -0.069 | -0.039 |
| 9 | 2 % | **-0.362** | -0.374 | **-0.105** | -0.096 |
| error_pct, 0.2 us / 2 us | | 0.3417 / 0.3412 | | 0.4573 / 0.4569 | |

## reltol 1e-4

| pulse | amplitude | ss_cold: out | ss_cold: ch before wr falls | ff_hot: out | ff_hot: ch before wr falls |
|---|---|---|---|---|---|
| 1 | 100 % | +0.041 | +0.100 | +0.018 | +0.191 |
| 2 | 85 % | +0.023 | +0.086 | +0.005 | +0.245 |
| 3 | 70 % | +0.010 | +0.095 | +0.002 | +0.273 |
| 4 | 50 % | +0.002 | +0.176 | -0.010 | +0.282 |
| 5 | 35 % | **-0.118** | +0.077 | -0.015 | +0.280 |
| 6 | 20 % | **-0.281** | -0.132 | -0.023 | +0.166 |
| 7 | 10 % | **-0.298** | -0.229 | -0.028 | +0.054 |
| 8 | 5 % | **-0.327** | -0.308 | -0.064 | -0.034 |
| 9 | 2 % | **-0.363** | -0.374 | **-0.102** | -0.093 |
| error_pct, 0.2 us / 2 us | | 0.3407 / 0.3405 | | 0.4471 / 0.4456 | |

Limit: the two agree within 0.1 mV on every pulse.

The two do not agree within 0.1 mV. At ss_cold the five smallest pulses read 0.12 mV to 0.36 mV lower with wr falling 0.2 us after the peak, at both tolerances, and `ch` before wr falls is lower by about as much: on these pulses `ch` is still rising between 0.2 us and 2 us after the peak. At ff_hot `ch` instead falls 0.17 mV to 0.29 mV between 0.2 us and 2 us after the peak on pulses 1 to 6, yet at reltol 1e-4 `out` agrees within 0.03 mV on pulses 1 to 7, and the 2 % pulse differs by 0.105 mV and 0.102 mV, just past the limit. The ff_hot differences of -0.46 mV and +0.34 mV on pulses 2 and 3 at the default reltol come from the rise of `ch` after wr falls, and vanish at reltol 1e-4, so they are numerical, not the circuit's.
