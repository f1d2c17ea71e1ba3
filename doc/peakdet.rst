Peak detector
=============

The peak detector holds the peak of a shaped pulse on the hold capacitor CH
and gives it back on ``out`` until the derandomizer reads it. It is the
two-phase configuration of the peak-detector-derandomizer read-out: in the
write phase the op-amp charges CH through a unidirectional current source M1,
and in the read phase the same op-amp buffers CH at the same common mode, so
its offset and common-mode error cancel. The circuit is described once in
``hinge_cells.blocks.peakdet`` and ``hinge_cells.blocks.opamp`` with the sizes
of ``hinge_cells.design.peakdet``, and ``netlist.write`` gives
``build/sky130/spice/peakdet.spice``. Only the SKY130 schematic is built so
far. The layout and the SG13G2 port are not drawn yet.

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
     - 1.8 V on SKY130
   * - in
     - analog input
     - shaped pulse with its baseline at the bottom of the range (0.3 V to
       1.5 V on SKY130)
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
     - nothing, X parked on ``lh``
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
     - Md, pulled to vdd by the bleed once the loop stops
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
``xo`` is joined to X by a transmission gate in the read phase only, and is
held at vss otherwise, so that the output device does not load X in the write
phase. The Miller capacitor is one MIM device in series with a triode NMOS
whose gate is ``rd``, which nulls the right-half-plane zero in read and
leaves the capacitor floating in write.

Write path
----------

In the write phase X reaches the diode-connected NMOS Mdn through a
transmission gate. Mn mirrors Mdn out of the PMOS diode Md, and M1 mirrors Md
with K = 4 through the switch stack S1A and S1B into CH. The sources of Mdn and
Mn sit on the lifted node ``lift``, about 0.21 V, held by a flipped voltage
follower from the gate voltage ``lh`` of a long NMOS diode, so that X at its
lowest turns Mn fully off.

A PMOS stack of two bias units pulls Md's gate up with a bleed current of
about 250 nA at every moment. M1 therefore conducts only while Mn carries more
than the bleed, and M1's gate rises to vdd as soon as X falls below its write
level, which stops the charge into CH without waiting for Md's own
subthreshold current. This is the detector on X of the plan, built as a
current comparison on M1's gate. It does not latch, so the loop follows the
baseline during the armed wait.

The bleed means that the write loop stops with the first stage delivering the
bleed current into Mdn, so CH stops about I_b / gm1 (6 mV to 10 mV) below the
input. In the read phase an NMOS stack of two bias units sinks the same
current from X, so the first stage delivers it again at the same common mode
and ``out`` rises above CH by the same amount. The two cancel to the mismatch
of the two stacks. The bleed keeps Mdn and Mn conducting near the end of the
write, so their poles do not collapse with the current, and this is what
keeps the turn-off overshoot and the integral nonlinearity small.

An NMOS from vdd with its gate on ``lh`` holds X above about 0.2 V to 0.4 V
while the first stage sinks its full current after the peak, so X reaches its
read level soon after ``rd`` rises.

Hold and reset
--------------

CH is one MIM device of 22.365 um square (1 pF) without dummies, because it
is matched against no other capacitor. Every device on CH in the read phase
is the inner device of a stack whose middle node is tied to ``out``: S1B in
the write stack (middle node ``mid``) and R1 in the reset stack to ``vrst``
(middle node ``midr``). Both ties are transmission gates whose PMOS is 1 um
long, because a short PMOS between ``out`` (at vdd in the write phase) and
``mid`` leaks tens of pA into CH at ff 85 C. ``mid`` is tied to ``midr`` and so
to ``vrst`` in reset, so that it carries no stored charge into CH when the
write phase starts. S1A turns off with ``rd`` rising, after S1B, so that its
charge stays on ``mid``, and a half-size PMOS on CH driven by ``wr`` takes up
S1B's charge.

Sizing
------

.. list-table:: Hand sizing (``hinge_cells.design.peakdet``)
   :header-rows: 1

   * - Quantity
     - Equation
     - Value
   * - CH
     - largest of kT/C at 85 C for 0.1 mV rms, leakage over 20 us within 1 mV,
       and the read-entry step
     - 1 pF (0.49 pF from kT/C)
   * - largest M1 current
     - CH times the largest slope of a CR-RC^4 pulse of 500 ns times the range
     - 4.43 uA
   * - write-loop crossover
     - K gm1 / (2 pi CH), one pair conducting
     - 14.7 MHz at 85 C, 17.6 MHz at 27 C, 22.6 MHz at -40 C
   * - first-stage currents
     - tails of 2 uA, folding branches of 3 uA
     - 8 uA
   * - output stage
     - 12 uA
     -
   * - reset on-resistance
     - at most t_rst / (9.5 CH) at ss -40 C
     - 105 kOhm bound
