# Mismatch sigma of the peak error at the ends and the middle of the range

The `mc` bench reads the Monte Carlo sigma of the peak error at one mid-range pulse (50 %), where both input pairs conduct. At the ends of the range one pair conducts alone, with a larger offset, and the write and read phases cancel it only as far as they use the same devices at the same current. This run reads the sigma at a full-scale pulse and at a 2 % pulse as well, 40 samples each at tt, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | db588dd, benches as committed (reltol 1e-4) |
| middle | `benches/peakdet/mc.sp`: the 50 % pulse peaking at 1.55 us, read sampled at 3.9 us; prints peak_error_mv and offset_mv (`out - ch`, the op-amp's own offset) |
| ends | `ends.sp`: the `mc` bench's short cycle twice, a full-scale pulse peaking at 1.55 us and, after a reset, a 2 % pulse peaking at 5.65 us, read sampled at 3.9 us and 8.0 us; prints hi_error_mv, lo_error_mv and `out - ch` at each sample |
| configuration | /tmp/rv588/review.toml: `signoff/peakdet_sky130.toml` with benches added for the decks of the design-review runs (bench `ends` to `ends.sp`; `mc` is the bench) and its schematic pointing to the netlist built from db588dd; `--out` keeps each run's folders in /tmp/rv588 |
| statistics | `sigma.py` reads the figures of every sample's run log and prints the sample sigma (n - 1), the same as signoff prints |

```
signoff sim /tmp/rv588/review.toml ends --schematic --corner tt --samples 40 -j 4 --out /tmp/rv588/sim.ends
signoff sim /tmp/rv588/review.toml mc --schematic --corner tt --samples 40 -j 4 --out /tmp/rv588/sim.mc
python3 sigma.py /tmp/rv588/sim.ends/spec/ends hi_error_mv lo_error_mv hi_offset_mv lo_offset_mv
python3 sigma.py /tmp/rv588/sim.mc/spec/mc peak_error_mv offset_mv
```

| pulse | peak error: mean | peak error: sigma | least, greatest | op-amp offset: sigma | ratio to its own offset sigma | ratio to the `mc` offset sigma |
|---|---|---|---|---|---|---|
| 100 % (1.5 V) | +2.773 mV | 0.574 mV | +1.051, +3.636 mV | 4.809 mV | 0.119 | 0.124 |
| 50 % (0.9 V), `mc` bench | +1.530 mV | 0.215 mV | +0.774, +1.848 mV | 4.617 mV | 0.047 | 0.047 |
| 2 % (0.324 V) | +0.616 mV | 0.922 mV | -1.451, +3.711 mV | 8.883 mV | 0.104 | 0.200 |

Limit: peak-error sigma at most 1.5 mV. The goal mismatch_ratio (peak-error sigma over the `mc` bench's offset sigma) is at most 0.25.

The sigma holds 1.5 mV at both ends and in the middle: 0.22 mV at mid-range, 0.57 mV at full scale and 0.92 mV at 2 %, so the `mc` bench reads the range at its best, by 2.7 to 4.3 times. The ratio to the `mc` offset sigma is 0.047 in the middle and 0.12 and 0.20 at the ends, under 0.25. At the bottom the PMOS pair alone gives an offset sigma of 8.9 mV, and the worst of the 40 samples reads 3.7 mV high.
