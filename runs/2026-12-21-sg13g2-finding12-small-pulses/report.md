# Finding 12 on small pulses at all five corners, SG13G2

Finding 12 of Design review of the plan: the write path must stop when the loop stops, not when wr falls, so the peak error with wr falling 0.2 us and 2 us after the peak must agree within 0.1 mV. The wr-edge run (runs/2026-12-21-sg13g2-finding12-wr-edge) checks the bench's nine pulses at all five corners. This run checks pulses of 2 %, 5 % and 10 % in rising order, the 2 % pulse as the first write after power-up, so that the small pulses are also seen with no larger value written before them. SG13G2 schematic netlist.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that commit |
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

The small decks limit the step to 4 ns where the bench has 5 ns. With 5 ns on the earlier netlist (sha256 ded073021af6), `small_wr2us.sp` stopped at tt at 26.48 us, on the rise of the 5 % pulse, with a time step too small ("trouble with node ibias"), while the other nine runs finished. Both small decks were then run at 4 ns at every corner, so that the two edges of wr are compared at the same settings.

## The two edges of wr

Differences are the 0.2 us run less the 2 us run, of `out` at the read sample, in mV. Limit: within 0.1 mV on every pulse.

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | -0.003 | +0.438 | +0.505 | -0.006 | -0.028 |
| 2 | 5 % | -0.006 | +0.417 | +0.481 | -0.005 | -0.022 |
| 3 | 10 % | -0.010 | +0.373 | +0.444 | -0.006 | -0.010 |

`ch` 10 ns before wr falls, the same difference:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +0.040 | +0.472 | +0.540 | +0.031 | -0.009 |
| 2 | 5 % | +0.072 | +0.478 | +0.564 | +0.077 | +0.073 |
| 3 | 10 % | +0.132 | +0.491 | +0.590 | +0.147 | +0.182 |

Error of each small pulse, out - true peak (mV), 2 us / 0.2 us:

| cycle | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 2 % | +1.081 / +1.079 | +0.884 / +1.322 | +1.335 / +1.840 | +0.585 / +0.578 | +1.136 / +1.109 |
| 2 | 5 % | +1.104 / +1.098 | +0.991 / +1.409 | +1.446 / +1.926 | +0.844 / +0.839 | +2.223 / +2.201 |
| 3 | 10 % | +1.096 / +1.086 | +1.100 / +1.473 | +1.459 / +1.903 | +0.796 / +0.790 | +2.070 / +2.059 |

## Rising order against the bench's falling train

The same pulse in the rising order less in the nine-pulse train, in mV, with wr 2 us / 0.2 us after the peak in both:

| amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2 % | -0.001 / +0.001 | +0.001 / +0.001 | -0.004 / -0.005 | -0.005 / -0.007 | +0.238 / +0.238 |
| 5 % | -0.003 / +0.000 | +0.006 / +0.001 | -0.001 / -0.002 | +0.000 / -0.000 | +0.009 / +0.007 |
| 10 % | -0.004 / -0.004 | -0.003 / -0.001 | -0.005 / -0.001 | -0.000 / -0.004 | +0.004 / +0.006 |

These differences also hold the change of step limit from 5 ns to 4 ns, which this run does not separate from the order.

## Results

The finding fails on the small pulses at both ss corners, as on the nine pulses (wr-edge run). With the early edge the small pulses read +0.37 mV to +0.44 mV higher at ss_cold and +0.44 mV to +0.51 mV higher at ss_hot, against the 0.1 mV limit. At tt, ff_cold and ff_hot the two edges agree within 0.028 mV (ff_hot, 2 %). `ch` 10 ns before wr falls is -0.01 mV to +0.18 mV higher with the early edge at tt and ff, as on the nine pulses, and the read undoes it. At ss it is +0.47 mV to +0.59 mV higher on all three pulses and stays in the held value. On the earlier netlist (sha256 ded073021af6, with the earlier X detector) the two edges agreed within 0.030 mV on the small pulses at every corner.

A small pulse reads within 0.006 mV of the same pulse in the falling train at every corner but one. The 2 % pulse at ff_hot, as the first write after power-up, reads 0.238 mV higher than in the train with either edge, where the earlier netlist gave 0.062 mV. Its cause was not traced. Every small pulse reads within 2.3 mV of its peak, against 8 mV, the largest +2.22 mV for the 5 % pulse at ff_hot. The 2 % pulse as the first write after power-up reads +0.58 mV to +1.84 mV from its peak, the most at ss_hot with the early edge.

The scatter of the 10 % pulse at tt on the earlier netlist (0.054 mV between the two orders) is gone. That pulse now differs by 0.010 mV between the two edges and by 0.004 mV between the two orders.
