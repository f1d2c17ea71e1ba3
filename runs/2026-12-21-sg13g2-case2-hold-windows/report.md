# Hold windows, read-entry step and leakage on CH at ff 85 C, SG13G2

Case 2 of Design review, section "Second review of the plan": a read-entry step and a leak of opposite signs must not cancel in the droop, so the `hold` bench prints the larger of two absolute 20 us changes of V(ch), one from just before wr falls (4.54 us) and one from 200 ns after wr falls (4.75 us). The case was worked for SG13G2 at ff 85 C with a full-scale value held, and row 31 of the design review expects the stacks on CH to leak about 140 pA there, over the plan's 100 pA line. This run prints both windows with their signs and the step on entering the read phase, and splits the leakage on CH by device from an operating point, on the SG13G2 schematic netlist.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that commit |
| windows | `windows.sp`: `benches/peakdet/hold.sp` with the extra prints below; wr falls at 4.55 us, rd rises at 4.60 us |
| leakage | `leak.sp`: read phase (rd high, wr and rst low, `in` at 0.2 V), `ch` held by an ideal source at 1.0 V and at 0.2 V, `out` free with 1 pF so that it takes its read value, operating point. It uses `cells_split.spice` (subcircuit `peakdet_split`), which `split.py` writes from `cells.spice`: `ch` is a port, and every device terminal on `ch` is joined to it through its own 0 V source |
| corner | `corners/ff_hot.sp`: the model lines of signoff's SG13G2 `hold` run deck at ff, 1.2 V, 85 C, resistors and capacitors low |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-21-sg13g2-case2-hold-windows windows.sp ff_hot
python3 runs/2026-12-21-sg13g2-case2-hold-windows/split.py runs/2026-12-21-sg13g2-case2-hold-windows/cells.spice \
  > runs/2026-12-21-sg13g2-case2-hold-windows/cells_split.spice
runs/run-peakdet.sh runs/2026-12-21-sg13g2-case2-hold-windows leak.sp ff_hot
```

## Windows of the hold bench

| figure | value |
|---|---|
| droop_mv (the bench's figure) | 1.0355 mV |
| first window, 4.54 us to 24.54 us, absolute / signed | 1.0355 mV / +1.0355 mV |
| second window, 4.75 us to 24.75 us, absolute / signed | 0.2775 mV / -0.2775 mV |
| ch at 4.59 us (wr fallen, rd not yet risen) less ch at 4.54 us | +0.082 mV |
| ch at 4.66 us (50 ns after rd rises) less ch at 4.54 us | +1.015 mV |
| ch at 4.75 us less ch at 4.54 us (the step in the first window) | +1.310 mV |
| droop_rate_mv_s | 13873 mV/s |
| idd_ua | 37.30 uA |

Limit of droop_mv: 2 mV. droop_mv, droop_rate_mv_s and idd_ua equal those of signoff's `hold` run of the same netlist at ff_hot to all printed digits.

## Leakage on CH in read, by device

Currents are from `ch` into each device terminal on it, in pA, so a positive current lowers CH. The dummies' figures add their two terminals, and each input pair's figure adds its two units on `ch`. CH is 2.167 pF at this corner.

| device | terminal on ch | ch at 1.0 V | ch at 0.2 V |
|---|---|---|---|
| S1BP | source | -2.814 | -7.175 |
| S1BN | source | +3.023 | -0.318 |
| S1DP (dummy) | drain and source | +13.112 | -4.232 |
| S1DN (dummy) | drain and source | +0.046 | -25.774 |
| R1 | drain | +1.511 | -0.159 |
| AINA1, AINA2 (NMOS input pair) | gate | +0.904 | -7.935 |
| AIPA1, AIPA2 (PMOS input pair) | gate | +13.763 | -9.997 |
| CH | top | 0.000 | 0.000 |
| sum | | +29.546 | -55.590 |
| current of the source holding ch | | +29.546 | -55.590 |
| rate on CH | | -13.6 V/s | +25.7 V/s |
| change over 20 us | | -0.27 mV | +0.51 mV |
| out, mid and midr less ch | | +6.46 mV | +5.51 mV |

## Results

At ff_hot the droop is the read-entry step. `ch` rises 0.08 mV when wr falls, stands +1.02 mV 50 ns after rd rises and +1.31 mV by 4.75 us, then falls 0.28 mV over the next 20 us. The step and the fall are of opposite sign, and the bench's figure of 1.04 mV is the step less 0.28 mV of the leak that follows it in the first window. The second window catches a large leak on its own, so the case's full cancellation cannot pass, but no window shows the step alone: the step of 1.31 mV is over the plan's 1.0 mV line for the read-entry step while the printed droop is 1.04 mV. Both are under the 2 mV limit.

The leakage on CH is 29.5 pA at full scale (CH falls) and 55.6 pA at the bottom of the range (CH rises), under the plan's 100 pA line, and 0.27 mV and 0.51 mV over 20 us, under its 1 mV. The operating point agrees with the bench: the second window's fall of 0.2775 mV in 20 us is 13.9 V/s against 13.6 V/s from the sum of the device currents. The CH model has no leakage element, so CH itself carries no current at the operating point. Every current of the split is the same to the printed digits as on the earlier netlist (sha256 ded073021af6, with the earlier X detector and the Miller plate of 23.485 um square), since neither change has a terminal on `ch`. On that netlist the droop was 1.0361 mV, the step 1.301 mV and the fall after it 0.2675 mV, and `ch` stood 0.07 mV higher 50 ns after rd rose.

Row 31 is not borne out at this corner. `mid` and `midr` sit 6.5 mV (full scale) and 5.5 mV (bottom) above `ch`, within the 5 mV to 20 mV of that row, but the stacks' inner devices on `ch` (S1BP, S1BN and R1) pass only +1.7 pA and -7.7 pA in total. Most of the leakage comes through gates. At full scale the PMOS dummy S1DP (gate on wr, at vss in read) and the PMOS input pair's gates each carry about 13 pA out of `ch`, and at the bottom of the range the NMOS dummy S1DN (gate on wrb, at vdd in read) carries 25.8 pA into `ch`. The dummies' currents flow against their junctions' direction (S1DP's junctions to the n-well at vdd can only feed `ch`, S1DN's junctions to vss can only drain it), so they are gate currents.

The leakage was split at ff 85 C only, and the hold windows were printed at ff_hot only.
