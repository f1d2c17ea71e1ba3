# Sign test of the peak detector in both phases

Finding 1 of Design review of the plan: the read phase must not have positive feedback. This run steps `in` in the write phase and `ch` in the read phase by 10 mV on the SKY130 schematic netlist, at three levels.

| item | value |
|---|---|
| commit | b9254d9 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| deck | `sign.sp`; `runs/run-peakdet.sh` puts the corner's model lines (`corners/`) in front and writes the copy with `ch` as a port |
| simulator | ngspice-45, one thread, signoff's start-up settings (`ngbehavior=hsa`), gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-20-finding01-sign sign.sp tt ss_cold
```

Write phase: reset to vrst until 1 us, write from 1.06 us, `in` ramps from 0.3 V to its level by 4 us, holds, and steps up 10 mV at 8 us. Read phase: `ch` is held by an ideal source in a copy of the subcircuit with `ch` as a port, rd is high from 1 us, and the source steps up 10 mV at 8 us. The gain is the change of `out` 10 us after the step over 10 mV. "in - ch after" is `in` less `ch` 10 us after the step.

| corner | level | write: in - ch before the step | write: ch drift in the 1 us before | write: rise of ch 1 us / 3 us / 10 us after | write: in - ch after | read: out - ch | read: rise of out | read: gain | read: span of out |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.4 V | 3.83 mV | -2.7 uV | 14.32 / 14.32 / 14.31 mV | -0.48 mV | 5.61 mV | 9.993 mV | 0.999 | 10.04 mV |
| tt | 0.9 V | 0.26 mV | -3.2 uV | 14.17 / 14.16 / 14.15 mV | -3.90 mV | 2.81 mV | 10.045 mV | 1.005 | 10.06 mV |
| tt | 1.4 V | 1.09 mV | -4.0 uV | 10.58 / 10.57 / 10.56 mV | +0.53 mV | 4.19 mV | 9.996 mV | 1.000 | 10.00 mV |
| ss_cold | 0.4 V | 2.89 mV | +0.1 uV | 13.90 / 13.90 / 13.90 mV | -1.01 mV | 4.55 mV | 10.005 mV | 1.000 | 10.03 mV |
| ss_cold | 0.9 V | 0.65 mV | -0.2 uV | 11.92 / 11.91 / 11.91 mV | -1.26 mV | 3.69 mV | 10.050 mV | 1.005 | 11.74 mV |
| ss_cold | 1.4 V | 0.82 mV | -1.0 uV | 10.19 / 10.19 / 10.19 mV | +0.64 mV | 3.79 mV | 9.995 mV | 1.000 | 10.00 mV |

The span of `out` is its highest less its lowest value from 0.5 us after rd rose to the end of the run; it holds the 10 mV step and a little settling, so `out` did not run away.

Both signs are right at both corners: a 10 mV step of `in` above `ch` raises `ch` by 10.2 mV to 14.3 mV, and a 10 mV step of `ch` raises `out` by 9.99 mV to 10.05 mV (gain 0.999 to 1.005). The figures are those of db588dd within 0.03 mV and 1 uV/us; rst is low in the read instances, so `out` is not tied to `lh` there. Before the step `ch` settles 0.26 mV to 3.8 mV below `in` and drifts at most 4 uV/us. The step of `in` is far faster than the loop, so `ch` overshoots it and stays there: at 0.4 V and 0.9 V it ends 0.5 mV to 3.9 mV above `in` and, as a held peak, stays there while wr is high. The shaped pulses of the `peak` bench rise far more slowly than this 10 ns step.
