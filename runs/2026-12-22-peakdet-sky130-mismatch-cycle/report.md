# peakdet_sky130: the mismatch rows on the documented cycle

The `mc` bench ran its three pulses on a 4 us cycle of its own: 0.5 us of reset, the pulse 0.5 us after wr rose, wr falling 1.5 us after the peak, the read 0.8 us after rd rose. The documents (Peak detector, section Phases) and the `peak` bench run a 15 us cycle: 1 us of reset, a 10 us armed wait, wr falling 2 us after the peak, rd 50 ns later, the read 1.3 us after rd rises. On the documented cycle the sigma of a 2.5 % pulse misses 1.5 mV at four of the five corners, where the short cycle showed it at one. The `mc` bench now runs the documented cycle; the mismatch rows at full scale and for a 2.5 % pulse are binding, and those that miss stand in `signoff/pending`.

| item | value |
|---|---|
| design | c84d73c, the block as drawn since ddea33d |
| bench | `benches/peakdet/mc.sp` of this change: the documented cycle, three pulses (50 %, 100 %, 2.5 %) in that order, everything else as before (1 uA into `ibias`, `vrst` 50 mV under the range, 1 pF on `out`, reltol 1e-4, steps of at most 5 ns) |
| sign-off run | `signoff run signoff/peakdet_sky130.toml`, C extraction, 40 samples at tt and 20 at each extreme corner (seeds 1 to 40 and 1 to 20), 8 cores shared with the SG13G2 run; figures from its `spec/values.csv` |
| armed wait of 3 us | `mc_armed3.sp`, which `python3 armed.py 3` writes from the bench, run as `signoff sim signoff/peakdet_sky130.toml mc --corner C --samples N` on a copy of the project whose configuration names that deck |
| before | the `mc` bench of aff95a8 on the same netlist: Peak detector, section Measured after extraction, as it stood at c84d73c (runs/2026-12-21-peakdet-sky130-write-loop, Figures before and after) |

## Sigma of the peak error

Sigma in mV, with its ratio to the op-amp's own offset sigma from the same runs; 40 samples at tt, 20 at the other corners.

| corner | 50 %, documented | 50 %, 4 us cycle | 100 %, documented | 100 %, 4 us cycle | 2.5 %, documented | 2.5 %, 4 us cycle |
|---|---|---|---|---|---|---|
| tt | 0.69 (0.150) | 0.69 (0.150) | 2.13 (0.321) | 2.12 (0.319) | 1.66 (0.284) | 1.34 (0.229) |
| ss_cold | 0.85 (0.128) | 0.83 (0.125) | 3.35 (0.447) | 3.30 (0.440) | 1.59 (0.233) | 1.15 (0.169) |
| ss_hot | 0.47 (0.093) | 0.47 (0.093) | 1.60 (0.213) | 1.59 (0.212) | 1.23 (0.175) | 0.89 (0.126) |
| ff_cold | 0.62 (0.106) | 0.63 (0.107) | 2.47 (0.330) | 2.46 (0.327) | 1.58 (0.243) | 1.32 (0.204) |
| ff_hot | 0.46 (0.091) | 0.46 (0.091) | 1.28 (0.171) | 1.28 (0.170) | 2.19 (0.327) | 1.92 (0.287) |
| limit | 1.5 (0.25) | | 1.5 (0.25) | | 1.5 (0.25) | |

The op-amp's own offset sigma on the documented cycle (mV), 50 % / 100 % / 2.5 %: 4.60 / 6.64 / 5.84 at tt, 6.63 / 7.49 / 6.81 at ss_cold, 5.09 / 7.53 / 7.00 at ss_hot, 5.85 / 7.50 / 6.50 at ff_cold, 5.06 / 7.50 / 6.69 at ff_hot.

Unmet on the documented cycle:

- Full scale: 2.13 mV at tt, 3.35 mV at ss_cold, 1.60 mV at ss_hot and 2.47 mV at ff_cold; met at ff_hot (1.28 mV). Its ratio misses 0.25 at every corner but ss_hot and ff_hot.
- 2.5 %: 1.66 mV at tt, 1.59 mV at ss_cold, 1.58 mV at ff_cold and 2.19 mV at ff_hot; met at ss_hot (1.23 mV). Its ratio misses 0.25 at tt and ff_hot.
- The ratio goals at the extreme corners take the greatest sigma over the least offset sigma: 0.447 at full scale and 0.337 at 2.5 %.

The half-scale rows hold on both cycles, and the full-scale sigma moves by 0.05 mV or less. The mend of the write loop (step1.md, step2.md and step3.md in runs/2026-12-21-peakdet-sky130-write-loop) was judged on the 4 us cycle; its three steps are the `out_of_reach` records of the four unmet rows. No change to the circuit was tried here.

## The armed wait

The same samples with the armed wait cut from 10 us to 3 us (the rest of the documented cycle kept), against the documented cycle, as the least and greatest difference of a sample's error (mV):

| corner | 50 % | 100 % | 2.5 % | sigma, 3 us wait, 50 % / 100 % / 2.5 % |
|---|---|---|---|---|
| tt | under 0.005 | under 0.005 | under 0.005 | 0.69 / 2.13 / 1.66 |
| ss_cold | under 0.005 | under 0.005 | under 0.005 | 0.85 / 3.35 / 1.58 |
| ss_hot | under 0.005 | under 0.005 | -0.04 to +0.04 | 0.47 / 1.60 / 1.23 |
| ff_cold | under 0.005 | under 0.005 | under 0.005 | 0.62 / 2.47 / 1.58 |
| ff_hot | +0.04 to +0.08 | +0.04 to +0.09 | -0.09 to +1.44 | 0.46 / 1.28 / 2.07 |

Beyond 3 us the wait moves the figures only at 85 C, where 7 us more of wait leaves one sample's 2.5 % pulse 1.44 mV apart. Which of the 4 us cycle's differences lowered the 2.5 % sigma was not run apart: the pulse 0.5 us after wr rose, close to the few hundred ns over which the clamp on M1's gate lets go (Peak detector, section Write path), the 0.5 us reset, the write ending 1.5 us after the peak, or the read taken 0.8 us after rd rose. The bench keeps the full 10 us wait; a 3 us wait would save about 4 s of a 28 s run and reads the 2.5 % sigma at ff_hot 0.12 mV lower.

## Cost

One `mc` run at tt, seed 1, `ngspice -b` on one core while other runs loaded the machine: 14.7 s on the 4 us cycle, 23.9 s with a 3 us wait, 27.9 s on the documented cycle, of which about 9 s loads the models. signoff's `spec` group of peakdet_sky130 took 1132 s on 8 cores beside the SG13G2 run.

Analysis time alone, from ngspice's `rusage` added to a copy of signoff's run deck of seed 1 at tt, each on its own core with the machine partly loaded:

| deck | 4 us cycle (s) | 3 us wait (s) | documented (s) |
|---|---|---|---|
| SKY130 `mc`, extracted | 12.3 | 17.0 | 25.4 |
| SKY130 `read_buffer` fault, `mc` | 51.4 | 44.1 | 52.5 |
| SG13G2 `mc`, schematic | 11.1 | | 22.1 |

`.ci/run` on a clean clone of fa5cc1a, with `taskset -c 0,1`, exited 0 in 9314 s (270 CPU minutes). For its first 58 minutes a second clean-clone run shared the machine. peakdet_sky130 took 6230 s for `spec` and 2912 s for its faults, whose `read_buffer` runs of `mc` went one at a time at about 73 s each. peakdet_sg13g2 took 2507 s and 3015 s. At 91edbf2 the same groups took 3280 s, 1395 s, 1468 s and 1382 s (runs/2026-12-21-fresh-clone).

## SG13G2

The SG13G2 configuration runs the same deck on its schematic. Its half-scale row on the documented cycle: 0.163 mV at tt over 40 samples, the op-amp's offset 2.728 mV, a ratio of 0.060, as on the 4 us cycle (0.16 mV, 0.060).
