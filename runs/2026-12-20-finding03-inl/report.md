# Peak error and INL at every corner

Finding 3 of Design review of the plan: a bleed that exists in the write phase only shifts the balance point and adds INL. The design as built keeps a bleed of about 250 nA on Md's gate in the write phase (PU) and sinks the same current from X in the read phase (RS), so that the two shifts cancel. This run is the `peak` bench on the SKY130 schematic at all five corners, and a copy of the bench that also prints `ch` at tt, ss_cold and ff_hot.

| item | value |
|---|---|
| commit | 594de78, benches as committed (default reltol) |
| bench | `benches/peakdet/peak.sp` through `signoff/peakdet_sky130.toml` |
| copy | `peak_ch.sp`: the same deck, printing `ch` 10 ns before wr falls (`chw_k`) and at the read sample (`ch_k`); run as bench `peakref` of a scratch configuration in /tmp that differs from `signoff/peakdet_sky130.toml` only in its benches |

```
signoff sim signoff/peakdet_sky130.toml peak --schematic -j 3
signoff sim /tmp/review.toml peakref --schematic --corner tt -j 1      # and ss_cold, ff_hot
```

The copy gave the same `out_k` as the bench to all printed digits at the three corners.

## Figures

| corner | error_pct | inl_pct |
|---|---|---|
| tt | 0.369 | 0.0508 |
| ss_cold | 0.341 | 0.0454 |
| ss_hot | 0.421 | 0.0707 |
| ff_cold | 0.327 | 0.0509 |
| ff_hot | 0.457 | 0.0606 |
| limit | 1.0 | 0.25 |

## Error of each pulse, out - true peak (mV)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +4.247 | +3.173 | +5.049 | +3.257 | +5.483 |
| 2 | 85 % | +4.428 | +3.475 | +4.664 | +3.821 | +5.387 |
| 3 | 70 % | +4.121 | +3.820 | +4.167 | +3.836 | +4.019 |
| 4 | 50 % | +3.118 | +4.095 | +3.202 | +3.428 | +3.163 |
| 5 | 35 % | +2.898 | +3.618 | +2.989 | +2.976 | +2.759 |
| 6 | 20 % | +3.685 | +3.931 | +3.605 | +3.929 | +2.918 |
| 7 | 10 % | +3.741 | +3.518 | +3.715 | +3.773 | +3.371 |
| 8 | 5 % | +3.438 | +3.126 | +3.381 | +3.378 | +2.795 |
| 9 | 2 % | +2.634 | +3.113 | +1.975 | +3.809 | +3.077 |

## Shortfall of ch in the write phase and correction in the read phase (mV)

Shortfall is the true peak less `ch` 10 ns before wr falls; correction is `out - ch` at the read sample.

| pulse | true peak | tt shortfall | tt correction | ff_hot shortfall | ff_hot correction |
|---|---|---|---|---|---|
| 1 | 1.500 V | 8.132 | 11.594 | 8.268 | 12.681 |
| 2 | 1.320 V | 7.916 | 11.744 | 7.696 | 12.014 |
| 3 | 1.140 V | 7.424 | 11.153 | 6.167 | 9.576 |
| 4 | 0.900 V | 5.131 | 7.764 | 5.653 | 8.211 |
| 5 | 0.720 V | 5.117 | 7.586 | 6.102 | 8.341 |
| 6 | 0.540 V | 9.988 | 13.449 | 9.070 | 11.717 |
| 7 | 0.420 V | 12.614 | 16.248 | 13.968 | 17.222 |
| 8 | 0.360 V | 13.010 | 16.398 | 15.672 | 18.410 |
| 9 | 0.324 V | 13.777 | 16.390 | 15.638 | 18.688 |

Both figures hold at every corner, with INL at most 0.071 % against 0.25 %. The write-phase shortfall moves with the level, from 5 mV at mid-range to 16 mV at the bottom, and the read correction follows it but exceeds it on every pulse, by 2.2 mV to 4.4 mV at these two corners. With the rise of `ch` between wr falling and the read sample (0.02 mV on the smallest pulse to 1.07 mV on the largest), every pulse reads high, by +2.0 mV to +5.5 mV over the five corners.

The same deck at reltol 1e-4 (the finding 12 run, `peak_wr2us_reltol.sp`) moves `out` by up to 0.21 mV at ss_cold and 0.28 mV at ff_hot, on the three largest pulses, and gives error_pct 0.3405 and 0.4456 there; the figures above are those of the bench as committed.
