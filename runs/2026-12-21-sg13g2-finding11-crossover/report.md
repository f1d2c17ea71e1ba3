# Write-loop crossover of the SG13G2 peak detector at 85 C, 27 C and -40 C

Finding 11 of Design review (the first review's smaller points), with the rule as changed by row 22 and row 44: the write loop's crossover f_c = (M1 / Md) gm1 / (2 pi CH) must be at least 6 MHz at every corner, 85 C included, with each input pair conducting alone, CH at its high corner and M1's share of K as simulated. This run takes gm1 and M1 / Md on the SG13G2 schematic netlist at the five corners, in the write phase with `ch` and `in` held at five levels and a current driven into X, read where M1 passes the peak current of the sizing rule (7.09 uA). CH is taken at its high corner, 2.64 pF (2.4 pF at the low MIM density), at every corner.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| deck | `crossover.sp`: five instances of the copy with `ch` as a port, write phase, `ch` and `in` held at 0.2 V, 0.25 V, 0.6 V, 0.95 V and 1.0 V, and a current from -1 uA to 12 uA driven into each X through its flattened node name (DC sweep); device gm and drain currents read where the current into `ch` passes 7.09 uA |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding11-crossover crossover.sp ss_hot ff_hot tt ss_cold ff_cold
```

Each corner was run as its own call of the script and took 28 s to 89 s of wall time. At ff_hot the first point of the sweep converged only by ngspice's transient operating point, after gmin and source stepping had failed. Every figure is the same as on the earlier netlist (ded073021af6), because the X detector and the Miller plate, the two parts that changed, take no part in the write loop's operating point. The gm of a pair is the sum over its two units on one side (the `ch` side, then the `nn` side); the two sides agree within 1.2 %, because `in` equals `ch`. The f_c of one pair takes that pair's `ch`-side gm alone, as the sizing rule does, and "both" takes the sum of the two pairs. M1 / Md is the ratio of the summed drain currents of M1's four units and Md's two (K = 2 as drawn). CH in the second column is the model's value at the corner, for reference.

| corner | CH (model) | level | largest current into `ch` | M1 / Md | gm NMOS, `ch` / `nn` side | gm PMOS, `ch` / `nn` side | f_c, NMOS pair | f_c, PMOS pair | f_c, both |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 2.407 pF | 0.20 V | 22.8 uA | 2.091 | 8.99 / 8.96 uS | 53.89 / 54.19 uS | 1.13 MHz | 6.79 MHz | 7.93 MHz |
| ss_hot | 2.407 pF | 0.25 V | 22.6 uA | 2.082 | 20.47 / 20.40 uS | 53.88 / 54.17 uS | 2.57 MHz | 6.76 MHz | 9.34 MHz |
| ss_hot | 2.407 pF | 0.60 V | 19.7 uA | 1.977 | 51.65 / 51.35 uS | 52.72 / 52.95 uS | 6.15 MHz | 6.28 MHz | 12.44 MHz |
| ss_hot | 2.407 pF | 0.95 V | 13.9 uA | 1.837 | 59.31 / 58.70 uS | 2.87 / 2.88 uS | 6.57 MHz | 0.32 MHz | 6.88 MHz |
| ss_hot | 2.407 pF | 1.00 V | 11.9 uA | 1.722 | 60.21 / 59.52 uS | 0.87 / 0.87 uS | 6.25 MHz | 0.09 MHz | 6.34 MHz |
| ff_hot | 2.167 pF | 0.20 V | 25.3 uA | 2.124 | 36.35 / 36.27 uS | 56.52 / 57.18 uS | 4.65 MHz | 7.24 MHz | 11.89 MHz |
| ff_hot | 2.167 pF | 0.25 V | 25.1 uA | 2.116 | 43.78 / 43.68 uS | 56.58 / 57.21 uS | 5.58 MHz | 7.22 MHz | 12.80 MHz |
| ff_hot | 2.167 pF | 0.60 V | 23.7 uA | 2.044 | 55.43 / 55.23 uS | 56.14 / 56.62 uS | 6.83 MHz | 6.92 MHz | 13.75 MHz |
| ff_hot | 2.167 pF | 0.95 V | 17.6 uA | 1.907 | 62.12 / 61.74 uS | 19.57 / 19.74 uS | 7.14 MHz | 2.25 MHz | 9.39 MHz |
| ff_hot | 2.167 pF | 1.00 V | 15.2 uA | 1.838 | 62.95 / 62.52 uS | 9.17 / 9.25 uS | 6.98 MHz | 1.02 MHz | 7.99 MHz |
| tt | 2.406 pF | 0.20 V | 24.4 uA | 2.115 | 9.23 / 9.21 uS | 62.89 / 63.14 uS | 1.18 MHz | 8.02 MHz | 9.19 MHz |
| tt | 2.406 pF | 0.25 V | 24.2 uA | 2.105 | 24.03 / 23.98 uS | 62.91 / 63.15 uS | 3.05 MHz | 7.98 MHz | 11.03 MHz |
| tt | 2.406 pF | 0.60 V | 21.9 uA | 2.000 | 59.06 / 58.87 uS | 61.89 / 62.08 uS | 7.12 MHz | 7.46 MHz | 14.58 MHz |
| tt | 2.406 pF | 0.95 V | 16.4 uA | 1.858 | 68.17 / 67.78 uS | 2.39 / 2.39 uS | 7.64 MHz | 0.27 MHz | 7.91 MHz |
| tt | 2.406 pF | 1.00 V | 14.1 uA | 1.792 | 69.20 / 68.78 uS | 0.58 / 0.58 uS | 7.48 MHz | 0.06 MHz | 7.54 MHz |
| ss_cold | 2.646 pF | 0.20 V | 23.3 uA | 2.116 | 0.08 / 0.08 uS | 74.39 / 74.68 uS | 0.01 MHz | 9.49 MHz | 9.50 MHz |
| ss_cold | 2.646 pF | 0.25 V | 23.1 uA | 2.104 | 0.61 / 0.61 uS | 74.40 / 74.68 uS | 0.08 MHz | 9.44 MHz | 9.51 MHz |
| ss_cold | 2.646 pF | 0.60 V | 19.9 uA | 1.921 | 66.63 / 66.37 uS | 71.71 / 71.94 uS | 7.72 MHz | 8.30 MHz | 16.02 MHz |
| ss_cold | 2.646 pF | 0.95 V | 15.8 uA | 1.800 | 80.13 / 79.60 uS | 0.03 / 0.03 uS | 8.69 MHz | 0.00 MHz | 8.70 MHz |
| ss_cold | 2.646 pF | 1.00 V | 13.8 uA | 1.739 | 81.61 / 81.03 uS | 0.00 / 0.00 uS | 8.56 MHz | 0.00 MHz | 8.56 MHz |
| ff_cold | 2.406 pF | 0.20 V | 26.2 uA | 2.155 | 6.51 / 6.51 uS | 77.61 / 77.82 uS | 0.85 MHz | 10.08 MHz | 10.93 MHz |
| ff_cold | 2.406 pF | 0.25 V | 26.1 uA | 2.144 | 25.01 / 24.98 uS | 77.69 / 77.90 uS | 3.23 MHz | 10.04 MHz | 13.27 MHz |
| ff_cold | 2.406 pF | 0.60 V | 23.9 uA | 2.030 | 71.96 / 71.83 uS | 76.77 / 76.94 uS | 8.81 MHz | 9.39 MHz | 18.20 MHz |
| ff_cold | 2.406 pF | 0.95 V | 19.6 uA | 1.863 | 83.56 / 83.28 uS | 1.68 / 1.69 uS | 9.39 MHz | 0.19 MHz | 9.57 MHz |
| ff_cold | 2.406 pF | 1.00 V | 17.2 uA | 1.812 | 84.84 / 84.53 uS | 0.28 / 0.28 uS | 9.27 MHz | 0.03 MHz | 9.30 MHz |

Limit: at least 6 MHz for each pair alone. By hand (the sizing code, CH at 2.64 pF) the NMOS pair gives 7.13 MHz and the PMOS pair 6.88 MHz at 85 C, 8.50 MHz and 8.21 MHz at 27 C, 10.95 MHz and 10.57 MHz at -40 C.

Each pair alone meets 6 MHz at every corner. The least figures are at ss_hot: the NMOS pair at the top of the range gives 6.57 MHz at 0.95 V and 6.25 MHz at 1.0 V, and the PMOS pair at the bottom gives 6.76 MHz to 6.79 MHz. The margin is 4 % at 1.0 V, where M1 / Md has fallen to 1.72 because M1 has 0.2 V or less across it. In the middle of the range each pair's own share is 6.15 MHz to 6.28 MHz at ss_hot, but both pairs conduct there and the loop crosses over at 12.4 MHz. The figures of both pairs together, which the loop actually has, are at least 6.34 MHz (ss_hot, 1.0 V).

On SG13G2 neither pair is alone at the ends of the range at ff 85 C. At 0.2 V the NMOS pair still gives 36.4 uS against the PMOS pair's 56.5 uS, and at 0.95 V the PMOS pair gives 19.6 uS, a third of the NMOS pair's. At ss_hot the other pair adds 17 % to the conducting pair's gm at 0.2 V and 5 % at 0.95 V, and at ss -40 C it is off. Taking one pair's gm alone, as the rule does, is therefore the safe side.

The simulated crossovers of one pair at the ends of the range are below the hand figures by 1 % to 12 % at ss 85 C (within 5 % either way at ff 85 C), by 2 % to 12 % at 27 C and by 5 % to 22 % at -40 C, the largest gap for the NMOS pair at ss_cold (8.56 MHz at 1.0 V against 10.95 MHz). The hand figures take the tail from the provisional bias unit of 0.667 uA and M1's share of K from one level for each pair, so they are not a bound. The sizing test `test_write_crossover_of_each_pair_at_85c` reads the same quantities at 0.95 V and 0.25 V, ss and ff 85 C, and the figures of this run at those points (6.57 MHz, 6.76 MHz, 7.14 MHz and 7.22 MHz) are above its 6 MHz. The test itself was not run here.
