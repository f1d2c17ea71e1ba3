# Hold at smaller amplitudes

The specification's `hold` bench holds a full-scale pulse. This run holds pulses of 2 %, 20 % and 50 % of the range with otherwise the same deck (`hold_2.sp`, `hold_20.sp` and `hold_50.sp` differ from `benches/peakdet/hold.sp` only in the pulse's scale and their title line), at the five corners of the configuration, on the schematic.

| item | value |
|---|---|
| commit | db588dd |
| command | `./run.sh` (a scratch configuration in /tmp that adds the three decks to `signoff/peakdet_sky130.toml`, then `signoff sim ... --schematic` for each) |

| amplitude | figure | tt | ss -40 C | ss 85 C | ff -40 C | ff 85 C | limit |
|---|---|---|---|---|---|---|---|
| 2 % | droop_mv | 0.46 | **2.17** | 0.46 | 0.83 | 0.33 | 2 |
| 2 % | idd_ua | 42.30 | 41.23 | 42.75 | 41.56 | 43.11 | 60 |
| 20 % | droop_mv | 0.50 | 1.37 | 0.52 | 0.65 | 0.78 | 2 |
| 20 % | idd_ua | 42.25 | 41.15 | 42.71 | 41.50 | 43.08 | 60 |
| 50 % | droop_mv | 1.22 | 1.45 | 1.40 | 1.32 | 1.73 | 2 |
| 50 % | idd_ua | 40.72 | 36.08 | 42.18 | 37.63 | 42.89 | 60 |

The 2 % pulse at ss -40 C misses the droop limit. The droop there is the second window, which opens 150 ns after rd rises: `out` has waited at vdd through the write phase and is still slewing down to the held value when the window opens, and its settling moves CH through the input pair. This run does not separate the settling from the leakage. The case is listed as `misses:peakdet_hold_small` in `signoff/pending`. The supply current is highest with a low held value, where both the read sink and the PMOS input pair conduct.
