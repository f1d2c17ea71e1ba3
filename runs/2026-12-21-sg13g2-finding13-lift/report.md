# Lifted node of the SG13G2 peak detector at the five corners

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C with X at vss, and rise by at most 50 mV at the largest write current. On SG13G2 the node also takes M1's drain through DM once the X detector has opened S1A. This run reads the node on the SG13G2 schematic netlist at every corner, in an operating point with X held at vss and during the first cycle of the `peak` bench (10 us armed wait, 100 % pulse peaking at 11.55 us, wr falling at 13.55 us). runs/2026-12-21-sg13g2-lift-entry reads it over the whole write window of all nine pulses.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port, netlist sha256 ded073021af6 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built in that work tree |
| decks | `xlow.sp`: write phase, `ch` and `in` held at 0.2 V, 0.6 V and 1.0 V in three instances of the copy with `ch` as a port, X held at vss by a source on its flattened node name, operating point; `lift.sp` (stimulus of the `peak` bench's first cycle), read by `figures.py` from the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding13-lift xlow.sp tt ss_cold ss_hot ff_cold ff_hot
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding13-lift lift.sp tt ss_cold ss_hot ff_cold ff_hot
python3 runs/2026-12-21-sg13g2-finding13-lift/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding13-lift/lift/CORNER/wave.txt
```

Each corner was run as its own call of the script. An operating point took 4 s to 6 s of wall time and a transient 13 s to 21 s.

## X at vss

The three levels of `ch` gave the same node within 2 uV. Mn's current is that of its two units, and M1's goes to the lifted node through DM, because the detector has opened S1A (wyb at vss) at every corner.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| lifted node | 0.1988 V | 0.1558 V | 0.2405 V | 0.1541 V | 0.2182 V | at least 0.2 V at ff 85 C |
| lifted node by hand | 0.214 V | 0.174 V | | | 0.248 V | |
| Mn current | 0.78 pA | 0.001 pA | 1.71 pA | 0.12 pA | 58.8 pA | |
| M1 current, into the lifted node | 32.7 pA | 0.03 pA | 160 pA | 2.6 pA | 2516 pA | |

## First cycle of the peak bench

"X low" is 13.45 us, 1.9 us after the peak with wr still high, when `in` is back at 0.200 V. The X floor (XF, gate on `lh`) keeps X off vss, so the table gives X's own level there. The largest write current is the largest M1 current during the pulse's rise, and "the pulse" is 11.0 us to 11.6 us.

| quantity | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| X, X low | 0.094 V | 0.052 V | 0.124 V | 0.062 V | 0.140 V | |
| lift, X low | 0.1988 V | 0.1558 V | 0.2406 V | 0.1541 V | 0.2186 V | at least 0.2 V at ff 85 C |
| M1 current, X low (into the lifted node) | 32.7 pA | 0.03 pA | 160 pA | 2.6 pA | 2544 pA | |
| X and lift in the armed wait (10 us) | 0.385 V, 0.1993 V | 0.472 V, 0.1563 V | 0.431 V, 0.2414 V | 0.345 V, 0.1544 V | 0.276 V, 0.2215 V | |
| largest M1 current (time) | 7.19 uA (11.312 us) | 8.22 uA (11.259 us) | 7.17 uA (11.319 us) | 7.20 uA (11.308 us) | 6.50 uA (11.308 us) | |
| lift at the largest M1 current, and its rise over X low | 0.2046 V, +5.8 mV | 0.1598 V, +4.1 mV | 0.2482 V, +7.7 mV | 0.1583 V, +4.1 mV | 0.2429 V, +24.4 mV | at most 50 mV |
| highest lift in the pulse, and its rise over X low | 0.2245 V, +25.7 mV | 0.1808 V, +25.1 mV | 0.2650 V, +24.5 mV | 0.1814 V, +27.3 mV | 0.2515 V, +33.0 mV | |
| lowest lift in the pulse | 0.1856 V | 0.1418 V | 0.2282 V | 0.1399 V | 0.2173 V | |
| change of `ch` from 0.2 us after the peak to just before wr falls | -0.72 mV | -0.58 mV | -0.68 mV | -0.77 mV | -0.90 mV | |

The node meets finding 13 at ff 85 C: 0.2182 V with X held at vss and 0.2186 V with X low after the peak, above the 0.2 V floor by 18 mV. Its rise at the largest write current is 4.1 mV to 7.7 mV at four corners and 24.4 mV at ff_hot, under the 50 mV limit. With X low the node at ff_hot is 29 mV under the sizing code's hand figure of 0.248 V.

The highest value of the pulse falls 18 ns to 28 ns after the peak, when the detector trips, and the lowest 3 ns to 30 ns after the highest. DM then ties M1's drain, which sits near 1.0 V, to the lifted node and dumps its charge there, and the node kicks up by 25 mV to 33 mV and back for a few ns. This is not a rise at the write current, but it is the largest excursion of the node in the cycle.

The floor holds only at the hot corners. At ss_cold and ff_cold the node sits at 0.154 V to 0.156 V, and at tt at 0.199 V, just under 0.2 V. The rule names ff 85 C only, where the leakage that the floor keeps down is largest, and Mn passes 0.001 pA to 0.8 pA at those corners with X at vss.

With X low M1 is off but not idle: at ff_hot it passes 2.5 nA, its own off current, and DM takes it to the lifted node instead of CH, so the captured value does not creep while wr stays high. `ch` still falls by 0.6 mV to 0.9 mV after the peak, while `in` returns to the baseline. It stops once `in` has settled, so this is the input pair's coupling to CH (Design review, section Review of the write path as built, row 29), not leakage.
