# peakdet_sky130: write loop, step 3 (c2e906e, 0eb006b, ddea33d)

The third of three attempts at the mismatch rows of the extracted SKY130 peak detector. `report.md` in this folder holds the causes, the runs and the figures of every step; this page repeats the step's own lines.

| commit | change | sigma, worst of the four extreme corners, 50 % / 100 % / 2.5 % (mV) | INL, worst (%) | droop, worst (mV) |
|---|---|---|---|---|
| c2e906e | the bleed and its read sink one bias unit each (500 nA); md's pmos devices in a row of their own | 0.90 / 3.60 / 1.60 | 0.176 (ff_hot) | 7.57 |
| 0eb006b | K before that row, 2 um between tiers | 1.09 / 2.44 / 2.64 | 0.264 (ff_hot) | 5.17 |
| ddea33d | the Miller plate at the far end of the second tier | 0.83 / 3.30 / 1.92 | 0.230 (ff_hot) | 5.02 |

| item | value |
|---|---|
| cause aimed at | md's pole, which falls with M1's current near turn-off, and the hold node's couplings |
| bench | `mc` of aff95a8: a 4 us cycle, the pulse 0.5 us after wr rises |
| outcome | full scale met at ff_hot alone, the 2.5 % pulse missed at ff_hot; on the documented 15 us cycle the same design misses both at more corners (runs/2026-12-22-peakdet-sky130-mismatch-cycle) |
