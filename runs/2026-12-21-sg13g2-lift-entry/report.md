# Lifted node over the write window and the write entry of CH, SG13G2

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C and rise by at most 50 mV at the largest write current. runs/2026-12-21-sg13g2-finding13-lift reads it around the full-scale pulse only. This run reads its lowest and highest value over each whole write window, from wr rising to wr falling, at all five corners. It also reads the write entry of CH. Reset leaves `ch` at vrst, 50 mV below the baseline of `in`, and M1's gate clamp is released over about 200 ns after wr rises (node `release`), so that the loop approaches the baseline from below. The loop should sit just below the baseline, not above, when the first pulse comes. On SG13G2 the X detector then opens S1A and ties M1's drain to the lifted node for the rest of the armed wait.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| deck | `entry.sp`: `benches/peakdet/peak.sp` (nine 15 us cycles, wr from 1.06 us to 13.55 us of each, pulse k starting at 11.05 us + 15 us (k - 1)) with the prints below; step at most 5 ns |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-lift-entry entry.sp tt ss_cold ss_hot ff_cold ff_hot
```

Each corner was run as its own call of the script, three side by side, and took 130 s to 202 s of wall time. The deck keeps the bench's `out_k` and `true_k`, and its peak errors are those of signoff's `peak` runs of the same netlist (0.251 % at ss_cold to 0.485 % at ff_hot, against 1 %, where the earlier netlist ded073021af6 gave 0.200 % to 0.387 %).

## Lifted node over the write window

Over all nine write windows, "from wr rising" starts at 1.06 us + 15 us (k - 1) and "from 100 ns later" at 1.16 us + 15 us (k - 1). The table gives the least and greatest over the nine, and the least and greatest range of one window from 100 ns later.

| corner | lowest, from wr rising | highest, from wr rising | lowest, from 100 ns later | highest, from 100 ns later | range of one window, from 100 ns later |
|---|---|---|---|---|---|
| tt | 0.1847 V | 0.2125 V | 0.1944 V | 0.2091 V | 11.2 to 14.7 mV |
| ss_cold | 0.1388 V | 0.1827 V | 0.1519 V | 0.1640 V | 9.9 to 12.0 mV |
| ss_hot | 0.2093 V | 0.2551 V | 0.2369 V | 0.2526 V | 13.2 to 15.6 mV |
| ff_cold | 0.1443 V | 0.1664 V | 0.1443 V | 0.1664 V | 10.0 to 22.1 mV |
| ff_hot | 0.2171 V | 0.2525 V | 0.2171 V | 0.2506 V | 31.6 to 33.5 mV |

Limits: at least 0.2 V at ff 85 C; a rise of at most 50 mV at the largest write current.

## Write entry of ch

`ch` less the baseline (vin_lo = 0.2 V) just before each pulse (10 ns before the pulse's start), and its highest value over the armed wait from wr rising to that moment:

| corner | before pulse 1 | highest in wait 1 | before pulses 2 to 9 | highest in any wait |
|---|---|---|---|---|
| tt | -1.481 mV | -0.842 mV | -1.483 to -1.478 mV | -0.842 mV |
| ss_cold | -2.580 mV | -2.036 mV | -2.581 to -2.580 mV | -2.036 mV |
| ss_hot | -2.177 mV | -1.598 mV | -2.176 to -2.174 mV | -1.596 mV |
| ff_cold | -0.949 mV | -0.347 mV | -0.949 to -0.949 mV | -0.347 mV |
| ff_hot | **+1.373 mV** | **+1.799 mV** | **+1.372 to +1.376 mV** | **+1.800 mV** |

`ch` less the baseline in the first write window, by time after wr rises (mV), and `release` at 0.05 us, 0.1 us and 0.2 us:

| corner | 0.05 us | 0.1 us | 0.2 us | 0.3 us | 0.5 us | 1 us | 2 us | 5 us | 9.98 us | `release` |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -51.34 | -51.35 | -0.96 | -0.90 | -1.48 | -1.49 | -1.50 | -1.50 | -1.48 | 0.37, 0.66, 1.16 V |
| ss_cold | -51.07 | -51.07 | -2.36 | -2.11 | -2.55 | -2.56 | -2.56 | -2.57 | -2.58 | 0.31, 0.56, 1.04 V |
| ss_hot | -51.32 | -51.33 | -1.79 | -1.68 | -2.20 | -2.20 | -2.21 | -2.21 | -2.18 | 0.37, 0.65, 1.15 V |
| ff_cold | -51.36 | -51.37 | -0.43 | -1.04 | -1.04 | -1.04 | -1.04 | -1.01 | -0.95 | 0.38, 0.68, 1.18 V |
| ff_hot | -51.62 | -51.63 | +1.60 | +0.99 | +1.01 | +1.01 | +1.04 | +1.16 | +1.37 | 0.44, 0.77, 1.19 V |

The clamp holds M1 off for the first 0.1 us, and `ch` then climbs the 50 mV within the next 0.1 us. The detector's wxc (S1AN's gate) is at vss before every pulse at every corner (at most 19 uV), so S1A is open and M1's drain sits on the lifted node through the armed wait. The detector opens S1A 0.26 us to 0.46 us after wr rises. `ch` keeps rising until then, to its highest value in the wait, and falls by 0.5 mV to 0.8 mV within 20 ns as S1A opens.

At four corners the write entry is as intended: `ch` sits 0.9 mV to 2.6 mV below the baseline before every pulse and never rises above it. At ff_hot it is not, and it is further above the baseline than on the earlier netlist (+0.32 mV before each pulse). `ch` rises to +1.80 mV above the baseline by the time S1A opens, falls to +0.99 mV as it opens, and it then creeps up by 0.38 mV over the wait, to +1.37 mV above the baseline when each pulse comes. The creep is about 85 pA on the 2.17 pF of CH with S1A open, so it is leakage on CH and not M1 (runs/2026-12-21-sg13g2-finding05-gmin gives +56 pA into `ch` at 0.2 V in read at ff_hot, mostly gate current). The creep is within the 0.6 mV creep budget that the sizing gives the armed wait, but the climb already leaves `ch` above the baseline, and the 2 % pulse reads +0.90 mV at ff_hot (-0.04 mV on the earlier netlist).

The lifted node holds at ff 85 C over the whole window: its lowest value is 0.2171 V, in the first cycle just after the peak, above the 0.2 V floor. It stays within 0.2093 V to 0.2551 V at ss_hot and at 0.14 V to 0.18 V at ss_cold and ff_cold, where the rule does not apply. The range of one window from 100 ns after wr rises is 9.9 mV to 22.1 mV at four corners, largest in the full-scale cycle, and 31.6 mV to 33.5 mV at ff_hot in every cycle, against 8.5 mV to 41.5 mV on the earlier netlist and 9 mV to 15 mV on SKY130. In the full-scale cycle at tt, ss_cold and ff_cold most of it is the kick when the detector closes the dump after the peak and DM ties M1's drain to the node (8 mV to 12 mV over its level with X low, runs/2026-12-21-sg13g2-finding13-lift), a third of the earlier detector's kick. At ss_hot and ff_hot the highest value from 100 ns later is the tail of the write entry just past that mark (1.171 us and 1.164 us in the first cycle), and not the rise at the write current, which is at most 24 mV. The entry now moves the node further than anything later in the window at tt, ss_cold and ss_hot. In the first 100 ns after wr rises it dips to 0.1847 V, 0.1388 V and 0.2093 V, 10 mV to 28 mV under its lowest value later, and at ss_cold it rises 19 mV higher than later. At ff_hot the entry's highest value is 1.9 mV above the later one, and its lowest is not below the later one.
