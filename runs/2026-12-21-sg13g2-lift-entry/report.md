# Lifted node over the write window and the write entry of CH, SG13G2

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C and rise by at most 50 mV at the largest write current. runs/2026-12-21-sg13g2-finding13-lift reads it around the full-scale pulse only. This run reads its lowest and highest value over each whole write window, from wr rising to wr falling, at all five corners. It also reads the write entry of CH. Reset leaves `ch` at vrst, 50 mV below the baseline of `in`, and M1's gate clamp is released over about 200 ns after wr rises (node `release`), so that the loop approaches the baseline from below. The loop should sit just below the baseline, not above, when the first pulse comes. On SG13G2 the X detector then opens S1A and ties M1's drain to the lifted node for the rest of the armed wait.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built in that work tree |
| deck | `entry.sp`: `benches/peakdet/peak.sp` (nine 15 us cycles, wr from 1.06 us to 13.55 us of each, pulse k starting at 11.05 us + 15 us (k - 1)) with the prints below; step at most 5 ns |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-lift-entry entry.sp tt ss_cold ss_hot ff_cold ff_hot
```

Each corner was run as its own call of the script, three side by side, and took 137 s to 171 s of wall time. The deck keeps the bench's `out_k` and `true_k`, and its peak errors are those of signoff's `peak` runs of the same netlist (0.200 % at ss_cold to 0.387 % at ff_hot, against 1 %).

## Lifted node over the write window

Over all nine write windows, "from wr rising" starts at 1.06 us + 15 us (k - 1) and "from 100 ns later" at 1.16 us + 15 us (k - 1). The table gives the least and greatest over the nine, and the least and greatest range of one window from 100 ns later.

| corner | lowest, from wr rising | highest, from wr rising | lowest, from 100 ns later | highest, from 100 ns later | range of one window, from 100 ns later |
|---|---|---|---|---|---|
| tt | 0.1856 V | 0.2245 V | 0.1856 V | 0.2245 V | 10.6 to 39.0 mV |
| ss_cold | 0.1418 V | 0.1824 V | 0.1418 V | 0.1808 V | 8.9 to 39.0 mV |
| ss_hot | 0.2122 V | 0.2650 V | 0.2282 V | 0.2650 V | 12.8 to 36.8 mV |
| ff_cold | 0.1399 V | 0.1814 V | 0.1399 V | 0.1814 V | 8.5 to 41.5 mV |
| ff_hot | 0.2162 V | 0.2543 V | 0.2162 V | 0.2515 V | 29.1 to 35.3 mV |

Limits: at least 0.2 V at ff 85 C; a rise of at most 50 mV at the largest write current.

## Write entry of ch

`ch` less the baseline (vin_lo = 0.2 V) just before each pulse (10 ns before the pulse's start), and its highest value over the armed wait from wr rising to that moment:

| corner | before pulse 1 | highest in wait 1 | before pulses 2 to 9 | highest in any wait |
|---|---|---|---|---|
| tt | -1.875 mV | -1.531 mV | -1.878 to -1.875 mV | -1.531 mV |
| ss_cold | -2.924 mV | -2.541 mV | -2.924 to -2.924 mV | -2.541 mV |
| ss_hot | -2.733 mV | -2.518 mV | -2.733 to -2.733 mV | -2.518 mV |
| ff_cold | -1.283 mV | -0.901 mV | -1.284 to -1.282 mV | -0.899 mV |
| ff_hot | **+0.320 mV** | **+0.343 mV** | **+0.318 to +0.321 mV** | **+0.344 mV** |

`ch` less the baseline in the first write window, by time after wr rises (mV), and `release` at 0.05 us, 0.1 us and 0.2 us:

| corner | 0.05 us | 0.1 us | 0.2 us | 0.3 us | 0.5 us | 1 us | 2 us | 5 us | 9.98 us | `release` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -50.39 | -50.57 | -1.86 | -1.87 | -1.88 | -1.89 | -1.89 | -1.89 | -1.88 | 0.38, 0.67, 1.17 V |
| ss_cold | -50.45 | -50.60 | -2.88 | -2.89 | -2.89 | -2.90 | -2.91 | -2.92 | -2.92 | 0.32, 0.57, 1.05 V |
| ss_hot | -50.35 | -50.51 | -2.73 | -2.74 | -2.75 | -2.76 | -2.77 | -2.76 | -2.73 | 0.37, 0.66, 1.16 V |
| ff_cold | -50.45 | -50.64 | -1.37 | -1.37 | -1.37 | -1.37 | -1.37 | -1.34 | -1.28 | 0.39, 0.68, 1.18 V |
| ff_hot | -50.23 | -48.75 | -0.05 | -0.05 | -0.05 | -0.04 | -0.01 | +0.11 | +0.32 | 0.44, 0.78, 1.19 V |

The clamp holds M1 off for the first 0.1 us, and `ch` then climbs the 50 mV within the next 0.1 us. The detector's wyb is at vss before every pulse at every corner (at most 7 uV), so S1A is open and M1's drain sits on the lifted node through the armed wait.

At four corners the write entry is as intended: `ch` sits 1.3 mV to 2.9 mV below the baseline before every pulse and never rises above it. At ff_hot it is not. `ch` reaches -0.05 mV after the climb and then creeps up by 0.37 mV over the wait, to +0.32 mV above the baseline when each pulse comes. The creep is about 80 pA on the 2.17 pF of CH with S1A open, so it is leakage on CH and not M1 (runs/2026-12-21-sg13g2-finding05-gmin gives +56 pA into `ch` at 0.2 V in read at ff_hot, mostly gate current). It is within the 0.6 mV creep budget that the sizing gives the armed wait, and the 2 % pulse still reads within 0.05 mV at ff_hot, but the loop does stand above the baseline.

The lifted node holds at ff 85 C over the whole window: its lowest value is 0.2162 V, in the first cycle, above the 0.2 V floor. It stays within 0.2122 V to 0.2650 V at ss_hot and at 0.14 V to 0.18 V at ss_cold and ff_cold, where the rule does not apply. The range of one window from 100 ns after wr rises is 8.5 mV to 41.5 mV, largest in the full-scale cycle and, at ff_hot, about 30 mV in every cycle. That is about three times the SKY130 range. Most of it is the kick when the detector trips at each peak and DM dumps M1's drain onto the node (25 mV to 33 mV over its level with X low, runs/2026-12-21-sg13g2-finding13-lift), and not the rise at the write current, which is at most 24 mV. The entry itself moves the node little on SG13G2. Only at ss_hot does the node dip lower in the first 100 ns after wr rises (0.2122 V against 0.2282 V later), and only at ss_cold and ff_hot does it rise higher there (by 1.6 mV and 2.8 mV).
