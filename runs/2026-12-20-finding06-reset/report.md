# Reset of CH, ss -40 C

Finding 6 of Design review of the plan: a slow reset leaves part of a large value on CH, which shows as an error on a smaller pulse that follows. The `peak` bench steps its amplitudes downwards for this, and the reset stack's on-resistance must be at most t_rst / (9.5 CH) at ss -40 C (105 kOhm for 1 pF and t_rst = 1 us). This run measures the stack's resistance at operating points, times the reset after a full-scale pulse, and takes the 2 % pulse's error from the finding 3 run.

| item | value |
|---|---|
| commit | b9254d9 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| decks | `ron.sp`: rst high, `ch` held by an ideal source at vrst + 1 mV, 0.9 V and 1.5 V in a copy of the subcircuit with `ch` as a port, operating point; `reset.sp`: the `peak` bench's first cycle (100 % pulse) and the reset from 15 us to 16 us; `settle.py` times the error `ch - vrst` from the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, reltol 1e-4 |
| corner | ss_cold: ss, -40 C, capacitors high (CH = 1.140 pF from the model), vrst = 0.25 V |

```
runs/run-peakdet.sh runs/2026-12-20-finding06-reset ron.sp ss_cold
runs/run-peakdet.sh runs/2026-12-20-finding06-reset reset.sp ss_cold
python3 runs/2026-12-20-finding06-reset/settle.py /tmp/hinge-runs/2026-12-20-finding06-reset/reset/ss_cold/wave.txt 15e-6 16e-6 1e-4
```

| quantity | value | limit |
|---|---|---|
| on-resistance, ch at vrst + 1 mV | 5.92 kOhm | 105 kOhm (92.3 kOhm with CH = 1.140 pF) |
| on-resistance, ch at 0.9 V (V/I) | 13.49 kOhm | |
| on-resistance, ch at 1.5 V (V/I) | 23.59 kOhm | |
| ch 10 ns before rst rises (14.99 us) | 1.49817 V | |
| time from rst rising to ch within 0.1 mV of vrst, staying | 88 ns | 1 us |
| ch - vrst when rst falls (16 us) | 0.002 uV | 0.1 mV |

The 2 % pulse is the ninth of the descending train, after the 5 % pulse; its error is from the finding 3 run (bench `peakref`, whose `out_k` are the bench's), and the rising train is from the small-pulse run (runs/2026-12-20-finding12-small-pulses), in which the 2 % pulse is the first write after power-up:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| out - true, 2 % pulse after the falling train | +0.900 mV | +1.853 mV | +0.523 mV | +0.925 mV | +2.434 mV |
| out - true, 2 % pulse as the first write | +0.894 mV | +1.856 mV | +0.517 mV | +0.925 mV | +2.431 mV |
| range of the other eight pulses of the falling train | +0.28 to +2.83 mV | +0.91 to +2.71 mV | +0.59 to +3.28 mV | +0.04 to +2.43 mV | +0.48 to +3.65 mV |

The reset stack is 4 to 16 times below the bound and brings `ch` from 1.50 V to within 0.1 mV of vrst in 88 ns of the 1 us reset. The 2 % pulse reads the same within 0.006 mV whether it follows the falling train or nothing at all, at every corner, so no leftover of an earlier value shows; at db588dd it read 0.30 mV higher as the first write at ff_hot, and with `out` now resting at `lh` from reset that difference is gone. Its error lies within the range of the eight larger pulses at every corner but ss_hot, where it is 0.07 mV below it.
