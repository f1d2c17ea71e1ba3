# Off current of sg13_lv_nmos in the write path

This run checks the premise of case 1 of the second design review (a low X leaves Mn conducting on SG13G2) and the source lift proposed as its fix. Each device in the deck `nmos_off.sp` stands alone with its gate and bulk at 0 V, and the printed figure is the current into the drain terminal, which is what Md would carry. The drain voltage was set to keep Vds at 0.8 V (the SG13G2 input range) and at 1.0 V. With the source lifted to 0.2 V, the gate sits 0.2 V below the source and the bulk stays at vss, so the body effect of the proposed circuit is included.

| item | value |
|---|---|
| commit | work tree before the first commit |
| simulator | ngspice-45, one thread (OMP_NUM_THREADS=1) |
| models | IHP SG13G2 ngspice models, cornerMOSlv.lib sections mos_ff and mos_tt, with the kit's .spiceinit |
| options | gmin = 1e-15, operating point |

The two corners were run from a scratch directory as follows.

```
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
ngspice -b nmos_off.sp
sed 's/mos_ff/mos_tt/; s/^\.temp 85/.temp 27/' nmos_off.sp > nmos_off_tt.sp
ngspice -b nmos_off_tt.sp
```

## Drain current

| W/L (um) | source | Vgs | Vds | ff 85 C | tt 27 C |
|---|---|---|---|---|---|
| 1/1 | 0 V | 0 V | 0.8 V | 9.66 nA | 229 pA |
| 1/1 | 0 V | 0 V | 1.0 V | 10.61 nA | 254 pA |
| 0.15/1 | 0 V | 0 V | 0.8 V | 5.47 nA | 45.6 pA |
| 0.15/1 | 0 V | 0 V | 1.0 V | 5.69 nA | 47.5 pA |
| 1/1 | 0.2 V | -0.2 V | 0.8 V | 25.1 pA | 0.69 pA |
| 1/1 | 0.2 V | -0.2 V | 1.0 V | 30.7 pA | 1.29 pA |
| 0.15/1 | 0.2 V | -0.2 V | 0.8 V | 11.1 pA | 0.11 pA |
| 0.15/1 | 0.2 V | -0.2 V | 1.0 V | 12.1 pA | 0.21 pA |

The tt deck was also run once with gmin at 1e-18, and every printed current was unchanged.

## Consequences for case 1

The 10.6 nA of the plan holds for a 1/1 device at ff 85 C, but only with 1.0 V on the drain. At 0.8 V, which is the full input range on SG13G2, the current is 9.66 nA. The plan's tt figure of 254 pA is likewise the 1.0 V value. Both are labelled in the plan as taken at the full range, so that label should read Vds = 1.0 V.

A narrow device is no remedy. At ff 85 C the 0.15/1 device passes 54 % of the current of the 1/1 device, not the 15 % that its width suggests, so the case's estimate of 3 mV/us for W/L = 0.15 is too low. Through M1 with K = 4 into 2 pF the measured currents give the rates below.

| Mn | source | ff 85 C, Vds 1.0 V | CH after a 10 us wait |
|---|---|---|---|
| 1/1 | 0 V | 21.2 mV/us | 212 mV |
| 0.15/1 | 0 V | 11.4 mV/us | 114 mV |
| 1/1 | 0.2 V | 0.061 mV/us | 0.61 mV |
| 0.15/1 | 0.2 V | 0.024 mV/us | 0.24 mV |

Lifting the source by 0.2 V cuts the current 346 times at 1.0 V and 385 times at 0.8 V for the 1/1 device (469 and 491 times for 0.15/1). At tt 27 C the cut is 197 to 397 times. The remaining 0.6 mV over a 10 us wait with a 1/1 Mn is small against the 8 mV limit but is not zero, so it needs a line in the error budget. Without the lift even tt 27 C is not safe, because the 1/1 device charges CH at 0.51 mV/us and leaves it 5.1 mV high after 10 us.

These figures assume that X reaches 0 V. The low level of the real first stage was not simulated, because the op-amp does not exist yet, and the current rises steeply if X stops above vss. They are also for a 1/1 unit, and Mn of the final design will be wider, with its leakage scaled accordingly.

## Case 2 (arithmetic, not simulated)

A leak of 280 pA on 2 pF for 20 us lowers CH by 280 pA x 20 us / 2 pF = 2.8 mV. With the read-entry step of +1.0 mV the end points differ by 1.8 mV, inside the 2 mV row. For the CH/10 fault the step grows to +10 mV, and a leak at the 100 pA budget now lowers 0.2 pF by 100 pA x 20 us / 0.2 pF = 10 mV, so the end points of the faulty copy can coincide. The two-window figure of the fix gives 2.8 mV for the first case and 10 mV for the second, and both fail the row.
