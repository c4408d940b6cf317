..
   ----------------------------------------------------------------
   datasheet.rst   hustl cell library datasheet
   ----------------------------------------------------------------

===========================
HUSTL cell library, sky130A
===========================

1. Description
==============

HUSTL is a full-custom cell library for one bit slice of a superscalar
operand stack in sky130A. The slice is built from gangs of tri-state
inverters on a shared node, each followed by a gang output inverter. The
library holds the first two of these cells, the tri-state inverter
``hustl_tinv`` and the gang output inverter ``hustl_ginv``. Every device is
``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` with L = 0.15 um.
The cells are drawn from xschem schematics, painted in Magic from a width
vector, and characterised with ngspice on the netlist that ``signoff
extract`` writes from the layout.

2. Cells
========

The cells are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices
     - Size (um)
   * - hustl_tinv
     - Y = !A while S is high, Y off while S is low
     - 2 stacked nfet_01v8, 2 stacked pfet_01v8
     - 1.38 x 4.08
   * - hustl_ginv
     - Y = !A
     - 1 nfet_01v8, 1 pfet_01v8
     - 0.92 x 4.08

SB must be the complement of S. With S low and SB high both stacks of
``hustl_tinv`` are off and Y floats, which is the inactive state of a gang
input. Any other pair of S and SB is illegal, and the Liberty and Verilog
views do not describe it.

The pins of ``hustl_tinv`` are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Function
   * - A
     - input
     - li1
     - data
   * - S
     - input
     - li1
     - enable, active high
   * - SB
     - input
     - li1
     - enable, active low, the complement of S
   * - Y
     - three-state output
     - li1
     - !A while enabled
   * - VPWR
     - supply
     - met1
     - top half rail
   * - VGND
     - ground
     - met1
     - bottom half rail

The pins of ``hustl_ginv`` are A (input, li1), Y (output, li1), VPWR and
VGND (met1), with the same rails.

3. Physical grid
================

Every tile is 4.08 um tall, the bit pitch of 12 met1 tracks of 0.34 um, and
a whole number of 0.46 um tracks wide. The tile grid is given in the
following table, with y measured from the bottom edge of the tile.

.. list-table::
   :header-rows: 1

   * - Feature
     - Place (um)
   * - VGND half rail (met1)
     - y 0 to 0.24 along the whole width, with a tab to y 0.295 round each rail contact
   * - VPWR half rail (met1)
     - y 3.84 to 4.08 along the whole width, with a tab to y 3.785 round each rail contact
   * - p-substrate tap
     - y 0 to 0.295 along the whole width, contacts at x = 0.23 + 0.46 k
   * - n-well tap
     - y 3.65 to 3.90 along the whole width, contacts at x = 0.23 + 0.46 k
   * - n-well
     - y 1.90 to 4.08, and 0.18 past the left and right edges
   * - n row
     - from y 0.565 upwards, at most 0.995 um a finger
   * - p row
     - down from y 3.38, at most 1.30 um a finger

Every shape near an edge keeps at least half of each spacing rule from it,
and the shapes that reach an edge are wells, taps, rails or shared
diffusion, so a tile may be mirrored about any of its four edges. The
diffusion of ``hustl_tinv`` reaches its left edge on the supply side and its
right edge on the output side. A second ``hustl_tinv`` mirrored in x shares
the output diffusion at the common edge, and one mirrored on its left edge
shares the supply diffusion. A two-finger tile has its supply diffusion on
both edges. The output diffusion of ``hustl_ginv`` stops
0.135 um inside its right edge, and its supply diffusion reaches the left
edge, so it may face the supply edge of a ``hustl_tinv``. A bit mirrored in y
shares the VPWR rail, the n-well tap and the n-well with its neighbour, and
one mirrored about VGND shares the VGND rail and the substrate tap.

Because the n-well and the implants pass the tile edge, the layout is larger
than the tile. Signoff's ``area_um2`` figure is the bounding box of the
layout, while the Liberty area and the LEF size are the tile, which is the
area a cell takes in an array.

The gate contacts sit between the rows, so the widest n finger and the
widest p finger of a tile may take at most 1.68 um together in
``hustl_tinv``, which has three contacts there, and 2.105 um in
``hustl_ginv``, which has one. A tile whose widths do not fit is drawn as
two mirrored fingers that share the output diffusion, each device split
evenly on the 0.005 um grid, and the tile doubles in width. The two fingers
of ``hustl_tinv`` join their A, S and SB gates and the middle nodes of both
stacks on met1 tracks, one for each net, so the netlist keeps one middle
node a stack as in the schematic. Those tracks take room between the rows,
so its widest n and p fingers may take 1.435 um together. Widths that fit
no drawing of one or two fingers, or that would split below 0.42 um, are
refused with a message that names them.

4. Widths
=========

A width vector gives the width of every device by its schematic name, in um
on the 0.005 um grid, each at least 0.42 um. The default vector
(``widths/default.tcl``) is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Cell
     - Type
     - Gate
     - Width (um)
   * - tinv_mna
     - hustl_tinv
     - nfet_01v8
     - A
     - 0.65
   * - tinv_mns
     - hustl_tinv
     - nfet_01v8
     - S
     - 0.65
   * - tinv_mpa
     - hustl_tinv
     - pfet_01v8
     - A
     - 1.00
   * - tinv_mpsb
     - hustl_tinv
     - pfet_01v8
     - SB
     - 1.00
   * - ginv_mn
     - hustl_ginv
     - nfet_01v8
     - A
     - 0.65
   * - ginv_mp
     - hustl_ginv
     - pfet_01v8
     - A
     - 1.00

In each stack the device on S or SB sits at the output, so that an inactive
``hustl_tinv`` loads the shared node with one drain only.

5. Views
========

Every view is built from the schematics, the painting procedures and the
width vector by ``make``. The committed views are copies of the built ones,
made by ``make install-views``, and signoff's ``rebuilt`` check holds them
equal to a fresh build. The views are listed in the following table.

.. list-table::
   :header-rows: 1

   * - View
     - Written by
     - Committed
   * - schematic netlist
     - xschem from ``xschem/CELL.sch``, widths substituted by ``bin/hustl netlist``
     - no
   * - layout (GDS)
     - Magic from ``paint/tiles.tcl``, with Magic's full DRC at every paint
     - no
   * - extracted netlist
     - ``signoff extract``, capacitance only
     - no
   * - LEF
     - Magic ``lef write``
     - ``lef/CELL.lef``
   * - Liberty
     - the characteriser, ``bin/hustl characterise`` and ``bin/hustl liberty``
     - ``lib/hustl__CORNER.lib``
   * - Verilog
     - ``bin/hustl verilog`` from the typical Liberty
     - ``verilog/CELL.v``

6. Characterisation
===================

The corners are listed in the following table. Extracted wire capacitance
is nominal at every corner, and the netlist carries no wire resistance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Liberty
   * - tt
     - tt
     - 1.80
     - 25
     - hustl__tt_025C_1v80.lib
   * - ss
     - ss
     - 1.60
     - 100
     - hustl__ss_100C_1v60.lib
   * - ff
     - ff
     - 1.95
     - -40
     - hustl__ff_n40C_1v95.lib

ngspice runs once for each cell and corner, on one thread, with the PDK's
models from ``libs.tech/combined``, and steps through every point inside that
session. Tables are 5 by 5, with input transitions of 0.01, 0.035, 0.12,
0.42 and 1.5 ns and loads of 0.0005, 0.0016, 0.005, 0.016 and 0.05 pF. An
input is a straight ramp whose 20 to 80 percent time is the transition.
Delays are taken at 50 percent of input and output, and transitions between
20 and 80 percent. Each delay is that of the slowest side state that its
``when`` allows.

S and SB move together in every simulation, because they are a
complementary pair. Their enable and disable arcs are therefore equal in
the Liberty. An enabled output starts at the rail opposite its final level.
The disable arcs are defined with Y loaded by the table's capacitance to
VGND and by 50 kohm to the rail opposite its driven level. cell_rise runs
from S at 50 percent to Y rising 0.1 VDD above its driven-low level, and
cell_fall to Y falling 0.1 VDD below its driven-high level. At large input
transitions the output moves before S reaches 50 percent, so these delays
are negative there. The input capacitance of Y is taken with both stacks
off, as the load that an inactive gang input puts on the shared node.

7. Typical figures
==================

The figures below were read from ``lib/hustl__tt_025C_1v80.lib``, written by
``make views`` from the default width vector, at an input transition of
0.12 ns and a load of 0.005 pF. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise transition (ps)
     - Fall transition (ps)
   * - hustl_tinv
     - A to Y
     - 150.8
     - 91.3
     - 125.7
     - 59.8
   * - hustl_tinv
     - S and SB to Y, enable
     - 119.6
     - 77.8
     - 127.2
     - 66.5
   * - hustl_tinv
     - S and SB to Y, disable
     - 29.1
     - 23.0
     - none
     - none
   * - hustl_ginv
     - A to Y
     - 86.7
     - 63.2
     - 66.4
     - 45.4

The pin capacitances and areas from the same file are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Capacitance (fF)
   * - hustl_tinv
     - A
     - 2.418
   * - hustl_tinv
     - S
     - 1.175
   * - hustl_tinv
     - SB
     - 1.425
   * - hustl_tinv
     - Y, both stacks off
     - 1.376
   * - hustl_ginv
     - A
     - 2.559

The Liberty area is 5.6304 um2 for ``hustl_tinv`` and 3.7536 um2 for
``hustl_ginv``, the tile sizes of Section 2.

8. What signoff judges
======================

``signoff run signoff/hustl.toml`` re-simulates every delay and transition
table, the pin capacitances, the leakage states and the energies of both
cells at every corner, except the three_state_disable arcs of
``hustl_tinv``, which it does not simulate. Those arcs are compared at one
point with a second simulation, written apart from the characteriser, by
``tests/disable_crosscheck.test`` (``benches/tinv_disable.tcl``). It runs
the extracted ``hustl_tinv`` at tt at 0.12 ns and 0.005 pF and holds each
Liberty value within 10 percent of its own. Its last run gave 29.11 ps
(rise) and 23.07 ps (fall) against 29.10 ps and 23.01 ps in the Liberty.
Because the two edges differ by more than 10 percent, a table with the
edges swapped, or a value twice or half as large, fails it.

The fault ``wrong_device_width`` (``tests/faults/wrong_device_width.patch``)
makes the painter draw ``tinv_mna`` at the width of its neighbour
``tinv_mns``. Signoff's faults check plants it in a copy, builds the copy at
``tests/cases/widths_distinct.tcl``, where every device has its own width,
and its LVS check catches it. The default vector, with equal widths in each
stack, would not show it.

Signoff does not judge the abutment of these tiles, because they are blocks
and no cell that abuts them is listed yet. That judgement arrives with the
multiplexers and ``hustl_slice_x2``, which are on the pending list.
