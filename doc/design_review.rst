Design review
=============

The table below is the design review of the plan (hinge-cells architecture).
It was made before any design work by reviewers who had only the requirements
and the plan, and every fault in it was shown on a concrete case worked
through the plan at its worst corner. The plan was changed for each fault.
Each row names the test or run that covers the fault. The rows of the peak
detector were run on its SKY130 schematic, and the oscillator's rows wait for
the oscillator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the first plan X fell to charge CH through Md in the write phase,
       but in the read phase X drove an inverting common-source stage whose
       output went back to N, so the read loop had positive feedback. On
       SKY130, with CH at 0.9 V and ``out`` starting from 0.95 V, ``out`` runs
       away and settles near 1.7 V, which is 67 % of the range.
     - Blocks the block.
     - X now rises while ``in`` is above V(CH). In the write phase it drives
       current into the NMOS diode Mdn, and the two mirrors (Mn into Md, Md
       into M1) pass that current into CH, which leaves a single integrator
       in the loop. In the read phase the two-stage op-amp is non-inverting
       from CH to ``out``.
     - DC sign test on the schematic in both phases with 10 mV steps
       (runs/2026-12-20-finding01-sign): CH rises in write, and ``out``
       follows CH with unit gain in read.
   * - 2
     - The write path was too weak for the write current. M1's path was
       0.42/2 on SKY130 and a stack of 0.15/4 on SG13G2. At ss -40 C these
       carry 1.7 uA (with a gate floor of 0.3 V) and 0.77 uA, while 4.4 uA
       and 5.9 uA to 12 uA are needed, so a full-scale SG13G2 pulse is held
       several hundred mV low.
     - Blocks the block.
     - M1, S1 and Md are sized to carry the peak current at ss -40 C with
       VDD minus vin_hi across M1 and S1 and the gate of Md at least 0.3 V
       above vss. Leakage is kept low by stacks whose middle node follows
       ``out``, and never by narrow devices.
     - Sizing test against one ngspice operating point at ss -40 C, and the
       ``peak`` bench at full amplitude (runs/2026-12-20-finding02-write-path,
       ``test_lifted_node_and_write_path_at_ss_cold``). M1 carries more than
       the peak current, and S1 takes about 0.3 V of the headroom at the
       largest current.
   * - 3
     - A bleed current was drawn from Md in the write phase only. M1 then
       turns off only once the first stage supplies the bleed, so CH stops
       I_b/gm1 above the peak (8 mV to 12 mV on SKY130). Because gm1 doubles
       where the two input pairs overlap, about 3 mV of INL remains, and the
       read phase does not remove it.
     - Misses peak error and INL.
     - The write path carries no standing current. The mirror poles are
       sized at the largest M1 current, and the turn-off overshoot from a
       behavioural loop model (+1 mV to +1.7 mV on SKY130, +0.5 mV to
       +0.8 mV on SG13G2) has its own budget line.
     - ``peak`` bench INL at all five corners (runs/2026-12-20-finding03-inl,
       runs/2026-12-20-peakdet-sky130-schematic). The design as built draws
       a standing current from the write path after all, and cancels it in
       read (review of the write path below).
   * - 4
     - The CH/10 fault could not fail the droop row. With the droop taken
       inside the read window no switching edge falls in it, and the leakage
       on a tenth of CH moves it by 0.24 mV on SKY130 and 0.18 mV on SG13G2,
       far below 2 mV. A fault that is never caught stops every release.
     - Blocks the release.
     - The droop runs from just before wr falls to 20 us later at the ``ch``
       label, so it contains the read-entry step (about 1 mV, and ten times
       that with CH/10). The droop has its own short ``hold`` bench. Case 2 of
       the second review below changes how this figure is printed.
     - ``ch_tenth_droop`` and ``ch_tenth_error`` faults on the schematic,
       both caught (runs/2026-12-20-peakdet-sky130-schematic).
   * - 5
     - The SKY130 leakage figures came from ngspice's gmin. A 1/1
       nfet_01v8 at 1.5 V passes 1.54 pA with the default gmin and 0.04 pA
       with gmin at 1e-18, so the droop-rate stretch row (250 mV/s) would
       show more than 1 V/s that the devices do not produce.
     - Degrades margin.
     - Every configuration sets gmin to 1e-15 in its [spice] options, and
       the table of device figures was measured again at that value.
     - Droop-rate cross-check (leakage operating point divided by CH) at
       gmin 1e-15 (runs/2026-12-20-finding05-gmin,
       runs/2026-12-20-peakdet-benches). The leakage gives about 15 mV/s to
       20 mV/s at full scale and about 210 mV/s at the bottom of the range.
   * - 6
     - A slow reset went unseen. With the narrow SG13G2 reset stack and
       4 pF at ss -40 C, CH falls from 1.0 V only to 0.239 V in 2 us. A 2 %
       pulse after a full-scale one then reads 23 mV high (2.9 % of the
       range), but a bench with rising amplitudes overwrites the remainder
       every time.
     - Misses peak error.
     - The ``peak`` bench steps its amplitudes downwards. The sizing code
       limits the reset on-resistance to t_rst / (9.5 CH) at ss -40 C.
     - ``peak`` bench with falling amplitudes, and the reset-resistance
       sizing test (runs/2026-12-20-finding06-reset,
       ``test_reset_resistance_at_ss_cold``). CH comes within 0.1 mV of ``vrst`` in
       about 90 ns.
   * - 7
     - The layout check could not form mirror or capacitor groups. Keyed by
       the gate net, a 1:4 mirror has a single member and a capacitor array
       has no gate, so a clean cell fails or its groups are dropped without
       a check.
     - Blocks the layout check.
     - Each member is keyed by the terminal that sets it apart (the gate
       for a pair, the drain for a mirror, the top plate for a capacitor
       group). MIM units are found from the capacitor layer, and centroids
       are weighted by unit area.
     - ``test_clean_cell_passes``, ``test_unit_moved_to_the_limit_passes``
       and ``test_unit_moved_past_the_limit_fails`` on the pair, the 1:4
       mirror and the 1:2:4 array of both kits, which form each member by its
       key terminal, and ``test_mirror_centroids_by_hand``.
   * - 8
     - The oscillator was centred on 10 MHz without its delay and
       parasitics. A 2 C Vth / I of 100 ns, plus 2 t_d of 4 ns and 5 fF of
       node capacitance, gives 106.5 ns (9.39 MHz), below the 9.5 MHz row.
       The SKY130 MIM perimeter adds another 7.6 fF.
     - Misses frequency at tt.
     - Each half period is sized as 50 ns minus t_d, with the node and
       perimeter capacitance counted (about 192 fF on the node, 90 um2 of
       MIM on SKY130 and 120 um2 on SG13G2).
     - Hand period against one extracted ``osc`` run at tt. Not run yet.
   * - 9
     - CI could not finish within 60 minutes on two cores. The plan's own
       table came to 124 CPU minutes, signoff made about 200 runs for each
       kit (160 of them Monte Carlo), and every SKY130 run spends 9 s
       loading models.
     - Blocks CI.
     - Runs are counted for each configuration against a budget of 100 CPU
       minutes. The hold has its own short bench, Monte Carlo and
       oscillator transients last a few microseconds, the primitives'
       stretch Monte Carlo uses 20 samples, and CI runs two configurations
       at a time.
     - CI time and slowest bench, reported at every landing; the peak
       detector's CPU minutes are counted in runs/2026-12-20-peakdet-benches.
   * - 10
     - The CH equation did not agree with the current budget. Leakage over
       0.5 mV gives 8 pF on SG13G2, which needs 56 uA in the first stage and
       70 uA in all. The right-half-plane zero of the read stage also needs
       gm2 near 3 gm1, which the 10 uA in the budget did not provide.
     - Misses supply current.
     - The droop is split once, into 1 mV of leakage and 1 mV of read-entry
       step. CH is 1 pF on SKY130 and 2 pF on SG13G2, with leakage kept down
       by the stacks. A triode NMOS in series with the Miller capacitor
       nulls the zero. The currents total 18 uA on SKY130 and 28 uA on
       SG13G2.
     - ``hold`` bench supply current at all five corners, and a phase-margin
       run of the read buffer (runs/2026-12-20-finding10-supply-margin). The
       current is 35 uA to 37 uA at full scale and up to 43 uA at the bottom
       of the range, over the 21 uA budget and under the 60 uA limit, because
       each input pair alone must meet the crossover.
   * - 11
     - Two smaller points. The area of CH was counted without its dummy
       ring, and the write-loop crossover was not required at 85 C, where
       the weak-inversion gm1 is lowest.
     - Minor.
     - CH with its dummy ring is budgeted at about 1300 um2 on SKY130 and
       2400 um2 on SG13G2. The crossover must reach 12 MHz at every corner,
       85 C included.
     - Area row of the ``peakdet`` configurations (after layout), and
       ``test_write_crossover_of_each_pair_at_85c`` with the run
       runs/2026-12-20-finding11-crossover. CH is now one MIM device without
       dummies (row 16).
   * - 12
     - M1 kept charging CH while wr stayed high after the loop stopped,
       because Md's gate rose only through Md's own subthreshold current.
       Between 0.2 us and 2 us after the peak CH rose 4.8 mV to 7.0 mV on
       SKY130, which brought the error budget to its limit.
     - Misses peak error.
     - The plan added a non-latching detector on X. The design as built
       pulls M1's gate up with a standing bleed, so M1 stops as soon as Mn
       carries less than the bleed, and S1 is a transmission gate so that no
       charge drains from its middle node into CH after the peak.
     - ``peak`` with wr falling 0.2 us and 2 us after the peak at all five
       corners, on the nine pulses and on 2 %, 5 % and 10 % pulses
       (runs/2026-12-20-finding12-wr-edge,
       runs/2026-12-20-finding12-small-pulses): within 0.1 mV.
   * - 13
     - A diode-held lifted node follows the NMOS threshold: a 40/1 SG13G2
       diode sized for 0.21 V at ss -40 C sits at 26 mV at ff 85 C.
     - Misses peak error.
     - The node is held by a flipped voltage follower from the gate of a
       long diode, which does not follow the NMOS threshold.
     - runs/2026-12-20-finding13-lift, runs/2026-12-20-lift-entry and
       ``test_lifted_node_at_ff_hot``: at least 0.2 V at ff 85 C with X low,
       and a rise far under 50 mV at the largest write current.
   * - 14
     - The CI count no longer held, because each ``peak`` pulse spans at
       least 13.2 us.
     - Degrades margin.
     - One run of each bench timed and the table recounted in CPU minutes.
       The ``peak`` bench keeps a 5 ns step limit over the whole run,
       because its held values moved with a longer step, and the ``fast``
       bench was shortened to a 5.55 us cycle.
     - runs/2026-12-20-peakdet-benches: about 28 CPU minutes for SKY130 with
       the faults, and the measured CI time of each landing.
   * - 15
     - The floor for Md's gate assumed Mn's source at vss, so a 0.3 V floor
       left Mn 0.1 V with its source lifted.
     - Degrades margin.
     - The floor is 0.3 V above the lifted node.
     - runs/2026-12-20-finding02-write-path and
       ``test_lifted_node_and_write_path_at_ss_cold``: Md's gate sits about
       0.56 V above the lifted node at ss -40 C. The hand figure of this
       headroom is a listed miss (``misses:design_peakdet_md_gate``).
   * - 16
     - CH drawn as a capacitor group with a dummy ring does not fit the
       channel (about 4200 um2 on SKY130 and 13500 um2 on SG13G2).
     - Misses area.
     - CH and the Miller capacitor are each one MIM device without dummies.
     - The ``area_um2`` figure of the ``peakdet`` configurations after
       layout: 18356 um2 for the drawn SKY130 block against the hand
       estimate of about 7000 um2 (runs/2026-12-21-peakdet-sky130-layout).

Second review of the plan
-------------------------

The three cases below were found later by reading the plan and the
specification, with nothing simulated at the time. The fix of each is a rule
written into the description of the part concerned. The premise of case 1
was afterwards measured with single-device operating points
(runs/2026-12-20-review-cases), and the figures in its row come from that
run. Case 2 rests on arithmetic alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 27 9 17

   * - No.
     - Case
     - Severity
     - Fix adopted
     - Status
     - Covered by
   * - 1
     - On SG13G2 at ff 85 C, M1 keeps charging CH when the write path
       should be off. In the write phase with ``in`` below V(CH), X pulls the
       gate of Mn to about 0 V, where a 1/1 sg13_lv_nmos still passes
       10.6 nA at 1.0 V on its drain. Md carries that current and M1
       multiplies it by K = 4, so 42 nA charges the 2 pF of CH at 21 mV/us.
       A narrow device helps little, because 0.15/1 still passes 5.7 nA
       (11 mV/us). After an armed wait of 10 us CH stands 110 mV to 210 mV
       above the baseline, so a 16 mV pulse reads 98 mV to 196 mV high
       against the 8 mV limit, and a captured peak keeps rising until wr falls. The
       leakage budget covers the read phase only and the plan gives no
       length for the write phase, so a ``peak`` bench with short write
       phases passes.
     - Misses peak error.
     - The sources of Mdn and Mn are held about 0.2 V above vss, so a low X
       turns Mn off. A 1/1 Mn then passes 31 pA at ff 85 C, 346 times
       less, and the remaining 0.6 mV over a 10 us wait gets a write-phase
       leakage line in the error budget. The description states the longest
       wait before the peak and the longest after it, and the ``peak`` bench
       uses both. On SG13G2 M1's own off current with its gate at vdd then
       lifts CH by 10 mV to 15 mV over the wait, and the X detector of row 54
       takes it off CH.
     - Built.
     - ``peak`` bench at ff 85 C with the longest stated waits before and
       after the peak (runs/2026-12-21-peakdet-sg13g2-schematic),
       ``test_write_path_off_over_the_armed_wait`` and
       runs/2026-12-21-sg13g2-case1-armed-wait: CH moves +0.25 mV,
       -0.01 mV and -0.19 mV over the wait at 0.25 V, 0.6 V and 0.95 V at
       ff 85 C, and +10.1 mV to +11.8 mV without the detector. The premise
       is measured in runs/2026-12-20-review-cases.
   * - 2
     - The droop figure lets the read-entry step cancel the leakage. On
       SG13G2 at ff 85 C with a full-scale value held, M1's gate rises to
       VDD when wr falls and the PMOS S1 turns off, and both lift V(CH) by
       the budgeted 1.0 mV. A leak of 280 pA to vss then lowers the 2 pF by
       2.8 mV in 20 us. The end points differ by 1.8 mV, so the 2 mV row
       passes although the held value fell by 2.8 mV. The row has no lower
       bound either. If the droop is printed as a fall, the 10 mV upward
       step of the CH/10 fault prints as -10 mV and passes, and with 100 pA
       of leakage the same fault ends where it started under either sign.
     - Misses droop.
     - The ``hold`` bench prints the larger of two absolute changes of V(CH)
       over 20 us. The first starts just before wr falls, and the second
       starts once the read-entry step has settled.
     - Built.
     - ``hold`` bench at all five corners, the ``ch_tenth_droop`` fault on
       the schematic (caught), and runs/2026-12-20-case2-hold-windows, which
       prints both windows at ff 85 C.
   * - 3
     - The layout check misses absent dummies above and below a capacitor
       array. When the whole top row of dummies of the 1:2:4 array is
       removed from the layout and from the description, every row still
       ends in a dummy on both sides, the centroids coincide and the ring is
       closed. The rule that a row must not lack a dummy at either end
       therefore passes, and DRC, LVS and RC extraction cannot show the
       etch mismatch.
     - Misses a layout fault.
     - For capacitor groups the check requires a dummy unit at every grid
       position around the matched units, on all four sides, taken from the
       drawn shapes.
     - Built.
     - ``test_array_without_its_top_dummy_row_fails`` on both kits, with the
       row removed from the layout and from the match file.

Review of the matched rows
--------------------------

The rows of the common-centroid pair were changed while the SKY130
primitives were built. In the extracted ABBA pair (two units a side of
2 um x 2 fingers, 10 uA tail) the systematic offset was 30 uV (NMOS) and
81 uV to 94 uV (PMOS) against the 100 uV limit, and the gate nets differed by
2.9 % in wiring capacitance. The source column at each end of the row carries
one finger's current where every inner one carries two, and in ABBA both
ends belong to side A. The rows are now built of ABBABAAB blocks from four
units a side, and each dummy has its gate and outer column on the ring net
(runs/2026-12-20-hinge-sky130). This change was reviewed once by a reviewer
with only the requirements and the plan, who ran ngspice operating points on
SG13G2 for the leakage and headroom figures and no extraction. The faults
shown are below, numbered on from the second review's cases.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4
     - An odd number of units a side (1, 3, 5) has no common centroid in one
       row or on any full grid, and counts of 6, 10 and so on had no rule.
     - Blocks the block wherever the sizing gives such a count.
     - Odd counts are refused with an error. Counts of 2 mod 4 from 6 on are
       one ABBA followed by ABBABAAB blocks, which keeps each side at one end.
     - ``test_pair_pattern_puts_each_side_at_one_end`` and
       ``test_pair_pattern_refuses_other_counts``.
   * - 5
     - A mirror with two members of odd count (1:1, 1:1:1, 1:3) can't share a
       centroid in one row, for example 1:1:1 as B A C.
     - Blocks the oscillator and any 1:1 mirror of the op-amp.
     - Refused with an error that asks for every count to be doubled (1:1
       becomes B A A B).
     - ``test_mirror_refuses_garbled_ratios``.
   * - 6
     - ABBA is kept for two units a side. Side A then owns both end columns,
       and the offset grows with the tail current, crossing 100 uV near
       11 uA to 12 uA for the PMOS pair above.
     - Degrades margin.
     - Two units a side are left for pairs whose offset cancels (the input
       pairs on CH), and the test cells use four units a side.
     - ``pair`` bench on each pair that uses two units, at its largest tail
       current. Not run yet.
   * - 7
     - A pair whose body is its common source puts the dummies' gate and both
       columns on s, the case in which Magic merged the dummy's terminals and
       unbalanced the end columns.
     - Minor.
     - A row whose source is the ring net is refused.
     - ``test_row_refuses_a_source_on_the_ring``.
   * - 8
     - Matched devices that do not share a source (folded-cascode devices, the
       beta multiplier's degenerated device) would have their sources shorted
       by the shared columns of a row.
     - Blocks the op-amp and the oscillator if drawn so.
     - A row refuses units on two source nets. Such devices are drawn as unit
       MOS devices.
     - ``test_row_refuses_members_on_two_sources``, and LVS of ``opamp`` and
       ``relosc``. Not built yet.
   * - 9
     - A ``pair_off_centroid`` patch that moves one unit splits the shared
       diffusion, so the dummy rule, DRC or LVS can fail even when the
       centroid code is broken.
     - Minor (a weak test).
     - The patch reorders the row instead (ABBABAAB to ABBABABA), which moves
       side A's centroid half a unit pitch from side B's and keeps the row
       whole and clean. The test matches the centroid failure in the report.
     - The ``pair_off_centroid`` fault of both configurations, caught as a
       centroid failure (runs/2026-12-20-layoutcheck).
   * - 10
     - Four units a side of 1 um x 0.5 um on CH give 4 um2 a device, against
       at most 2 um2 on SG13G2. The gate current at ff 85 C rises by about
       20 pA, which adds 0.2 mV of droop over 20 us on 2 pF, and the
       op-amp's offset sigma halves, which tightens the mismatch-ratio goal.
     - Degrades margin.
     - The input pairs on CH use two units a side, or units of at most
       0.25 um2 with fingers of at least 0.30 um.
     - ``test_gate_area_on_the_hold_node`` (2 um2 a side on SG13G2) and
       runs/2026-12-21-sg13g2-case2-hold-windows: the input pairs' gates
       take about 13 pA of the 29.5 pA on CH at full scale, ff 85 C.

The review found no fault in the gradient cancellation of ABBABAAB (equal
first and second moments), in the dummies staying off with the body on vss
or vdd anywhere in the input range, or in their leakage (two SG13G2 NMOS
dummies take about 20 nA from the common source at ff 85 C, which is common
mode).

Port of the primitives to SG13G2
--------------------------------

The first build of every test cell on SG13G2 from the SKY130 drawers was run
through signoff's drc with the kit's maximal deck. The rows below are its
failures, each a rule that the SKY130 drawers had not met, and the change that
cleared it. After the changes the run passed drc, lvs and pex on all 21 cells
(runs/2026-12-20-hinge-sg13g2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The kit names no implant for n+ diffusion (nSD is derived from the
       absence of pSD), so the drawers asked for a layer the kit lacks and
       the build stopped.
     - Blocks every cell.
     - A kind whose implant the kit leaves empty gets no implant shape.
     - drc and lvs of ``hinge_sg13g2``.
   * - 12
     - PMOS gates reached the strip's top and bottom edges with 0.18 um of
       pSD beyond them, against 0.30 um (pSD.i), on every PMOS cell.
     - Blocks every PMOS.
     - The implant of a MOS strip reaches the kit's gate enclosure past the
       strip's ends and its usual enclosure at the sides.
     - drc of ``hinge_sg13g2`` (``pmos_*``, ``pair_pmos``).
   * - 13
     - The p+ ring around NMOS devices put its pSD 0.03 um from the n+
       diffusion (pSD.d, 0.18 um) and within 0.30 um of NMOS gates (pSD.j).
     - Blocks every NMOS.
     - The ring's clearance includes the implant's enclosure of the tap plus
       pSD.j on a kit that names that space.
     - drc of ``hinge_sg13g2`` (``nmos_*``, ``pair_nmos``, ``mirror_nmos_14``).
   * - 14
     - Source and drain straps two Metal1 widths wide (0.32 um) kept 0.18 um
       from the contact columns over more than 1 um, against 0.22 um for lines
       over 0.30 um wide (M1.e).
     - Blocks cells with long straps.
     - The straps keep the kit's wide-metal space.
     - drc of ``hinge_sg13g2``, and the ``spacing_cut`` fault, which now
       moves the straps 80 nm closer and fails drc on both kits.
   * - 15
     - The router grows a via landing pad to the least Metal1 area (M1.d),
       which the row did not know when it placed the gate bar, so the grown
       pad came 0.11 um from the source columns (M1.b).
     - Blocks the rows.
     - The row places its pads at the size that the router draws.
     - drc of ``pair_nmos``, ``pair_pmos`` and ``mirror_nmos_14``.
   * - 16
     - The array's TopMetal1 plane left strips of 1.53 um between the plate
       openings and the stub bands (TM1.a, 1.64 um), and the Metal5 column
       plates, over 10 um wide, kept 0.42 um where 0.60 um is needed (M5.f).
     - Blocks the arrays.
     - The array takes each plate metal's wide-metal space from the kit and
       widens its margins so that every plane strip keeps the top metal's
       width.
     - drc of ``caps_11`` and ``caps_124``, and the caps bench after
       extraction.
   * - 17
     - A 1 um x 1 um MIM is under SG13G2's least MIM (1.145 um a side from
       MIM.f), so the SKY130 size cell had no twin.
     - Minor.
     - The smallest MIM size cell is 1.15 um square on both kits, so one
       description serves both.
     - ``test_one_description_two_kits`` and ``test_sg13g2_mim_least_side``.

Review of the write path as built
---------------------------------

The first schematic of the peak detector (commit 594de78) broke the plan in
one place on purpose. In trial schematics with a detector on X as the plan
has it, the write loop overshot the baseline after reset and chattered on
small pulses, because the currents in Mdn, Mn and Md, and with them their
poles, fall to nothing where the loop stops. These trials were not kept as
run records. The design therefore
draws a standing bleed of about 250 nA through M1's gate node, which stops M1
as soon as Mn carries less than the bleed, and cancels the shortfall it leaves
on CH with a matched sink on X in the read phase. This change was reviewed by
a reviewer who had only the requirements, the plan and a description of the
change, with ngspice runs of the netlist. The faults shown are below, with
the changes made for them at commits 9ba71f7 and db588dd. The figures of
their failing cases come from the reviewer's own decks, which were not kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The cancellation is limited by the Mn:Mdn mirror, not by the two
       bleeds. At tt over 30 seeds the peak error of a 2 % pulse has a sigma
       of 3.09 mV and that of a full-scale pulse 2.62 mV, because I_b / gm1
       is 17 mV to 20 mV where one input pair conducts alone. The ``mc``
       bench's half-scale pulse showed 0.98 mV.
     - Misses mismatch sigma at the ends of the range.
     - K = 2 with tails of 6 uA, which halves I_b / gm1, and Mdn and Mn of
       larger area (2 x 1 um, L = 0.8 um).
     - runs/2026-12-20-mismatch-range: 40 samples at full scale, half scale
       and 2 %, each under 1.5 mV.
   * - 18
     - With S1A and S1B PMOS only, ``mid`` stays about 0.3 V above a low CH
       after the peak and drains into it. wr falling 0.2 us and 2 us after
       a 2 % pulse differ by up to 0.45 mV.
     - Degrades margin, and breaks the plan's 0.1 mV rule.
     - S1A and S1B are transmission gates, with a PMOS and an NMOS dummy on
       CH.
     - runs/2026-12-20-finding12-small-pulses.
   * - 19
     - Parking X on ``lh`` in reset pushes the first stage's current into the
       reference, and the lifted node dips to 0.085 V at write entry at
       ff -40 C.
     - Minor.
     - The park is removed. M1's gate clamp is released over a few hundred ns
       at the start of write instead, so CH approaches the baseline from
       below.
     - runs/2026-12-20-lift-entry: CH sits 3 mV to 6 mV under the baseline
       before every pulse.
   * - 20
     - The read-entry step at full scale is 1.22 mV at ff 85 C, over the
       plan's 1.0 mV line.
     - Degrades margin.
     - None beyond the dummies. The droop row is met.
     - ``hold`` bench at five corners and runs/2026-12-20-case2-hold-windows.
   * - 21
     - The read loop's settling falls inside the droop-rate window, which
       opens 150 ns after rd rises.
     - Minor (a stretch row).
     - None. The window is the specification's. The leakage alone is
       measured from an operating point.
     - runs/2026-12-20-finding05-gmin and runs/2026-12-20-peakdet-benches.

The runs of the first schematic (commit 594de78, whose records stand in the
run folders as committed at 9ba71f7) found three more faults of the same
design, and the trials a fourth.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The write-loop crossover with one pair conducting was 8.5 MHz to
       11.8 MHz at 85 C, under 12 MHz. The weak-inversion gm of the sizing
       code was 31 % to 38 % above the input pairs' simulated gm.
     - Breaks the plan's crossover rule.
     - The sizing code takes a slope factor measured at each pair's bias
       (1.7 NMOS, 2.2 PMOS), CH at its high corner, and M1's share of K at
       the top of the range, where its output conductance leaves about
       0.78 K. Each pair alone gets its own tail.
     - ``test_input_pair_gm``, ``test_write_crossover_of_each_pair_at_85c``
       and runs/2026-12-20-finding11-crossover.
   * - 23
     - The read buffer had 58 degrees of phase margin at ff 85 C with CH at
       0.9 V, where both pairs conduct.
     - Misses the plan's 60 degrees.
     - The Miller capacitor follows the hand rule with the larger gm1 (0.80
       pF). The rule itself asks for 0.92 pF with the simulated gm2, because
       it leaves out the nulling device's zero, and stands as a listed miss
       (``misses:design_peakdet_miller``).
     - runs/2026-12-20-finding10-supply-margin.
   * - 24
     - At ss -40 C CH kept rising between 0.2 us and 2 us after small pulses,
       by up to 0.37 mV.
     - Breaks the plan's 0.1 mV rule.
     - The transmission-gate S1 of row 18.
     - runs/2026-12-20-finding12-wr-edge.
   * - 25
     - A short PMOS tie from ``out`` (at vdd in write) to ``mid`` leaked into
       CH through the closed S1 at ff 85 C, and CH crept upwards during the
       armed wait.
     - Misses peak error at ff 85 C.
     - The ties to ``out`` have a 1 um long PMOS, and ``mid`` goes to ``vrst``
       in reset.
     - ``peak`` bench at ff 85 C (runs/2026-12-20-peakdet-sky130-schematic).

The design at 9ba71f7 was reviewed once more by a reviewer with only the
requirements, the plan and a description of the design, with ngspice runs of
its netlist, whose decks were not kept. The release of M1's gate clamp, the
0.2 us and 2 us agreement, the read loop's small-signal stability, the
transmission-gate S1 and its leakage, and the top of the range at ss -40 C
held. The faults shown are below. Row 26 was mended at b9254d9 and measured
again, and that change was not reviewed once more. The other rows are not
mended.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - 26
     - ``out`` waits at vdd through the write phase, because the output
       stage's gate is held at vss, and the read loop takes 350 ns to 430 ns
       to settle. With a small held value the droop's second window opens
       while ``out`` is still slewing: a 2 % pulse droops 2.17 mV at ss -40 C.
     - Missed droop at the bottom of the range (the specification's bench
       holds a full-scale pulse and met the row).
     - ``out`` is tied to ``lh`` (about 0.9 V) in reset and floats through
       write, and a switch opens the output source outside read, so that the
       read loop starts at most 0.6 V from the held value.
     - runs/2026-12-20-hold-amplitudes: the 2 % pulse droops 0.26 mV at
       ss -40 C, and every amplitude meets 2 mV at every corner.
   * - 27
     - The bleed's PMOS stack is out of saturation when the write loop has
       stopped, because M1's gate then sits within 50 mV of vdd. Write
       delivers 0 nA to 140 nA of bleed while the read sink always takes
       about 245 nA, so every held value reads 0.3 mV to 4 mV high.
     - Degrades margin (peak error 0.31 % and INL 0.12 % at ff 85 C).
     - Take the bleed from a node whose compliance matches the read sink's,
       or give the read sink a replica of the bleed's voltage.
     - ``peak`` bench at five corners.
   * - 28
     - The ``peak`` bench's nine amplitudes miss the worst INL. Sixteen
       amplitudes at ff 85 C give 0.173 %, with 3.5 % and 7.5 % pulses the
       worst.
     - Degrades margin.
     - Row 27 first. More amplitudes in a characterisation run.
     - Not run beyond the review's own deck.
   * - 29
     - The droop at ff 85 C is largest at mid amplitude, 1.80 mV at 60 %,
       against 1.37 mV at full scale, from the input pair's tail coupling to
       CH while ``in`` returns to the baseline.
     - Degrades margin.
     - Smaller input devices on CH, or a compensating capacitance.
     - runs/2026-12-20-hold-amplitudes (50 %: 1.54 mV at ff 85 C).
   * - 30
     - The supply current depends on the held value: 41 uA to 43 uA at the
       bottom of the range against 35 uA to 37 uA at full scale.
     - Minor (the limit is 60 uA).
     - None.
     - runs/2026-12-20-hold-amplitudes.
   * - 31
     - On SG13G2 the stacks on CH leak more than planned, because their
       middle nodes follow ``out``, which sits 5 mV to 20 mV from CH (the
       bleed's read correction and the offset), only 0.65 kT/q at 85 C.
       Estimated at about 140 pA against the 100 pA line.
     - Risk to the SG13G2 droop, not simulated.
     - Longer S1 and reset devices on SG13G2, or middle nodes tied to a node
       that follows CH more closely.
     - runs/2026-12-21-sg13g2-case2-hold-windows: not borne out. The inner
       devices of the stacks pass 1.7 pA (full scale) and -7.7 pA (0.2 V) at
       ff 85 C; the 29.5 pA and -55.6 pA on CH are mostly gate current of
       S1's dummies and the input pairs.

Review of the layout
--------------------

The layout forced changes of the plan: a grid router over the rows besides
the channel router, a floorplan of four tiers with a 335 um mirror row, the
contacts of the block's guard rings, gate bars and plates at a 2 um pitch, and
mirror sources tied to their ring. A reviewer who had only the requirements,
the plan and a description of these changes (at d244431) hunted the cases
below by hand, with nothing simulated. Rows 32 to 41 are the reviewer's cases
with what the extracted block (C extraction, five corners, 40 samples) then
showed; rows 42 and 43 were found in the same runs. The figures are from
runs/2026-12-21-peakdet-sky130-layout, at d244431 (first floorplan) and
60b5084 (ch routed first with the tracks beside it empty, and the hold node's
devices, the input pairs, CH and the write mirrors drawn close together).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - The input pairs' gate channels run ch beside nn, which follows ``in``
       in write and ``out`` in read, so V(CH) steps at read entry by
       C(ch, nn) times the swing over CH (estimated 3.6 mV at full scale for
       3 fF).
     - Misses droop.
     - Not mended. Extracted C(ch, nn) is 2.3 fF at 60b5084. A shield track
       between the pair's nets was tried on a scratch build; C(ch, nn) did
       not fall, so the coupling is not the channel's alone.
     - ``hold`` after extraction: droop 4.5 mV to 6.3 mV at 60b5084.
   * - 33
     - Full-swing nets and ``out`` routed beside ch.
     - Misses droop and peak error.
     - ch is routed first with the grid tracks beside it left empty. At
       d244431 ch had 6.0 fF to ``out`` and 4.3 fF to ``rd``; at 60b5084 no
       net but nn (row 32) has more than 2.1 fF (``anz``).
     - ``hold`` droop 10.9 mV to 15.9 mV at d244431, 4.5 mV to 6.3 mV at
       60b5084.
   * - 34
     - MIM plates beside CH and met2 under the plates couple into CH.
     - Risk to droop.
     - None beyond the 1.2 um band. Extracted C(ch, anz), the Miller plate's
       top, is 2.1 fF at 60b5084.
     - ``hold`` after extraction.
   * - 35
     - Nets that switch at the peak kick X and the folding nodes through
       unmirrored routes; the detector may chatter.
     - Misses peak error.
     - Row 44. In the worst Monte Carlo sample with K = 2 (53 mV) M1's gate
       rose to within 0.1 V of vdd before the peak and then fell back, and CH
       overshot the peak by 36 mV.
     - ``mc`` after extraction: sigma 10.4 mV at 60b5084, 0.42 mV with
       K = 1.
   * - 36
     - Unequal folding-node wiring between the input pairs and the folding
       mirrors.
     - Degrades INL.
     - Not mended. aftl and aftr carry 130 fF and 117 fF of wiring, afbl and
       afbr 81 fF and 76 fF, from trunks along the 335 um and 170 um mirror
       rows.
     - ``peak`` INL 0.50 % to 1.69 % at 60b5084.
   * - 37
     - The 335 um ``AMP`` row: IR drop and gradients.
     - Minor.
     - None.
     - Not measured; ngspice has no distance term.
   * - 38
     - Guard-ring contacts at a 2 um pitch.
     - Minor.
     - None.
     - Not shown by any bench.
   * - 39
     - The area margin on SKY130 is 8 %, and the same floorplan with
       SG13G2's 35 um CH comes to about 22600 um2.
     - Risk to the SG13G2 area.
     - The SG13G2 block needs a mirror drawn in several rows.
     - ``area`` 18356 um2 on SKY130; SG13G2 not drawn.
   * - 40
     - CI time with the RC extraction.
     - Blocks CI.
     - The block is extracted with capacitances alone. 15 us of the ``peak``
       bench took 343 s of CPU on signoff's RC netlist against 5 s on the
       schematic.
     - runs/2026-12-21-peakdet-sky130-layout, and the measured CI time.
   * - 41
     - The grid router is outside the plan, routes matched nets between
       groups without symmetry, and a fault patch reroutes the whole block.
     - Risk.
     - A net that fails in every round stops the build
       (``test_a_walled_pin_is_reported_and_not_dropped``). Three of the first
       fault builds failed, which is no catch: the read buffer's rows were in
       no tier, the unit MOS's spacing fault left a pin no column, and the
       shorted inputs did not route. The spacing fault of the block now
       widens a ring's tap, the read-buffer fault places its rows in two more
       tiers 3 um apart, and the short takes ch's pins as nn's.
     - ``faults`` of ``peakdet_sky130``.
   * - 42
     - The write loop turns off late with the layout's node capacitances:
       every pulse reads 3 mV to 34 mV high against 0 mV to 4 mV on the
       schematic. Taking the wiring capacitance of one net out of the
       extracted netlist at a time (the ``mc`` deck at tt with seed 1, run
       without signoff's ngspice start-up file) brought the error from
       9.3 mV to 1.9 mV for ch, 2.1 mV for ``rd`` and 4.8 mV for md at
       d244431; on a scratch build close to 60b5084, md, m1d, vbp, the
       folding nodes and X led.
     - Misses peak error, INL and mismatch.
     - Row 44. The mirror rows still put 76 fF to 130 fF on the folding
       nodes.
     - ``peak`` and ``mc`` after extraction: peak error 0.34 % to 0.61 %,
       INL 0.11 % to 0.18 % with K = 1.
   * - 43
     - The extracted ``mc`` runs are chaotic: the same deck gives 7.4 mV or
       53 mV for one sample depending on ngspice's compatibility mode, and
       the samples spread from 1.8 mV to 53 mV. In that sample (seed 2, with
       signoff's start-up file) taking out every wiring capacitance gives
       2.0 mV, taking out ch's alone -7.1 mV and md's alone -1.7 mV, and any
       other single net's 13 mV to 54 mV: the write loop's turn-off is
       marginal, so no one parasitic is the cause.
     - Misses mismatch.
     - Row 44.
     - ``mc`` after extraction: sigma 0.42 mV with K = 1.
   * - 44
     - (Change after rows 42 and 43.) K = 2 with the plan's 12 MHz
       crossover leaves the write loop's turn-off marginal once the layout's
       node capacitances are in.
     - Misses peak error, INL and mismatch.
     - K = 1: M1 and Md are both two units of 1 um x 2 fingers (4 um), so
       M1's width and headroom are those of K = 2 and Md carries twice its
       former current; the tails stay at 6 uA, so the crossover halves to
       6.3 MHz at 85 C, and the sizing rule becomes at least 6 MHz. On the
       schematic the peak error falls to 0.14 % to 0.22 % and the 50 ns
       stretch row rises to 40 % to 56 %.
     - ``peak``, ``mc`` and ``fast`` on the schematic and after extraction
       (runs/2026-12-21-peakdet-sky130-layout); the sizing tests.

Row 44 changes the plan's write-loop rule, so it was reviewed once more by a
reviewer with only the requirements, the plan and a description of the
change, with nothing simulated. Its cases follow; none is mended.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - 45
     - The lag at the peak, kappa / (2 (2 pi f_c)^2) of the amplitude, is
       6.1 mV at full scale at 6.3 MHz, against the plan's 1.7 mV share. The
       measured pass may rest on the read-entry step hiding part of the lag,
       which returns once the droop is mended.
     - Risk to peak error.
     - Split each pulse's error into V(CH) before wr falls and the step
       after it.
     - ``peak`` after extraction: 0.34 % to 0.61 %; the split is not run.
   * - 46
     - With CH at its high corner f_c falls to 5.65 MHz, under the 6 MHz
       rule, and the lag to 7.6 mV.
     - Risk to peak error.
     - The sizing rule takes CH's high corner already (the 6.3 MHz is with
       CH high); a corner with passives high at 85 C is not in the
       specification's five.
     - The sizing test of the crossover at 85 C.
   * - 47
     - Where both input pairs conduct gm1 roughly doubles, so the lag steps
       between 0.51 % and 0.13 % of the amplitude across 35 % to 60 % of the
       range: about 1.3 mV to 1.9 mV of INL, which the nine amplitudes can
       miss.
     - Degrades INL.
     - A ``peak`` run from 30 % to 60 % in 2.5 % steps.
     - Not run. The nine amplitudes give 0.11 % to 0.18 % after extraction.
   * - 48
     - At ss -40 C Mdn needs 5.7 uA at the steepest slope, 95 % of one tail,
       and the lifted node sinks about 10 uA against its 50 mV rise limit.
     - Risk at ss -40 C.
     - None.
     - The sizing sweep at ss -40 C (``test_lifted_node_and_write_path_at_ss_cold``,
       now swept to 12 uA into X): M1 reaches the peak current and the lift
       rise holds.
   * - 49
     - Below 4 % to 5 % of the range the Md and Mdn poles stay under 3 f_c at
       their largest current, about 20 degrees of margin for the 2 % pulse.
     - Minor.
     - None.
     - ``peak``'s 5 % and 2 % pulses: -1.4 mV to +3.0 mV after extraction.
   * - 50
     - K = 1 copied to SG13G2 needs about 7.6 uA into Mdn, more than its
       tails, and the 6 MHz floor asks tails of 8 uA to 11.4 uA, 41 uA to
       63 uA in all against 60 uA.
     - Risk to the SG13G2 port.
     - Size the SG13G2 write loop on its own.
     - Row 53: K = 2 on SG13G2; 31.9 uA to 37.3 uA
       (runs/2026-12-21-peakdet-sg13g2-schematic).
   * - 51
     - Once the droop is mended, CH at a tenth raises the read-entry step to
       about 10 mV only, and ch_tenth_error rests on ringing that K = 1 has
       weakened.
     - Risk to a fault.
     - None.
     - ``ch_tenth_error`` after extraction.
   * - 52
     - The 50 ns stretch row moves further out of reach.
     - Minor (stretch).
     - None; the row gates nothing.
     - ``fast``: 39 % to 55 % after extraction.

SG13G2 port of the peak detector
--------------------------------

The SG13G2 schematic was built from the same description and sizing code,
and the design steps below were forced by what it measured on SG13G2
(runs/2026-12-21-peakdet-sg13g2-schematic, section Steps of the design,
whose figures are from ``signoff sim`` at five corners).

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - SKY130's choices carried to SG13G2 (K = 1, CH 2 pF) drew 56.4 uA to
       67.0 uA, because an NMOS mirror at L = 2 um passes 1.29 to 1.37 times
       its reference with 0.8 V on its drain, so every stage ran 30 % over
       its units.
     - Misses supply current.
     - K = 2 on SG13G2 (the sizing code's choice for each kit), and the
       kit's bias unit taken at 0.667 uA, so the unit counts give the
       currents they name.
     - ``hold`` at five corners: 31.9 uA to 37.3 uA;
       ``test_stage_currents_from_the_mirror_units``,
       ``test_mirror_currents_and_output_stage``.
   * - 54
     - With Mn's source lifted (second review, case 1) M1 itself still passes
       184 pA a square at ff 85 C with its gate at vdd: 16 squares lifted CH
       by 12.3 mV to 14.8 mV over a 10 us write with ``in`` 50 mV below it,
       and every small pulse read high.
     - Misses peak error at ff 85 C.
     - An X detector (in its form after row 60: DP, a copy of Md, against a
       small sink) closes S1A while M1 conducts, and otherwise opens it and
       ties M1's drain to the lifted node through DM. The sizing code adds it
       where M1's off current over the armed wait passes the creep budget
       (12.3 mV by hand on SG13G2, 0.07 mV on SKY130, which keeps its design).
     - ``test_armed_creep_decides_the_detector``,
       ``test_m1_off_current_by_hand_at_ff_85c``,
       ``test_write_path_off_over_the_armed_wait`` and
       runs/2026-12-21-sg13g2-case1-armed-wait.
   * - 55
     - The first detector, a copy of Md against a 12 nA sink, had S1A's NMOS
       gate on its node, which fell for hundreds of ns after each peak while
       the dump already conducted: CH lost up to 5 mV after a large peak, and
       the baseline stood 4.6 mV above ``in`` at ff 85 C.
     - Misses INL.
     - A detector whose node moves with the bleed's current (a copy of Mdn
       against a copy of the bleed), S1A's gates driven through inverters and
       the dump's inverter at a low threshold. Row 60 replaced it.
     - ``peak`` at five corners: INL 0.04 % to 0.16 %.
   * - 56
     - SKY130's 16-square output device wanted 0.21 V on its gate at
       ff 85 C, where the folded cascode's output cascode is in triode: the
       read buffer's offset at full scale was -18.6 mV and the peak error
       2.8 %.
     - Misses peak error.
     - A 4-square output device on SG13G2, whose gate sits at 0.32 V there.
     - ``peak`` at ff 85 C: 0.39 %.
   * - 57
     - The read-entry step measured 1.2 mV at tt on 2 pF, over its 1 mV
       share of the droop.
     - Degrades margin.
     - The step's coupling (2.0 fF a volt) is a kit figure of the sizing, so
       CH is 2.4 pF by the plan's rule.
     - ``test_hold_bounds``; ``hold`` at five corners: 0.75 mV to 1.04 mV.
   * - 58
     - The Miller rule with its margin of 2.2 gave a 0.83 pF plate, and the
       read buffer kept only 41.9 degrees at ff -40 C (12 % to 32 % of
       overshoot wherever under 60 degrees), because the output device runs
       in moderate inversion, far under the weak-inversion gm2 of the rule.
     - Breaks the plan's 60 degrees.
     - The SG13G2 choice takes a margin of 4.5: 1.69 pF (33.585 um square).
       The rule with the simulated gms still asks more, a listed miss
       (``misses:design_peakdet_miller_sg13g2``).
     - runs/2026-12-21-sg13g2-finding10-supply-margin: at least 62.8 degrees
       at every corner.
   * - 59
     - The read sink, an NMOS stack on the reference's gate, passes 250 nA
       where the bleed is 333 nA, since the NMOS mirrors gain with drain
       voltage on SG13G2. A sink fed from a copy of the bleed made it worse
       (peak error 0.60 %): in write Mn passes more than Mdn, so M1 starts
       while Mdn carries less than the bleed.
     - Degrades margin.
     - The sink stays on the reference's gate. Against the current in Mdn at
       M1's turn-on it is 18 % high at tt, a listed miss
       (``misses:design_peakdet_read_sink_sg13g2``).
     - ``test_bleed_against_its_read_sink`` and
       ``test_bleed_shortfall_and_its_read_twin``.

The design-review runs were repeated on the SG13G2 schematic, at 7c4bdaa
(each run's record also gives its figures on d474aeb's netlist).

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - Finding
     - SG13G2 run
     - Result
   * - 1
     - runs/2026-12-21-sg13g2-finding01-sign
     - A 10 mV step on ``in`` raises CH by 8.8 mV to 15.7 mV in write, and
       a 10 mV step on CH raises ``out`` by 9.89 mV to 10.13 mV in read, at
       every corner.
   * - 2, 15
     - runs/2026-12-21-sg13g2-finding02-write-path
     - At ss -40 C M1 reaches 8.22 uA on a full-scale pulse against 7.82 uA
       needed with that corner's CH; at 7.09 uA S1 drops 74.4 mV (72.8 mV by
       hand) and Md's gate stands at least 0.518 V above the lifted node.
   * - 3
     - runs/2026-12-21-sg13g2-finding03-inl
     - INL 0.023 % to 0.094 %, the amplitude-dependent part at most
       0.75 mV; every pulse reads 0.59 mV to 3.88 mV high.
   * - 4
     - runs/2026-12-21-peakdet-sg13g2-schematic
     - ``ch_tenth_error`` and ``ch_tenth_droop`` caught on the schematic.
   * - 5
     - runs/2026-12-21-sg13g2-finding05-gmin
     - gmin moves the leakage by at most 0.007 pA. The leakage on CH is
       mostly gate current, up to 55.6 pA at 0.2 V and ff 85 C, and the
       operating point agrees with the hold transient's slope within 1.8 %;
       the droop-rate stretch row misses on the leakage itself (2.8 V/s).
   * - 6
     - runs/2026-12-21-sg13g2-finding06-reset
     - CH falls from 1.0 V to within 0.1 mV of ``vrst`` in 167 ns at
       ss -40 C; the stack is 5.09 kOhm (5.18 kOhm by hand) against 39.8 kOhm.
   * - 10
     - runs/2026-12-21-sg13g2-finding10-supply-margin
     - 31.9 uA to 37.3 uA at full scale and 37.2 uA to 42.7 uA at 2 %; phase
       margin at least 62.8 degrees. The loop gain at 10 Hz is 47.3 dB at
       ff 85 C with CH at 1.0 V, under the plan's 60 dB of the first stage.
   * - 11
     - runs/2026-12-21-sg13g2-finding11-crossover
     - Each pair alone crosses over at 6.25 MHz or more, least for the NMOS
       pair at 1.0 V at ss 85 C, 4 % over the 6 MHz rule.
   * - 12
     - runs/2026-12-21-sg13g2-finding12-wr-edge,
       runs/2026-12-21-sg13g2-finding12-small-pulses
     - wr falling 0.2 us and 2 us after the peak agree within 0.041 mV at tt
       and the ff corners, and differ by up to 0.44 mV at ss -40 C and
       0.51 mV at ss 85 C on every pulse of 50 % and under (row 66).
   * - 13
     - runs/2026-12-21-sg13g2-finding13-lift,
       runs/2026-12-21-sg13g2-lift-entry
     - The lifted node is 0.218 V at ff 85 C with X at vss, rises 4.0 mV to
       23.8 mV at the largest write current, and never falls under 0.217 V in
       a write at ff 85 C; it kicks by 8 mV to 16 mV for a few ns when DM
       closes after a peak.
   * - case 2
     - runs/2026-12-21-sg13g2-case2-hold-windows
     - At ff 85 C the step is +1.31 mV and the leak -0.28 mV over 20 us; the
       printed 1.04 mV is the first window, in which the two still net.

The SG13G2 port was reviewed by a reviewer with only the requirements, the
plan and a description of the change, on the netlist of d474aeb's work tree
before row 58 and before S1A's PMOS gate was restored (its Miller plate was
22.125 um square and S1A's PMOS gate sat on the detector's node), with its
own single-pulse benches, DC sweeps, loop-gain runs and 40-sample Monte Carlo
at ff 85 C and tt (decks not kept). Its cases follow, with what the later
netlists showed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 60
     - The detector of row 55 made the write loop a relay. At ff 85 C with CH
       held at 1.0 V and ``in`` stepped by 0.2 mV, S1A's PMOS half conducted
       while DM still tied M1's drain to the lifted node, and CH was drained
       at up to 750 nA; CH charged in bursts of 4 mV to 6.5 mV. A 24 % pulse
       at ff 85 C gave a peak-error sigma of 0.98 mV over 40 samples, a ratio
       of 0.39 against the 0.25 limit, and INL over dense amplitudes reached
       0.238 % to 0.251 %. The specification's ``mc`` bench (half scale, tt)
       cannot see it. With S1A's PMOS gate restored, as at d474aeb and
       4a9fa70, the drain was still 180 nA and the sigma 0.92 mV (ratio 0.34).
     - Misses mismatch at ff 85 C outside the specification's bench.
     - DP, a copy of Md as wide as Md, against DN, a small sink, so that the
       detector turns on when M1 conducts at all; S1A through IX and IY from
       ``wx``, and DM through ID from ``wx`` with a low threshold, so that S1A
       and the dump are both open between the two thresholds (7c4bdaa).
     - The DC sweep of ``in`` in 0.1 mV steps at ff 85 C (0.2 V, 0.6 V,
       1.0 V), tt and ss 85 C (1.0 V): the charging current never falls as
       ``in`` rises, and CH is never drained by more than 1 nA; 40 samples at
       ff 85 C: sigma 0.19 mV for 24 % and 10 % pulses (ratio 0.07); INL over
       36 amplitudes 0.115 % at ff 85 C and 0.028 % at ff -40 C
       (runs/2026-12-21-peakdet-sg13g2-schematic).
   * - 61
     - The first stage's gain is 24.5 dB to 50 dB against the plan's 60 dB:
       at ff 85 C the X floor XF carries 84 nA and loads X with 2.1 uS, and
       the NMOS output cascode has 0.135 V across it. X differs by 40 mV
       between write and read, about 1.8 mV over the gain against the
       0.2 mV line, and the read offset rises from 4.2 mV to 6.4 mV between
       0.76 V and 1.0 V.
     - Degrades margin (no row missed).
     - Not mended. Weaken or gate off XF in read, raise X's read level, and
       lengthen the cascodes.
     - runs/2026-12-21-sg13g2-finding10-supply-margin (loop gain of both
       stages 47.3 dB at ff 85 C, 1.0 V).
   * - 62
     - The read buffer's phase margin was 32.7 degrees at ff -40 C, 0.6 V.
     - Breaks the plan's 60 degrees.
     - Row 58.
     - runs/2026-12-21-sg13g2-finding10-supply-margin: at least 62.8 degrees.
   * - 63
     - The write-loop crossover at ss 85 C is 8.2 MHz from the simulated
       K gm1 with CH high, against the plan's 12 MHz; by the plan's lag
       formula that is 2.4 mV at full scale against the 1.1 mV line.
     - Degrades margin (the peak error passes).
     - Not mended; the project's rule is 6 MHz since row 44.
     - runs/2026-12-21-sg13g2-finding11-crossover.
   * - 64
     - The read-entry step is +1.23 mV to +1.55 mV against the 1.0 mV line,
       most of it the sag of CH while ``in`` returns to the baseline in write
       (the PMOS tail swings 0.51 V), which comes back when read starts.
     - Minor.
     - Row 57 (CH 2.4 pF): +0.9 mV to +1.3 mV. Restating the line as a sag
       and a net step is left to the plan.
     - runs/2026-12-21-sg13g2-case2-hold-windows.
   * - 65
     - The description of the change sent to the reviewer was wrong in four
       places: the lifted node is 0.154 V at -40 C and 0.241 V at ss 85 C
       (the 0.2 V floor holds at ff 85 C, where it is set), the read sink
       carries 236 nA to 262 nA against the bleed's 318 nA to 345 nA, the
       input units are 4 um wide in two 2 um fingers, and CH ends the armed
       wait 1.1 mV above the baseline at ff 85 C.
     - None (no row missed).
     - Row 59 for the sink; runs/2026-12-21-sg13g2-lift-entry for the
       baseline.
     - This table and Peak detector, section SG13G2.
   * - 66
     - (Found in the design-review runs at 7c4bdaa.) At ss -40 C and ss 85 C
       the detector's node falls slowly through its small sink, and S1A opens
       0.25 us to 0.45 us after the peak; while S1B is still closed its
       switching lowers CH by 0.4 mV to 0.6 mV. With wr falling 0.2 us after
       the peak S1B is open by then, so the two wr edges differ by up to
       0.51 mV on every pulse of 50 % and under.
     - Breaks the plan's 0.1 mV rule (no row missed).
     - Not mended. A sink four times larger (0.15 um x 2 um) brought the two
       edges within 0.014 mV at ss, but the 5 % pulse then read 5.3 mV and
       6.8 mV high at ff -40 C and ff 85 C and the INL rose to 0.52 %, so it
       was taken out. S1A's charge has to be balanced, or the detector made
       fast at ss alone.
     - runs/2026-12-21-sg13g2-finding12-wr-edge,
       runs/2026-12-21-sg13g2-finding12-small-pulses.
   * - 67
     - At ff 85 C CH climbs to 1.8 mV above the baseline at write entry
       before the detector opens S1A, and stands 1.37 mV above it before
       each pulse; at the start of each pulse CH jumps 3.7 mV in 5 ns, the
       charge that M1 put on its own drain while S1A and the dump were both
       open.
     - Degrades margin (the 2 % pulse reads +0.9 mV at ff 85 C).
     - Not mended.
     - runs/2026-12-21-sg13g2-lift-entry.
   * - 68
     - With the Miller plate of row 58 ``out`` is still 21 mV from its
       settled value when the ``hold`` bench's second window opens, so the
       droop-rate stretch row reads the read loop's settling as well as the
       leakage.
     - Minor (stretch row).
     - None.
     - runs/2026-12-21-sg13g2-finding05-gmin.

Write loop across the range on SKY130
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 74
     - At ss -40 C minimum switches passing 0.8 V to 1.0 V were nearly off:
       N lagged ``in``, S1 stored charge on M1's drain. With md's falling
       pole, held values stepped with amplitude and sample (INL 0.26 %,
       sigma 5.95 mV).
     - Misses INL and mismatch.
     - Signal gates five times wider, S1 in Md's and M1's source, a 500 nA
       bleed, K and md's devices beside CH. The full-scale sigma is not met.
     - ``peak`` at twelve amplitudes, ``mc`` at three pulses and five
       corners; runs/2026-12-21-peakdet-sky130-write-loop.

S1 in the source of Md and M1 changes the plan, so the changed plan was
reviewed by a reviewer with only the requirements and the plan, who worked
the write path with the kit's devices and a simple first stage, with sizes
inferred from the plan's figures. Its cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 32 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 75
     - With Md, M1, Mdn and Mn at 0.25 uA a square and L = 1 um (20/1), the
       charge on the Md and M1 gate node (about 0.22 pF) flows through M1
       after X falls: +19.5 mV to +23.8 mV of error and 1.2 % INL at every
       corner. At 4/0.5 the same bench gives 1.7 mV to 3.0 mV and 0.5 % to
       1.2 %.
     - Misses rows at those sizes.
     - The block's Md and M1 are 4 um x 0.25 um. The hand sizing has no
       equation for the gate node's charge or for the pole at the bleed
       current; not added.
     - ``peak`` after extraction: INL 0.068 % to 0.192 %.
   * - 76
     - ``ks`` falls from vdd to ``out`` at read entry and couples into CH
       through M1's source and drain fingers: -1.6 mV for a 20/1 M1 and
       -0.54 mV for 4/0.5 with a 2.5 % pulse held, less at full scale.
     - Degrades margin.
     - Not mended. The step grows as the held value falls, so it is a gain
       error more than INL; keeping S1 closed in read was not tried.
     - ``hold`` holds a full-scale pulse only: droop 3.6 mV to 5.0 mV.
   * - 77
     - With wr falling 0.2 us after a full-scale peak, M1's gate is still at
       1.2 V to 1.4 V and its clamp steps CH through Cgd by +0.8 mV to
       +0.9 mV, since no switch of S1 sits between.
     - Minor.
     - None.
     - Not run on the block.
   * - 78
     - The five-times gate from ``out`` to N passes 11 uS at 1.0 V and
       ss -40 C, and with 20 fF to 45 fF on N costs the read loop 8 to 16
       degrees of phase margin against a wire (a minimum gate passes
       1.6 uS there).
     - Degrades margin.
     - Not mended.
     - Not run on the block.
   * - 79
     - The ``mc`` runs at four more corners and the twelve-pulse ``peak``
       add 21 to 40 CPU minutes to CI by the plan's own timings, over its
       100 CPU minutes and the 60 minutes on two cores.
     - Blocks CI.
     - ``fast`` cut to five pulses; KLU tried and dropped. CI ran c7bbe38
       in 2586 s; this machine's two cores take 4873 s (README).
     - ``.ci/run`` on a clean clone.
   * - 80
     - The documents did not say that figures hold at nominal supply only,
       that the extracted read buffer has far less phase margin, and that one
       crossing misses INL.
     - Misleads users.
     - Stated where each figure stands.
     - No run record.
   * - 81
     - ``mc`` ran a 4 us cycle of its own, and its 2.5 % sigma read low; on
       the documented cycle it misses at four corners.
     - Hides a miss.
     - ``mc`` on the documented cycle; rows binding, misses pending.
     - ``mc``; runs/2026-12-22-peakdet-sky130-mismatch-cycle.
   * - 82
     - The documents called the unmet mismatch rows stretch rows, tied the
       2.5 % miss and the small pulses' steps to ff 85 C, and left out INL
       between amplitudes.
     - Misleads users.
     - Stated where each stands.
     - No run record.
   * - 83
     - The write loop's mend was judged on the 4 us cycle, and raised the
       2.5 % sigma at tt and ff 85 C past its limits.
     - Misses spec.
     - Mend not found in three attempts; rows pending.
     - ``mc``; runs/2026-12-22-peakdet-sky130-small-pulse.
