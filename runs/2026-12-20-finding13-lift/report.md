# Lifted node at ff 85 C and ss -40 C

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C with X at vss, and rise by at most 50 mV at the largest write current. This run reads the node during the first cycle of the `peak` bench (10 us armed wait, 100 % pulse peaking at 11.55 us, wr falling at 13.55 us) on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | b9254d9 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| deck | `lift.sp` (stimulus of the `peak` bench's first cycle); `figures.py` reads the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, reltol 1e-4, step at most 5 ns |

```
runs/run-peakdet.sh runs/2026-12-20-finding13-lift lift.sp ss_cold ff_hot
python3 runs/2026-12-20-finding13-lift/figures.py /tmp/hinge-runs/2026-12-20-finding13-lift/lift/CORNER/wave.txt
```

"X low" is 13.45 us, 1.9 us after the peak with wr still high, when `in` is back at 0.300 V and `ch` holds 1.498 V. X can't reach vss in this design: the X floor (XF, gate on lh) holds it, so the table gives X's own level. The largest write current is the largest M1 current (two units, K = 2) during the pulse's rise; "the pulse" is 11.0 us to 11.6 us.

| quantity | ss_cold | ff_hot | limit |
|---|---|---|---|
| X, X low | 0.139 V | 0.191 V | |
| lift, X low | 0.1910 V | 0.2207 V | at least 0.2 V at ff 85 C |
| M1 current, X low | 0.000 pA | 3.32 pA | |
| X and lift in the armed wait (10 us) | 0.841 V, 0.1911 V | 0.704 V, 0.2208 V | |
| largest M1 current (time) | 5.55 uA (11.348 us) | 4.20 uA (11.272 us) | |
| lift at the largest M1 current | 0.1919 V | 0.2258 V | |
| its rise over X low | +0.89 mV | +5.13 mV | at most 50 mV |
| highest lift in the pulse, and its rise over X low | 0.1937 V, +2.66 mV | 0.2286 V, +7.96 mV | at most 50 mV |
| lowest lift in the pulse | 0.1859 V | 0.2152 V | |

The node holds 0.221 V at ff_hot with X low and rises at most 8.0 mV during the pulse (2.7 mV at ss_cold), so both limits hold. X falls below the lifted node after the peak at both corners (by 52 mV at ss_cold and 29 mV at ff_hot), so Mn's gate is below its source; M1 passes 3.3 pA at ff_hot, which would move the 0.895 pF of CH by 7 uV in 2 us. The lifted node's extremes over the whole write window at all five corners are in the lift-entry run (runs/2026-12-20-lift-entry).
