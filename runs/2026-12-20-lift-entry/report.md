# Lifted node over the write window and the write entry of CH

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C and rise by at most 50 mV at the largest write current; the finding 13 run reads it around the full-scale pulse only. This run reads its lowest and highest value over each whole write window, from wr rising to wr falling, at all five corners. It also reads the write entry of CH: reset leaves `ch` at vrst, 50 mV below the baseline of `in`, and M1's gate clamp is released over about 200 ns after wr rises (node `release`), so that the loop approaches the baseline from below. The loop should sit just below the baseline, not above, when the first pulse comes. SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9, benches as committed (reltol 1e-4) |
| deck | `entry.sp`: `benches/peakdet/peak.sp` (nine 15 us cycles, wr from 1.06 us to 13.55 us of each, pulse k starting at 11.05 us + 15 us (k - 1)) with the prints below; step at most 5 ns |
| configuration | /tmp/pd9254/review.toml: `signoff/peakdet_sky130.toml` with benches added for the decks of the design-review runs (bench `entry` to `entry.sp`) and its schematic pointing to the netlist built in a `git archive b9254d9` (/tmp/pd9254/src), where the command ran; `--out` keeps the run's folders in /tmp/pd9254 |

```
signoff sim /tmp/pd9254/review.toml entry --schematic -j 4 --out /tmp/pd9254/sim.entry
```

## Lifted node over the write window

Over all nine write windows; "from wr rising" starts at 1.06 us + 15 us (k - 1), "from 100 ns later" at 1.16 us + 15 us (k - 1). The cycles gave the same extremes from wr rising within 2 mV; from 100 ns later they differ by up to 5.5 mV, the lowest on the three largest pulses, and the table gives the least and greatest over the nine.

| corner | lowest, from wr rising | highest, from wr rising | lowest, from 100 ns later | highest, from 100 ns later |
|---|---|---|---|---|
| tt | 0.1330 V | 0.2846 V | 0.2033 V | 0.2152 V |
| ss_cold | 0.1237 V | 0.2821 V | 0.1855 V | 0.2004 V |
| ss_hot | 0.1711 V | 0.3448 V | 0.2481 V | 0.2628 V |
| ff_cold | 0.1122 V | 0.2120 V | 0.1550 V | 0.1643 V |
| ff_hot | 0.1364 V | 0.2906 V | 0.2149 V | 0.2286 V |

Limits: at least 0.2 V at ff 85 C; a rise of at most 50 mV at the largest write current.

## Write entry of ch

`ch` less the baseline (vin_lo = 0.3 V) just before each pulse (10 ns before the pulse's start), and its highest value over the armed wait from wr rising to that moment:

| corner | before pulse 1 | highest in wait 1 | before pulses 2 to 9 | highest in any wait |
|---|---|---|---|---|
| tt | -4.890 mV | -4.845 mV | -4.890 to -4.890 mV | -4.845 mV |
| ss_cold | -3.310 mV | -3.310 mV | -3.310 to -3.310 mV | -3.310 mV |
| ss_hot | -5.332 mV | -5.332 mV | -5.332 to -5.332 mV | -5.332 mV |
| ff_cold | -3.627 mV | -3.626 mV | -3.627 to -3.627 mV | -3.626 mV |
| ff_hot | -4.816 mV | -4.816 mV | -4.816 to -4.815 mV | -4.815 mV |

`ch` less the baseline in the first write window, by time after wr rises (mV):

| corner | 0.05 us | 0.1 us | 0.2 us | 0.3 us | 0.5 us | 1 us | 2 us | 5 us | 9.98 us |
|---|---|---|---|---|---|---|---|---|---|
| tt | -51.86 | -51.88 | -51.91 | -51.91 | -4.86 | -4.85 | -4.87 | -4.88 | -4.89 |
| ss_cold | -51.61 | -51.63 | -51.64 | -40.93 | -3.32 | -3.31 | -3.31 | -3.31 | -3.31 |
| ss_hot | -52.05 | -52.08 | -52.12 | -52.18 | -5.63 | -5.61 | -5.58 | -5.47 | -5.33 |
| ff_cold | -51.71 | -51.72 | -51.74 | -48.25 | -3.63 | -3.63 | -3.63 | -3.63 | -3.63 |
| ff_hot | -52.17 | -52.19 | -52.22 | -52.30 | -5.55 | -5.50 | -5.41 | -5.15 | -4.82 |

The write entry is as intended at every corner: the clamp holds M1 off for the first 0.2 us to 0.3 us (`release` reaches 0.9 V to 1.2 V by 0.3 us), `ch` then climbs the 50 mV within the next 0.2 us, and it sits 3.3 mV to 5.6 mV below the baseline, never above it, before every pulse. At ss_hot and ff_hot it still creeps up during the wait, by 0.30 mV and 0.73 mV over the 9.5 us after its climb, and reaches -5.33 mV and -4.82 mV when the pulse comes.

The lifted node holds after the write entry: from 100 ns after wr rises it stays between 0.2149 V and 0.2286 V at ff_hot, above the 0.2 V floor, and its range over the window is 9 mV to 15 mV at every corner, under the 50 mV of the rule. In the first 100 ns after wr rises, when X (1.69 V in reset at tt) is switched onto Mdn's drain, the node swings from 0.112 V to 0.345 V over the corners, and at tt it is outside 0.18 V to 0.24 V for 13.1 ns. M1's gate is still clamped to vdd then, so `ch` does not move (0.05 mV at tt). The three tt figures of this paragraph are from `../2026-12-20-finding13-lift/lift.sp` run at tt with a step of at most 1 ns. At ff_cold and ss_cold the node sits at 0.155 V to 0.164 V and 0.186 V to 0.200 V after entry, under 0.2 V; the rule names ff 85 C only, where the leakage that the floor keeps down is largest.
