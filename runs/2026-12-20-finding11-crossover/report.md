# Write-loop crossover at 85 C

Finding 11 of Design review (the first review's smaller points): the write loop's crossover f_c = K gm1 / (2 pi CH) must be at least 12 MHz at every corner, 85 C included, where the weak-inversion gm1 is lowest. This run takes gm1 from the operating points of the input devices in the write phase, settled with `in` at the bottom, the middle and the top of the range, at ss_hot and ff_hot.

| item | value |
|---|---|
| commit | 594de78 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` |
| deck | `crossover.sp`: three instances, reset until 1 us, write from 1.06 us, `in` ramping from 0.3 V to 0.3 V, 0.9 V or 1.5 V by 4 us; device gm read at 10 us |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15 |

```
./run.sh crossover.sp ss_hot ff_hot
```

gm1 is the first stage's transconductance, gm of the NMOS input device plus gm of the PMOS input device on one side (each device two units). The two sides differ slightly because the stage delivers the bleed current at balance, so gm1 is their mean. K = 4 (M1 over Md; Mn over Mdn is 1), and CH is the model's value at the corner.

| corner | CH | in | in - ch | gm NMOS, ch / nn side | gm PMOS, ch / nn side | gm1 | f_c |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.014 pF | 0.3 V | 10.28 mV | 0.05 / 0.06 uS | 14.36 / 12.68 uS | 13.57 uS | **8.52 MHz** |
| ss_hot | 1.014 pF | 0.9 V | 4.69 mV | 16.47 / 17.77 uS | 12.77 / 12.09 uS | 29.55 uS | 18.56 MHz |
| ss_hot | 1.014 pF | 1.5 V | 8.58 mV | 17.32 / 19.90 uS | 0.10 / 0.09 uS | 18.71 uS | **11.75 MHz** |
| ff_hot | 0.895 pF | 0.3 V | 6.04 mV | 0.14 / 0.16 uS | 13.95 / 12.95 uS | 13.59 uS | **9.67 MHz** |
| ff_hot | 0.895 pF | 0.9 V | 4.15 mV | 17.24 / 18.50 uS | 12.83 / 12.22 uS | 30.40 uS | 21.63 MHz |
| ff_hot | 0.895 pF | 1.5 V | 7.65 mV | 18.05 / 20.53 uS | 0.26 / 0.23 uS | 19.54 uS | 13.90 MHz |

Limit: at least 12 MHz.

Where both pairs conduct the crossover is 18.6 MHz and 21.6 MHz, but where only one pair conducts it misses 12 MHz: 8.5 MHz (ss_hot) and 9.7 MHz (ff_hot) at the bottom of the range, and 11.75 MHz at the top at ss_hot. One pair alone gives 13.6 uS to 19.5 uS, against the 19.1 uS (ss_hot) and 16.9 uS (ff_hot) that 12 MHz needs with these values of CH.
