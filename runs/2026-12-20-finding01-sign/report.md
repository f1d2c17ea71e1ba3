# Sign test of the peak detector in both phases

Finding 1 of Design review of the plan: the read phase must not have positive feedback. This run steps `in` in the write phase and `ch` in the read phase by 10 mV on the SKY130 schematic netlist, at three levels.

| item | value |
|---|---|
| commit | 594de78 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| deck | `sign.sp`; `run.sh` puts the corner's model lines (`corners/`) in front and writes the copy with `ch` as a port |
| simulator | ngspice-45, one thread, signoff's start-up settings (`ngbehavior=hsa`), gmin 1e-15 |

```
./run.sh sign.sp tt ss_cold
```

Write phase: reset to vrst until 1 us, write from 1.06 us, `in` ramps from 0.3 V to its level by 4 us, holds, and steps up 10 mV at 8 us. Read phase: `ch` is held by an ideal source in a copy of the subcircuit with `ch` as a port, rd is high from 1 us, and the source steps up 10 mV at 8 us. The gain is the change of `out` 10 us after the step over 10 mV.

| corner | level | write: in - ch before the step | write: ch drift in the 1 us before | write: rise of ch 1 us / 3 us / 10 us after | read: out - ch | read: rise of out | read: gain |
|---|---|---|---|---|---|---|---|
| tt | 0.4 V | 13.23 mV | +3.3 uV | 12.93 / 12.98 / 12.98 mV | 16.29 mV | 9.947 mV | 0.995 |
| tt | 0.9 V | 4.22 mV | -2.6 uV | 12.30 / 12.30 / 12.29 mV | 7.80 mV | 10.089 mV | 1.009 |
| tt | 1.4 V | 7.49 mV | -3.0 uV | 9.61 / 9.60 / 9.59 mV | 11.69 mV | 9.990 mV | 0.999 |
| ss_cold | 0.4 V | 10.77 mV | +31.1 uV | 11.82 / 11.95 / 12.07 mV | 13.80 mV | 10.012 mV | 1.001 |
| ss_cold | 0.9 V | 5.60 mV | -0.1 uV | 10.72 / 10.72 / 10.72 mV | 9.81 mV | 10.167 mV | 1.017 |
| ss_cold | 1.4 V | 6.76 mV | -1.0 uV | 9.75 / 9.75 / 9.75 mV | 10.47 mV | 9.988 mV | 0.999 |

From 0.5 us after rd rose to the end of the run, `out` spanned 9.97 mV to 10.48 mV at each level and corner, which is the 10 mV step and a little settling, so it did not run away.

Both signs are right at both corners: a 10 mV step of `in` above `ch` raises `ch` by 9.6 mV to 12.9 mV, and a 10 mV step of `ch` raises `out` by 9.95 mV to 10.17 mV (gain 0.995 to 1.017). In the write phase `ch` settles 4 mV to 13 mV below `in`, and at ss_cold and 0.4 V it was still rising 31 uV/us in the fourth microsecond after the ramp ended and rose a further 0.25 mV between 1 us and 10 us after the step.
