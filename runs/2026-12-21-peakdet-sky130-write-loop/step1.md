# peakdet_sky130: write loop, step 1 (6a47508)

The first of three attempts at the mismatch rows of the extracted SKY130 peak detector. `report.md` in this folder holds the causes, the runs and the figures of every step; this page repeats the step's own line.

| item | value |
|---|---|
| change | the transmission gates on N, from X to Mdn and of S1 five times the minimum width |
| cause aimed at | minimum gates near threshold between 0.8 V and 1.0 V at ss -40 C: N lagged `in`, S1 held M1's drain above CH |
| sigma, worst of the four extreme corners, 50 % / 100 % / 2.5 % | 0.70 / 4.69 / 1.88 mV (5.95 / 6.38 / 2.05 mV before) |
| INL, worst | 0.288 % at ss_cold |
| droop, worst | 7.62 mV |
| bench | `mc` of aff95a8: a 4 us cycle, the pulse 0.5 us after wr rises |
| outcome | the half-scale row met at the four extreme corners; full scale and 2.5 % not |
