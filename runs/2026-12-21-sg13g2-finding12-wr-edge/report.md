# Peak error with wr falling 0.2 us and 2 us after the peak, SG13G2

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. This run compares the `peak` bench (wr falls 2 us after each peak) with a copy in which wr falls 0.2 us after each peak, on the SG13G2 schematic netlist at all five corners. The same check on 2 %, 5 % and 10 % pulses is in the small-pulse run (runs/2026-12-21-sg13g2-finding12-small-pulses).

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that commit |
| 2 us | `../2026-12-21-sg13g2-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample; its `out_k` equal signoff's `peak` run of the same netlist |
| 0.2 us | `peak_wr200ns.sp`: the same with wr falling at 11.75 us + 15 us (k - 1) instead of 13.55 us, and rd rising 50 ns later (11.80 us); rd falls and the sample stays at 14.95 us and 14.9 us, so the read before the sample lasts 3.1 us instead of 1.3 us |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| figures | `compare.py` takes each value of the 0.2 us run less the 2 us run; `benches/peakdet/figures.py` gives error_pct and inl_pct |
| wall time | 129 s to 155 s a corner, three runs side by side on a loaded machine |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding03-inl peak_ch.sp CORNER
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding12-wr-edge peak_wr200ns.sp CORNER
python3 runs/2026-12-21-sg13g2-finding12-wr-edge/compare.py \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding12-wr-edge/peak_wr200ns/CORNER/run.log
python3 benches/peakdet/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding12-wr-edge/peak_wr200ns/CORNER/run.log --vin-lo 0.2 --vin-hi 1.0
```

Differences are the 0.2 us run less the 2 us run, in mV. Limit: the two agree within 0.1 mV on every pulse.

## out at the read sample

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | -0.029 | -0.078 | -0.073 | +0.012 | +0.041 |
| 2 | 85 % | -0.027 | -0.054 | -0.076 | +0.009 | +0.028 |
| 3 | 70 % | -0.018 | -0.034 | -0.026 | +0.008 | +0.022 |
| 4 | 50 % | -0.013 | +0.081 | +0.120 | +0.010 | +0.009 |
| 5 | 35 % | -0.008 | +0.172 | +0.241 | -0.003 | +0.004 |
| 6 | 20 % | -0.011 | +0.289 | +0.359 | +0.000 | -0.003 |
| 7 | 10 % | -0.010 | +0.371 | +0.440 | -0.002 | -0.012 |
| 8 | 5 % | -0.009 | +0.422 | +0.482 | -0.004 | -0.020 |
| 9 | 2 % | -0.005 | +0.438 | +0.506 | -0.004 | -0.028 |
| error_pct, 0.2 us / 2 us | | 0.4009 / 0.4045 | 0.2442 / 0.2509 | 0.4405 / 0.4496 | 0.3406 / 0.3391 | 0.4898 / 0.4846 |
| inl_pct, 0.2 us / 2 us | | 0.0238 / 0.0242 | 0.0166 / 0.0233 | 0.0248 / 0.0264 | 0.0244 / 0.0245 | 0.0949 / 0.0940 |

## ch 10 ns before wr falls (0.19 us and 1.99 us after the peak)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.768 | +0.505 | +0.626 | +0.783 | +0.914 |
| 2 | 85 % | +0.720 | +0.526 | +0.571 | +0.713 | +0.799 |
| 3 | 70 % | +0.657 | +0.475 | +0.532 | +0.601 | +0.676 |
| 4 | 50 % | +0.561 | +0.441 | +0.545 | +0.454 | +0.519 |
| 5 | 35 % | +0.406 | +0.449 | +0.570 | +0.339 | +0.413 |
| 6 | 20 % | +0.231 | +0.475 | +0.603 | +0.249 | +0.304 |
| 7 | 10 % | +0.131 | +0.485 | +0.588 | +0.151 | +0.180 |
| 8 | 5 % | +0.069 | +0.485 | +0.564 | +0.077 | +0.075 |
| 9 | 2 % | +0.038 | +0.472 | +0.541 | +0.033 | -0.008 |

`ch` at the read sample differs between the two runs from `out` by at most 0.01 mV.

## Results

The finding fails on SG13G2 at both ss corners. There the 0.2 us run reads higher than the 2 us run on every pulse of 50 % and less, by up to +0.44 mV at ss_cold and +0.51 mV at ss_hot on the 2 % pulse, four to five times the 0.1 mV limit, and 0.03 mV to 0.08 mV lower on the three largest pulses. error_pct stays well inside its limit with either edge, because the largest error is at full scale. At tt, ff_cold and ff_hot the two edges agree within 0.041 mV on every pulse. At ff_hot the difference follows the amplitude from +0.041 mV at full scale to -0.028 mV at 2 %, so error_pct at ff_hot rises from 0.485 % to 0.490 % with the early edge. On the earlier netlist (sha256 ded073021af6, with the earlier X detector) the two edges agreed within 0.057 mV at every corner and within 0.005 mV at both ss corners.

At tt and ff `ch` falls between 0.2 us and 2 us after the peak, by up to 0.91 mV at full scale and less on smaller pulses as on SKY130, and the read undoes that fall. At the ss corners `ch` falls 0.44 mV to 0.63 mV over the same time on every pulse, however small, and the read undoes only the part that grows with the amplitude, so on the pulses of 50 % and less the rest stays in the held value. In both runs `ch` at the read sample differs from `out` by the same amount within 0.01 mV, so the difference is held on CH and is not made in the read. The part of the fall that does not follow the amplitude appears only at the ss corners, and its cause was not traced in this run.
