# peakdet_sky130 after layout

The SKY130 peak detector drawn from its description and signed off on Magic's capacitance extraction. Two floorplans were run through the whole configuration with the write loop's K = 2; the second floorplan is the one committed, and K then went to 1. The figures were copied from `build/signoff/peakdet_sky130/spec/values.csv`, the `peak` and `hold` run logs and the extracted netlist that the benches simulate (`build/signoff/peakdet_sky130/spec/peak/tt/cells.spice`).

| item | value |
|---|---|
| commits | d244431 (first floorplan), 60b5084 (ch routed first with the tracks beside it empty; the input pairs, CH, the write mirrors and the hold node's loose devices drawn round x = 170 um) |
| machine | 8 cores shared with other runs, signoff 1.6c, ngspice one thread a run |
| command | `make all KITS=sky130 && signoff run signoff/peakdet_sky130.toml` |
| verdict at 60b5084 | SIGNOFF FAIL before the pending rows were written: drc, lvs, pex and lock passed; spec and goals open on the rows below; faults as below |
| extraction | `parasitics = "c"`: devices with their junction areas and every wire's capacitance to ground and to its neighbours, no wire resistance |

## The design as committed: K = 1

After the two runs below, the write loop's mirror ratio K went from 2 to 1 (M1 and Md both 4 um, the tails unchanged, the crossover halved to 6.3 MHz at 85 C; design review, row 44). The layout is the 60b5084 floorplan with the K group drawn as two units a member. Measured by `signoff run signoff/peakdet_sky130.toml` (extracted) and by `signoff sim CONFIG BENCH --schematic` (schematic) on the same netlist:

| corner | peak error (%) sch / ext | INL (%) sch / ext | droop (mV) sch / ext | supply (uA) sch / ext |
|---|---|---|---|---|
| tt 27 C | 0.145 / 0.425 | 0.085 / 0.129 | 0.81 / 5.41 | 36.00 / 35.99 |
| ss -40 C | 0.165 / 0.423 | 0.129 / 0.181 | 0.53 / 4.47 | 35.11 / 35.09 |
| ss 85 C | 0.162 / 0.528 | 0.076 / 0.114 | 0.96 / 5.58 | 36.34 / 36.31 |
| ff -40 C | 0.137 / 0.336 | 0.111 / 0.163 | 0.69 / 5.25 | 35.41 / 35.42 |
| ff 85 C | 0.215 / 0.608 | 0.058 / 0.119 | 1.24 / 6.57 | 36.69 / 36.70 |
| limit | 1 | 0.25 | 2 | 60 |

| row at tt, 40 samples | schematic | extracted | limit |
|---|---|---|---|
| peak-error sigma (mV) | 0.364 | 0.423 | 1.5 |
| op-amp offset sigma (mV, stretch) | 4.60 | 4.23 | none |
| mismatch ratio (goal) | 0.079 | 0.100 | 0.25 |
| 50 ns peak error (%, stretch) | 39.7 to 55.6 | 39.5 to 55.4 | 1 |
| droop rate at 27 C (mV/s, stretch) | 2113 | 8339 | 250 |

Error of each pulse with K = 1 (mV, out minus the true peak), schematic:

| corner | 100 % | 85 % | 70 % | 50 % | 35 % | 20 % | 10 % | 5 % | 2 % |
|---|---|---|---|---|---|---|---|---|---|
| tt | -0.03 | +1.08 | +1.74 | +1.57 | +1.30 | +1.19 | +0.91 | +0.65 | +0.41 |
| ss -40 C | -1.97 | -0.40 | +0.61 | +1.97 | +1.61 | +1.30 | +1.00 | +0.69 | +0.41 |
| ss 85 C | +0.49 | +1.44 | +1.95 | +1.58 | +1.33 | +1.17 | +0.89 | +0.63 | +0.39 |
| ff -40 C | -1.10 | +0.54 | +1.40 | +1.65 | +1.32 | +1.24 | +1.00 | +0.76 | +0.56 |
| ff 85 C | +1.81 | +2.58 | +2.46 | +1.64 | +1.28 | +1.18 | +0.95 | +0.67 | +0.41 |

and extracted:

| corner | 100 % | 85 % | 70 % | 50 % | 35 % | 20 % | 10 % | 5 % | 2 % |
|---|---|---|---|---|---|---|---|---|---|
| tt | +4.32 | +5.10 | +5.09 | +3.52 | +2.47 | +2.13 | +0.86 | -1.20 | -1.10 |
| ss -40 C | +1.85 | +3.05 | +4.13 | +5.07 | +3.78 | +3.12 | +1.82 | +0.73 | +1.44 |
| ss 85 C | +5.89 | +6.33 | +5.70 | +3.80 | +2.79 | +2.28 | +1.08 | -0.29 | -1.35 |
| ff -40 C | +2.04 | +3.52 | +4.03 | +3.49 | +2.21 | +1.97 | +0.73 | -1.15 | -0.71 |
| ff 85 C | +6.76 | +7.30 | +5.84 | +3.49 | +2.30 | +1.86 | +2.02 | +2.99 | +1.13 |

The peak error, INL and droop move by more than a quarter of their margins after extraction; the droop's read-entry step (ch's couplings below) lifts every held value as well. Before the change, in a hand test on the 60b5084 extracted netlist with M1 cut to two fingers (K = 1 with Md unchanged), twelve `mc` samples that had read 4.6 mV to 53 mV read 6.6 mV to 7.6 mV.

The sections below are of the design with K = 2.

## Area and floorplan

signoff's `peakdet.area_um2` is 18356 um2 (339.18 um x 54.12 um with the outer ring) against 20000 um2, at both commits. The floorplan of each row is in doc/peakdet.rst. The hand estimate was about 7000 um2; the folding and output sources share one mirror row of 72 units, 335 um long, which sets the width.

## Layout check

`python -m hinge_cells.layoutcheck build/sky130/gds/peakdet.gds build/sky130/gds/peakdet.match.json` at 60b5084 passes:

| group | members (gates) | dummies | ring |
|---|---|---|---|
| BN | ibias 4, vbp 4, vcp 4 | 2 | ptap on vss, closed |
| BP | vbp 4, vcn 4, lh 4, fv 4 | 2 | ntap on vdd, closed |
| W | dn 4, md 4 | 2 | ptap on vss, closed |
| K | md 2, m1d 4 (with K = 1: md 4, m1d 4) | 2 | ntap on vdd, closed |
| AIN | ch 4, nn 4 | 2 | ptap on vss, closed |
| AIP | ch 4, nn 4 | 2 | ntap on vdd, closed |
| AMP | aftl 36, aftr 36, atp 24, aos 48 | 2 | ntap on vdd, closed |
| AMF | afbl 36, afbr 36 | 2 | ptap on vss, closed |

Every member's centroid lies on its group's others within the 5 nm grid.

## Rows, schematic against extracted

Schematic figures from runs/2026-12-20-peakdet-sky130-schematic (b9254d9, the same circuit; the layout commits changed no device).

| corner | peak error (%) sch / d244431 / 60b5084 | INL (%) sch / 60b5084 | droop (mV) sch / d244431 / 60b5084 | supply (uA) sch / 60b5084 |
|---|---|---|---|---|
| tt 27 C | 0.236 / - / 1.364 | 0.033 / 0.606 | 0.81 / 13.27 / 5.32 | 35.99 / 35.98 |
| ss -40 C | 0.226 / - / 1.290 | 0.056 / 0.501 | 0.53 / - / 4.47 | 35.11 / 35.08 |
| ss 85 C | 0.273 / - / 1.305 | 0.032 / 0.532 | 0.96 / - / 5.48 | 36.33 / 36.30 |
| ff -40 C | 0.202 / - / 1.425 | 0.057 / 0.785 | 0.69 / - / 5.18 | 35.41 / 35.42 |
| ff 85 C | 0.305 / 4.512 / 2.816 | 0.117 / 0.785 to 1.693 | 1.24 / 15.94 / 6.33 | 36.69 / 36.69 |
| limit | 1 | 0.25 | 2 | 60 |

At d244431 only the worst corner and the range of each row were kept: peak error 2.19 % to 4.51 %, INL 0.62 % to 2.17 %, droop 10.94 mV to 15.94 mV. The INL at ff 85 C after extraction is 1.693 %.

| row at tt, 40 samples | schematic | d244431 | 60b5084 | limit |
|---|---|---|---|---|
| peak-error sigma (mV) | 0.326 | 6.66 | 10.40 | 1.5 |
| op-amp offset sigma (mV, stretch) | 4.62 | 4.64 | 4.90 | none |
| mismatch ratio (goal) | 0.071 | 1.43 | 2.12 | 0.25 |
| 50 ns peak error (%, stretch) | 15.3 to 35.8 | up to 37.4 | 14.8 to 33.6 | 1 |
| droop rate at 27 C (mV/s, stretch) | 2141 | 34747 | 8352 | 250 |

Error of each pulse at 60b5084 (mV, out minus the true peak):

| corner | 100 % | 85 % | 70 % | 50 % | 35 % | 20 % | 10 % | 5 % | 2 % |
|---|---|---|---|---|---|---|---|---|---|
| tt | +9.89 | +9.59 | +8.70 | +7.54 | +8.41 | +2.87 | +16.37 | +16.10 | +7.35 |
| ss -40 C | +9.90 | +9.84 | +11.93 | +8.84 | +7.62 | +5.45 | +15.48 | +15.17 | +12.79 |
| ss 85 C | +11.03 | +10.41 | +9.16 | +5.67 | +2.92 | +7.26 | +15.66 | +15.17 | +5.98 |
| ff -40 C | +8.80 | +8.79 | +8.17 | +6.47 | +4.11 | +0.13 | +15.38 | +17.10 | +9.98 |
| ff 85 C | +10.93 | +10.10 | +6.84 | +30.06 | +33.79 | -2.27 | +6.55 | +15.34 | +10.66 |

Every row but the supply current moves by more than a quarter of its margin.

## The parasitics behind the moves

Wiring capacitance of the extracted netlist at 60b5084 (sum of every capacitor on the net, fF): ch 69.1 (51.7 of it to vss), X 25.4, md (Md's gate) 16.6, dn 28.6, m1d 15.8, out 97.0, aftl 130.3, aftr 117.4, afbl 80.6, afbr 75.8, anz 67.1. ch's largest couplings to other nets: nn 2.33, anz 2.05, afbr 1.74, aftr 1.02, mid 1.08, wrb 0.80, rst 0.72. At d244431 ch coupled 6.04 fF to out, 4.34 fF to rd, 4.10 fF to mid and 4.47 fF to lift.

- Read-entry step (droop): the first window of `hold` holds the step of V(CH) when nn moves from `in` to `out` and the read-phase switches move. With C(ch, rd) 4.3 fF a 1.8 V edge gives 7 mV on 1.1 pF, which is most of the 13.3 mV at tt at d244431; routing ch first with empty tracks beside it took that coupling under 0.5 fF, and the droop to 4.5 mV to 6.3 mV, where the nn, anz and folding-node couplings remain.
- Late turn-off of the write loop (peak error, INL, mismatch): with one net's wiring capacitance taken out of the d244431 netlist at a time, the `mc` deck at tt (seed 1, run by hand without signoff's ngspice start-up file) gave 9.3 mV with every capacitor, 1.9 mV without ch's, 2.1 mV without rd's, 4.8 mV without md's and 8.1 mV to 12.5 mV without any other single net's. On a scratch build close to 60b5084 the same test put md (3.1 mV from 18.5 mV), m1d, vbp, the folding nodes and X first. In the worst sample of the 60b5084 `mc` run (53 mV, seed 2) M1's gate (md) rises to 1.72 V at 1.50 us, 50 ns before the peak, with CH 32 mV behind `in`, then falls to 1.11 V, and CH ends 36 mV above the peak. The same deck run without signoff's start-up file (`set ngbehavior=hsa`) gives 7.4 mV, so the turn-off is near a knife edge.
- The same test on the worst sample of the 60b5084 run, with signoff's start-up file: every capacitor 53.1 mV, no wiring capacitance 2.0 mV, without ch's -7.1 mV, without md's -1.7 mV, without any other single net's 12.9 mV (m1d) to 53.9 mV (atn). The turn-off is marginal, so one net's removal can swing the error either way, and no single parasitic is the cause.
- out's 97 fF beside the bench's 1 pF load slows the read loop by a tenth and does not move the held value measurably.

## RC against C

signoff's RC netlist of the block, after its reduction of Magic's resistors, is far slower to simulate than its C netlist. CPU time of one run, one ngspice thread, by hand from the decks signoff wrote (`rusage`):

| netlist | bench | simulated | CPU |
|---|---|---|---|
| schematic | `peak` | 15 us | 5.4 s |
| RC, the first drawing with every contact at its least pitch, 66392 Magic resistors | `peak` | 135 us | stopped after 10 min |
| RC, contacts at 6 um (scratch), 11208 resistors after reduction | `peak` | 15 us | 343 s (factor time 269 s) |
| RC, the same | `peak` | 3 us | 68 s |
| C, the same | `peak` | 3 us | 2.4 s |

The RC matrix's factorisation took 34 ms an iteration against 0.15 ms for the C netlist; the reduction leaves supply nodes joined to 60 to 90 others. On the d244431 block (contacts at 2 um), `signoff sim` at tt gave, RC against C: `hold` droop 13.28 mV against 13.27 mV, `mc` nominal (no mismatch) error 8.03 mV against 9.19 mV (C by hand from the same deck with signoff's start-up file). The configuration therefore keeps `parasitics = "c"`.

## Run times and the CI count

CPU time of one run on the C netlist at tt (60b5084, one thread, by hand from signoff's decks): `peak` 106 s, `fast` 99 s, `hold` 9 s, one `mc` sample 6.6 s. Counted as the plan's CI section counts:

| part | runs | CPU |
|---|---|---|
| spec: `peak`, `fast`, `hold` at 5 corners | 15 | 18 min |
| spec: `mc`, 40 samples | 40 | 4.4 min |
| faults `ch_tenth_error` (`peak`), `ch_tenth_droop` (`hold`), `read_buffer` (`mc`) | 50 | 14 min |
| faults `inputs_shorted`, `spacing_cut`, `pair_off_centroid`, `ring_gap`: a build each (about 25 s), then lvs, drc or the layout check | 4 | about 3 min |
| total for peakdet_sky130 | | about 40 min |

The `.ci/run` time of the landing is in its closing note.

## Faults with K = 1

`signoff run signoff/peakdet_sky130.toml` with K = 1 ends in SIGNOFF OPEN (drc, lvs, pex, lock and goals passed; spec open on the droop; faults open on ch_tenth_droop): ch_tenth_error, read_buffer, inputs_shorted, spacing_cut, pair_off_centroid and ring_gap are caught, and ch_tenth_droop can't be, because the droop misses without it. The faults took 703 s on 6 cores.

## Faults at 60b5084

| fault | must fail | result |
|---|---|---|
| `inputs_shorted` (tests/faults/inputs_shorted.patch: ch's pins routed as nn's) | lvs | caught |
| `spacing_cut` (tests/faults/ring_spacing_cut.patch: each ring's tap 100 nm from the devices' box) | drc | caught |
| `pair_off_centroid` (tests/faults/input_pair_off_centroid.patch: two-unit pairs built AABB) | the layout check, "AIN: centroids of ch" | caught |
| `ring_gap` (tests/faults/ring_gap.patch: every ring without its top tap) | the layout check, "ring vss: the ptap ring around AIN" | caught |
| `ch_tenth_error` (tests/faults/ch_tenth.patch) | spec:peak_error | not catchable: the row misses without the fault; pending |
| `ch_tenth_droop` (the same patch) | spec:droop | not catchable, as above; pending |
| `read_buffer` (tests/faults/read_buffer.patch, the buffer's rows in two more tiers 3 um apart) | spec:mismatch_sigma | not catchable, as above; pending |

At d244431 three fault builds failed, which is no catch: the read buffer's rows were in no tier of the floorplan, the unit MOS's strap spacing fault (the `hinge` configurations' spacing_cut) left a pin of the block no routing column that keeps its space, and the shorted inputs, merged into ch, did not route. The patches above replace them in this configuration; the `hinge` configurations keep theirs. The faults took 660 s on 8 cores with the rest of the run.
