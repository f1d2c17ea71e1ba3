# peakdet_sky130 on the schematic

This run measures every row of the SKY130 peak detector's specification on the schematic netlist, since the layout is not drawn yet. signoff holds each row on the schematic as the item ROW/schematic, and reports the extracted item ROW as open for want of a layout. The figures below were copied from `build/signoff/peakdet_sky130/spec/values.csv` and from the `peak` bench's run logs.

| item | value |
|---|---|
| commit | b9254d9 |
| machine | 8 cores shared with other runs, signoff 1.6c, ngspice one thread a run |
| command | `make all && signoff run signoff/peakdet_sky130.toml` |
| verdict | SIGNOFF OPEN: lock passed; spec and goals open only on rows of `signoff/pending` (the extracted rows, the area and the locked mismatch_ratio goal, which reads the extracted rows); faults passed (3 of 3); drc, lvs, pex, lef and rebuilt not applicable |
| wall time | spec 350 s, faults 259 s, with a CI run and other simulations sharing the machine |

## Rows on the schematic

| corner | peak error (%) | INL (%) | droop (mV) | supply current (uA) | 50 ns peak error (%, stretch) |
|---|---|---|---|---|---|
| tt 27 C | 0.236 | 0.033 | 0.81 | 35.99 | 25.2 |
| ss -40 C | 0.226 | 0.056 | 0.53 | 35.11 | 35.8 |
| ss 85 C | 0.273 | 0.032 | 0.96 | 36.33 | 23.7 |
| ff -40 C | 0.202 | 0.057 | 0.69 | 35.41 | 28.7 |
| ff 85 C | 0.305 | 0.117 | 1.24 | 36.69 | 15.3 |
| limit | 1 | 0.25 | 2 | 60 | 1 |

Monte Carlo at tt, 40 fixed-seed samples of the `mc` bench (one pulse at half scale): the peak-error sigma is 0.326 mV against 1.5 mV, and the op-amp offset sigma (out minus ch in the read phase) is 4.62 mV. The project's goal mismatch_ratio_schematic reads 0.071 against 0.25. The droop rate at 27 C (stretch, 250 mV/s) reads 2141 mV/s, because the bench's second window opens 150 ns after rd rises, while the read loop is still settling (runs/2026-12-20-peakdet-benches). The 50 ns stretch row misses by a factor of 15 to 36, since the write loop's crossover is near 12 MHz.

## Error of each pulse (mV, out minus the true peak)

| corner | 100 % | 85 % | 70 % | 50 % | 35 % | 20 % | 10 % | 5 % | 2 % |
|---|---|---|---|---|---|---|---|---|---|
| tt | +2.83 | +2.81 | +2.58 | +1.54 | +1.19 | +1.21 | +0.91 | +0.28 | +0.90 |
| ss -40 C | +2.42 | +2.58 | +2.61 | +2.71 | +1.77 | +1.44 | +0.91 | +1.67 | +1.85 |
| ss 85 C | +3.28 | +3.16 | +2.62 | +1.52 | +1.23 | +1.19 | +0.88 | +0.59 | +0.52 |
| ff -40 C | +2.31 | +2.43 | +2.35 | +1.72 | +1.22 | +1.28 | +0.99 | +0.04 | +0.92 |
| ff 85 C | +3.65 | +3.37 | +2.49 | +1.45 | +1.11 | +1.10 | +1.51 | +0.48 | +2.43 |

Every pulse reads high, by about 1 mV at the bottom of the range and 2 mV to 4 mV at full scale. The part that grows with the amplitude is the turn-off overshoot of the write loop. A second review traced most of the constant part to the bleed on M1's gate, whose PMOS stack is out of saturation when the write loop has stopped, so that it passes less than the read sink takes (doc/design_review.rst).

## Faults

| fault | patch | must fail | result |
|---|---|---|---|
| ch_tenth_error | tests/faults/ch_tenth.patch (CH drawn at a tenth of its area) | spec:peak_error/schematic | caught |
| ch_tenth_droop | the same patch | spec:droop/schematic | caught |
| read_buffer | tests/faults/read_buffer.patch (a second op-amp of the same design buffers CH in read) | spec:mismatch_sigma/schematic | caught |

The figures under the faults are in signoff's fault folders and were not copied. On the same patches at an earlier design (commit 594de78, by `signoff sim`), CH at a tenth gave a peak error of 5.6 % to 9.6 % and a droop of 5.4 mV to 11.6 mV, and the separate buffer gave a peak-error sigma of 8.75 mV.
