# Write-loop crossover at 85 C

Finding 11 of Design review (the first review's smaller points): the write loop's crossover f_c = K gm1 / (2 pi CH) must be at least 12 MHz at every corner, 85 C included, where the weak-inversion gm1 is lowest. This run takes gm1 from the operating points of the input devices in the write phase, settled with `in` at the bottom, the middle and the top of the range, at ss_hot and ff_hot.

| item | value |
|---|---|
| commit | b9254d9 |
| netlist | `cells.spice`, the cells of a `signoff sim ... hold --schematic` run of `build/sky130/spice/peakdet.spice` as built in a `git archive b9254d9` (/tmp/pd9254/src), where the commands below ran |
| deck | `crossover.sp`: three instances, reset until 1 us, write from 1.06 us, `in` ramping from 0.3 V to 0.3 V, 0.9 V or 1.5 V by 4 us; device gm read at 10 us |
| simulator | ngspice-45, one thread, signoff's start-up settings, gmin 1e-15, reltol 1e-4 |

```
runs/run-peakdet.sh runs/2026-12-20-finding11-crossover crossover.sp ss_hot ff_hot
```

gm1 is the first stage's transconductance, gm of the NMOS input device plus gm of the PMOS input device on one side (each device two units). The two sides differ slightly because the stage delivers the bleed current at balance, so gm1 is their mean. K = 2 (M1 over Md; Mn over Mdn is 1), and CH is the model's value at the corner. 12 MHz needs gm1 of 38.2 uS at ss_hot and 33.7 uS at ff_hot with these values of CH.

| corner | CH | in | in - ch | gm NMOS, ch / nn side | gm PMOS, ch / nn side | gm1 | f_c |
|---|---|---|---|---|---|---|---|
| ss_hot | 1.014 pF | 0.3 V | +5.36 mV | 0.09 / 0.10 uS | 44.27 / 41.25 uS | 42.86 uS | 13.46 MHz |
| ss_hot | 1.014 pF | 0.9 V | +0.27 mV | 48.98 / 49.18 uS | 37.68 / 37.56 uS | 86.70 uS | 27.22 MHz |
| ss_hot | 1.014 pF | 1.5 V | +1.28 mV | 52.66 / 53.67 uS | 0.04 / 0.04 uS | 53.20 uS | 16.70 MHz |
| ff_hot | 0.895 pF | 0.3 V | +4.88 mV | 0.23 / 0.25 uS | 44.03 / 41.29 uS | 42.89 uS | 15.26 MHz |
| ff_hot | 0.895 pF | 0.9 V | **-5.75 mV** | 52.91 / 48.40 uS | 38.20 / 41.05 uS | 90.28 uS | 32.12 MHz |
| ff_hot | 0.895 pF | 1.5 V | +0.81 mV | 54.52 / 55.20 uS | 0.18 / 0.18 uS | 55.04 uS | 19.58 MHz |

Limit: at least 12 MHz.

The crossover holds at every level of both corners: 13.5 MHz at the least (ss_hot, bottom of the range, PMOS pair alone) and 27 MHz to 32 MHz where both pairs conduct. One pair alone gives 42.9 uS to 55.0 uS. At ff_hot and 0.9 V the settled `ch` stands 5.75 mV above `in` after the ramp, so there the write loop overshot the ramp's end and held the excess; the other levels settle 0.3 mV to 5.4 mV below `in`. The figures are those of db588dd within 0.11 mV and 0.03 uS; the write phase does not use the output stage.
