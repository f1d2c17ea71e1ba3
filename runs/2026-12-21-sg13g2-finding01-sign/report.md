# Sign test of the SG13G2 peak detector in both phases

Finding 1 of Design review of the plan: the read phase must not have positive feedback. This run steps `in` in the write phase and `ch` in the read phase by 10 mV on the SG13G2 schematic netlist, at three levels and the five corners.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| deck | `sign.sp`; `runs/run-peakdet.sh` puts the corner's model lines (`corners/`, the header of signoff's SG13G2 `hold` run decks) in front and writes the copy with `ch` as a port |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding01-sign sign.sp tt ss_cold ss_hot ff_cold ff_hot
```

Each corner was run as its own call of the script, side by side with the others, and took 169 s to 222 s of wall time on a shared machine.

Write phase: reset to vrst (0.15 V) until 1 us, write from 1.06 us, `in` ramps from 0.2 V to its level by 4 us, holds, and steps up 10 mV at 8 us. Read phase: `ch` is held by an ideal source in a copy of the subcircuit with `ch` as a port, rd is high from 1 us, and the source steps up 10 mV at 8 us. The levels are 0.1 V inside each end of the 0.2 V to 1.0 V range and its middle. The gain is the change of `out` 10 us after the step over 10 mV, and "in - ch after" is `in` less `ch` 10 us after the step. The span of `out` is its highest less its lowest value from 0.5 us after rd rose to the end of the run, so it holds the 10 mV step and the settling.

| corner | level | write: in - ch before the step | write: ch drift in the 1 us before | write: rise of ch 1 us / 3 us / 10 us after | write: in - ch after | read: out - ch | read: rise of out | read: gain | read: span of out |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3 V | 1.94 mV | +0.6 uV | 12.91 / 12.91 / 12.92 mV | -0.99 mV | 3.17 mV | 9.922 mV | 0.992 | 9.95 mV |
| tt | 0.6 V | 0.36 mV | -3.0 uV | 12.27 / 12.26 / 12.25 mV | -1.89 mV | 2.63 mV | 9.994 mV | 0.999 | 10.08 mV |
| tt | 0.9 V | 0.97 mV | -6.1 uV | 10.33 / 10.32 / 10.29 mV | +0.68 mV | 4.14 mV | 10.086 mV | 1.009 | 10.10 mV |
| ss_cold | 0.3 V | 3.08 mV | -1.8 uV | 11.16 / 11.16 / 11.15 mV | +1.92 mV | 4.13 mV | 9.886 mV | 0.989 | 9.91 mV |
| ss_cold | 0.6 V | 0.30 mV | -2.4 uV | 11.97 / 11.97 / 11.96 mV | -1.66 mV | 2.13 mV | 9.999 mV | 1.000 | 10.01 mV |
| ss_cold | 0.9 V | 1.43 mV | -3.1 uV | 10.20 / 10.20 / 10.19 mV | +1.24 mV | 3.58 mV | 9.990 mV | 0.999 | 9.99 mV |
| ss_hot | 0.3 V | 2.44 mV | +3.6 uV | 12.65 / 12.66 / 12.70 mV | -0.26 mV | 3.99 mV | 9.904 mV | 0.990 | 9.96 mV |
| ss_hot | 0.6 V | 0.71 mV | +0.2 uV | 12.11 / 12.11 / 12.13 mV | -1.42 mV | 3.29 mV | 9.996 mV | 1.000 | 10.03 mV |
| ss_hot | 0.9 V | 1.66 mV | -3.0 uV | 10.10 / 10.10 / 10.09 mV | +1.57 mV | 5.19 mV | 10.105 mV | 1.011 | 10.11 mV |
| ff_cold | 0.3 V | -1.86 mV | +5.6 uV | 8.78 / 8.79 / 8.84 mV | -0.69 mV | 2.51 mV | 9.925 mV | 0.993 | 10.39 mV |
| ff_cold | 0.6 V | 0.17 mV | -2.2 uV | 12.71 / 12.71 / 12.70 mV | -2.53 mV | 2.06 mV | 9.994 mV | 0.999 | 10.82 mV |
| ff_cold | 0.9 V | 0.49 mV | -8.4 uV | 10.63 / 10.61 / 10.56 mV | -0.07 mV | 3.25 mV | 10.070 mV | 1.007 | 10.19 mV |
| ff_hot | 0.3 V | 3.08 mV | +22.2 uV | 15.51 / 15.55 / 15.70 mV | -2.62 mV | 4.88 mV | 9.973 mV | 0.997 | 10.33 mV |
| ff_hot | 0.6 V | 1.30 mV | -1.5 uV | 13.23 / 13.23 / 13.22 mV | -1.93 mV | 4.35 mV | 9.987 mV | 0.999 | 10.53 mV |
| ff_hot | 0.9 V | 1.13 mV | -20.0 uV | 11.01 / 10.97 / 10.83 mV | +0.30 mV | 5.05 mV | 10.128 mV | 1.013 | 10.47 mV |

Both signs are right at every corner and level. A 10 mV step of `in` above `ch` raises `ch` by 8.8 mV to 15.7 mV, and a 10 mV step of `ch` raises `out` by 9.89 mV to 10.13 mV (gain 0.989 to 1.013), the whole of it within 1 us. The span of `out` is at most 10.8 mV, so `out` did not run away. rst is low in the read instances, so `out` is not tied to `lh` there.

Before the step `ch` settles from 1.9 mV above `in` (ff_cold, 0.3 V) to 3.1 mV below it. The step of `in` is far faster than the loop, so `ch` overshoots it and stays there as a held peak, from 1.9 mV below to 2.6 mV above `in`. The drift of the held value is at most 8.4 uV/us except at ff_hot, where it is +22 uV/us at 0.3 V and -20 uV/us at 0.9 V. That drift (about 48 pA on 2.17 pF) has the sign and the order of size of the leakage into `ch` in read measured in runs/2026-12-21-sg13g2-finding05-gmin (a rise at the bottom of the range, a fall at the top).

The read gain departs from one by up to 1.3 % (1.013 at ff_hot and 0.9 V, 0.989 at ss_cold and 0.3 V), against at most 0.5 % in the SKY130 run, so the read offset `out - ch` moves by up to 0.13 mV for 10 mV of held value near the ends of the range. This is not a sign fault, but it adds to the INL that the `peak` bench measures.

Against the earlier netlist (ded073021af6, with the old X detector and a Miller plate of 23.485 um) the read columns are unchanged but for the span of `out`, which was up to 12.9 mV. The write columns moved by up to 4.5 mV. At ff_cold and 0.3 V `ch` now settles 1.86 mV above `in` before the step (2.04 mV below it before), so the step raises it by only 8.8 mV.
