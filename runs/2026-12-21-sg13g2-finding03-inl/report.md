# Peak error and INL at every corner, SG13G2

Finding 3 of Design review of the plan: a bleed that exists in the write phase only shifts the balance point and adds INL. The SG13G2 netlist keeps the pair of the SKY130 design, a bleed stack on Md's gate in the write phase (PU) and a matched sink on X in the read phase (RS), so that the two shifts cancel. This run is the `peak` bench on the SG13G2 schematic netlist at all five corners, with `ch` printed so that each pulse's error can be split between the write phase and the read phase.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that work tree |
| deck | `peak_ch.sp`: `benches/peakdet/peak.sp` with `cells.spice` included, printing `ch` 10 ns before wr falls (`chw_k`) and at the read sample (`ch_k`) |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| figures | `errors.py` splits each pulse's error; `benches/peakdet/figures.py` gives error_pct and inl_pct |
| wall time | 87 s at tt run alone, 143 s to 168 s a corner with three runs side by side on a loaded machine |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding03-inl peak_ch.sp CORNER
python3 runs/2026-12-21-sg13g2-finding03-inl/errors.py /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log
python3 benches/peakdet/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log --vin-lo 0.2 --vin-hi 1.0
```

Each corner ran as its own call of the script. The copy gave the same `out_k`, error_pct and inl_pct as signoff's `peak` runs of the same netlist (/tmp/sg/r7/spec/peak) to all printed digits at all five corners.

## Figures

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| error_pct | 0.3569 | 0.2004 | 0.3865 | 0.3019 | 0.3868 | 1.0 |
| inl_pct | 0.0942 | 0.0418 | 0.0935 | 0.0995 | 0.1643 | 0.25 |
| INL in mV | 0.75 | 0.33 | 0.75 | 0.80 | 1.31 | 2.0 |

## Error of each pulse, out - true peak (mV)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +2.855 | +1.560 | +3.092 | +2.415 | +3.094 |
| 2 | 85 % | +2.586 | +1.603 | +2.900 | +2.153 | +2.474 |
| 3 | 70 % | +1.875 | +1.540 | +2.225 | +1.448 | +1.908 |
| 4 | 50 % | +1.275 | +1.051 | +1.532 | +0.931 | +1.306 |
| 5 | 35 % | +0.792 | +0.748 | +0.976 | +0.510 | +0.653 |
| 6 | 20 % | +0.143 | +0.501 | +0.219 | +0.023 | -0.252 |
| 7 | 10 % | +0.145 | +0.177 | -0.249 | -0.314 | +2.054 |
| 8 | 5 % | +0.897 | -0.285 | +0.851 | +0.880 | +1.632 |
| 9 | 2 % | +1.109 | -0.270 | +0.085 | +0.312 | -0.041 |

## The error split by phase (mV)

The three parts add up to the error above. The first is `ch` 10 ns before wr falls less the true peak, the second is `ch` at the read sample less `ch` before wr falls (the read-entry step and the leakage over 1.36 us), and the third is `out` less `ch` at the read sample (the read sink's intended shift and the op-amp's offset).

`ch` before wr falls, less the true peak:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | -2.646 | -2.677 | -3.599 | -2.083 | -4.619 |
| 2 | 85 % | -2.290 | -2.731 | -2.960 | -1.894 | -3.550 |
| 3 | 70 % | -1.807 | -2.086 | -2.245 | -1.571 | -3.400 |
| 4 | 50 % | -2.037 | -1.663 | -2.437 | -1.806 | -3.847 |
| 5 | 35 % | -2.447 | -1.944 | -2.937 | -2.134 | -4.469 |
| 6 | 20 % | -3.058 | -2.925 | -3.721 | -2.547 | -5.394 |
| 7 | 10 % | -3.396 | -4.228 | -4.673 | -3.190 | -3.139 |
| 8 | 5 % | -3.163 | -4.716 | -4.131 | -2.579 | -3.668 |
| 9 | 2 % | -3.333 | -4.664 | -5.311 | -3.545 | -5.475 |

`ch` at the read sample, less `ch` before wr falls:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.995 | +0.754 | +0.973 | +1.021 | +1.285 |
| 2 | 85 % | +0.962 | +0.733 | +0.938 | +0.989 | +1.222 |
| 3 | 70 % | +0.894 | +0.706 | +0.875 | +0.919 | +1.073 |
| 4 | 50 % | +0.677 | +0.586 | +0.681 | +0.675 | +0.798 |
| 5 | 35 % | +0.512 | +0.481 | +0.530 | +0.498 | +0.590 |
| 6 | 20 % | +0.322 | +0.247 | +0.337 | +0.308 | +0.388 |
| 7 | 10 % | +0.127 | +0.101 | +0.136 | +0.116 | +0.238 |
| 8 | 5 % | +0.013 | +0.013 | +0.023 | +0.006 | +0.137 |
| 9 | 2 % | -0.059 | -0.052 | -0.055 | -0.063 | +0.046 |

`out` less `ch` at the read sample:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +4.506 | +3.483 | +5.717 | +3.477 | +6.428 |
| 2 | 85 % | +3.914 | +3.601 | +4.922 | +3.058 | +4.803 |
| 3 | 70 % | +2.789 | +2.919 | +3.595 | +2.099 | +4.235 |
| 4 | 50 % | +2.635 | +2.129 | +3.287 | +2.062 | +4.356 |
| 5 | 35 % | +2.727 | +2.212 | +3.384 | +2.146 | +4.532 |
| 6 | 20 % | +2.878 | +3.179 | +3.603 | +2.263 | +4.754 |
| 7 | 10 % | +3.414 | +4.304 | +4.288 | +2.761 | +4.955 |
| 8 | 5 % | +4.047 | +4.418 | +4.960 | +3.453 | +5.163 |
| 9 | 2 % | +4.501 | +4.446 | +5.451 | +3.919 | +5.387 |

## Results

Both figures hold at every corner. The error is at most 0.387 % (3.09 mV, full scale at ss_hot and ff_hot) against 1.0 %, and the INL at most 0.164 % at ff_hot against 0.25 %. The INL at ff_hot is 1.31 mV, over the plan's 1 mV line for the amplitude-dependent part (hinge-cells architecture, section "Budgets") and inside the 2 mV limit. The other four corners are at 0.80 mV or less.

No pulse is held at its peak by the write phase alone. When wr falls, `ch` stands 1.6 mV to 5.5 mV below the true peak, most at ff_hot and on the small pulses. The read phase then adds 2.1 mV to 6.4 mV in `out` over `ch`, most at ff_hot and at the two ends of the range, where one input pair conducts alone. Every held value is therefore the difference of two terms several times larger than the error itself, and the error depends on how well the read sink matches the bleed at each corner.

The step of `ch` between wr falling and the read sample grows with the held value, from about zero on the 2 % pulse to +0.75 mV to +1.29 mV at full scale. It is over the plan's 1.0 mV line for the read-entry step at ff_cold (1.02 mV) and ff_hot (1.29 mV). Row 45 of the design review asks whether the pass rests on the step hiding part of the write-phase shortfall. On SG13G2 it does not: with the step taken out of each pulse, the largest error at each corner would be 0.87 mV to 2.12 mV in place of 1.60 mV to 3.09 mV, because the read correction already exceeds the shortfall on the large pulses. The step hides part of the shortfall only on pulses that would read low without it, by at most 0.39 mV (20 % at ff_hot).

The split does not separate the write loop's lag at the peak from the bleed's intended shift, because both are in the first part. The shortfall does not grow with the amplitude (at tt 2.6 mV at full scale against 3.3 mV at 2 %), so the lag proportional to the amplitude is not its main term.
