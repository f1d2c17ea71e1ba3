# Reset of CH on the SG13G2 peak detector, ss -40 C

Finding 6 of Design review of the plan: a slow reset leaves part of a large value on CH, which shows as an error on a smaller pulse that follows. The `peak` bench steps its amplitudes downwards for this, and the reset stack's on-resistance must be at most t_rst / (9.5 CH) at ss -40 C (43.9 kOhm for the drawn 2.4 pF and t_rst = 1 us). The finding was first shown on the narrow SG13G2 reset stack, which brought 4 pF from 1.0 V only to 0.239 V in 2 us. This run measures the stack's resistance at operating points and times the reset after a full-scale pulse on the SG13G2 schematic netlist.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| decks | `ron.sp`: rst high, `ch` held by an ideal source at vrst + 1 mV, 0.6 V and 1.0 V in a copy of the subcircuit with `ch` as a port, operating point; `reset.sp`: the `peak` bench's first cycle (100 % pulse) and the reset from 15 us to 16 us; `settle.py` (the SKY130 run's script) times the error `ch - vrst` from the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |
| corner | ss_cold: mos_ss, -40 C, 1.2 V, res and cap wcs (CH = 2.646 pF from the model), vrst = 0.15 V |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding06-reset ron.sp ss_cold
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding06-reset reset.sp ss_cold
python3 runs/2026-12-21-sg13g2-finding06-reset/settle.py /tmp/hinge-runs/2026-12-21-sg13g2-finding06-reset/reset/ss_cold/wave.txt 15e-6 16e-6 1e-4
```

The operating points took 7 s of wall time and the transient 22 s.

| quantity | value | limit |
|---|---|---|
| on-resistance, `ch` at vrst + 1 mV | 5.09 kOhm (5.18 kOhm by hand) | 43.9 kOhm (39.8 kOhm with CH = 2.646 pF) |
| on-resistance, `ch` at 0.6 V (V/I) | 12.85 kOhm | |
| on-resistance, `ch` at 1.0 V (V/I) | 22.32 kOhm | |
| `ch` 10 ns before rst rises (14.99 us) | 0.99775 V | |
| time from rst rising to `ch` within 0.1 mV of vrst, staying | 167 ns | 1 us |
| `ch - vrst` when rst falls (16 us) | 0.064 uV | 0.1 mV |

The 2 % pulse is the ninth of the `peak` bench's descending train, after the 5 % pulse. Its error is from the run of the bench's deck in runs/2026-12-21-sg13g2-lift-entry, whose `out_k` and `true_k` are the bench's and whose peak errors agree with signoff's `peak` runs of the same netlist:

| corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| out - true, 2 % pulse after the falling train | +1.082 mV | +0.883 mV | +1.339 mV | +0.589 mV | +0.898 mV |
| range of the other eight pulses of the train | +1.10 to +3.24 mV | +0.99 to +2.01 mV | +1.45 to +3.60 mV | +0.80 to +2.71 mV | +2.07 to +3.88 mV |

The reset stack is 7.8 times below this corner's bound of 39.8 kOhm near vrst and 1.8 times below it at 1.0 V, and it brings `ch` from 1.00 V to within 0.1 mV of vrst in 167 ns of the 1 us reset, against 88 ns on SKY130 with less than half the capacitance. What is left when rst falls is 0.06 uV. The 2 % pulse's error is below those of the eight larger pulses at every corner, so no leftover of an earlier value shows. On the earlier netlist (ded073021af6) the 2 % pulse read -0.270 mV to +1.109 mV over the corners and lay within the range of the other eight. On this netlist every pulse of the train reads high, by 0.59 mV to 3.88 mV. The reset figures are unchanged but for 0.4 mV more on `ch` before the reset. The 2 % pulse as the first write after power-up, which would tell a leftover apart from the pulse's own error directly, was not run on SG13G2.
