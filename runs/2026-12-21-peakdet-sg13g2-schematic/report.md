# Peak detector on SG13G2, schematic

The SG13G2 netlist of the peak detector (`build/sg13g2/spice/peakdet.spice`, from the same description and sizing code as SKY130) held to every row of its specification on the schematic, and the steps of the design that led to it.

| item | value |
|---|---|
| commit | 4a9fa70 (the run was made on a copy of the work tree whose `hinge_cells/` and netlist equal 4a9fa70's; netlist sha256 92e66310) |
| command | `signoff run signoff/peakdet_sg13g2.toml` |
| simulator | ngspice-45 through signoff, one thread a run, gmin 1e-15 |
| corners | tt 27 C, ss -40 C (capacitors wcs), ss 85 C, ff -40 C, ff 85 C (capacitors bcs), 1.2 V, range 0.2 V to 1.0 V |
| time | spec 609 s and faults 673 s of wall time on 8 cores shared with other runs, 40 CPU minutes in all; alone on one core a `peak` run takes 109 s, `fast` 99 s, `hold` 7 s and one `mc` sample 4 s |

## Rows

| corner | peak error (%) | INL (%) | droop (mV) | supply (uA) | 50 ns peak error (%, stretch) |
|---|---|---|---|---|---|
| tt 27 C | 0.356 | 0.097 | 0.94 | 34.32 | 41.7 |
| ss -40 C | 0.200 | 0.042 | 0.74 | 31.89 | 51.7 |
| ss 85 C | 0.387 | 0.094 | 0.96 | 33.47 | 45.6 |
| ff -40 C | 0.302 | 0.100 | 0.91 | 35.29 | 37.4 |
| ff 85 C | 0.387 | 0.164 | 1.04 | 37.34 | 32.1 |
| limit | 1 | 0.25 | 2 | 60 | 1 |

At tt over 40 fixed-seed samples the peak error of a half-scale pulse has a sigma of 0.25 mV against 1.5 mV, and the op-amp's own offset a sigma of 2.73 mV: a mismatch ratio of 0.092 against 0.25 (goal `mismatch_ratio_schematic`). The droop rate at 27 C reads 3343 mV/s against the 250 mV/s stretch row; runs/2026-12-21-sg13g2-finding05-gmin finds 2.8 V/s of it in the leakage itself, mostly gate current. The area row waits for the layout.

Each pulse's held value less its true peak, in mV (`peak` bench, 100 % down to 2 % of the range):

| corner | 100 | 85 | 70 | 50 | 35 | 20 | 10 | 5 | 2 |
|---|---|---|---|---|---|---|---|---|---|
| tt | +2.85 | +2.59 | +1.88 | +1.28 | +0.79 | +0.14 | +0.04 | +0.90 | +1.11 |
| ss -40 C | +1.56 | +1.60 | +1.54 | +1.05 | +0.75 | +0.50 | +0.18 | -0.29 | -0.27 |
| ss 85 C | +3.09 | +2.90 | +2.23 | +1.53 | +0.98 | +0.22 | -0.25 | +0.85 | +0.09 |
| ff -40 C | +2.42 | +2.16 | +1.44 | +0.93 | +0.51 | +0.02 | -0.31 | +0.88 | +0.31 |
| ff 85 C | +3.09 | +2.47 | +1.91 | +1.31 | +0.66 | -0.25 | +2.05 | +1.63 | -0.04 |

## Faults

| fault | patch | caught by |
|---|---|---|
| `ch_tenth_error` | `tests/faults/ch_tenth.patch` (CH 0.24 pF) | peak error 6.29 % to 7.68 % |
| `ch_tenth_droop` | the same | droop 7.08 mV to 9.32 mV |
| `read_buffer` | `tests/faults/read_buffer.patch` | mismatch sigma 3.43 mV |

`make crosscheck` holds the tt `peak` log against the ideal-switch bench: 0.35 % of the range at the full-scale pulse, within the 1 % limit.

## Steps of the design

Each step below was a `signoff sim signoff/peakdet_sg13g2.toml peak hold --schematic` at the five corners on a work-tree netlist that was not committed; the worst corner is named.

| step | peak error | INL | droop | supply | what it showed |
|---|---|---|---|---|---|
| SKY130 units, K = 1, CH 2 pF | 0.83 % ff 85 C | 0.23 % | 1.16 mV | 56.4 uA to 67.0 uA | the NMOS mirrors at L = 2 um pass 1.29 to 1.37 times their reference at 0.8 V on the drain, so every stage ran 30 % over its units; and at ff 85 C CH rose 12.3 mV to 14.8 mV over a 10 us write with `in` 50 mV below it, M1's off current with its gate at vdd |
| K = 2, bias unit 0.667 uA, a detector built as a copy of Md against a 12 nA sink | 2.80 % ff 85 C | 0.61 % | 1.14 mV | 39.2 uA | the read buffer's offset at full scale was -18.6 mV at ff 85 C: the 16-square output device wanted 0.21 V on its gate, where the folded cascode's NC2 is in triode |
| output device of 4 squares | 0.67 % ff -40 C | 0.41 % | 1.24 mV | 37.4 uA | the detector's node fell at 12 nA, and while it fell S1A and the dump conducted together: CH lost up to 5 mV in the 1.7 us after a large peak, and the baseline stood 4.6 mV above `in` at ff 85 C |
| detector as a copy of Mdn against a copy of the bleed, sharp gates on S1A | 0.42 % ss 85 C | 0.18 % | 1.24 mV | 37.4 uA | CH lost 0.5 mV to 1 mV after the peak |
| the measured pair slopes and M1's share (runs/2026-12-21-sg13g2-facts): tails of 6 units | 0.45 % ss 85 C | 0.14 % | 1.23 mV | 34.5 uA | the read-entry step is 1.2 mV at tt on 2 pF, over the 1 mV share |
| CH 2.4 pF from the step's measured coupling (2.0 fF a volt), tails of 8 units: d474aeb | 0.39 % ff 85 C | 0.16 % | 1.04 mV | 37.3 uA | the read buffer keeps only 41.9 degrees of phase margin at ff -40 C (runs/2026-12-21-sg13g2-finding10-supply-margin) |
| Miller plate with a margin of 4.5, 33.585 um square: 4a9fa70 | 0.39 % ff 85 C | 0.16 % | 1.04 mV | 37.3 uA | at least 62.7 degrees |
| read sink from a diode stack fed by a copy of the bleed (tried, taken out) | 0.60 % ff 85 C | 0.17 % | 1.04 mV | 37.7 uA | the read raise grew to 1.4 times the write shortfall: in write Mn passes more than Mdn, so M1 starts with less than the bleed in Mdn, and the NMOS stack on the reference's gate, 250 nA, is the nearer match |

The step of the output device and the detector's second form were measured with the per-pulse split of runs/2026-12-21-sg13g2-finding03-inl's kind (V(ch) 250 ns after the peak, V(ch) before wr falls, the read value), on decks that are not kept.
