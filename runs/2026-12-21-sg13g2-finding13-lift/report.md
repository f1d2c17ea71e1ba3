# Lifted node of the SG13G2 peak detector at the five corners

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C with X at vss, and rise by at most 50 mV at the largest write current. On SG13G2 the node also takes M1's drain through DM once the X detector has opened S1A. This run reads the node on the SG13G2 schematic netlist at every corner, in an operating point with X held at vss and during the first cycle of the `peak` bench (10 us armed wait, 100 % pulse peaking at 11.55 us, wr falling at 13.55 us). runs/2026-12-21-sg13g2-lift-entry reads it over the whole write window of all nine pulses.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` as built at that commit |
| decks | `xlow.sp`: write phase, `ch` and `in` held at 0.2 V, 0.6 V and 1.0 V in three instances of the copy with `ch` as a port, X held at vss by a source on its flattened node name, operating point; `lift.sp` (stimulus of the `peak` bench's first cycle), read by `figures.py` from the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 5 ns |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding13-lift xlow.sp tt ss_cold ss_hot ff_cold ff_hot
runs/run-peakdet.sh runs/2026-12-21-sg13g2-finding13-lift lift.sp tt ss_cold ss_hot ff_cold ff_hot
python3 runs/2026-12-21-sg13g2-finding13-lift/figures.py /tmp/hinge-runs/2026-12-21-sg13g2-finding13-lift/lift/CORNER/wave.txt
```

Each corner was run as its own call of the script. An operating point took 4 s to 6 s of wall time and a transient 18 s to 20 s.

## X at vss

The three levels of `ch` gave the same node within 2 uV. Mn's current is that of its two units, and M1's goes to the lifted node through DM, because the detector has opened S1A (S1AN's gate wxc at vss, within 4 uV) at every corner. These figures are the same as on the earlier netlist (ded073021af6).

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
| lift, X low | 0.1988 V | 0.1558 V | 0.2406 V | 0.1541 V | 0.2185 V | at least 0.2 V at ff 85 C |
| M1 current, X low (into the lifted node) | 32.7 pA | 0.03 pA | 160 pA | 2.6 pA | 2545 pA | |
| X and lift in the armed wait (10 us) | 0.374 V, 0.1990 V | 0.467 V, 0.1561 V | 0.417 V, 0.2410 V | 0.335 V, 0.1542 V | 0.267 V, 0.2200 V | |
| largest M1 current (time) | 7.19 uA (11.313 us) | 8.22 uA (11.258 us) | 7.17 uA (11.316 us) | 7.20 uA (11.307 us) | 6.50 uA (11.307 us) | |
| lift at the largest M1 current, and its rise over X low | 0.2044 V, +5.6 mV | 0.1598 V, +4.0 mV | 0.2480 V, +7.5 mV | 0.1581 V, +4.0 mV | 0.2424 V, +23.8 mV | at most 50 mV |
| highest lift in the pulse, and its rise over X low | 0.2054 V, +6.6 mV | 0.1603 V, +4.5 mV | 0.2485 V, +7.9 mV | 0.1596 V, +5.5 mV | 0.2452 V, +26.6 mV | |
| lowest lift in the pulse | 0.1959 V | 0.1524 V | 0.2373 V | 0.1515 V | 0.2175 V | |
| change of `ch` from 0.2 us after the peak to just before wr falls | -0.80 mV | -0.50 mV | -0.62 mV | -0.77 mV | -0.90 mV | |

The node meets finding 13 at ff 85 C: 0.2182 V with X held at vss and 0.2185 V with X low after the peak, above the 0.2 V floor by 18 mV. Its rise at the largest write current is 4.0 mV to 7.5 mV at four corners and 23.8 mV at ff_hot, under the 50 mV limit. With X low the node at ff_hot is 29 mV under the sizing code's hand figure of 0.248 V.

The highest value of the pulse falls on its rise (11.128 us to 11.140 us, 11.266 us at ss_hot), within 7 ns of the detector opening the dump, when M1 starts to conduct and its first current still reaches the node through DM. The lowest falls 42 ns to 48 ns after the peak (at the start of the rise at ff_cold). The detector opens S1A 120 ns to 310 ns after the peak and closes the dump 33 ns to 84 ns later, outside the table's pulse window. DM then ties M1's drain, which sits near 1.0 V, to the lifted node, and the node kicks up by 8 mV to 16 mV over its level with X low and back within about 3 ns (at ff_cold it then dips 9.8 mV under that level). On the earlier netlist (ded073021af6) the detector tripped 18 ns to 28 ns after the peak, and its kick of 25 mV to 33 mV was the largest excursion of the node in the cycle. The largest excursion of the node in the cycle is now at the write entry at four corners and this kick at ff_cold (runs/2026-12-21-sg13g2-lift-entry).

The floor holds only at the hot corners. At ss_cold and ff_cold the node sits at 0.154 V to 0.156 V, and at tt at 0.199 V, just under 0.2 V. The rule names ff 85 C only, where the leakage that the floor keeps down is largest, and Mn passes 0.001 pA to 0.8 pA at those corners with X at vss.

With X low M1 is off but not idle: at ff_hot it passes 2.5 nA, its own off current, and DM takes it to the lifted node instead of CH, so the captured value does not creep while wr stays high. `ch` still falls by 0.5 mV to 0.9 mV after the peak, while `in` returns to the baseline. It stops once `in` has settled, so this is the input pair's coupling to CH (Design review, section Review of the write path as built, row 29), not leakage.
