# Peak error with wr falling 0.2 us and 2 us after the peak, SG13G2

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. This run compares the `peak` bench (wr falls 2 us after each peak) with a copy in which wr falls 0.2 us after each peak, on the SG13G2 schematic netlist at all five corners. The same check on 2 %, 5 % and 10 % pulses is in the small-pulse run (runs/2026-12-21-sg13g2-finding12-small-pulses).

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that work tree |
| 2 us | `../2026-12-21-sg13g2-finding03-inl/peak_ch.sp`: `benches/peakdet/peak.sp` printing `ch` 10 ns before wr falls and at the read sample; its `out_k` equal signoff's `peak` run of the same netlist |
| 0.2 us | `peak_wr200ns.sp`: the same with wr falling at 11.75 us + 15 us (k - 1) instead of 13.55 us, and rd rising 50 ns later (11.80 us); rd falls and the sample stays at 14.95 us and 14.9 us, so the read before the sample lasts 3.1 us instead of 1.3 us |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| figures | `compare.py` takes each value of the 0.2 us run less the 2 us run; `benches/peakdet/figures.py` gives error_pct and inl_pct |
| wall time | 167 s to 198 s a corner, three runs side by side on a loaded machine |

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
| 1 | 100 % | +0.008 | +0.005 | +0.002 | +0.012 | +0.043 |
| 2 | 85 % | +0.006 | +0.003 | +0.005 | +0.014 | +0.032 |
| 3 | 70 % | +0.005 | +0.002 | +0.001 | +0.008 | +0.024 |
| 4 | 50 % | +0.005 | +0.002 | +0.001 | +0.006 | +0.016 |
| 5 | 35 % | +0.002 | +0.003 | -0.000 | +0.004 | +0.010 |
| 6 | 20 % | +0.003 | -0.003 | -0.002 | +0.001 | -0.001 |
| 7 | 10 % | -0.057 | +0.002 | +0.001 | -0.005 | -0.009 |
| 8 | 5 % | +0.001 | +0.001 | -0.003 | -0.015 | -0.017 |
| 9 | 2 % | -0.001 | +0.003 | +0.002 | -0.014 | -0.028 |
| error_pct, 0.2 us / 2 us | | 0.3579 / 0.3569 | 0.2008 / 0.2004 | 0.3865 / 0.3865 | 0.3034 / 0.3019 | 0.3921 / 0.3868 |
| inl_pct, 0.2 us / 2 us | | 0.0957 / 0.0942 | 0.0417 / 0.0418 | 0.0933 / 0.0935 | 0.0987 / 0.0995 | 0.1647 / 0.1643 |

## ch 10 ns before wr falls (0.19 us and 1.99 us after the peak)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.731 | +0.578 | +0.689 | +0.781 | +0.918 |
| 2 | 85 % | +0.671 | +0.567 | +0.636 | +0.710 | +0.803 |
| 3 | 70 % | +0.576 | +0.508 | +0.554 | +0.599 | +0.678 |
| 4 | 50 % | +0.443 | +0.381 | +0.430 | +0.449 | +0.526 |
| 5 | 35 % | +0.348 | +0.292 | +0.347 | +0.345 | +0.421 |
| 6 | 20 % | +0.262 | +0.195 | +0.256 | +0.249 | +0.309 |
| 7 | 10 % | +0.102 | +0.126 | +0.156 | +0.147 | +0.182 |
| 8 | 5 % | +0.088 | +0.084 | +0.080 | +0.064 | +0.075 |
| 9 | 2 % | +0.040 | +0.052 | +0.045 | +0.019 | -0.011 |

`ch` at the read sample differs from `out` in these tables by at most 1 uV.

## Results

The two edges of wr agree within 0.057 mV on every pulse at every corner, so the finding holds on SG13G2: nothing charges CH between 0.2 us and 2 us after the peak. The largest difference is the 10 % pulse at tt (-0.057 mV), which stands alone; the next largest are at ff_hot, where the difference follows the amplitude from +0.043 mV at full scale to -0.028 mV at 2 %, so error_pct at ff_hot rises from 0.387 % to 0.392 % with the early edge.

As on SKY130, `ch` falls between 0.2 us and 2 us after the peak, by up to 0.92 mV at full scale and less on smaller pulses, and the read undoes that fall: at the sample `ch` agrees between the two runs as closely as `out`.
