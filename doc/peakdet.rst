Peak detector
=============

The peak detector holds the peak of a shaped pulse on the hold capacitor CH
and gives it back on ``out`` until the derandomizer reads it. It is the
two-phase configuration of the peak-detector-derandomizer read-out. In the
write phase the op-amp charges CH through the unidirectional current source
M1, and in the read phase the same op-amp buffers CH at the same common mode,
so its offset and common-mode error cancel. The circuit is described once in
``hinge_cells.blocks.peakdet`` and ``hinge_cells.blocks.opamp`` with the sizes
of ``hinge_cells.design.peakdet``, and ``netlist.write`` gives
``build/sky130/spice/peakdet.spice``, and ``layout.build`` draws
``build/sky130/gds/peakdet.gds`` from the same description. The same
description with the SG13G2 sizes gives ``build/sg13g2/spice/peakdet.spice``;
its layout is not drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 16 72

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2. Every simulated figure in this
       document is taken at that supply. At 5 % below 1.8 V and ss -40 C the
       read buffer of the extracted SKY130 block rings on ``out``, and the peak
       error and INL miss their limits. No run record holds that case yet.
   * - in
     - analog input
     - shaped pulse with its baseline at the bottom of the range (0.3 V to
       1.5 V on SKY130, 0.2 V to 1.0 V on SG13G2)
   * - out
     - analog output
     - the held peak, valid in the read phase
   * - ibias
     - current input
     - 1 uA sunk into a diode-connected NMOS
   * - vrst
     - analog input
     - reset level, 50 mV below the bottom of the range in every testbench
   * - wr, rd, rst
     - logic inputs
     - phase controls, active high, full supply swing, never two at once
   * - ch
     - probe label
     - the hold node, for testbenches

Phases
------

.. list-table::
   :header-rows: 1

   * - Phase
     - wr
     - rd
     - rst
     - X drives
     - N
     - M1 gate
     - S1
     - CH
   * - reset
     - 0
     - 0
     - 1
     - nothing
     - ``in``
     - vdd
     - open
     - tied to ``vrst``
   * - write
     - 1
     - 0
     - 0
     - Mdn
     - ``in``
     - Md, released from vdd over a few hundred ns
     - closed
     - charged by M1
   * - read
     - 0
     - 1
     - 0
     - output stage and the read sink
     - ``out``
     - vdd
     - open
     - held

The testbenches run a cycle of 15 us a pulse: reset for 1 us, then the write
phase with a 10 us armed wait before the pulse, wr falling 2 us after the
peak, and the read phase 50 ns later.

Op-amp
------

The first stage is a folded cascode with an NMOS and a PMOS input pair, so
that its input range covers 0.3 V to 1.5 V. Each pair has two units a side in
a common-centroid row (``AIN`` and ``AIP``), side A on CH. The NMOS pair
conducts from about 0.8 V and the PMOS pair up to about 1.0 V, and both
conduct between. The folding sources, the PMOS tail and the output-stage
source share one ratioed mirror on ``vbp`` (``AMP``), and the folding sinks
are a 1:1 mirror (``AMF``). The first-stage output X falls when P (CH) rises.

The output stage is a common-source NMOS with a 12 uA PMOS source. Its gate
``xo`` is joined to X by a transmission gate in the read phase only and is
held at vss otherwise, so that the output device does not load X in the write
phase, and a PMOS switch in series with the source opens outside the read
phase. ``out`` is tied to ``lh`` (about 0.9 V) in reset and floats through the
write phase, so that the read loop starts at most 0.6 V from any held value.
With ``out`` pulled to vdd instead, a 2 % pulse drooped 2.17 mV at ss -40 C,
because the read loop was still settling when the second window opened
(runs/2026-12-20-hold-amplitudes as recorded at 089e53d).

The Miller capacitor is one MIM device in series with a triode NMOS whose
gate is ``rd``, which nulls the right-half-plane zero in read and leaves the
capacitor floating in write.

Write path
----------

In the write phase X reaches the diode-connected NMOS Mdn through a
transmission gate. Mn mirrors Mdn out of the PMOS diode Md, and M1 mirrors Md
with K = 1 into CH. On SKY130 the switch S1 is a PMOS between vdd and ``ks``,
the common source of Md and M1, closed in the write phase alone, and M1's drain
is CH itself. The sources of Mdn and Mn sit on the lifted node ``lift``, about
0.21 V, held by a flipped voltage follower from the gate voltage ``lh`` of a
long NMOS diode, so that X at its lowest turns Mn fully off.

The transmission gates that pass the signal itself in the middle of the range
(from ``in`` and ``out`` to N, and from X to Mdn) are five times the minimum
width on SKY130. Between 0.8 V and 1.0 V a minimum nfet and pfet are both near
threshold at ss -40 C, and such a gate passes only 2 uS there against 314 uS at
0.3 V (runs/2026-12-21-peakdet-sky130-write-loop). S1 sits in the source of Md
and M1 for the same reason: as two such gates on M1's drain it held that node
up to 0.38 V above CH while M1 charged, and the charge ran into CH after the
peak.

A bias unit (a stack of two on SG13G2) pulls Md's gate up with a bleed current
of about 500 nA on SKY130 and 333 nA on SG13G2 at every moment. M1 therefore conducts only while Mn carries more
than the bleed, and M1's gate rises to vdd as soon as X falls below its write
level, which stops the charge into CH without waiting for Md's own
subthreshold current to raise its gate. This current comparison on M1's gate
is the detector on X of the plan. It does not latch, so the loop follows the
baseline during the armed wait.

The bleed makes the write loop stop with the first stage delivering the bleed
current into Mdn, so CH stops about I_b / gm1 below the input, most at the
ends of the range where one pair conducts. In the
read phase an NMOS bias unit (two in series on SG13G2) sinks the same current
from X, so the first
stage delivers it again at the same common mode and ``out`` rises above CH by
the same amount. The two cancel to the mismatch of the bleed, the read sink
and the Mdn:Mn mirror. The bleed keeps Mdn and Mn conducting near the end of
the write, so their poles do not fall with the current. Md's own pole on md
still falls with M1's current. Near the peak of a small pulse M1 carries
about 100 nA or less, the pole lies under the loop's crossover, and on SKY130
the loop charges CH in bursts of 10 mV to 20 mV while md swings between about
1.1 V and 1.7 V. The held value depends on where the last burst ends, so it
steps by a few mV from one small amplitude to the next
(runs/2026-12-21-peakdet-sky130-write-loop) and from one mismatch sample to the
next (runs/2026-12-22-peakdet-sky130-small-pulse). The plan
draws no standing current from the write path. This design draws one on purpose and
cancels it, and the design review records the change.

Reset leaves CH 50 mV below the baseline, and a loop released at full
strength charges it past the baseline. M1's gate clamp is therefore released
by the node ``release``, which a 0.25 uA source charges into a 72 fF MIM
device after wr rises, so that the clamp lets go over a few hundred ns. The
effective bleed thus starts large and falls to its final value while CH
approaches the baseline from below.

An NMOS from vdd with its gate on ``lh`` holds X above about 0.3 V while the
first stage sinks its full current after the peak, so X reaches its read
level soon after ``rd`` rises.

With its gate at vdd M1 still passes its off current. On SKY130 that is
0.44 pA a square at ff 85 C, 0.07 mV over the 10 us armed wait on 1 pF. On
SG13G2 it is 184 pA a square, and M1's 16 squares would lift 2.4 pF by
12.3 mV over the wait; the transient measured 12 mV to 15 mV at ff 85 C on a
first SG13G2 design without a detector. The sizing code therefore adds an X
detector wherever M1's off current over the armed wait passes the creep
budget (0.5 mV on SKY130, 0.6 mV on SG13G2), which is on SG13G2 alone. DP, a
copy of Md as wide as Md, works against DN, a 0.15 um x 8 um NMOS on the
reference's gate (tens of nA), on the node ``wx``, which is high while Md and
so M1 conduct and falls once the bleed has stopped them. Through the
inverters IX and IY ``wx`` closes S1A, and through ID, an inverter with a low
threshold, it opens DM, which otherwise ties M1's drain to ``lift``. M1's off
current then flows into the lifted node, and the open S1A stands between
``lift`` and ``mid`` with both of its gates at least 0.2 V beyond their
sources. As ``wx`` rises, ID switches before IX, so the dump opens before S1A
closes; as it falls, IX switches first; between the two thresholds both are
open, so S1A and the dump never conduct together. A first detector, a copy of
Mdn against a copy of the bleed, let both conduct while its node hovered: CH
was drained through them at up to 180 nA (750 nA with its S1A gate on the
unrestored node), the write loop charged CH in bursts of a few mV, and at
ff 85 C the peak error's sigma over 40 samples reached 0.92 mV for a 24 %
pulse, against 0.19 mV with this detector
(runs/2026-12-21-peakdet-sg13g2-schematic, design review rows 55 and 60).
The small sink makes the detector slow at the ss corners, where S1A opens
0.25 us to 0.45 us after the peak, and wr falling 0.2 us and 2 us after the
peak then differ by up to 0.51 mV (design review row 66).
S1A's NMOS half is 0.5 um long on SG13G2, because it leaks from CH once S1
opens. Like the bleed, the detector does not latch; in the armed wait it
holds CH within a fraction of a mV of the baseline. In read and reset it is
off, so S1A is open in read on both kits.

Hold and reset
--------------

CH is one MIM device of 22.365 um square (1 pF) without dummies, because it
is matched against no other capacitor. Every device on CH in the read phase
is the inner device of a stack whose middle node is tied to ``out``: on SKY130
M1 (middle node ``ks``) and R1 in the reset stack to ``vrst`` (middle node
``midr``). The ties to ``out`` are transmission gates whose PMOS is 1 um long,
because a short PMOS between ``out`` (at vdd in the write phase) and the
middle node leaks tens of pA into CH at ff 85 C. ``ks`` is tied to ``vrst``
through ``midr`` in reset. On SG13G2 S1 is the stack of S1A and S1B between
M1's drain and CH (middle node ``mid``), transmission gates with a PMOS and an
NMOS dummy on CH that take up S1B's charge, because the X detector there dumps
M1's drain to the lifted node.

Sizing
------

.. list-table:: Hand sizing (``hinge_cells.design.peakdet``)
   :header-rows: 1
   :widths: 18 42 20 20

   * - Quantity
     - Equation
     - SKY130
     - SG13G2
   * - CH
     - largest of kT/C at 85 C for 0.1 mV rms, leakage (50 pA on SKY130,
       100 pA on SG13G2) over 20 us within 1 mV, and the read-entry step's
       charge within 1 mV
     - 1 pF (bounds 0.49, 1.0 and 0.54 pF)
     - 2.4 pF, 40 um square (bounds 0.49, 2.0 and 2.4 pF)
   * - largest M1 current
     - CH times the largest slope of a CR-RC^4 pulse of 500 ns (3.69 V/us a
       volt) times the range
     - 4.43 uA
     - 7.09 uA
   * - K
     - a choice of each kit
     - 1
     - 2
   * - input-pair tails
     - each pair alone meets K gm1 / (2 pi CH) of 6 MHz at 85 C with CH at
       its high corner, gm from the slope factor measured at the pair's bias,
       and K reduced by M1's share where each pair conducts alone (0.78 for
       the NMOS pair on SKY130, 0.93 on SG13G2)
     - 6 uA (NMOS), 6 uA (PMOS)
     - 5.3 uA (NMOS), 5.3 uA (PMOS)
   * - write-loop crossover
     - the weaker pair alone, CH at its high corner
     - 6.3 MHz at 85 C, 7.5 MHz at 27 C, 9.6 MHz at -40 C
     - 6.9 MHz at 85 C, 8.2 MHz at 27 C, 10.6 MHz at -40 C
   * - folding sources and sinks
     - the branch current plus half of each tail
     - 9 uA and 9 uA
     - 8 uA and 8 uA
   * - output stage
     - 12 uA from the PMOS mirror
     - NMOS 8 um x 0.5 um
     - NMOS 2 um x 0.5 um
   * - Miller capacitor
     - gm2 / CL at a margin (2.2 unless the kit's choice says otherwise)
       times gm1 / Cc, both pairs conducting, gm2 of weak inversion
     - 0.80 pF (20.04 um square)
     - 1.69 pF (33.585 um square), with the margin at 4.5 for 60 degrees
   * - bleed and read sink
     - one PMOS bias unit's current, and the reference's share, over the
       units in series (one on SKY130, two on SG13G2)
     - 500 nA and 500 nA
     - 333 nA and 250 nA
   * - signal switches (N, X to Mdn)
     - five times the minimum width where a minimum gate nearly opens in the
       middle of the range at ss -40 C
     - 2.1 um nfet, 4.2 um pfet
     - minimum
   * - S1
     - in the source of Md and M1, or two transmission gates on M1's drain;
       its drop at the peak current by the pmos conductance of the kit
     - 4.2 um pfet in the source, 9.3 mV
     - S1A and S1B, 72.8 mV
   * - reset on-resistance
     - at most t_rst / (9.5 CH) at ss -40 C
     - at most 105 kOhm
     - at most 43.9 kOhm
   * - X detector
     - M1's off current at ff 85 C over the 10 us armed wait past the creep
       budget
     - 0.07 mV: none
     - 12.3 mV: DP, DN, DM

The currents come to 36 uA in the read phase at full scale, and 41 uA to 43 uA
with the held value at the bottom of the range, against the plan's budget of
21 uA and the specification's 60 uA. The first stage carries the difference,
because the crossover is met with each pair alone and the input pairs' gm
falls short of the weak-inversion figure.

The hand estimate of the area was about 1050 um2 of MIM devices (CH 500 um2,
Miller capacitor 402 um2, the lift, follower and release capacitors 140 um2),
about 620 um2 of gate area in about 200 MOS devices with their dummies, which
the rows draw in roughly 3000 um2, and the plan's 3000 um2 for guard rings and
channels, so about 7000 um2. The drawn block is 19261 um2 (Layout), because
the folding and output sources share one mirror row 335 um long.

Layout
------

``hinge_cells.floorplan`` draws the block from the description's
``Floorplan``: four tiers of rows from the bottom up, 2 um apart, each row
drawn by its primitive and each MOS row in its own guard ring, and the block
in a p+ ring on vss. K, the PMOS devices on md and ``ks`` (S1, the bleed, M1's
gate clamp and a tie) and CH sit side by side in the second tier, right of the
loose NMOS devices on the hold node, so that ch and md stay short; the Miller
plate is the last in that tier, away from CH. A match group's row routes its
drains in a channel above it and its gates in one below, with the two nets of
an input pair on mirrored tracks. The loose devices of a row sit side by side,
each with room on both sides into which its source strap reaches on the left
and its drain strap on the right. The mirrors whose source is the ring's net
tie every source column to the ring in li1. The five MIM devices are single
plates, the top plate brought out on met4 to a met3 pad.

.. list-table:: Floorplan of the SKY130 block
   :header-rows: 1
   :widths: 10 36 18 18 18

   * - Tier
     - Row
     - Place x, y (um)
     - Size (um)
     - Area (um2)
   * - 1
     - ``AMF``, NMOS folding sinks, 36 + 36 units
     - 0, 0
     - 170.51 x 4.68
     - 798
   * - 1
     - ``AIN``, NMOS input pair
     - 171.78, 0
     - 9.59 x 7.83
     - 75
   * - 1
     - ``BN``, NMOS bias mirror
     - 182.64, 0
     - 33.71 x 5.31
     - 179
   * - 2
     - loose NMOS devices (28), those on the hold node at the right end
     - 0, 9.83
     - 166.54 x 4.66
     - 776
   * - 2
     - ``K``, Md and M1, two units each
     - 167.81, 9.83
     - 7.31 x 5.31
     - 39
   * - 2
     - ``pmos_write``, the PMOS devices on md and ``ks`` (4)
     - 176.39, 9.83
     - 20.57 x 3.69
     - 76
   * - 2
     - ``CH``, ``CL``, ``CS``, ``CF``, ``ACC`` (Miller)
     - 198.23, 9.83
     - 91.89 x 22.65
     - 1386
   * - 3
     - ``BP``, PMOS bias mirror
     - 0, 34.48
     - 43.05 x 5.94
     - 256
   * - 3
     - loose PMOS devices (16)
     - 44.32, 34.48
     - 73.23 x 4.77
     - 349
   * - 3
     - ``W``, Mdn and Mn
     - 118.82, 34.48
     - 12.59 x 5.31
     - 67
   * - 3
     - ``AIP``, PMOS input pair
     - 132.68, 34.48
     - 7.31 x 8.85
     - 65
   * - 4
     - ``AMP``, PMOS folding sources, tail and output source, 72 units
     - 0, 45.33
     - 334.89 x 5.94
     - 1989
   * - block
     - with the outer ring
     - -2.65, -2.71
     - 340.18 x 56.62
     - 19261

.. image:: peakdet_sky130.png
   :alt: the SKY130 peak detector, drawn by doc/picture.py from the built GDS

The picture is drawn by ``doc/picture.py`` from the built GDS in the kit's
layer colours.

Between rows, ``hinge_cells.route.maze`` routes every net on a grid over the
rows: met2 vertical and met3 horizontal at a 0.63 um pitch, wires 0.37 um and
0.33 um wide, so that any two grid wires keep their space. Each pin is reached
by a via and a met2 stub to the nearest free node; a pin narrower than a via's
reach takes a short jog to its column. Nets are routed one at a time, those
with fewer pins first and the supplies last, and the nets that fail go first
in the next round, for eight rounds at most. A net that still fails stops the
build. ch goes first, and the grid tracks beside its wires are left empty.
Unrelated met3 keeps 1.2 um from a MIM bottom plate (capm.2b). The inputs'
matched nets between groups (the folding nodes) are not on mirrored tracks
there; the plan's channel router serves two rows only.

Inside the block the contacts of the guard rings and the gate bars, and the
top-plate vias, lie at a 2 um pitch where the primitives otherwise use their
least pitch. ``ch`` and every net that tells the members of a group apart are
named in the top cell, ``ch`` for the testbenches and the others for the layout
check, whose match file gives each group the box it is drawn in, so that loose
devices on a member's net are left out.

signoff extracts the block with Magic's capacitances alone (``parasitics =
"c"``), against the plan, which asks for RC extraction of every block with MOS
devices. signoff's RC netlist of the block ran the ``peak`` bench about 30
times slower than its C netlist: on a scratch build with the contacts at a
6 um pitch, 15 us of the bench took 343 s at tt, against 5 s on the schematic,
so five corners, 40 samples and the faults can't fit the CI budget. On the
block at d244431 the RC and C netlists gave the same droop at tt (13.28 mV and
13.27 mV) and a nominal ``mc`` error of 8.0 mV and 9.2 mV
(runs/2026-12-21-peakdet-sky130-layout).

Measured on the schematic
-------------------------

The figures below are signoff's (``signoff sim --schematic``), on the schematic
netlist of the design at ddea33d (runs/2026-12-21-peakdet-sky130-write-loop).

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak error (%)
     - INL (%)
     - Droop (mV)
     - Supply (uA)
   * - tt 27 C
     - 0.161
     - 0.093
     - 0.71
     - 36.00
   * - ss -40 C
     - 0.178
     - 0.114
     - 0.52
     - 35.11
   * - ss 85 C
     - 0.167
     - 0.076
     - 0.84
     - 36.34
   * - ff -40 C
     - 0.149
     - 0.130
     - 0.61
     - 35.41
   * - ff 85 C
     - 0.215
     - 0.045
     - 1.03
     - 36.70
   * - limit
     - 1
     - 0.25
     - 2
     - 60

At tt over 40 fixed-seed samples the peak error of a half-scale pulse has a
sigma of 0.66 mV against 1.5 mV, and the op-amp's own offset a sigma of
4.64 mV, a ratio of 0.143 against 0.25. A full-scale pulse has a sigma of
2.10 mV at tt and up to 4.02 mV at ss -40 C on the schematic too. The two
stretch rows are missed: at 50 ns peaking the error is 40 % to 56 % of the
range, because the write loop's crossover is near 6 MHz, and the droop rate at
27 C reads about 2.5 V/s, because the bench's second window opens 150 ns after
rd rises while the read loop is still settling. The leakage on CH alone gives
about 15 mV/s at full scale and 214 mV/s at the bottom of the range
(runs/2026-12-20-finding05-gmin, before S1 moved into the source of Md and
M1).

Measured after extraction
-------------------------

The figures below are signoff's, on the C extraction of the block as drawn
since ddea33d, with the ``peak`` bench at xmu = 0.3, beside the same benches
run on the schematic netlist outside signoff
(runs/2026-12-21-peakdet-sky130-write-loop, section Integration). Every
binding row is met but the droop and the mismatch row at full scale and for a
2.5 % pulse, which stand unmet in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak error (%), schematic / extracted
     - INL (%)
     - Droop (mV)
     - Supply (uA)
   * - tt 27 C
     - 0.140 / 0.441
     - 0.099 / 0.095
     - 0.71 / 4.24
     - 36.00 / 35.99
   * - ss -40 C
     - 0.233 / 0.325
     - 0.120 / 0.130
     - 0.52 / 3.62
     - 35.11 / 35.09
   * - ss 85 C
     - 0.139 / 0.526
     - 0.084 / 0.068
     - 0.84 / 4.35
     - 36.34 / 36.31
   * - ff -40 C
     - 0.160 / 0.345
     - 0.137 / 0.140
     - 0.61 / 4.14
     - 35.41 / 35.42
   * - ff 85 C
     - 0.186 / 0.604
     - 0.053 / 0.192
     - 1.03 / 5.02
     - 36.70 / 36.70
   * - limit
     - 1
     - 0.25
     - 2
     - 60

The INL is taken over the ``peak`` bench's twelve amplitudes; small pulses
between those amplitudes can read a larger INL. On the same netlist the
undamped trapezoidal rule, which ran through at the five corners on SKY130,
reads the held values from 0.7 mV lower (2 % at ff 85 C) to 0.8 mV higher
(full scale at ss -40 C), and the INL 0.063 % to 0.230 %. The Monte Carlo
sigma of the peak error over 40 samples at tt and 20 at the other corners,
with its ratio to the op-amp's own offset sigma from the same runs, at the
three pulses of the ``mc`` bench on the documented cycle
(runs/2026-12-22-peakdet-sky130-mismatch-cycle):

.. list-table::
   :header-rows: 1

   * - Corner
     - 50 % (mV, ratio)
     - 100 %
     - 2.5 %
   * - tt 27 C
     - 0.69 (0.150)
     - 2.13 (0.321)
     - 1.66 (0.284)
   * - ss -40 C
     - 0.85 (0.128)
     - 3.35 (0.447)
     - 1.59 (0.233)
   * - ss 85 C
     - 0.47 (0.093)
     - 1.60 (0.213)
     - 1.23 (0.175)
   * - ff -40 C
     - 0.62 (0.106)
     - 2.47 (0.330)
     - 1.58 (0.243)
   * - ff 85 C
     - 0.46 (0.091)
     - 1.28 (0.171)
     - 2.19 (0.327)
   * - limit
     - 1.5 (0.25)
     - 1.5 (0.25)
     - 1.5 (0.25)

The mismatch row is not met at full scale at tt, ss -40 C, ss 85 C and
ff -40 C, nor for a 2.5 % pulse at tt, ss -40 C, ff -40 C and ff 85 C. At full
scale the first stage slews on the pulse's steepest part: the nmos pair's
6 uA tail gives M1 3 uA to 4.5 uA where CH needs about 5 uA at ss -40 C, and
CH catches the peak late by an amount that changes from sample to sample.
For a 2.5 % pulse the write loop charges CH in bursts near the peak (Write
path), which add about 1.0 mV at tt and 2.0 mV at ff 85 C in quadrature to
the static part (1.29 mV and 0.90 mV with the pulse eight times slower), at tt
mostly the mismatch of the bleed, its read sink and their references
(runs/2026-12-22-peakdet-sky130-small-pulse). These rows stand
unmet in ``signoff/pending``. The area is 19261 um2 against 20000 um2. The
50 ns stretch row reads 39 % to 54 %, and the droop rate at 27 C 18970 mV/s.

The extracted parasitics move the droop, the peak error and the INL. ch
carries 72 fF of wiring, 55 fF of it to vss, which only adds to CH; its
couplings to nets that move at read entry (nn 2.5 fF, the folding node aftr
2.3 fF, ``ks`` 2.0 fF, ``out`` 1.4 fF) make the read-entry step that the
droop's first window holds, 3.6 mV to 5.0 mV, which also lifts every held
value by a few mV. The write loop's nodes carry 30 fF of wiring on md, 20 fF
on dn, 23 fF on X and 70 fF to 121 fF on the four folding nodes, whose trunks
run the length of the 335 um and 170 um mirror rows; K = 1 keeps the
crossover low enough for the turn-off to settle with them (design review,
rows 42 to 44). ``out`` carries 99 fF beside the bench's 1 pF load. The
supply current does not move.

The read buffer's phase margin is much lower after extraction than on the
schematic, where it was 66.6 degrees or more at b9254d9, before the write
loop's mend (runs/2026-12-20-finding10-supply-margin). By reasoning, the
mend's wider signal gates lower the schematic's margin too (design review, row
78), and it has not been measured since. A small step on a held CH overshoots
at tt. At fs -40 C, a corner that the specification does not name, the read
buffer oscillates. No run record holds the extracted margin or these two cases
yet.

SG13G2
------

The SG13G2 netlist comes from the same description and sizing code. The
sizing reads the kit's figures from ``hinge_cells/kits/sg13g2.py``, measured
in runs/2026-12-21-sg13g2-facts, and the choices that the code leaves to each
kit from ``CHOICES``: K = 2, input units 4 um x 0.25 um (two 2 um fingers, so
2 um2 of gate a side on CH), M1 and Md 0.5 um long, a 2 um x 0.5 um output
device, S1A's NMOS half 0.5 um long, and a Miller margin of 4.5, which keeps
the read buffer's phase margin at 62.8 degrees or more where 2.2 left 41.9
degrees at ff -40 C (runs/2026-12-21-sg13g2-finding10-supply-margin). With
K = 1, as on SKY130, the tails that meet 6 MHz would have drawn 56 uA to
67 uA; the 16-square output device
of SKY130 wanted 0.21 V on its gate at ff 85 C, where the folded cascode's
output cascode is in triode, and the read buffer's offset reached -18.6 mV.
On SG13G2 an NMOS mirror with L = 2 um passes 1.29 to 1.37 times its
reference with 0.8 V on its drain, so a bias unit is taken at 0.667 uA.

.. list-table:: Kit figures of the sizing
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - SKY130
     - SG13G2
     - SG13G2 source
   * - supply, range
     - 1.8 V, 0.3 V to 1.5 V
     - 1.2 V, 0.2 V to 1.0 V
     - the specification
   * - off current of a 1/1 device at ff 85 C, NMOS / PMOS
     - 2.3 pA / 0.44 pA
     - 10.6 nA / 184 pA
     - runs/2026-12-21-sg13g2-facts
   * - the same with the gate 0.2 V beyond the source
     -
     - 30.7 pA / 12.5 pA
     - runs/2026-12-21-sg13g2-facts, the plan
   * - input pairs' slope factor at 85 C, NMOS / PMOS
     - 1.7 / 2.2
     - 1.36 / 1.59
     - runs/2026-12-21-sg13g2-facts
   * - M1's share of K, NMOS pair alone / PMOS pair alone
     - 0.78 / 1.0
     - 0.93 / 1.05
     - runs/2026-12-21-sg13g2-facts
   * - switch conductance per square at ss -40 C, NMOS / PMOS
     - 129 uS / 23.3 uS
     - 138 uS / 52.2 uS
     - runs/2026-12-21-sg13g2-facts
   * - read-entry coupling into CH per volt
     - 0.3 fF
     - 2.0 fF
     - runs/2026-12-21-peakdet-sg13g2-schematic
   * - leakage on CH allowed for
     - 50 pA
     - 100 pA
     - the plan

The X detector, the dump and the longer S1A half are drawn on SG13G2 alone,
because only there does M1's off current matter (Write path). A 10 us write
with ``in`` 50 mV below CH at ff 85 C moves CH by +0.25 mV, -0.01 mV and
-0.19 mV from 1 us after wr rises, with CH at 0.25 V, 0.6 V and 0.95 V, against
the creep budget of 0.6 mV, and by +10.1 mV to +11.8 mV without the detector
(``test_write_path_off_over_the_armed_wait``,
runs/2026-12-21-sg13g2-case1-armed-wait).
Every device on CH in read is the inner device of a stack whose middle node
is tied to ``out``, as on SKY130. The leakage on CH in read is at most
55.6 pA (0.2 V held, ff 85 C), 75 % to 97 % of it gate current of the input
units and of S1's dummies (runs/2026-12-21-sg13g2-finding05-gmin).

Measured on the SG13G2 schematic
--------------------------------

The figures below are signoff's, on the schematic netlist as sized since
7c4bdaa (runs/2026-12-21-peakdet-sg13g2-schematic), with the peak error and
INL of the twelve-pulse ``peak`` bench at xmu = 0.3
(runs/2026-12-21-peakdet-sky130-write-loop, section Integration).

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak error (%)
     - INL (%)
     - Droop (mV)
     - Supply (uA)
   * - tt 27 C
     - 0.366
     - 0.029
     - 0.94
     - 34.32
   * - ss -40 C
     - 0.221
     - 0.024
     - 0.75
     - 31.89
   * - ss 85 C
     - 0.403
     - 0.030
     - 0.97
     - 33.47
   * - ff -40 C
     - 0.309
     - 0.026
     - 0.91
     - 35.29
   * - ff 85 C
     - 0.451
     - 0.028
     - 1.04
     - 37.30
   * - limit
     - 1
     - 0.25
     - 2
     - 60

At tt over 40 fixed-seed samples the peak error of a half-scale pulse has a
sigma of 0.16 mV against 1.5 mV, and the op-amp's own offset a sigma of
2.73 mV, a ratio of 0.060 against 0.25; at ff 85 C the sigma is 0.19 mV for
24 % and 10 % pulses. Every pulse of the ``peak`` bench reads 0.5 mV to 3.6 mV
high, rising with the amplitude but for steps under 0.1 mV among the small
pulses, and the INL over 36 amplitudes is 0.115 % at ff 85 C. The stretch rows
are missed: 33 % to 52 % at 50 ns peaking, and 3350 mV/s of droop rate at
27 C, of which the leakage itself on SG13G2 gives 2.8 V/s at full scale
(runs/2026-12-21-sg13g2-finding05-gmin). The layout is not drawn, so the rows
stand in ``signoff/pending`` with these figures, and the area row has no
figure. By hand the MIM devices take about 2900 um2 (CH 1600 um2, the Miller
plate 1128 um2, the lift, follower and release plates 140 um2), twice
SKY130's, and the SKY130 floorplan, whose 335 um mirror row already sets its
width, would pass 20000 um2 with them (design review, row 39).

Testbenches
-----------

The decks in ``benches/peakdet`` serve both kits. They read ``{vdd}``,
``{vin_lo}`` and ``{vin_hi}``, feed 1 uA into ``ibias`` from the vdd source,
load ``out`` with 1 pF, and take their pulses from the unit-amplitude
CR-RC^4 files that ``python -m hinge_cells.pulses`` writes into
``tests/cases/pulses``.

.. list-table::
   :header-rows: 1
   :widths: 14 52 34

   * - Bench
     - Stimulus
     - Figures
   * - ``peak``
     - twelve pulses of 100 % down to 2 % of the range (100, 85, 70, 58.33, 50,
       45.83, 35, 20, 10, 5, 2.5 and 2 %), one 15 us cycle each
     - ``error_pct``, ``inl_pct`` (by ``figures.py``)
   * - ``hold``
     - one full-scale pulse held for 20 us
     - ``droop_mv``, ``idd_ua``, ``droop_rate_mv_s``
   * - ``mc``
     - a half-scale, a full-scale and a 2.5 % pulse a sample, one 15 us
       cycle each
     - ``peak_error_mv``, ``offset_mv`` (half scale), ``full_error_mv``,
       ``full_offset_mv``, ``small_error_mv``, ``small_offset_mv``
   * - ``fast``
     - five pulses (100, 50, 20, 5 and 2 % of the range) at 50 ns peaking,
       one 5.55 us cycle each with a 2 us armed wait
     - ``error_pct``, ``inl_pct``
   * - ``ideal.sp``
     - the twelve pulses into an ideal switch and capacitor, outside signoff
     - ``out_k``, ``true_k``

The ``peak`` bench steps at most 5 ns and integrates by the trapezoidal rule
damped to xmu = 0.3. Undamped, the SG13G2 schematic stops with too small a
step at a reset edge at tt, and at xmu = 0.4 so does the SG13G2 ``ch_tenth``
fault at ff -40 C in a write. On the behavioural stand-in Gear's rule reads
the full-scale pulse 0.146 mV (SKY130) and 0.095 mV (SG13G2) high, xmu = 0.3
0.033 mV and -0.0003 mV.

``python -m hinge_cells.peakcheck`` holds the ideal bench against the shaper
model's peaks (within 0.01 % of the range) and against the ``peak`` bench's
held peaks (within the peak-error limit), and ``make crosscheck`` runs it
after signoff.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Must fail
   * - ``ch_tenth_error``
     - ``tests/faults/ch_tenth.patch``, CH at a tenth of its area
     - ``spec:peak_error``
   * - ``ch_tenth_droop``
     - the same patch
     - ``spec:droop``
   * - ``read_buffer``
     - ``tests/faults/read_buffer.patch``, a second op-amp of the same design
       buffers CH in read, its rows in two more tiers
     - ``spec:mismatch_sigma``
   * - ``inputs_shorted``
     - ``tests/faults/inputs_shorted.patch``, the router takes ch's pins as
       nn's in the layout alone
     - ``lvs``
   * - ``spacing_cut``
     - ``tests/faults/ring_spacing_cut.patch``, each guard ring's tap reaches
       in to 100 nm from the devices' box
     - ``drc``
   * - ``pair_off_centroid``
     - ``tests/faults/input_pair_off_centroid.patch``, pairs of two units a
       side built ABAB
     - the layout check, which names the input pairs' centroids
   * - ``ring_gap``
     - ``tests/faults/ring_gap.patch``, every ring without its top tap
     - the layout check, which names the input pair's open ring

After extraction six are caught (runs/2026-12-21-peakdet-sky130-layout).
``ch_tenth_droop`` can't be, because the droop misses without it, and it
stands in ``signoff/pending``; on the schematic it was caught
(runs/2026-12-20-peakdet-sky130-schematic). ``peakdet_sg13g2`` carries the
first three with the same patches and catches each on the schematic
(runs/2026-12-21-peakdet-sg13g2-schematic); the layout faults wait for its
layout.
