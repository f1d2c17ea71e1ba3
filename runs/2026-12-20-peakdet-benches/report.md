# Peak detector benches: time steps, run times and cross-checks

Schematic runs of the SKY130 peak detector at tt (1.8 V, 27 C), on the netlist of commit 594de78 with the bench decks of this record. The machine has 8 cores and carried other ngspice runs at the same time (load 4 to 8), so the wall times below are longer than the CPU times, and the CPU times are upper bounds.

| item | value |
|---|---|
| commit | 594de78 with the uncommitted decks of this record |
| command | `signoff sim signoff/peakdet_sky130.toml BENCH --schematic --corner tt -j 1`, and for the step variants the same with a scratch configuration that points at a copy of the deck |
| ngspice | 45, one thread a run |

## Time step

Each figure is compared with the run at half the present step. The tolerance is 2 % of the figure's limit margin in that run: for out_k the margin is 12 mV (1 % of the range) less |out_k - true_k|, and for a stretch row that misses, the size of its (negative) margin.

At ngspice's default reltol of 1e-3 no step in the range held: the held values (a few mV on 1.5 V) lie under reltol times the node voltage, so the step control does not see them and the figures wander with the step.

| peak, reltol 1e-3 | 2.5 ns | 5 ns | 10 ns | 20 ns |
|---|---|---|---|---|
| error_pct | 0.34742 | 0.36900 (3.3 % of margin) | 0.36308 (2.4 %) | 0.38200 (5.3 %) |
| inl_pct | 0.04742 | 0.05078 (1.7 %) | 0.05421 (3.4 %) | 0.11306 (32 %) |
| worst out_k | | out_1, 0.442 mV (5.4 %) | out_1, 0.539 mV (6.6 %) | out_9, 1.19 mV (12.7 %) |

| hold, reltol 1e-3 | 0.625 ns | 1.25 ns | 2.5 ns | 5 ns | 10 ns | 20 ns |
|---|---|---|---|---|---|---|
| droop_mv | 0.416 | 0.328 | 0.312 | 0.785 | 0.781 | 0.777 |

The hold figure comes almost all from the step of V(ch) as wr falls (0.51 mV at 5 ns, 0.15 mV at 0.625 ns), so it did not settle even at 0.625 ns. The decks `peak.sp`, `hold.sp` and `fast.sp` now set `.option reltol=1e-4`; with it:

| peak, reltol 1e-4 | 2.5 ns | 5 ns (kept) | 10 ns | 20 ns |
|---|---|---|---|---|
| error_pct | 0.36325 | 0.36075 (0.39 %) | 0.36358 (0.05 %) | 0.36867 (0.85 %) |
| inl_pct | 0.05240 | 0.05116 (0.63 %) | 0.04902 (1.71 %) | 0.06725 (7.5 %) |
| worst out_k | | out_9, 0.040 mV (0.43 %) | out_9, 0.196 mV (2.12 %) | 5.4 % |
| CPU s (ngspice alone) | 68.0 | 41.5 | 28.3 | 23.4 |

| hold, reltol 1e-4 | 0.625 ns | 1.25 ns | 2.5 ns | 5 ns | 10 ns | 20 ns (kept) |
|---|---|---|---|---|---|---|
| droop_mv | 0.56770 | 0.56765 | 0.57257 | 0.56965 (0.20 %) | 0.56912 (0.24 %) | 0.56827 (0.30 %) |
| idd_ua | 24.0802 | 24.0802 | 24.0802 | 24.0802 | 24.0801 | 24.0801 (0.0003 %) |
| droop_rate_mv_s (stretch) | 3056.8 | 3055.4 | 3052.8 | 3054.7 | 3057.4 | 3084.5 |
| CPU s (ngspice alone) | 38.9 | 18.7 | 8.6 | 4.7 | 3.2 | 2.4 |

The peak bench keeps 5 ns: 10 ns moves out_9 by 2.12 % of its margin. The hold bench goes to 20 ns; its figures are differences of the held value and do not depend on where the step lands on the peak.

The `fast` bench is now a 5.55 us cycle a pulse: reset [0, 1) us, wr from 1.05 us, the pulse from 3.05 us (a 2 us armed wait) with its peak at 3.10 us, wr falling at 4.10 us (1 us after the peak), read [4.15, 5.50) us sampled at 5.45 us, 49.95 us in all instead of 135 us. The nine amplitudes, their descending order, the reset and the 1.35 us read are those of `peak`. The step check of the shortened deck was run at reltol 1e-3:

| fast, shortened, reltol 1e-3 | 0.25 ns | 0.5 ns | 1 ns | 2 ns (kept) |
|---|---|---|---|---|
| error_pct | 45.8049 | 45.8070 | 45.8114 | 45.8257 (0.05 % of margin) |
| inl_pct | 6.98351 | 6.98353 | 6.98168 | 6.98894 (0.08 %) |
| worst out_k | | 0.026 mV (0.08 %) | 0.118 mV (0.20 %) | 0.251 mV (0.61 %) |
| CPU s | 220 | 98 | 66 | 32 |

The final deck (2 ns, reltol 1e-4) gives error_pct 45.808 and inl_pct 6.973 at tt in 43.6 CPU s, against about 230 s before. The stretch row misses by 45 %: the detector does not follow a 50 ns pulse. The step was not checked again at reltol 1e-4 (the runs were stopped for time). On the behavioural stand-in of the tests, the 2 ns step samples the 50 ns peak about 0.8 mV (0.066 %) low, so the deck would need 0.5 ns again once a design comes within a few tenths of a percent of the 1 % limit.

## Run times and the CI count

One run at tt, through `signoff sim` with one core (CPU is user time of signoff and ngspice):

| bench | step | simulated | wall s | CPU s |
|---|---|---|---|---|
| `peak` | 5 ns, reltol 1e-4 | 135 us | 112 | 45.5 |
| `hold` | 20 ns, reltol 1e-4 | 24.8 us | 13.6 | 4.4 |
| `mc`, one sample | 5 ns, reltol 1e-3 | 4 us | 2.8 | 2.4 |
| `fast` | 2 ns, reltol 1e-4 | 49.95 us | 119 | 43.6 |

The SKY130 model files load in 0.85 s wall, 0.2 s CPU here (an operating point of a resistor with the tt includes), not the 9 s that the plan's CI section counts.

Recount of SKY130 in CPU minutes, from the times above (schematic netlists; the extracted RC netlists will be slower):

| configuration | runs | CPU min |
|---|---|---|
| `hinge_sky130`, the whole `signoff run` (DRC, LVS, extraction, 35 runs and its faults), from the hinge_sky130 run record | 35 | 12.4 |
| `peakdet_sky130`: `peak` x 5, `hold` x 5, `mc` x 40, `fast` x 5 | 55 | 3.8 + 0.4 + 1.6 + 3.6 = 9.4 |
| faults `ch_tenth_error` (`peak` x 5), `ch_tenth_droop` (`hold` x 5), `read_buffer` (`mc` x 40) | 50 | 3.8 + 0.4 + 1.6 = 5.8 |
| `relosc_sky130` | 45 | not built |
| SKY130 simulations of the peak detector | 105 | 15.2 |

With the hinge configuration, SKY130 comes to about 28 CPU minutes before the peak detector's DRC, LVS and extraction, its layout faults, relosc and the slower extracted netlists. SG13G2's hinge run took 2.6 CPU minutes; its peak detector is not built, and if its benches cost what SKY130's do, both kits come to about 60 CPU minutes of simulation and hinge runs, plus pytest and the builds. That fits 60 minutes of wall time on 2 cores (120 CPU minutes) only if extraction, relosc and the extracted netlists together add less than about 55 CPU minutes; it is not shown yet. `peak` and `fast` are the slowest benches, 45 CPU s a corner each.

## Cross-check of peak error and INL

`python -m hinge_cells.peakcheck LOG --limits signoff/peakdet_sky130.limits.toml` on the tt run log of the final `peak` deck (the range and the 1 % limit from the limits file's tt corner and peak-error row):

| comparison | largest difference, % of the range | tolerance |
|---|---|---|
| logged true peaks against the shaper model | 0.0000 | 0.01 % |
| ideal bench against the shaper model | 0.0018 (pulse 1) | 0.01 % |
| ideal bench against the measured peaks | 0.3593 (pulse 2) | 1 % |

`make crosscheck` runs it on `build/signoff/peakdet_sky130/spec/peak/tt/run.log` after `signoff run`.

## Cross-check of the droop rate

`droop_op.sh` (in this folder) holds ch at its read value, 1.49264 V, with a source in the read phase (rd high, wr and rst low, the input at vin_lo) and takes the source's current, which is the sum of the currents of every device terminal on ch (the input pair gates, S1B, S1D, R1 and CH), at tt 27 C with gmin 1e-15:

| quantity | value |
|---|---|
| current into ch | +19.5 fA (ch rises) |
| CH from the model | 1.0139 pF |
| droop rate from the operating point | 19.2 mV/s |
| slope of V(ch) in the hold transient from 6 us to 24.75 us (fit and end points) | 19.1 mV/s |
| `hold` bench droop_rate_mv_s | 3084.5 mV/s (20 ns), 3052.8 mV/s (2.5 ns) |

The operating point agrees with the transient's slope within 1 %. The bench's figure is 160 times larger, because its second window starts at 4.75 us, 200 ns after wr falls, when ch still carries the end of the read-entry settling: V(ch) falls by 61 uV from 4.75 us to about 5 us and is flat after that. 61 uV over 20 us is 3050 mV/s. The bench's windows are the specification's and were not changed; the stretch row droop_rate_27c (at most 250 mV/s) therefore fails on the settling, while the leakage itself is 19 mV/s.
