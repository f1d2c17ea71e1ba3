# Peak error and INL at every corner

Finding 3 of Design review of the plan: a bleed that exists in the write phase only shifts the balance point and adds INL. The design as built keeps a bleed of about 250 nA on Md's gate in the write phase (PU) and sinks the same current from X in the read phase (RS), so that the two shifts cancel. This run is the `peak` bench on the SKY130 schematic at all five corners, and a copy of the bench that also prints `ch`.

| item | value |
|---|---|
| commit | db588dd, benches as committed (reltol 1e-4) |
| bench | `benches/peakdet/peak.sp`, run as bench `peak` of /tmp/rv588/review.toml |
| copy | `peak_ch.sp`: the same deck, printing `ch` 10 ns before wr falls (`chw_k`) and at the read sample (`ch_k`); bench `peakref` of the same configuration |
| configuration | /tmp/rv588/review.toml: `signoff/peakdet_sky130.toml` with benches added for the decks of the design-review runs and its schematic pointing to the netlist built from db588dd; `--out` keeps each run's folders in /tmp/rv588 |

```
signoff sim /tmp/rv588/review.toml peak --schematic -j 4 --out /tmp/rv588/sim.peak
signoff sim /tmp/rv588/review.toml peakref --schematic -j 3 --out /tmp/rv588/sim.peakref
```

The copy gave the same `out_k`, error_pct and inl_pct as the bench to all printed digits at all five corners.

## Figures

| corner | error_pct | inl_pct |
|---|---|---|
| tt | 0.236 | 0.0324 |
| ss_cold | 0.226 | 0.0553 |
| ss_hot | 0.274 | 0.0317 |
| ff_cold | 0.203 | 0.0576 |
| ff_hot | 0.316 | 0.1166 |
| limit | 1.0 | 0.25 |

## Error of each pulse, out - true peak (mV)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +2.829 | +2.409 | +3.284 | +2.308 | +3.795 |
| 2 | 85 % | +2.798 | +2.558 | +3.152 | +2.433 | +3.386 |
| 3 | 70 % | +2.576 | +2.611 | +2.622 | +2.351 | +2.529 |
| 4 | 50 % | +1.541 | +2.708 | +1.524 | +1.718 | +1.495 |
| 5 | 35 % | +1.196 | +1.769 | +1.237 | +1.225 | +1.155 |
| 6 | 20 % | +1.205 | +1.462 | +1.200 | +1.292 | +1.143 |
| 7 | 10 % | +0.914 | +0.918 | +0.882 | +0.992 | +1.570 |
| 8 | 5 % | +0.273 | +1.660 | +0.598 | +0.047 | +0.558 |
| 9 | 2 % | +0.850 | +1.851 | +0.520 | +0.928 | +2.481 |

## Shortfall of ch in the write phase and correction in the read phase (mV)

Shortfall is the true peak less `ch` 10 ns before wr falls; correction is `out - ch` at the read sample.

| pulse | true peak | tt shortfall | tt correction | ff_hot shortfall | ff_hot correction |
|---|---|---|---|---|---|
| 1 | 1.500 V | 2.137 | 4.151 | 2.144 | 4.567 |
| 2 | 1.320 V | 2.200 | 4.223 | 2.394 | 4.428 |
| 3 | 1.140 V | 2.432 | 4.101 | 2.641 | 3.581 |
| 4 | 0.900 V | 2.485 | 2.809 | 2.908 | 2.864 |
| 5 | 0.720 V | 2.570 | 2.702 | 2.993 | 2.937 |
| 6 | 0.540 V | 4.225 | 4.926 | 4.066 | 4.682 |
| 7 | 0.420 V | 4.733 | 5.593 | 4.799 | 6.369 |
| 8 | 0.360 V | 5.134 | 5.615 | 5.817 | 6.642 |
| 9 | 0.324 V | 4.407 | 5.607 | 3.815 | 6.697 |

Both figures hold at every corner, with error_pct at most 0.316 % against 1.0 % and INL at most 0.117 % (ff_hot) against 0.25 %. The write-phase shortfall is 2.1 mV to 3.0 mV from 35 % to 100 % and 3.8 mV to 5.8 mV on the four smallest pulses, where one input pair conducts. The read correction exceeds it on every pulse at tt, by 0.1 mV to 2.0 mV, and at ff_hot on all but the 50 % and 35 % pulses, where it falls 0.04 mV and 0.06 mV short, by up to 2.9 mV, most on the largest pulses; with `ch` itself moving by -0.40 mV to +1.59 mV between wr falling and the read sample, every pulse reads high, by +0.05 mV to +3.80 mV over the five corners. The INL at ff_hot comes from that excess: +3.80 mV on the full-scale pulse against +1.1 mV to +1.6 mV from 10 % to 50 %.
