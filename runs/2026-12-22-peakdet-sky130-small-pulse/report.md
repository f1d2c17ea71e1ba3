# peakdet_sky130: the mismatch row for a 2.5 % pulse before and after the write loop's mend

The write loop's mend (runs/2026-12-21-peakdet-sky130-write-loop) was judged on the 4 us cycle that `mc` ran then. On the documented 15 us cycle it raised the 2.5 % sigma at tt, ss 85 C and ff 85 C, and the row now misses at tt and ff 85 C where the block met it before. This record gives the figures before and after at every corner, the cause, and three attempts at a mend on the documented cycle. No attempt met the row without widening the full-scale miss by more than a tenth, so the design is unchanged and the rows stand in `signoff/pending` without `out_of_reach`.

| item | value |
|---|---|
| after | the block as drawn since ddea33d (head 64ce9f4), C extraction as `signoff run signoff/peakdet_sky130.toml --only drc,lvs,pex` writes it |
| before | 3aff759, built and extracted the same way (area 18356 um2) |
| bench | `benches/peakdet/mc.sp` of 64ce9f4, the documented cycle, run by `probe.py --kind mc` with signoff's corner headers and seeds (1 to 40 at tt, 1 to 20 elsewhere) |
| one pulse | `probe.py --kind small`: the third cycle of `mc` alone, reset, 10 us armed wait, the 2.5 % pulse, read at 14.9 us; `--scale 8` stretches the pulse to 4 us peaking (pulse 2.05 us after reset) |
| attempts | netlists that `variants.py` writes from the extracted netlist, and layouts of the description with the rows moved (below) |
| why not `signoff sim` | it runs the project's own extraction only; the attempts need edited netlists and the pulse alone |
| check | `probe.py` reads signoff's figures to the last digit: after, 1.660 mV at tt and 2.189 mV at ff_hot for the 2.5 % pulse alone, signoff's `mc` 1.66 and 2.19 mV (runs/2026-12-22-peakdet-sky130-mismatch-cycle) |

## Before and after

Sigma of the peak error in mV, with its ratio to the op-amp's own offset sigma from the same runs. Before: `probe.py --kind mc` on 3aff759. After: signoff's figures on the same bench (runs/2026-12-22-peakdet-sky130-mismatch-cycle).

| corner | 50 % before | 50 % after | 100 % before | 100 % after | 2.5 % before | 2.5 % after |
|---|---|---|---|---|---|---|
| tt | 0.42 (0.099) | 0.69 (0.150) | 2.16 (0.402) | 2.13 (0.321) | 1.33 (0.213) | 1.66 (0.284) |
| ss_cold | 6.20 (1.269) | 0.85 (0.128) | 6.44 (1.231) | 3.35 (0.447) | 1.89 (0.308) | 1.59 (0.233) |
| ss_hot | 0.41 (0.100) | 0.47 (0.093) | 1.88 (0.361) | 1.60 (0.213) | 0.87 (0.140) | 1.23 (0.175) |
| ff_cold | 0.60 (0.135) | 0.62 (0.106) | 3.36 (0.644) | 2.47 (0.330) | 1.72 (0.266) | 1.58 (0.243) |
| ff_hot | 0.36 (0.089) | 0.46 (0.091) | 1.49 (0.287) | 1.28 (0.171) | 1.44 (0.226) | 2.19 (0.327) |
| limit | 1.5 (0.25) | | 1.5 (0.25) | | 1.5 (0.25) | |

The op-amp's own offset sigma before (mV), 50 % / 100 % / 2.5 %: 4.23 / 5.38 / 6.23 at tt, 4.89 / 5.23 / 6.12 at ss_cold, 4.09 / 5.22 / 6.24 at ss_hot, 4.41 / 5.21 / 6.46 at ff_cold, 4.07 / 5.19 / 6.38 at ff_hot.

## Cause

The 2.5 % pulse alone at tt, seed 22 (after), from its waveforms:

| t (us) | in (mV) | CH less in (mV) | md (V) |
|---|---|---|---|
| 11.00 | 300.00 | -14.37 | 1.712 |
| 11.20 | 304.03 | -18.43 | 1.665 |
| 11.30 | 313.90 | -27.70 | 1.164 |
| 11.35 | 319.30 | -17.97 | 1.152 |
| 11.45 | 327.37 | -19.83 | 1.239 |
| 11.55 | 330.00 | -16.56 | 1.255 |
| 11.70 | 325.79 | -10.92 | 1.702 |
| 13.50 | 300.00 | +14.77 | 1.800 |

In the armed wait md rests at 1.71 V, where M1 is off. The pulse must first pull md down through about 0.5 V before M1 conducts; meanwhile CH falls 13 mV further behind, and then gains 15 mV in 50 ns. At ff_hot, seed 13, CH gains 21 mV between 11.25 us and 11.40 us and 10 mV between 11.50 us and 11.65 us, and stands still between, while md swings between 1.28 V and 1.73 V. By hand: M1 carries at most CH times the pulse's largest slope, 1 pF x 3.69 V/us x 30 mV = 111 nA, and less near the peak. At 100 nA Md's gm is about 2.8 uS (n = 1.4); with md's 30 fF of wiring and about 25 fF of gate (Md and M1, 1 um2 each, an estimate) its pole is about 8 MHz, against the loop's 7.5 MHz crossover at 27 C with the weaker pair alone and CH at its high corner (Peak detector, section Sizing), and it falls further as the current falls. So by reasoning the loop runs in bursts; the waveforms show the bursts, not the pole. The held value depends on where the last burst ends.

Parts of the error of the 2.5 % pulse alone, as the mean and sigma of each over the samples (mV): write, CH at the end of write less the peak, plus CH's gap under `in` at the end of the armed wait; entry, CH's step at read entry; read, the read offset less the same gap. The three add up to the error.

| run | corner | error sigma | write | entry | read |
|---|---|---|---|---|---|
| after | tt | 1.660 | +0.75 / 0.989 | -3.15 / 0.020 | +3.49 / 1.132 |
| after | ff_hot | 2.189 | -1.03 / 2.513 | -3.61 / 0.030 | +4.89 / 0.854 |
| lead 30 kOhm | tt | 1.233 | -0.36 / 0.031 | -3.17 / 0.018 | +1.93 / 1.207 |
| lead 30 kOhm | ff_hot | 0.866 | -1.27 / 0.086 | -3.63 / 0.027 | +3.06 / 0.825 |

With the pulse stretched eight times (`--scale 8`), where the loop has no bursts, the sigma is 1.289 mV (0.221) at tt and 0.895 mV (0.134) at ff_hot: the static part. In quadrature the bursts add about 1.0 mV at tt and 2.0 mV at ff_hot. Diagnostics, not designs: the same stretched pulse with the bleed, the read sink and their reference devices at 16 times their area (W and L each four times) reads 0.748 mV at tt, so those devices carry most of the static part. With md's wiring capacitors taken out of the netlist the 2.5 % pulse reads 1.242 mV at tt and 1.025 mV at ff_hot; with only md's couplings to the op-amp's nodes taken out (5 fF of it to the folding node aftl), 1.461 mV and 1.350 mV; only those to the bias nets, 1.615 mV and 1.550 mV; only those to the supplies, 1.539 mV and 1.713 mV.

By reasoning, not run apart: the mend changed md's node and moved S1, so the bursts land differently; and on the 4 us cycle the pulse came 0.5 us after wr rose, while the clamp on md was still letting go, and md did not start from rest.

## Attempts

Each on the documented cycle, the 2.5 % pulse alone unless the row says `mc`; sigma in mV (ratio), tt / ff_hot. The limits: 1.5 mV and 0.25; the full-scale miss may grow by a tenth at most (2.13 mV at tt to 2.34 mV).

### 1. The Mdn:Mn row beside K

The mirror W moved from the third tier into the second, so that md runs from Mn to K and the bleed within one tier. Each placement is a layout of the description (FLOORPLAN in `hinge_cells.blocks.peakdet`), DRC and LVS clean, area 19241 um2 to 19261 um2.

| placement (second tier) | md wiring (fF) | 2.5 % | read-entry step, tt (mV) |
|---|---|---|---|
| as drawn | 29.8 | 1.660 (0.284) / 2.189 (0.327) | -3.15 |
| W between the loose nmos row and K | 19.9 | 1.343 (0.204) / 1.660 (0.247) | -5.96 |
| W between K and md's pmos row | 18.9 | 1.450 (0.225) / 1.980 (0.300) | -6.58 |
| W between md's pmos row and CH | 20.2 | 1.675 (0.240) / 1.511 (0.239) | -2.80 |

W at the right end of the third tier (md wiring 26.4 fF) was built and not simulated. Not taken: no placement meets ff_hot, and the first two double the read-entry step (the first puts 2.8 fF between ch and `rdb`), that the droop's first window holds (3.62 mV to 5.02 mV, a listed miss).

### 2. A lead in series with CH

CH's bottom plate to vss through a resistance, so that M1's current times that resistance adds to the sensed node: a zero under md's pole. The held value is the peak of `in` through one more pole (R CH), so at full scale it costs about 1 mV at 10 kOhm (an ideal follower of the unit pulse through 10 ns, computed outside the benches).

| lead | 50 % (`mc`) | 100 % (`mc`) | 2.5 % |
|---|---|---|---|
| 2.5 kOhm | 0.705 / 0.463 | 2.317 (0.349) / 1.381 (0.184) | 1.490 (0.255) / 1.305 (0.195) |
| 5 kOhm | 0.721 / 0.466 | 2.505 (0.377) / 1.482 (0.198) | 1.320 (0.226) / 1.281 (0.191) |
| 10 kOhm | 0.758 / 0.475 | 2.876 (0.433) / 1.686 (0.225) | 1.212 (0.207) / 1.103 (0.165) |
| 30 kOhm | | | 1.233 (0.211) / 0.866 (0.129) |
| triode nmos 0.42/4 on vdd (`mc`, five corners) | 2.61 at tt, 4.63 at ss_hot | 4.13 at tt, 6.79 at ss_cold, mean -32.7 mV at tt | 1.29, 0.98, 1.05, 1.07, 1.10 (0.181 to 0.212) |
| 2.5 kOhm with W between md's pmos row and CH | 0.625 / 0.452 | 2.730 (0.452) / 1.560 (0.230) | 1.331 (0.191) / 1.606 (0.254) |
| 5 kOhm with the bleed and read sink at four times their area | 0.498 / 0.387 | 2.206 (0.333) / 1.436 (0.190) | 1.284 (0.219) / 1.942 (0.291) |

The resistances are ideal elements in the probe netlists; the triode nmos is a kit device, and its row was drawn beside CH (DRC and LVS clean, area 19261 um2; `lead.diff`), not simulated as laid out. Leads of 5 kOhm and 10 kOhm meet the 2.5 % row at tt and ff_hot, and widen the full-scale sigma at tt past 2.34 mV; at 2.5 kOhm the full-scale sigma holds and the 2.5 % ratio at tt misses. The nmos passes 36 kOhm to 47 kOhm at 50 mV (ff, tt and ss at 27 C, an operating point outside the benches); it holds every value low, by 33 mV at full scale at tt, and the half-scale row breaks. The last row's bleed and sink, though scaled at equal W/L, pass different currents and lift the mean held values by 4 mV to 10 mV against the 5 kOhm lead alone. Not taken.

### 3. The write path's currents and ratios

| change | 2.5 % |
|---|---|
| K = 2, Md at half its width | 3.296 (0.564) / 2.209 (0.330) |
| K = 1/2 with Mn twice Mdn, bleed 1 uA | 3.719 (0.637) / 3.268 (0.489) |
| K = 1/2 with Mn twice Mdn, read sink 250 nA | 4.103 (0.705) / 3.619 (0.545) |
| bleed and read sink 250 nA (L twice) | 2.221 (0.382) / 1.770 (0.267) |
| bleed and read sink at four times their area | 2.382 (0.407) / 1.649 (0.247) |
| Mdn and Mn at four times their area | 1.609 (0.275) / 2.378 (0.356) |
| read sink on X in both phases, bleed 250 nA, a 250 nA sink on X in read | 2.188 (0.372) / 1.980 (0.292) |

Each changes md's node or the current that moves it, and the bursts land elsewhere; none meets both corners. Not taken.

## Unmet

The 2.5 % row at tt (1.66 mV, 0.284), ss_cold (1.59 mV), ff_cold (1.58 mV) and ff_hot (2.19 mV, 0.327) stands in `signoff/pending`. With the pulse stretched, the static part is under the limit at tt (1.289 mV, 0.221), and a lead of 5 kOhm to 30 kOhm removes the bursts on the 2.5 % pulse; so the record does not show the row out of reach. Attempt 1 missed at ff_hot and attempt 3 at tt; the lead was stopped by its cost at full scale. The rows carry no `out_of_reach`.

## Not run

- The other benches (`peak`, `hold`, `fast`) and the faults on any attempt.
- The attempts at ss_cold, ss_hot and ff_cold, but for the triode nmos.
- The laid-out lead and the placement at the end of the third tier.
- SG13G2: its schematic's half-scale row on this cycle is 0.163 mV (runs/2026-12-22-peakdet-sky130-mismatch-cycle); nothing was changed there.

## Cost

`probe.py` on 8 cores: the 2.5 % pulse alone at tt (40) and ff_hot (20), about 40 s; `--kind mc` at tt and ff_hot, about 4 min; at five corners, 8 min on the triode nmos's netlist and 7 min on 3aff759's.
