# Mismatch sigma of the peak error at the ends and the middle of the range

The `mc` bench reads the Monte Carlo sigma of the peak error at one mid-range pulse (50 %), where both input pairs conduct. At the ends of the range one pair conducts alone, with a larger offset, and the write and read phases cancel it only as far as they use the same devices at the same current. This run reads the sigma at a full-scale pulse and at a 2 % pulse as well, 40 samples each at tt, on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| middle | `benches/peakdet/mc.sp`: the 50 % pulse peaking at 1.55 us, read sampled at 3.9 us; prints peak_error_mv and offset_mv (`out - ch`, the op-amp's own offset) |
| ends | `ends.sp`: the `mc` bench's short cycle twice, a full-scale pulse peaking at 1.55 us and, after a reset, a 2 % pulse peaking at 5.65 us, read sampled at 3.9 us and 8.0 us; prints hi_error_mv, lo_error_mv and `out - ch` at each sample |
| configuration | /tmp/pd9254/review.toml: `signoff/peakdet_sky130.toml` with benches added for the decks of the design-review runs (bench `ends` to `ends.sp`; `mc` is the bench) and its schematic pointing to the netlist built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands ran; `--out` keeps each run's folders in /tmp/pd9254 |
| statistics | `sigma.py` reads the figures of every sample's run log and prints the sample sigma (n - 1), the same as signoff prints |

```
signoff sim /tmp/pd9254/review.toml ends --schematic --corner tt --samples 40 -j 4 --out /tmp/pd9254/sim.ends
signoff sim /tmp/pd9254/review.toml mc --schematic --corner tt --samples 40 -j 4 --out /tmp/pd9254/sim.mc
python3 runs/2026-12-20-mismatch-range/sigma.py /tmp/pd9254/sim.ends/spec/ends hi_error_mv lo_error_mv hi_offset_mv lo_offset_mv
python3 runs/2026-12-20-mismatch-range/sigma.py /tmp/pd9254/sim.mc/spec/mc peak_error_mv offset_mv
```

| pulse | peak error: mean | peak error: sigma | least, greatest | op-amp offset: sigma | ratio to its own offset sigma | ratio to the `mc` offset sigma |
|---|---|---|---|---|---|---|
| 100 % (1.5 V) | +2.511 mV | 0.726 mV | +1.189, +3.946 mV | 4.812 mV | 0.151 | 0.157 |
| 50 % (0.9 V), `mc` bench | +1.459 mV | 0.326 mV | +0.855, +2.100 mV | 4.616 mV | 0.071 | 0.071 |
| 2 % (0.324 V) | +0.449 mV | 0.812 mV | -0.880, +2.413 mV | 8.881 mV | 0.091 | 0.176 |

Limit: peak-error sigma at most 1.5 mV. The goal mismatch_ratio (peak-error sigma over the `mc` bench's offset sigma) is at most 0.25.

The sigma holds 1.5 mV at both ends and in the middle: 0.33 mV at mid-range, 0.73 mV at full scale and 0.81 mV at 2 %, so the `mc` bench reads the range at its best, by 2.2 to 2.5 times. The ratio to the `mc` offset sigma is 0.071 in the middle and 0.16 and 0.18 at the ends, under 0.25. At the bottom the PMOS pair alone gives an offset sigma of 8.9 mV, and the worst of the 40 samples reads 2.4 mV high.

At db588dd the sigmas were 0.215 mV (middle), 0.574 mV (full scale) and 0.922 mV (2 %). Sample by sample the op-amp offsets agree with db588dd's within 0.5 mV, while the peak errors differ by up to 0.8 mV (`mc`), 2.5 mV (full scale) and 4.1 mV (2 %), and the nominal errors at tt are unchanged within 0.05 mV (finding 3 run). The devices added in b9254d9 stand in the netlist before the write path, the bleed and the read sink, so those devices most likely draw other mismatch values in each sample than at db588dd, and the two sets of sigmas are different 40-sample estimates. The rise of the mid-range sigma from 0.215 mV to 0.326 mV is larger than two such estimates usually differ (about 16 % at one sigma); this run does not separate the draws from the design change.
