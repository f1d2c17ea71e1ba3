# Finding 12 on small pulses at all five corners, SG13G2

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. The wr-edge run (runs/2026-12-21-sg13g2-finding12-wr-edge) checks the bench's nine pulses at all five corners. This run checks pulses of 2 %, 5 % and 10 % in rising order, the 2 % pulse as the first write after power-up, so that the small pulses are also seen with no larger value written before them. SG13G2 schematic netlist.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that work tree |
| small pulses, 2 us | `small_wr2us.sp`: the bench's first three 15 us cycles with pulses of 2 %, 5 % and 10 %, printing `ch` 10 ns before wr falls and at the read sample |
| small pulses, 0.2 us | `small_wr200ns.sp`: the same with wr falling 0.2 us after each peak and rd rising 50 ns later |
| nine pulses | `../2026-12-21-sg13g2-finding03-inl/peak_ch.sp` (2 us) and `../2026-12-21-sg13g2-finding12-wr-edge/peak_wr200ns.sp` (0.2 us), for the comparison of the two orders |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 4 ns (the nine-pulse decks 5 ns) |
| figures | `../2026-12-21-sg13g2-finding12-wr-edge/compare.py` |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding12-small-pulses small_wr2us.sp CORNER
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding12-small-pulses small_wr200ns.sp CORNER
python3 runs/2026-12-21-sg13g2-finding12-wr-edge/compare.py \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding12-small-pulses/small_wr2us/CORNER/run.log \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding12-small-pulses/small_wr200ns/CORNER/run.log
python3 runs/2026-12-21-sg13g2-finding12-wr-edge/compare.py --pairs 1:9,2:8,3:7 \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log \
  /tmp/hinge-runs/2026-12-21-sg13g2-finding12-small-pulses/small_wr2us/CORNER/run.log
```

The small decks limit the step to 4 ns where the bench has 5 ns. With 5 ns, `small_wr2us.sp` stopped at tt at 26.48 us, on the rise of the 5 % pulse, with a time step too small ("trouble with node ibias"), while the other nine runs finished. Both small decks were then run at 4 ns at every corner, so that the two edges of wr are compared at the same settings.

## The two edges of wr

Differences are the 0.2 us run less the 2 us run, of `out` at the read sample, in mV. Limit: within 0.1 mV on every pulse.

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | -0.001 | +0.002 | -0.004 | -0.006 | -0.028 |
| 2 | 5 % | +0.001 | +0.002 | -0.005 | -0.015 | -0.027 |
| 3 | 10 % | -0.017 | +0.002 | -0.030 | -0.012 | -0.010 |

`ch` 10 ns before wr falls, the same difference:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.040 | +0.052 | +0.039 | +0.027 | -0.011 |
| 2 | 5 % | +0.087 | +0.084 | +0.079 | +0.065 | +0.065 |
| 3 | 10 % | +0.143 | +0.126 | +0.124 | +0.140 | +0.180 |

Error of each small pulse, out - true peak (mV), 2 us / 0.2 us:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +1.109 / +1.108 | -0.277 / -0.275 | +0.070 / +0.066 | +0.280 / +0.274 | +0.021 / -0.007 |
| 2 | 5 % | +0.897 / +0.897 | -0.285 / -0.283 | +0.854 / +0.849 | +0.881 / +0.866 | +1.602 / +1.575 |
| 3 | 10 % | +0.091 / +0.074 | +0.175 / +0.178 | -0.186 / -0.216 | -0.298 / -0.310 | +2.052 / +2.042 |

## Rising order against the bench's falling train

The same pulse in the rising order less in the nine-pulse train, in mV, with wr 2 us / 0.2 us after the peak in both:

| amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 % | -0.001 / -0.001 | -0.007 / -0.009 | -0.015 / -0.021 | -0.032 / -0.024 | +0.062 / +0.062 |
| 5 % | -0.001 / -0.001 | -0.000 / +0.001 | +0.003 / +0.001 | +0.001 / +0.001 | -0.030 / -0.039 |
| 10 % | -0.054 / -0.014 | -0.001 / -0.001 | +0.063 / +0.032 | +0.016 / +0.009 | -0.002 / -0.003 |

These differences also hold the change of step limit from 5 ns to 4 ns, which this run does not separate from the order.

## Results

The two edges of wr agree within 0.030 mV on the small pulses at every corner (ss_hot, 10 %), and within 0.057 mV on the nine pulses (wr-edge run), so the limit holds everywhere on SG13G2. `ch` 10 ns before wr falls is -0.01 mV to +0.18 mV higher with the early edge on the small pulses, as on the nine, and the read undoes it.

A small pulse reads within 0.063 mV of the same pulse in the falling train at every corner, so its value does not depend on a larger value written before it. Every small pulse reads within 2.1 mV of its peak, against 8 mV, the largest +2.05 mV for the 10 % pulse at ff_hot. The 2 % pulse as the first write after power-up reads -0.28 mV to +1.11 mV from its peak.

The 10 % pulse at tt is the one outlier of the nine-pulse comparison (-0.057 mV). In the rising order it reads 0.054 mV lower than in the train with wr at 2 us, but only 0.014 mV lower with wr at 0.2 us, and its two edges differ by 0.017 mV. These point to the train's 2 us value of that pulse rather than to the wr edge. The cause was not traced, and a scatter of that size leaves about 0.04 mV of margin to the limit at that pulse.
