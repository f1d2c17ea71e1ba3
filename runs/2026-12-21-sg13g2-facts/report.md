# SG13G2 device figures for the peak detector's sizing

The sizing of the peak detector reads its kit figures from the `SIZING` table of the SG13G2 kit module, whose values were provisional. This run measures them with ngspice on single devices and on the block's SG13G2 schematic netlist. The script `facts.py` writes every deck into the scratch folder named on its command line, runs each with one ngspice thread, parses the printed values and prints the table below. It stops with an error, and prints no table, when ngspice is missing or fails, when a value is missing or not a finite number, when a current has the wrong sign, or when the netlist has lost its `.subckt` line or the tail's multiplier.

| item | value |
|---|---|
| commit | work tree at 83f1ef6 with the SG13G2 port in progress |
| netlist | `build/sg13g2/spice/peakdet.spice` as built in that work tree, sha256 f526ee4b7db098ca2b7099a2159b8b730776a69f79f8f1adc090db81967128ad, with `ch` and `x` added as ports in the scratch copy |
| simulator | ngspice-45, one thread, with signoff's start-up settings (`num_threads=1`, `ng_nomodcheck`, `norefvalue`, `numdgt=10` and the kit's four OSDI models) |
| models | `cornerMOSlv.lib` sections mos_tt, mos_ss and mos_ff, `cornerCAP.lib` cap_typ for the block |
| options | gmin = 1e-15, operating point or DC sweep |
| wall time | 17 s on one core |

```
python3 runs/2026-12-21-sg13g2-facts/facts.py /tmp/sg13g2-facts/run
```

A second run into another scratch folder printed the same table digit for digit.

## Results

The provisional column holds the value that the kit module carried before this run. Sizes are W/L in um. The figures in parentheses are printed by the script for context and are not entries of `SIZING`.

| figure | case | corner | T (C) | measured | provisional |
|---|---|---|---|---|---|
| slope_factor | nmos 1/2 at 10 nA a square | tt | 27 | 1.24 | 1.25 |
| slope_factor | the same, for the specific current | ss | -40 | 1.23 | |
| slope_factor | the same, for the specific current | ff | 85 | 1.26 | |
| pair_slope nmos | side A of the NMOS pair, ch = in = 1.0 V | tt | 85 | 1.36 (PMOS side A carries 5.31 %) | 1.52 |
| pair_slope pmos | side A of the PMOS pair, ch = in = 0.2 V | tt | 85 | 1.59 (NMOS side A carries 31.3 %) | 1.84 |
| pair_slope nmos | side A of the NMOS pair, ch = in = 1.0 V | tt | 27 | 1.39 (PMOS side A carries 0.844 %) | |
| pair_slope pmos | side A of the PMOS pair, ch = in = 0.2 V | tt | 27 | 1.64 (NMOS side A carries 10.9 %) | |
| off_current nmos | 1/1, Vgs = 0, Vds = 1.0 V | ff | 85 | 10.6 nA | 10.6 nA |
| off_current pmos | 1/1, Vsg = 0, Vsd = 1.0 V | ff | 85 | 184 pA | 184 pA |
| off_current nmos, lifted | 1/1, source 0.2 V above gate and bulk, Vds = 1.0 V | ff | 85 | 30.7 pA | |
| switch_conductance nmos | 0.42/0.15, per square | ss | -40 | 138 uS | 138 uS |
| switch_conductance pmos | 0.42/0.15, per square | ss | -40 | 52.2 uS | 52.2 uS |
| vsg_cold | pmos 1/1 diode at 0.25 uA | ss | -40 | 473 mV | 480 mV |
| vsg_cold | pmos 1/1 diode at 0.25 uA | tt | 27 | 394 mV | |
| Vgs | nmos 1/1 diode at 0.25 uA | ss | -40 | 343 mV | |
| Vgs | nmos 1/1 diode at 0.25 uA | tt | 27 | 246 mV | |
| specific_current | nmos 1/2 at 4 uA a square, per square | ss | -40 | 681 nA (IC 5.88) | 750 nA |
| specific_current | nmos 1/2 at 4 uA a square, per square | tt | 27 | 804 nA (IC 4.98) | 980 nA |
| specific_current | nmos 1/2 at 4 uA a square, per square | ff | 85 | 894 nA (IC 4.48) | 1.20 uA |
| bias_unit | tail current / 8, read phase, ch = in = 0.6 V | tt | 27 | 517 nA | 667 nA |
| bias_unit | the same | ss | -40 | 448 nA | |
| bias_unit | the same | ff | 85 | 574 nA | |
| pair_mirror nmos | write phase, ch = in = 0.95 V, 5.91 uA into ch | tt | 85 | 0.927 (Md 3.19 uA) | 0.8 |
| pair_mirror nmos | the same | ff | 85 | 0.951 (Md 3.11 uA) | |
| pair_mirror pmos | write phase, ch = in = 0.25 V, 5.91 uA into ch | tt | 85 | 1.05 (Md 2.81 uA) | 1.0 |
| pair_mirror pmos | the same | ff | 85 | 1.06 (Md 2.79 uA) | |

## How each figure was taken

**slope_factor.** An NMOS of W/L = 1/2 (one finger) is diode-connected with source and bulk at ground and fed 5 nA, which is 10 nA a square. The slope factor is n = Id / (gm kT/q), with Id and gm read from the device's operating point. The same deck runs at ss -40 C and ff 85 C to give the n that the specific current uses at those corners.

**pair_slope.** The block is held in the read phase (wr = 0, rd = 1.2 V, rst = 0) with vdd = 1.2 V, 1 uA into ibias and vrst = 0.15 V, and sources hold `ch` and `in` at the same level. The figure is the sum of Id over the two side-A units of the conducting pair divided by the sum of their gm times kT/q, for AINA1 and AINA2 at 1.0 V and for AIPA1 and AIPA2 at 0.2 V. Note that at 0.2 V the NMOS pair does not turn off. At tt 85 C its side-A units carry 31 % of the PMOS side-A current (11 % at 27 C), because the NMOS tail falls into triode with its drain near 30 mV, while the PMOS pair at 1.0 V carries only 5 %. The block's input gm at the low end of the range is therefore that of both pairs, not of the PMOS pair alone.

**off_current.** Each 1/1 device stands alone with its gate tied to its source. The NMOS has source, gate and bulk at ground and its drain at 1.0 V, and the PMOS has them at 1.2 V and its drain at 0.2 V. The figure is the current in the drain's voltage source, which includes the drain junction. The third device has its gate and bulk at ground, its source at 0.2 V and its drain at 1.2 V. It gives 30.7 pA, the value of the earlier run recorded in Off current of sg13_lv_nmos in the write path, section Drain current.

**switch_conductance.** A 0.42/0.15 NMOS has its gate at 1.2 V, source at 0.15 V, drain at 0.16 V and bulk at ground. A 0.42/0.15 PMOS has its gate at 0 V, source at 1.05 V, drain at 1.04 V and bulk at 1.2 V. The conductance per square is |I| / 10 mV times L/W.

**vsg_cold.** A 1/1 PMOS with source and bulk at 1.2 V is diode-connected and drawn 0.25 uA, and a 1/1 NMOS with source and bulk at ground is diode-connected and fed 0.25 uA. The NMOS Vgs is 246 mV at tt 27 C and 343 mV at ss -40 C, 16 mV and 23 mV above the 0.23 V and 0.32 V of the plan.

**specific_current.** A second diode of the same NMOS in the same deck is fed 2 uA (4 uA a square). With g = gm n kT/q / Id and the n of the same corner, the inversion coefficient is IC = ((2/g - 1)^2 - 1) / 4 and the specific current per square is (Id / 0.5) / IC. Note that the device is not in deep weak inversion at 10 nA a square (IC is near 0.012), so n is read about 1.2 % high and the specific current about 3 % high. With n corrected for that IC and the two solved together, the figures become 656 nA, 778 nA and 868 nA at ss -40 C, tt 27 C and ff 85 C. The table gives the values of the method as specified.

**bias_unit.** The block is in the read phase with `ch` and `in` at 0.6 V. The tail current is the `ids` of XANT divided by its multiplier m = 8, read from the netlist. The kit device's `ids` already includes m, which a standalone check with m = 1 and m = 8 confirmed. The reference diode units XBNA1 and XBNA2 share the 1 uA and carry 0.5 uA each, and a tail unit has their size, so 0.5 uA is the nominal value and the provisional 0.667 uA matches no ratio in the netlist. The spread over the corners follows the tail's drain voltage against the diode's (0.20 V against 0.34 V at ss -40 C, 0.30 V against 0.25 V at tt 27 C, 0.39 V against 0.17 V at ff 85 C).

**pair_mirror.** The block is in the write phase (wr = 1.2 V, rd = 0, rst = 0) with `ch` and `in` at the same level, and the current source `ix 0 x 0` feeds node `x`, swept from -1 uA to 12 uA in 10 nA steps. The current into `ch` is i(vch), which rises through 5.91 uA exactly once in every sweep. At that point, found by linear interpolation, the ratio is the summed |ids| of KB1 to KB4 (M1) over that of KA1 and KA2 (Md), divided by K = 2. At 0.95 V M1's drain sits at 1.05 V, so M1 has only 0.15 V across it against Md's 0.40 V and gives 7 % less than K times Md at tt 85 C. At 0.25 V M1 has 0.90 V across it and its output conductance makes the ratio exceed one. Below ix = 0.5 uA the current into `ch` is a small negative leakage of at most 0.26 uA and is not monotonic, which does not affect the crossing.

## Not measured

Every figure listed above was measured. The other entries of `SIZING` were not taken here: mim_density and mim_density_low are the kit's `cap_cmim` density of 1.5 fF/um2 and its high corner, 1.1 times that, as cornerCAP.lib gives them; leak_on_ch is the plan's 100 pA line; and entry_coupling (then named m1_gate_overlap) comes from the `hold` bench, as the next section says. The block figures hold for the netlist identified above, which was built from a work tree whose SG13G2 port is in progress.

## What the kit module takes

`hinge_cells/kits/sg13g2.py` takes slope_factor 1.24, pair_slope 1.36 (NMOS) and 1.59 (PMOS) at 85 C, pair_mirror 0.93 (the tt figure, the lower) and 1.05, vsg_cold 0.473 V and the three specific currents as measured above, and the off currents and switch conductances as they were. It keeps bias_unit at 0.667 uA: that is the current of a PMOS unit on vbp, whose diode takes the output of the reference's NMOS mirror with about 0.75 V on its drain (1.33 uA where the diode passes 1 uA; 19.2 uA in the 30-unit folding sources at tt on an earlier netlist of the same work tree), and of an NMOS tail unit with 0.8 V on its drain, where the tails conduct alone; the 0.45 uA to 0.57 uA of this run are an NMOS tail unit with 0.2 V to 0.4 V on its drain. The entry coupling (the plan's Cgd of M1 times its gate swing) is 2.0 fF, from the `hold` bench's read-entry step at tt, 1.2 mV on 2 pF at 1.2 V, as recorded in Peak detector on SG13G2, schematic, section Steps of the design.
