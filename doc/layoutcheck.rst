Layout check
============

The layout check judges the three properties of a matched layout that DRC,
LVS and parasitic extraction can't show: the members of a group share a
centroid, the matched units have dummies beside them, and each guard ring is
closed. It reads the geometry from the GDS alone. The match file written
beside the GDS supplies only the intent, that is which nets are members, of
which device, and which rings are expected. A patch that moves a unit or cuts
a ring is therefore found from the drawn shapes.

.. code-block:: sh

   python -m hinge_cells.layoutcheck build/sky130/gds/pair_nmos.gds build/sky130/gds/pair_nmos.match.json
   make layoutcheck                 # every cell with a match file, every kit in KITS
   make layoutcheck KITS=sg13g2

``make check`` runs ``make layoutcheck`` after pytest. A glob that finds no
match file for a kit is passed on as a file name, so a kit that was not built
fails.

.. list-table:: Exit status
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - every group and ring passes
   * - 1
     - at least one failure, each printed with its group, member and place in um
   * - 2
     - the input can't be read or does not fit the GDS, or the check crashed, so there is no verdict

Units and nets
--------------

A MOS unit is found as gate poly over diffusion, one polygon for each finger,
so a unit of two fingers counts twice with half the area each. It is a PMOS
unit when its gate lies in the n-well. A MIM unit is one merged polygon of the
kit's capacitor layer (capm on SKY130, MIM on SG13G2). On SG13G2 diffusion and
tap share Activ, and a tap is taken as Activ with pSD outside the n-well or
without pSD inside it.

The nets are traced with KLayout's ``LayoutToNetlist`` through poly, source
and drain diffusion, tap, every cut and metal of the kit's table, and the
capacitor layer through its own via, and they are named by the port labels.
On SKY130 a via3 that lands on capm is joined to the top plate only, although
met3 lies below it.

.. list-table:: Grouping
   :header-rows: 1

   * - Group kind
     - Member key
     - Dummy
   * - pair
     - gate net of the finger
     - a finger whose gate is tied to its own source or drain
   * - mirror
     - drain net (either diffusion side of the finger)
     - the same
   * - caps
     - top-plate net
     - a plate whose top is tied to its bottom plate

Only units of the group's device are claimed, so a pair and its mirror load
may share drain nets. A matched row is each merged diffusion polygon that
holds a claimed finger. A capacitor array is every plate on the bottom-plate
net of the claimed plates.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Check
     - Rule
     - Failure text
   * - centroid
     - Each member's centroid is weighted by unit area and computed exactly in
       database units. Every two members of a group are compared, and they
       fail when they differ by more than one grid step (5 nm on both kits) in
       x or in y.
     - ``centroids of ga at (x, y) um and gb at (x, y) um differ by ... more
       than the 5 nm grid``
   * - row dummies
     - The first and last finger along the long axis of each matched row must
       be dummies.
     - ``the row at ... has no dummy at its left end``
   * - array dummies
     - Plate centres are sorted into column and row lines, and every matched
       plate must have a plate at each of its eight neighbouring grid
       positions, on all four sides and at the corners.
     - ``no dummy above the unit of t2 at ...``
   * - guard ring
     - A merged tap polygon of the ring's kind, on the ring's net, must have
       a hole that holds every diffusion row and plate of the groups it
       encloses.
     - ``the ptap ring around P at ... is not closed``
   * - unclaimed unit
     - A unit in a matched row or array must belong to a member of a group or
       be tied off as a dummy.
     - ``is claimed by no member and is not tied off as a dummy``

The check ends with an input error, never a verdict, for a missing or
unreadable GDS, a missing match file, a match file that is not JSON or lacks
or adds a field, an unknown kit, a grid that is not the kit's, a group with
fewer than two members, a member that lists no units, a device that does not
suit the group's kind, a ring around an unknown group, a cell or net that the
GDS lacks, and a member with no unit in the GDS.

Limits
------

The tolerance applies to a member's centroid, not to a unit, so one unit of
a member of n units can move by n grid steps before the check fails. The check
does not judge the orientation of the units, the second-order spread of a
pattern (its dispersion), the size or spacing of the dummies, whether the
members' units are of equal size, or the routing. The matched nets' wiring
capacitance is held by the primitives' tests after extraction. A ring is
judged on its tap diffusion alone; its contacts and metal are left to DRC and
LVS. Two groups of one device that share a key net, such as two NMOS mirrors
on one drain, claim each other's units, because the match file does not say
which row belongs to which group. The array lattice takes its pitch from the closest two lines of plates,
so an array whose columns are set at two different pitches reports the wider
gaps as missing columns.

Results
-------

``make layoutcheck`` passes on every matched test cell of both kits
(runs/2026-12-20-layoutcheck). Both faults are caught by ``signoff run`` on
both configurations, where the fault's command is ``make layoutcheck`` for the
configuration's kit on the patched and rebuilt copy. The verdicts below come
from the signoff runs of both configurations recorded in
runs/2026-12-20-layoutcheck, and the distances from the check's output on a
patched copy in the same record.

.. list-table:: Faults
   :header-rows: 1

   * - Fault
     - Patch
     - hinge_sky130
     - hinge_sg13g2
   * - ``pair_off_centroid``
     - the pair's rows built of ABBABABA blocks instead of ABBABAAB
     - caught, ga and gb 0.78 um apart in x
     - caught, ga and gb 0.88 um apart in x
   * - ``ring_gap``
     - the tap of the ring's top side left out
     - caught, ring b not closed around P and M
     - caught, ring b not closed around P and M
