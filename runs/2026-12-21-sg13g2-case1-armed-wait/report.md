# Armed wait with in below CH at ff 85 C, SG13G2

Case 1 of Design review, section "Second review of the plan": on SG13G2 at ff 85 C a low X left Mn conducting, so that M1 charged CH through the whole write phase while `in` was below V(CH), by about 110 mV to 210 mV over a 10 us armed wait. The fix lifts the sources of Mdn and Mn about 0.2 V above vss, and the plan gives the remaining creep, together with the write path's turn-off tail, a budget of 0.6 mV on SG13G2 (hinge-cells architecture, section "Budgets"). The SG13G2 design as built also has the X detector: DP, a PMOS copy of Md (gate on md, as wide as Md), against DN, a small NMOS sink on the reference's gate (0.15 um by 8 um), on node wx, which is high while M1 conducts. While wx is low, S1's outer half (S1AP and S1AN, gated by wxb and wxc) is open and DM, driven from wx through the low-threshold inverter ID (wxd), ties M1's drain (m1d) to the lifted node.

This run holds CH at three levels, leaves `in` 50 mV below it for a 10 us write, and measures how far CH rises. A second copy of the block without the detector shows what the detector removes.

| item | value |
|---|---|
| commit | 7c4bdaa, netlist sha256 10ac33e45137 |
| netlist | `cells.spice`, a copy of `build/sg13g2/spice/peakdet.spice` of that commit |
| netlist without the detector | `cells_bare.spice` (subcircuit `peakdet_bare`): `cells.spice` with DP, DN, IXN, IXP, IYN, IYP, IDN, IDP and DM removed, S1AP's gate on rd and S1AN's on rdb, as on SKY130 |
| deck | `armed.sp`: six copies of the block, three with the detector and three without, each with its own `vrst` at the level (0.25 V, 0.6 V, 0.95 V) and its own `in` 50 mV below it; rst high to 1 us, wr rising at 1.06 us and high to the end of the wait at 11.06 us, rd low |
| corner | `corners/ff_hot.sp`: the model lines of signoff's SG13G2 `hold` run deck at ff, 1.2 V, 85 C, resistors and capacitors low |
| simulator | ngspice-45, one thread, signoff's start-up settings with the kit's four OSDI models, gmin 1e-15, reltol 1e-4, step at most 20 ns |

```
sed -e '1s/.*/* peakdet_bare, written by sed from cells.spice: the x detector taken out, S1A gated by rd and rdb/' \
    -e 's/^\.subckt peakdet /.subckt peakdet_bare /' -e '/^X\(D[PN]\|I[XYD][NP]\|DM\) /d' \
    -e 's/^XS1AP m1d wxb mid /XS1AP m1d rd mid /' -e 's/^XS1AN m1d wxc mid /XS1AN m1d rdb mid /' \
    runs/2026-12-21-sg13g2-case1-armed-wait/cells.spice > runs/2026-12-21-sg13g2-case1-armed-wait/cells_bare.spice
runs/run-peakdet.sh runs/2026-12-21-sg13g2-case1-armed-wait armed.sp ff_hot
```

The run took 27 s.

## Change of CH during the wait (mV)

"Entry" is CH 1 us after wr rises less its reset level. "Creep" is the rise of CH from 1 us after wr rises (2.06 us) to the end of the wait (11.06 us), which is the figure held against the 0.6 mV budget. "Whole wait" is the rise from wr rising to the end of the wait.

| CH | `in` | with detector: entry | creep | whole wait | without detector: entry | creep | whole wait |
|---|---|---|---|---|---|---|---|
| 0.25 V | 0.20 V | -1.176 | +0.246 | +0.200 | +0.117 | +11.788 | +13.037 |
| 0.60 V | 0.55 V | -0.742 | -0.009 | -0.023 | +0.451 | +10.638 | +11.808 |
| 0.95 V | 0.90 V | -0.844 | -0.194 | -0.222 | +23.194 | +10.056 | +11.161 |

## Write path at the end of the wait

| node | CH 0.25 V | CH 0.60 V | CH 0.95 V |
|---|---|---|---|
| m1d with detector | 0.2187 V | 0.2186 V | 0.2187 V |
| m1d without detector | 0.2619 V | 0.6111 V | 0.9833 V |
| md, with / without detector | | | 1.1987 V / 1.1991 V |
| X, with / without detector | | | 0.178 V / 0.164 V |
| wx, wxb, wxc and wxd with detector | | | 0.0028 V, 1.2000 V, 0.0000 V, 1.2000 V |

## Results

With the detector CH moves by +0.25 mV, -0.01 mV and -0.19 mV over the last 9 us of the wait at the three levels, inside the plan's 0.6 mV at every level. The detector holds S1's outer half open through the wait (wx stays at vss, so wxb at vdd turns S1AP off and wxc low turns S1AN off) and DM holds m1d at the lifted node, 0.219 V, so nothing M1 passes reaches CH. Every change of CH is within 0.001 mV, and m1d within 0.1 mV, of the figures on the earlier netlist (sha256 ded073021af6), whose detector compared DX, a copy of Mdn, with a copy of the bleed on node wy, because both detectors set the same switches through the wait.

Without the detector CH rises by 10.1 mV to 11.8 mV over the same 9 us, about 1.2 mV/us, with M1's gate 0.9 mV below vdd at 0.95 V. That is what the detector removes: the lifted sources turn Mn off, but the current that M1 passes with its gate at vdd still charges CH through the closed S1 at about 17 to 20 times the budget. At 0.95 V the copy without the detector also rises 23.2 mV in the first microsecond of write, which the copy with the detector does not; the cause was not traced.

With the detector CH falls 0.74 mV to 1.18 mV in the first microsecond after reset, before the creep window opens. A pulse above the held level overwrites that fall; its cause was not examined.

Only ff 85 C was run, and only the wait before the peak. The tail after the peak with wr held 2 us is in the wr-edge run (runs/2026-12-21-sg13g2-finding12-wr-edge).
