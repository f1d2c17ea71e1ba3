# Sign test of the SG13G2 peak detector in both phases

Finding 1 of Design review of the plan: the read phase must not have positive feedback. This run steps `in` in the write phase and `ch` in the read phase by 10 mV on the SG13G2 schematic netlist, at three levels and the five corners.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built in that work tree |
| deck | `sign.sp`; `runs/run-peakdet.sh` puts the corner's model lines (`corners/`, the header of signoff's SG13G2 `hold` run decks) in front and writes the copy with `ch` as a port |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding01-sign sign.sp tt ss_cold ss_hot ff_cold ff_hot
```

Each corner was run as its own call of the script, side by side with the others, and took 130 s to 245 s of wall time on a shared machine.

Write phase: reset to vrst (0.15 V) until 1 us, write from 1.06 us, `in` ramps from 0.2 V to its level by 4 us, holds, and steps up 10 mV at 8 us. Read phase: `ch` is held by an ideal source in a copy of the subcircuit with `ch` as a port, rd is high from 1 us, and the source steps up 10 mV at 8 us. The levels are 0.1 V inside each end of the 0.2 V to 1.0 V range and its middle. The gain is the change of `out` 10 us after the step over 10 mV, and "in - ch after" is `in` less `ch` 10 us after the step. The span of `out` is its highest less its lowest value from 0.5 us after rd rose to the end of the run, so it holds the 10 mV step and the settling.

| corner | level | write: in - ch before the step | write: ch drift in the 1 us before | write: rise of ch 1 us / 3 us / 10 us after | write: in - ch after | read: out - ch | read: rise of out | read: gain | read: span of out |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | 2.21 mV | +0.5 uV | 12.86 / 12.86 / 12.87 mV | -0.67 mV | 3.17 mV | 9.922 mV | 0.992 | 11.21 mV |
| tt | 0.6 V | 1.10 mV | -3.1 uV | 13.13 / 13.12 / 13.11 mV | -2.01 mV | 2.63 mV | 9.994 mV | 0.999 | 11.71 mV |
| tt | 0.9 V | 1.47 mV | -6.1 uV | 10.45 / 10.44 / 10.41 mV | +1.06 mV | 4.14 mV | 10.086 mV | 1.009 | 11.12 mV |
| ss_cold | 0.3 V | 3.61 mV | -1.8 uV | 11.24 / 11.23 / 11.23 mV | +2.38 mV | 4.13 mV | 9.886 mV | 0.989 | 9.90 mV |
| ss_cold | 0.6 V | 0.83 mV | -2.5 uV | 12.53 / 12.53 / 12.52 mV | -1.69 mV | 2.13 mV | 9.999 mV | 1.000 | 10.65 mV |
| ss_cold | 0.9 V | 1.87 mV | -3.1 uV | 10.27 / 10.27 / 10.25 mV | +1.62 mV | 3.58 mV | 9.990 mV | 0.999 | 10.06 mV |
| ss_hot | 0.3 V | 2.66 mV | +3.6 uV | 12.41 / 12.42 / 12.45 mV | +0.20 mV | 3.99 mV | 9.904 mV | 0.990 | 10.27 mV |
| ss_hot | 0.6 V | 1.65 mV | +0.2 uV | 12.99 / 12.99 / 13.01 mV | -1.36 mV | 3.29 mV | 9.996 mV | 1.000 | 10.74 mV |
| ss_hot | 0.9 V | 2.39 mV | -3.0 uV | 10.40 / 10.40 / 10.39 mV | +1.99 mV | 5.19 mV | 10.105 mV | 1.011 | 10.49 mV |
| ff_cold | 0.3 V | 2.04 mV | +5.8 uV | 13.31 / 13.32 / 13.37 mV | -1.33 mV | 2.51 mV | 9.925 mV | 0.993 | 12.21 mV |
| ff_cold | 0.6 V | 0.80 mV | -2.1 uV | 13.52 / 13.52 / 13.51 mV | -2.71 mV | 2.06 mV | 9.994 mV | 0.999 | 12.87 mV |
| ff_cold | 0.9 V | 0.93 mV | -8.3 uV | 10.91 / 10.89 / 10.84 mV | +0.09 mV | 3.25 mV | 10.070 mV | 1.007 | 11.74 mV |
| ff_hot | 0.3 V | 3.13 mV | +22.3 uV | 13.91 / 13.95 / 14.10 mV | -0.97 mV | 4.88 mV | 9.973 mV | 0.997 | 12.11 mV |
| ff_hot | 0.6 V | 0.86 mV | -1.4 uV | 11.87 / 11.86 / 11.86 mV | -1.00 mV | 4.35 mV | 9.987 mV | 0.999 | 12.41 mV |
| ff_hot | 0.9 V | 2.26 mV | -19.6 uV | 12.09 / 12.05 / 11.92 mV | +0.34 mV | 5.05 mV | 10.128 mV | 1.013 | 12.31 mV |

Both signs are right at every corner and level. A 10 mV step of `in` above `ch` raises `ch` by 10.3 mV to 14.1 mV, and a 10 mV step of `ch` raises `out` by 9.89 mV to 10.13 mV (gain 0.989 to 1.013), the whole of it within 1 us. The span of `out` is at most 12.9 mV, so `out` did not run away. rst is low in the read instances, so `out` is not tied to `lh` there.

Before the step `ch` settles 0.8 mV to 3.6 mV below `in`. The step of `in` is far faster than the loop, so `ch` overshoots it and stays there as a held peak, from 2.7 mV below to 2.4 mV above `in`. The drift of the held value is at most 8.3 uV/us except at ff_hot, where it is +22 uV/us at 0.3 V and -20 uV/us at 0.9 V. That drift (about 45 pA on 2.17 pF) has the sign and the order of size of the leakage into `ch` in read measured in runs/2026-12-21-sg13g2-finding05-gmin (a rise at the bottom of the range, a fall at the top).

The read gain departs from one by up to 1.3 % (1.013 at ff_hot and 0.9 V, 0.989 at ss_cold and 0.3 V), against at most 0.5 % in the SKY130 run, so the read offset `out - ch` moves by up to 0.13 mV for 10 mV of held value near the ends of the range. This is not a sign fault, but it adds to the INL that the `peak` bench measures.
