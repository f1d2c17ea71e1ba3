# Peak error and INL at every corner

Finding 3 of Design review of the plan: a bleed that exists in the write phase only shifts the balance point and adds INL. The design as built keeps a bleed of about 250 nA on Md's gate in the write phase (PU) and sinks the same current from X in the read phase (RS), so that the two shifts cancel. This run is the `peak` bench on the SKY130 schematic at all five corners, and a copy of the bench that also prints `ch`.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| bench | `benches/peakdet/peak.sp`, run as bench `peak` of /tmp/pd9254/review.toml |
| copy | `peak_ch.sp`: the same deck, printing `ch` 10 ns before wr falls (`chw_k`) and at the read sample (`ch_k`); bench `peakref` of the same configuration |
| configuration | /tmp/pd9254/review.toml: `signoff/peakdet_sky130.toml` with benches added for the decks of the design-review runs and its schematic pointing to the netlist built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands ran; `--out` keeps each run's folders in /tmp/pd9254 |

```
signoff sim /tmp/pd9254/review.toml peak --schematic -j 4 --out /tmp/pd9254/sim.peak
signoff sim /tmp/pd9254/review.toml peakref --schematic -j 4 --out /tmp/pd9254/sim.peakref
```

The copy gave the same `out_k`, error_pct and inl_pct as the bench to all printed digits at all five corners.

## Figures

| corner | error_pct | inl_pct |
|---|---|---|
| tt | 0.236 | 0.0328 |
| ss_cold | 0.226 | 0.0558 |
| ss_hot | 0.273 | 0.0322 |
| ff_cold | 0.202 | 0.0575 |
| ff_hot | 0.305 | 0.1167 |
| limit | 1.0 | 0.25 |

## Error of each pulse, out - true peak (mV)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +2.828 | +2.415 | +3.281 | +2.309 | +3.655 |
| 2 | 85 % | +2.809 | +2.577 | +3.157 | +2.428 | +3.366 |
| 3 | 70 % | +2.580 | +2.611 | +2.619 | +2.352 | +2.494 |
| 4 | 50 % | +1.539 | +2.710 | +1.515 | +1.719 | +1.448 |
| 5 | 35 % | +1.186 | +1.768 | +1.234 | +1.217 | +1.110 |
| 6 | 20 % | +1.205 | +1.445 | +1.190 | +1.284 | +1.100 |
| 7 | 10 % | +0.909 | +0.908 | +0.884 | +0.991 | +1.509 |
| 8 | 5 % | +0.279 | +1.666 | +0.595 | +0.045 | +0.481 |
| 9 | 2 % | +0.900 | +1.853 | +0.523 | +0.925 | +2.434 |

## Shortfall of ch in the write phase and correction in the read phase (mV)

Shortfall is the true peak less `ch` 10 ns before wr falls; correction is `out - ch` at the read sample.

| pulse | true peak | tt shortfall | tt correction | ff_hot shortfall | ff_hot correction |
|---|---|---|---|---|---|
| 1 | 1.500 V | 2.137 | 4.151 | 2.155 | 4.567 |
| 2 | 1.320 V | 2.201 | 4.223 | 2.410 | 4.428 |
| 3 | 1.140 V | 2.432 | 4.101 | 2.669 | 3.582 |
| 4 | 0.900 V | 2.486 | 2.809 | 2.953 | 2.864 |
| 5 | 0.720 V | 2.571 | 2.702 | 3.035 | 2.937 |
| 6 | 0.540 V | 4.226 | 4.926 | 4.106 | 4.683 |
| 7 | 0.420 V | 4.733 | 5.592 | 4.854 | 6.368 |
| 8 | 0.360 V | 5.127 | 5.614 | 5.889 | 6.640 |
| 9 | 0.324 V | 4.356 | 5.606 | 3.857 | 6.696 |

Both figures hold at every corner, with error_pct at most 0.305 % against 1.0 % and INL at most 0.117 % (ff_hot) against 0.25 %; at db588dd they were 0.316 % and 0.117 %. The write-phase shortfall is 2.1 mV to 3.0 mV from 35 % to 100 % and 3.9 mV to 5.9 mV on the four smallest pulses, where one input pair conducts. The read correction exceeds it on every pulse at tt, by 0.1 mV to 2.0 mV, and at ff_hot on all but the 50 % and 35 % pulses, where it falls 0.09 mV and 0.10 mV short, by up to 2.8 mV on the 2 % pulse and 2.4 mV on the full-scale pulse; with `ch` itself moving by -0.41 mV to +1.58 mV between wr falling and the read sample, every pulse reads high, by +0.04 mV to +3.65 mV over the five corners. The INL at ff_hot comes from that excess: +3.65 mV on the full-scale pulse against +1.1 mV to +1.5 mV from 10 % to 50 %. The errors are those of db588dd within 0.05 mV at four corners; at ff_hot every pulse reads 0.02 mV to 0.14 mV lower, most on the full-scale pulse.
