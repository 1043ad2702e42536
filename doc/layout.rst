Column layout
=============

The column (16 bitcells, the write driver with its rbl precharge, and the sense
latch) is painted by the Magic Tcl script ``layout/column.tcl``. The script draws
every shape itself, with no generator cells and no router, so that two runs give
the same geometry. ``make layout`` runs it in Magic with the kit's rc file and
writes ``build/column.mag`` and ``build/column.gds``, both with the top cell
``column``. Nothing in ``build/`` is committed, and CI builds the layout before
sign-off.

Floorplan
---------

The column is 2.28 um wide, which is the pitch at which columns abut. Its array
sits above y = 0 and its periphery below, with the write driver directly under
the array and the sense latch at the bottom.

.. list-table::
   :header-rows: 1

   * - Block
     - y (um)
     - Contents
   * - array
     - 0 to 75.68
     - 16 bitcells, cell 0 at the bottom; cells mirrored in pairs about their va tap
   * - write driver
     - -24.1 to 0
     - wbl tristate, en inverter, wblb tristate, db and dd inverters, stacked in that order
   * - sense latch
     - -49.16 to -24.1
     - rbl precharge, sense inverter, master latch with the master and saeb inverters,
       slave stacks with the sae device, feedback devices, keepers, pull-up and output
       pmos, output nmos, p tap

The wbl tristate is drawn at the left of the column and the wblb tristate at the
right, so that we_en, en_b and db pass down the free side of each. The rbl
precharge sits in the nwell of the db and dd inverters, under the rbl track.

In the sense latch the slave's stacks sit directly under the master, whose
inverter gate (m1) and saeb inverter gate (sae) continue on poly into them. The
feedback devices, keepers, pull-up and output devices below share two vertical
poly lines, one for n1 and one for n2, and the output nmos is the last row above
the p tap, next to the q pin.

Bitcell
-------

A bitcell is 2.28 um by 4.73 um (10.8 um2); a mirrored pair is 9.46 um tall and
shares its va tap and rail in the middle and its vss taps and rails at both
ends. Diffusion runs along the wordline and every gate is vertical poly:

* the 6T strip holds wbl, wwl, q, qb gate, vss, q gate, qb, wwl, wblb in a row;
* the two pull-ups share one strip in the nwell above it;
* the read port is a strip below it, whose storage gate is the qb gate of the
  6T strip carried straight down.

Each storage node joins its two drains on metal1 and reaches the opposite gate on
local interconnect. The read port's rbl contact is jogged on metal1 to the rbl
track.

Device sizes are those of the schematic. Junction areas and perimeters come from
the drawing. In the bitcell and the write driver the drawn values are within 2%
of the schematic's on an unshared contact and smaller where two devices share
one. The sense latch's schematic carries the drawn values as Magic extracts
them, with a region shared by two devices counted once and split between them.
Its one stepped region is sc, where the 2 um sae device meets the 1.68 um n2
stack: the contact stands 0.185 um from the stack's last gate instead of
0.055 um, so that the wider diffusion clears that gate's poly end, and sc has
0.78 um2 of area and 4.82 um of perimeter.

Layers
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - li
     - device contacts, cross-coupling, short local wiring
   * - metal1
     - wwl and rwl across the column, va and vss rails, local jogs and the
       periphery's inner nets
   * - metal2
     - wbl, rbl and wblb (0.14 um between vias) and the va and vss straps
       (0.26 um), all vertical; the d and q pins, sae and m1 in the latch
   * - metal3
     - the we_en, pre_b and sae port lines across the column

The metal2 tracks lie at x = 0.28, 0.736, 1.18, 1.58 and 2.0 um from the
column's left edge: wbl, rbl, vss, va and wblb. Where a bitline has ended its
track is reused: the wbl track carries the d pin up to the db inverter, the rbl
track carries m1 from the master down to the slave's pull-up, and the wblb track
lands pre_b and carries sae and then the q pin.

Ports
-----

Every port of the ``column`` subcircuit is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - wwl0 to wwl15, rwl0 to rwl15
     - metal1
     - left edge of each wordline
   * - we_en, pre_b, sae
     - metal3
     - lines across the column at y = -4.5, -23.7 and -33.0 um
   * - d, q
     - metal2
     - bottom edge, x = 0.28 and 2.0 um
   * - va, vss
     - metal2
     - bottom edge of the straps, x = 1.58 and 1.18 um

Sense inverter
--------------

The two devices that set the trip (xsp, 2 by 0.15 um, and xsn, 0.42 by 1 um)
are drawn alone in their rows, one above the other, with the same orientation:
s on the left, the supply on the right and the gate centred at the same x. Their
common gate is contacted once, midway between them, and the rbl track reaches
that contact with a 0.85 um metal1 strap.

Extracted loads
---------------

Extraction is capacitance only (Magic, through signoff). The wire capacitance
of the main nets, including coupling, is:

.. list-table::
   :header-rows: 1

   * - Net
     - Wire (fF)
   * - rbl
     - 25.4
   * - wbl
     - 14.8
   * - wblb
     - 17.3
   * - one wwl within the column
     - 0.82
   * - one rwl within the column
     - 0.74
   * - we_en
     - 4.8
   * - sae
     - 2.5
   * - all nets
     - 146.6

rbl runs 75.7 um over the array and 28 um down to the sense inverter. Its
largest parts are to vss (12.2 fF) and to wbl, its neighbour track (6.8 fF).
The column's share of a wordline is in the extracted column, so an estimate of
wordline wire outside it must leave out 16 times these figures.

Sign-off
--------

The figures below are from ``signoff run -j 2 signoff/column.toml`` on the
working tree of 2026-12-25 with the present sense latch, which passed every
check.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - 0 errors in the kit's KLayout deck and in Magic's full rules
   * - lvs
     - match, 172 transistors
   * - area
     - 316.79 um2 (2.53 by 125.22 um, implants and wells included)
   * - column_function
     - 0 bad bits of 4 compared, at every corner at -40 and 125 C

The testbench ``column_rw`` writes 0 and 1 into rows 0 and 15 while every other
row holds the opposite value and reads each back through the sense latch, with
sae 2 ns after the read wordline. The deck of that run at ss_cold and -40 C,
rerun with the time step held to 20 ps, gives these read timings from the read
wordline's source edge: rbl reaches half of Va at 0.37 ns and s at 0.71 ns, and
rbl is fully discharged when sae rises. Reading a 1 with the 15 other cells at
0, rbl droops by 8 mV.

The planted fault ``tests/faults/rbl_strap_left_off.patch`` leaves off the
metal1 strap between the rbl track and the sense inverter's gate; lvs catches it.

.. figure:: column_layout.png
   :width: 40%

   From left to right: the whole column, its periphery at 2.5 times the scale,
   and the mirrored pair of cells 0 and 1 at 12 times the scale. Drawn by
   ``doc/column_layout.py`` from ``build/column.gds``.

Sense delay layout
==================

The sense delay is painted by ``layout/sense_delay.tcl``, which shares the
column's drawing procedures in ``layout/draw.tcl``. ``make layout`` writes
``build/sense_delay.gds`` with the top cell ``sense_delay``. The block is 21.7
by 107.8 um (2,340 um2), with the replica array above y = 0 and its periphery
below.

The replica array repeats the column's cells and tracks in nine columns. Column
0 holds the base replica RBL on the column's RBL track, with the column's
length from the sense inverter to the top of the array, over 16 read ports: the
ports of rows 0 and 1 sit on the replica RWL, the other 14 on vss. Every other
column carries the column's tracks and rails, and the replica RWL rows carry a
dummy port in columns 1 to 7 (drain on vss), so that the replica RWL has 16
port gates as a real one has. The code segments run on the RBL track of columns
1 to 7 and snake through them with jogs above and below the array.

.. list-table::
   :header-rows: 1

   * - Metal
     - Columns
     - Length (um)
   * - base replica RBL
     - 0
     - the column's, 103.7
   * - code bit 0 (one unit)
     - 1
     - 73
   * - code bit 1
     - 2 and 3
     - 2 x 73 + 1.5
   * - code bit 2
     - 4 to 7
     - 4 x 73 + 7.5
   * - fixed metal, every code
     - 8, joined above the segments' jogs
     - 70

The added 1.5 and 7.5 um make each segment's extracted capacitance, jogs and
drops included, two and four times that of bit 0. The unit sets the step and
the fixed metal sets the delay at code 0, both from the capture bench's margins
at code 2 (design note "Sense delay steps outside 0.1 to 0.2 ns").

Below the array sit the code switches, one row of transmission gates under the
first column of their segments, the replica row gate, level shifter and
wordline driver beside them, and two rows of code inverters, shifters and
switch-gate drivers at the bottom, on Va and on Vmax. The precharge and the
sense inverter sit under the base RBL exactly as in the column. A second
precharge device, 3 um wide, sits beside them: with the first alone the replica
RBL began the read after code 7 at 0.96 of Va (51 mV low) at ss, -40 C
(design note "Sense delay failures while it was drawn").

``signoff run signoff/sense_delay.toml`` on commit cf9c61b (2026-12-25):
0 errors in the kit's KLayout deck and in Magic's rules, 118 devices and 8
ports matched by LVS, 481 fF of extracted wiring, and the delay at every code
from a real read-phase edge, monotonic, with steps of 0.044 to 0.145 ns over the
corners at -40 C and
125 C. The steps below 0.1 ns are pending (signoff/pending).
