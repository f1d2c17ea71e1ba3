# Hold at smaller amplitudes

The specification's `hold` bench holds a full-scale pulse. This run holds pulses of 2 %, 20 % and 50 % of the range with otherwise the same deck (`hold_2.sp`, `hold_20.sp` and `hold_50.sp` differ from `benches/peakdet/hold.sp` only in the pulse's scale and their title line), at the five corners of the configuration, on the schematic.

| item | value |
|---|---|
| commit | b9254d9 |
| command | `runs/2026-12-20-hold-amplitudes/run.sh` (a scratch configuration in /tmp that adds the three decks to `signoff/peakdet_sky130.toml`, then `signoff sim ... --schematic --out /tmp/...` for each) |
| this run | the same three benches (`hold2`, `hold20`, `hold50`) of /tmp/pd9254/review.toml, run in a `git archive b9254d9` (/tmp/pd9254/src) with the schematic pointing to the netlist built there |

| amplitude | figure | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C | limit |
|---|---|---|---|---|---|---|---|
| 2 % | droop_mv | 0.36 | 0.26 | 0.34 | 0.33 | 0.41 | 2 |
| 2 % | idd_ua | 42.21 | 41.11 | 42.66 | 41.46 | 43.04 | 60 |
| 20 % | droop_mv | 0.50 | 0.55 | 0.51 | 0.50 | 0.52 | 2 |
| 20 % | idd_ua | 42.18 | 41.04 | 42.64 | 41.42 | 43.03 | 60 |
| 50 % | droop_mv | 1.22 | 0.78 | 1.39 | 0.92 | 1.54 | 2 |
| 50 % | idd_ua | 40.68 | 36.01 | 42.14 | 37.58 | 42.87 | 60 |

Every amplitude meets the 2 mV droop limit at every corner. The 2 % pulse at ss -40 C, which drooped 2.17 mV at db588dd (as recorded at 089e53d), now droops 0.26 mV, with `out` waiting at `lh` (about 0.9 V) from reset in place of vdd; this run does not time the read loop's settling on the small pulse itself. The largest droop is now 1.54 mV, the 50 % pulse at ff 85 C (1.73 mV before). The row `misses:peakdet_hold_small` was taken out of `signoff/pending`. The supply current is highest with a low held value, where both the read sink and the PMOS input pair conduct.
