# Peak detector on SG13G2, schematic

The SG13G2 netlist of the peak detector (`build/sg13g2/spice/peakdet.spice`, from the same description and sizing code as SKY130) held to every row of its specification on the schematic, probes of the write loop beyond the specification's benches, and the steps of the design that led to it.

| item | value |
|---|---|
| commit | 7c4bdaa (the run was made on a copy of the work tree whose `hinge_cells/` and netlist equal 7c4bdaa's; netlist sha256 10ac33e4) |
| command | `signoff run signoff/peakdet_sg13g2.toml` |
| simulator | ngspice-45 through signoff, one thread a run, gmin 1e-15 |
| corners | tt 27 C, ss -40 C (capacitors wcs), ss 85 C, ff -40 C, ff 85 C (capacitors bcs), 1.2 V, range 0.2 V to 1.0 V |
| time | spec 802 s and faults 372 s on 8 cores shared with other runs, 48 CPU minutes with signoff's own work; alone on one core a `peak` run takes 109 s, `fast` 99 s, `hold` 7 s and one `mc` sample 4 s, about 34 CPU minutes for the specification and the faults |

## Rows

| corner | peak error (%) | INL (%) | droop (mV) | supply (uA) | 50 ns peak error (%, stretch) |
|---|---|---|---|---|---|
| tt 27 C | 0.405 | 0.024 | 0.94 | 34.32 | 42.4 |
| ss -40 C | 0.251 | 0.023 | 0.75 | 31.89 | 52.2 |
| ss 85 C | 0.450 | 0.026 | 0.97 | 33.47 | 46.2 |
| ff -40 C | 0.339 | 0.024 | 0.91 | 35.29 | 38.0 |
| ff 85 C | 0.485 | 0.094 | 1.04 | 37.30 | 32.7 |
| limit | 1 | 0.25 | 2 | 60 | 1 |

At tt over 40 fixed-seed samples the peak error of a half-scale pulse has a sigma of 0.16 mV against 1.5 mV, and the op-amp's own offset a sigma of 2.73 mV: a mismatch ratio of 0.060 against 0.25 (goal `mismatch_ratio_schematic`). The droop rate at 27 C reads 3350 mV/s against the 250 mV/s stretch row; runs/2026-12-21-sg13g2-finding05-gmin finds 2.8 V/s of it in the leakage itself, mostly gate current. The area row waits for the layout.

Each pulse's held value less its true peak, in mV (`peak` bench, 100 % down to 2 % of the range):

| corner | 100 | 85 | 70 | 50 | 35 | 20 | 10 | 5 | 2 |
|---|---|---|---|---|---|---|---|---|---|
| tt | +3.24 | +3.01 | +2.35 | +1.84 | +1.55 | +1.24 | +1.10 | +1.11 | +1.08 |
| ss -40 C | +1.99 | +2.01 | +1.95 | +1.50 | +1.26 | +1.12 | +1.10 | +0.99 | +0.88 |
| ss 85 C | +3.60 | +3.47 | +2.84 | +2.26 | +1.95 | +1.60 | +1.46 | +1.45 | +1.34 |
| ff -40 C | +2.71 | +2.49 | +1.84 | +1.42 | +1.17 | +0.89 | +0.80 | +0.84 | +0.59 |
| ff 85 C | +3.88 | +3.39 | +2.96 | +2.63 | +2.39 | +2.17 | +2.07 | +2.21 | +0.90 |

## Faults

| fault | patch | caught by |
|---|---|---|
| `ch_tenth_error` | `tests/faults/ch_tenth.patch` (CH 0.24 pF) | peak error 4.63 % to 5.29 % |
| `ch_tenth_droop` | the same | droop 6.92 mV to 9.34 mV |
| `read_buffer` | `tests/faults/read_buffer.patch` | mismatch sigma 3.41 mV |

`make crosscheck` holds the tt `peak` log against the ideal-switch bench: 0.40 % of the range at the full-scale pulse, within the 1 % limit.

## Probes of the write loop

The specification measures mismatch at tt with a half-scale pulse and INL at nine amplitudes. The design review (rows 60 and 61) asked for more at ff 85 C, where the write loop's detector had made it chatter. The decks are in `probe/`: `mc24.sp` and `mc10.sp` are the `mc` bench with a 24 % and a 10 % pulse, `peak_a.sp` to `peak_c.sp` the `peak` bench with 27 more amplitudes, `probe_sg13g2.toml` the configuration that names them (copied to `signoff/`, with `probe/` at the project's root), `dense.py` the INL over the 36 amplitudes, and `dcsweep.py` a DC sweep of the write phase through the sizing tests' harness.

```
signoff sim signoff/probe_sg13g2.toml mc24 mc10 --schematic --corner ff_hot --samples 40 -j 4 --out OUT
signoff sim signoff/probe_sg13g2.toml peak_a peak_b peak_c --schematic --corner ff_hot -j 8 --out OUT
python3 runs/2026-12-21-peakdet-sg13g2-schematic/probe/dense.py OUT ff_hot
python3 runs/2026-12-21-peakdet-sg13g2-schematic/probe/dcsweep.py
```

| probe | 7c4bdaa | 4a9fa70 (detector of design review row 55) |
|---|---|---|
| peak-error sigma, 24 % pulse, ff 85 C, 40 samples | 0.19 mV (ratio 0.07) | 0.92 mV (ratio 0.34) |
| peak-error sigma, 10 % pulse, ff 85 C, 40 samples | 0.19 mV (ratio 0.07) | 0.66 mV (ratio 0.25) |
| INL over 36 amplitudes, ff 85 C / ff -40 C | 0.115 % / 0.028 % | |
| current drained from CH as `in` rises past CH in 0.1 mV steps, ff 85 C, CH at 1.0 V | at most 0.84 nA, never falling | 182 nA, falling twice |
| the same at tt and ss 85 C (1.0 V) and at ff 85 C (0.6 V, 0.2 V) | at most 0.64 nA, never falling | at most 2 nA |

With the 24 % pulse at tt the earlier detector gave 0.50 mV (ratio 0.19). With 7c4bdaa the held values at ff 85 C rise smoothly from +2.0 mV at 3 % of the range to +3.9 mV at full scale, and the 2 % pulse reads +0.9 mV.

## Steps of the design

Each step below was a `signoff sim signoff/peakdet_sg13g2.toml peak hold --schematic` at the five corners on a work-tree netlist, committed only where a commit is named; the worst corner is named.

| step | peak error | INL | droop | supply | what it showed |
|---|---|---|---|---|---|
| SKY130 units, K = 1, CH 2 pF | 0.83 % ff 85 C | 0.23 % | 1.16 mV | 56.4 uA to 67.0 uA | the NMOS mirrors at L = 2 um pass 1.29 to 1.37 times their reference at 0.8 V on the drain, so every stage ran 30 % over its units; and at ff 85 C CH rose 12.3 mV to 14.8 mV over a 10 us write with `in` 50 mV below it, M1's off current with its gate at vdd |
| K = 2, bias unit 0.667 uA, a detector built as a copy of Md against a 12 nA sink | 2.80 % ff 85 C | 0.61 % | 1.14 mV | 39.2 uA | the read buffer's offset at full scale was -18.6 mV at ff 85 C: the 16-square output device wanted 0.21 V on its gate, where the folded cascode's NC2 is in triode |
| output device of 4 squares | 0.67 % ff -40 C | 0.41 % | 1.24 mV | 37.4 uA | S1A's NMOS gate sat on the detector's node, which fell at 12 nA, and while it fell S1A and the dump conducted together: CH lost up to 5 mV in the 1.7 us after a large peak, and the baseline stood 4.6 mV above `in` at ff 85 C |
| detector as a copy of Mdn against a copy of the bleed, S1A's gates through inverters | 0.42 % ss 85 C | 0.18 % | 1.24 mV | 37.4 uA | CH lost 0.5 mV to 1 mV after the peak |
| the measured pair slopes and M1's share (runs/2026-12-21-sg13g2-facts): tails of 6 units | 0.45 % ss 85 C | 0.14 % | 1.23 mV | 34.5 uA | the read-entry step is 1.2 mV at tt on 2 pF, over the 1 mV share |
| CH 2.4 pF from the step's measured coupling (2.0 fF a volt), tails of 8 units: d474aeb | 0.39 % ff 85 C | 0.16 % | 1.04 mV | 37.3 uA | the read buffer keeps only 41.9 degrees of phase margin at ff -40 C (runs/2026-12-21-sg13g2-finding10-supply-margin) |
| read sink from a diode stack fed by a copy of the bleed (tried, taken out) | 0.60 % ff 85 C | 0.17 % | 1.04 mV | 37.7 uA | the read raise grew to 1.4 times the write shortfall: in write Mn passes more than Mdn, so M1 starts with less than the bleed in Mdn, and the NMOS stack on the reference's gate, 250 nA, is the nearer match |
| Miller plate with a margin of 4.5, 33.585 um square: 4a9fa70 | 0.39 % ff 85 C | 0.16 % | 1.04 mV | 37.3 uA | at least 62.7 degrees; the write loop chattered at ff 85 C (design review row 60, and the probes above) |
| the dump limited to about 17 nA by a copy of the lifted node's follower (tried, taken out) | | | | | the drain of CH fell under 1 nA, but the 24 % pulse's sigma at ff 85 C rose to 1.40 mV, since M1's drain floated up while S1A was open |
| detector as a copy of Md against a small sink, the dump from an inverter with a low threshold: 7c4bdaa | 0.48 % ff 85 C | 0.09 % | 1.04 mV | 37.3 uA | with a copy of one unit of Md in place of two, the 2 % pulse read +4.4 mV at ff -40 C; with two, +0.6 mV |

The steps of the output device and the second detector were measured with a per-pulse split of the `peak` bench (V(ch) 250 ns after the peak, V(ch) before wr falls, the read value) on decks that are not kept.
