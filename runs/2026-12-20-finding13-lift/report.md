# Lifted node at ff 85 C and ss -40 C

Finding 13 of Design review of the plan: the lifted source node of Mdn and Mn must stay at least 0.2 V above vss at ff 85 C with X at vss, and rise by at most 50 mV at the largest write current. This run reads the node during the first cycle of the `peak` bench (10 us armed wait, 100 % pulse peaking at 11.55 us, wr falling at 13.55 us) on the SKY130 schematic netlist.

| item | value |
|---|---|
| commit | 594de78 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| deck | `lift.sp` (stimulus of the `peak` bench's first cycle); `figures.py` reads the waveform written to /tmp |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, step at most 5 ns |

```
./run.sh lift.sp ss_cold ff_hot
python3 figures.py /tmp/hinge-runs/2026-12-20-finding13-lift/lift/CORNER/wave.txt
```

"X low" is 13.45 us, 1.9 us after the peak with wr still high, when `in` is back at 0.300 V and `ch` holds 1.49 V. X can't reach vss in this design: the X floor (XF, gate on lh) holds it, so the table gives X's own level. The largest write current is the largest M1 current during the pulse's rise.

| quantity | ss_cold | ff_hot | limit |
|---|---|---|---|
| X, X low | 0.175 V | 0.239 V | |
| lift, X low | 0.1910 V | 0.2207 V | at least 0.2 V at ff 85 C |
| M1 current, X low | 0.000 pA | 6.68 pA | |
| lift in the armed wait (10 us) | 0.1911 V | 0.2208 V | |
| largest M1 current (time) | 6.42 uA (11.284 us) | 4.28 uA (11.254 us) | |
| lift at the largest M1 current | 0.1919 V | 0.2235 V | |
| its rise over X low | +0.86 mV | +2.83 mV | at most 50 mV |
| highest lift in the pulse, and its rise over X low | 0.1928 V, +1.83 mV | 0.2252 V, +4.53 mV | at most 50 mV |
| lowest lift in the pulse | 0.1894 V | 0.2176 V | |

The node holds 0.221 V at ff_hot with X low and rises at most 4.5 mV during the pulse (1.8 mV at ss_cold), so both limits hold. At ff_hot the X floor (0.239 V) sits 19 mV above the lifted node, so Mn's gate is never below its source there; M1 passes 6.7 pA there, which would move the 0.895 pF of CH by 15 uV in 2 us.
