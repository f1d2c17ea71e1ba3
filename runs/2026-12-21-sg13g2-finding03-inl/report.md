# Peak error and INL at every corner, SG13G2

Finding 3 of Design review of the plan: a bleed that exists in the write phase only shifts the balance point and adds INL. The SG13G2 netlist keeps the pair of the SKY130 design, a bleed stack on Md's gate in the write phase (PU) and a matched sink on X in the read phase (RS), so that the two shifts cancel. This run is the `peak` bench on the SG13G2 schematic netlist at all five corners, with `ch` printed so that each pulse's error can be split between the write phase and the read phase.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that commit |
| deck | `peak_ch.sp`: `benches/peakdet/peak.sp` with `cells.spice` included, printing `ch` 10 ns before wr falls (`chw_k`) and at the read sample (`ch_k`) |
| corners | `corners/*.sp`: the model lines of signoff's SG13G2 `hold` run decks of the same netlist (1.2 V, range 0.2 V to 1.0 V) |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| figures | `errors.py` splits each pulse's error; `benches/peakdet/figures.py` gives error_pct and inl_pct |
| wall time | 128 s to 152 s a corner with three runs side by side on a loaded machine |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding03-inl peak_ch.sp CORNER
python3 runs/2026-12-21-sg13g2-finding03-inl/errors.py /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log
python3 benches/peakdet/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding03-inl/peak_ch/CORNER/run.log --vin-lo 0.2 --vin-hi 1.0
```

Each corner ran as its own call of the script. The copy gave the same `out_k`, error_pct and inl_pct as signoff's `peak` runs of the same netlist (runs/2026-12-21-peakdet-sg13g2-schematic) to all printed digits at all five corners.

## Figures

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| error_pct | 0.4045 | 0.2509 | 0.4496 | 0.3391 | 0.4846 | 1.0 |
| inl_pct | 0.0242 | 0.0233 | 0.0264 | 0.0245 | 0.0940 | 0.25 |
| INL in mV | 0.19 | 0.19 | 0.21 | 0.20 | 0.75 | 2.0 |

## Error of each pulse, out - true peak (mV)

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +3.236 | +1.993 | +3.597 | +2.713 | +3.877 |
| 2 | 85 % | +3.014 | +2.007 | +3.466 | +2.490 | +3.390 |
| 3 | 70 % | +2.347 | +1.953 | +2.835 | +1.839 | +2.958 |
| 4 | 50 % | +1.843 | +1.501 | +2.261 | +1.416 | +2.630 |
| 5 | 35 % | +1.550 | +1.259 | +1.949 | +1.169 | +2.393 |
| 6 | 20 % | +1.236 | +1.119 | +1.601 | +0.893 | +2.173 |
| 7 | 10 % | +1.100 | +1.103 | +1.464 | +0.796 | +2.065 |
| 8 | 5 % | +1.106 | +0.985 | +1.447 | +0.844 | +2.214 |
| 9 | 2 % | +1.082 | +0.883 | +1.339 | +0.589 | +0.898 |

## The error split by phase (mV)

The three parts add up to the error above. The first is `ch` 10 ns before wr falls less the true peak, the second is `ch` at the read sample less `ch` before wr falls (the read-entry step and the leakage over 1.36 us), and the third is `out` less `ch` at the read sample (the read sink's intended shift and the op-amp's offset).

`ch` before wr falls, less the true peak:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | -2.266 | -2.240 | -3.091 | -1.785 | -3.845 |
| 2 | 85 % | -1.869 | -2.324 | -2.403 | -1.566 | -2.645 |
| 3 | 70 % | -1.338 | -1.675 | -1.637 | -1.179 | -2.352 |
| 4 | 50 % | -1.470 | -1.213 | -1.708 | -1.321 | -2.524 |
| 5 | 35 % | -1.689 | -1.431 | -1.968 | -1.472 | -2.730 |
| 6 | 20 % | -1.966 | -2.296 | -2.335 | -1.678 | -2.968 |
| 7 | 10 % | -2.431 | -3.299 | -2.940 | -2.068 | -3.127 |
| 8 | 5 % | -2.951 | -3.447 | -3.526 | -2.616 | -3.084 |
| 9 | 2 % | -3.360 | -3.514 | -4.036 | -3.264 | -4.529 |

`ch` at the read sample, less `ch` before wr falls:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +0.996 | +0.750 | +0.970 | +1.021 | +1.285 |
| 2 | 85 % | +0.964 | +0.731 | +0.940 | +0.994 | +1.222 |
| 3 | 70 % | +0.894 | +0.704 | +0.873 | +0.918 | +1.074 |
| 4 | 50 % | +0.678 | +0.585 | +0.682 | +0.676 | +0.800 |
| 5 | 35 % | +0.513 | +0.479 | +0.534 | +0.496 | +0.593 |
| 6 | 20 % | +0.326 | +0.248 | +0.339 | +0.310 | +0.393 |
| 7 | 10 % | +0.130 | +0.103 | +0.140 | +0.119 | +0.238 |
| 8 | 5 % | +0.014 | +0.016 | +0.025 | +0.006 | +0.138 |
| 9 | 2 % | -0.059 | -0.048 | -0.051 | -0.062 | +0.050 |

`out` less `ch` at the read sample:

| pulse | amplitude | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | 100 % | +4.506 | +3.483 | +5.718 | +3.477 | +6.437 |
| 2 | 85 % | +3.919 | +3.601 | +4.929 | +3.062 | +4.812 |
| 3 | 70 % | +2.791 | +2.924 | +3.599 | +2.100 | +4.236 |
| 4 | 50 % | +2.634 | +2.129 | +3.287 | +2.061 | +4.354 |
| 5 | 35 % | +2.726 | +2.211 | +3.383 | +2.145 | +4.529 |
| 6 | 20 % | +2.876 | +3.167 | +3.597 | +2.261 | +4.749 |
| 7 | 10 % | +3.402 | +4.299 | +4.264 | +2.745 | +4.955 |
| 8 | 5 % | +4.043 | +4.416 | +4.948 | +3.453 | +5.159 |
| 9 | 2 % | +4.502 | +4.445 | +5.426 | +3.915 | +5.377 |

## Results

Both figures hold at every corner. The error is at most 0.485 % (3.88 mV, full scale at ff_hot) against 1.0 %, and the INL at most 0.094 % at ff_hot (0.75 mV) against 0.25 %. The INL is now under the plan's 1 mV line for the amplitude-dependent part (hinge-cells architecture, section "Budgets") at every corner, and 0.21 mV or less away from ff_hot. On the earlier netlist (sha256 ded073021af6, with the earlier X detector) the error was at most 0.387 % and the INL at most 0.164 % (1.31 mV at ff_hot), and the errors of the 2 % to 20 % pulses lay between -0.31 mV and +2.05 mV in no order of amplitude. Every pulse now reads high, by 0.59 mV to 3.88 mV, most on the large pulses and least on the 2 % pulse at every corner.

No pulse is held at its peak by the write phase alone. When wr falls, `ch` stands 1.2 mV to 4.5 mV below the true peak, most at ff_hot and on the small pulses. The read phase then adds 2.1 mV to 6.4 mV in `out` over `ch`, most at ff_hot and at the two ends of the range, where one input pair conducts alone. Every held value is therefore the difference of two terms several times larger than the error itself, and the error depends on how well the read sink matches the bleed at each corner. The two read-phase terms are within 0.03 mV of those on the earlier netlist, so the whole change is in the write phase. Its shortfall is 0.3 mV to 0.8 mV smaller than before at full scale and up to 2.4 mV smaller at ff_hot (20 % pulse), and within 0.04 mV of the earlier figure on three small pulses (2 % at tt, 5 % at ff_cold, 10 % at ff_hot).

The step of `ch` between wr falling and the read sample grows with the held value, from about zero on the 2 % pulse to +0.75 mV to +1.29 mV at full scale. It is over the plan's 1.0 mV line for the read-entry step at ff_cold (1.02 mV) and ff_hot (1.29 mV). Row 45 of the design review asks whether the pass rests on the step hiding part of the write-phase shortfall. On SG13G2 it does not: with the step taken out of each pulse, the largest error at each corner would be 1.28 mV to 2.63 mV in place of 2.01 mV to 3.88 mV, because the read correction already exceeds the shortfall. No pulse would read low without the step, so the step hides no shortfall.

The split does not separate the write loop's lag at the peak from the bleed's intended shift, because both are in the first part. The shortfall does not grow with the amplitude (at tt 2.3 mV at full scale against 3.4 mV at 2 %), so the lag proportional to the amplitude is not its main term.
