Matched primitives
==================

The matched primitives are drawn from a ``MatchGroup`` in the circuit
description. A group names its members by the net that tells them apart (the
gate for a pair, the drain for a mirror, the top plate for a capacitor array),
lists the unit devices of each member and the dummies, and carries the
placement pattern. The netlist writer sees only the unit devices, so the
netlist holds one line for each unit and each dummy, and LVS compares them
with the drawn units. Every unit is an instance of one unit cell, and carries
GDS properties 1 (``group:member``, or ``group:dummy``) and 2 (the device
name). GDS keeps numbered properties only.

Rows of MOS units
-----------------

A pair or a mirror is one row on one diffusion strip. Each unit has an even
number of fingers, with a source column at both ends, so that neighbouring
units share a source column. The drain columns sit inside the units. A dummy
of one finger closes the row at each end. Its inner terminal is the row's
source column, and its gate and outer column are tied to the guard-ring net,
so it is off and its gate is tied to its source. The tie runs on the first
conductor above the strip (li1 on SKY130, Metal1 on SG13G2), so that no dummy
poly lies beside the gate bars of the units.

The fingers of a unit are joined by a contacted poly bar below the strip. The
row sits in a closed guard ring (p+ tap for NMOS, n+ tap in an n-well for
PMOS), and two routing channels lie outside the ring. The channel above takes
every column (drains and sources), the channel below takes the gate bar of
every unit. The port labels are on the channels' horizontal trunks (met3,
Metal3) and, for the body, on the ring's metal 1.

The source column at each end of the row carries one finger's current, while
every inner source column carries two, so the end fingers see less source
degeneration. A pair therefore gives each side one unit at an end of the row.

.. list-table:: Pair (``hinge_cells.primitives.pair``)
   :header-rows: 1

   * - Port
     - Description
   * - da, db
     - drains of sides A and B
   * - ga, gb
     - gates of sides A and B
   * - s
     - common source
   * - b
     - body, the guard ring

The row is ABBA for two units a side and is built of ABBABAAB blocks for a
multiple of four, so each side has one unit at an end of the row. Other counts
are refused. The drains are routed as a matched pair between two source
tracks, and the gates as a matched pair between two ring tracks, with a ring
branch at every unit boundary, so that every gate branch has the same
neighbours. The test cells ``pair_nmos`` and ``pair_pmos`` have four units a
side of 1 um x 0.5 um with two fingers.

.. list-table:: Ratioed mirror (``hinge_cells.primitives.mirror``)
   :header-rows: 1

   * - Port
     - Description
   * - d0
     - drain of the reference member
   * - d1 .. dn
     - drains of the outputs, in the order of the ratio list
   * - g
     - common gate, not tied to d0 in the cell
   * - s, b
     - common source and body

Half of each member's units are spread evenly over each half of the row and
mirrored, and the one member with an odd count sits in the middle. Two members
with odd counts are refused. The 1:4 test cell ``mirror_nmos_14`` is B B A B B
with units of 2 um x 1 um and two fingers.

Unit-capacitor array
--------------------

.. list-table:: Capacitor array (``hinge_cells.primitives.caparray``)
   :header-rows: 1

   * - Port
     - Description
   * - t0 .. tn
     - top plate of each group
   * - bot
     - common bottom plate

The groups are placed on pairs of grid positions symmetric about the centre
of a square core, the nearest pairs going to the smallest groups, and the one
group with an odd count also takes the centre. A full ring of dummy units
surrounds the core, and unused core positions are dummies too. A dummy has its
top plate tied to the bottom plate. The units are 10 um x 10 um MIM
capacitors. The test cells are ``caps_11`` (two units a group, cross-quad)
and ``caps_124`` (one, two and four units).

Each active unit has a stub on the top-plate metal (met4, TopMetal1) to a
track of its own on the bottom-plate metal (met3, Metal5) in the channel to
the right of its column. The track runs from the stub to the top of the array
between bottom-plate shields, so a group's track length is its unit count
times the length at its centroid row, which all groups share. A plane of
top-plate metal on the bottom-plate net surrounds every plate and covers the
channels, open only along the stubs, so every active unit has the same
surroundings. The tracks join 8 um above the array, out of Magic's coupling
range of the bottom plate. On SG13G2 the plane keeps TopMetal1's width and
space of 1.64 um beside every opening, so the column pitch of ``caps_11`` is
21.42 um against 14.82 um on SKY130, and its row pitch 15.26 um against
12.00 um (runs/2026-12-20-hinge-sg13g2). The wiring adds 19.55 fF of capacitance to the
bottom plate for every unit on SKY130 and 12.6 fF to 14.6 fF on SG13G2
(runs/2026-12-20-hinge-sky130, runs/2026-12-20-hinge-sg13g2).

Channel router
--------------

``hinge_cells.route.channel`` routes the nets of pins on the lower and upper
edges of a channel, with vertical branches on met2 and horizontal trunks on
met3 (Metal2 and Metal3 on SG13G2). Each net is split into two-pin subnets at
its pin columns, and the subnets are packed into tracks in left-edge order
under the vertical constraints, so a net can change track (a dogleg) at a pin
column. A cycle that doglegs can't break, a pin off the grid, pins of two nets
closer than the branch pitch, or more tracks than allowed is an error. The
two nets of a matched pair get adjacent tracks, trunks over the same span, and
branches that all run to the farther track, with a shield track on each side
when a shield net is given. A matched pair takes its pins from one edge.

.. list-table:: Router pitches (nm)
   :header-rows: 1

   * - Kit
     - Branch pitch
     - Track pitch
   * - SKY130
     - 420
     - 630
   * - SG13G2
     - 410
     - 500

Match file
----------

Every cell with a match group also gets ``build/<kit>/gds/<cell>.match.json``.
Its first line says that it is generated. It lists each group with its kind,
key terminal, members (net to unit devices), dummies and pattern, and each
guard ring with its net, tap kind and the groups it encloses. The layout check
reads the geometry from the GDS and only the intent from this file.

Results
-------

Measured after extraction at the five corners of each kit's limits file, the
worst corner shown (runs/2026-12-20-hinge-sky130, runs/2026-12-20-hinge-sg13g2).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - SKY130 worst
     - SG13G2 worst
   * - pair offset (NMOS and PMOS)
     - 100 uV
     - 0.0031 uV (ff 85 C)
     - 0.0141 uV (ff 85 C)
   * - mirror ratio error (1:4)
     - 0.5 %
     - 0.026 % (ff -40 C)
     - 0.0074 % (ff -40 C)
   * - capacitor ratio error (1:1, 1:2:4)
     - 0.5 %
     - 0.0073 % (ff 85 C)
     - 0.025 % (ff 85 C)
   * - pair offset sigma, 20 samples at tt (stretch)
     - none
     - 3.83 mV
     - 3.25 mV

``make check`` holds each kit's Monte Carlo sigma against the estimate from
the kit's mismatch coefficients (``hinge_cells.pelgrom``) within 0.65 to 1.35
of it. The ratio is 1.07 on SKY130 (estimate 3.57 mV) and 1.18 on SG13G2
(estimate 2.76 mV). A 20-sample sigma scatters by about 16 %, and 200
samples of the SG13G2 bench, run once outside CI, gave 2.78 mV
(runs/2026-12-20-hinge-sg13g2). On SG13G2 the
model divides the threshold coefficient by the root of m times the total
width times the length, so fingers and parallel units of the same area give
the same estimate.

The two nets of each matched pair differ by less than 0.1 % in extracted
wiring capacitance on SKY130 and by less than 0.002 % on SG13G2
(``tests/test_extracted.py``, limit 1 %). The capacitance that the caps bench
measures on the extracted arrays at tt is 1.08 to 1.09 times the area and
perimeter estimate of 207.6 fF a unit on SKY130, and 1.08 to 1.10 times
151.6 fF on SG13G2. ``tests/test_caparray.py`` holds those recorded figures
against the estimates.

The schematic netlists give no systematic offset or ratio error, because their
units are identical, so these rows mean something on the extracted netlists
only. The mismatch of both kits' models is mainly a threshold shift of each
device and is run at tt only. SG13G2 adds a mobility term and small width and
length draws, which give under 0.5 % of its sigma.

Limits
------

Two-row pair patterns (ABBA over BAAB) are not drawn. The columns of the two
rows would meet in one channel with the two drain nets crossing at every
column, which no dogleg resolves, and the one-row ABBABAAB already puts each
side at one end.
