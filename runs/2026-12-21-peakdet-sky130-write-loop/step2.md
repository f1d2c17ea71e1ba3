# peakdet_sky130: write loop, step 2 (ae02b2b)

The second of three attempts at the mismatch rows of the extracted SKY130 peak detector. `report.md` in this folder holds the causes, the runs and the figures of every step; this page repeats the step's own line.

| item | value |
|---|---|
| change | S1 in the common source of Md and M1, so M1's drain is CH and no switch of S1 sits on CH; K beside CH |
| cause aimed at | the charge that S1's node ran into CH after the peak, different in each sample |
| sigma, worst of the four extreme corners, 50 % / 100 % / 2.5 % | 0.86 / 2.96 / 2.36 mV |
| INL, worst | 0.321 % at ff_hot |
| droop, worst | 4.63 mV |
| bench | `mc` of aff95a8: a 4 us cycle, the pulse 0.5 us after wr rises |
| outcome | full scale and 2.5 % not met; the 2.5 % pulse worse than after step 1 |
