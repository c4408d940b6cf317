..
   ----------------------------------------------------------------
   datasheet.rst   hustl cell library datasheet
   ----------------------------------------------------------------

==========================
HUSTL cell library, sky130A
==========================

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
     - from y 0.565 upwards, at most 0.65 um (hustl_tinv) or 0.99 um (hustl_ginv) a finger
   * - p row
     - down from y 3.38, at most 1.00 um (hustl_tinv) or 1.28 um (hustl_ginv) a finger

Every shape near an edge keeps at least half of each spacing rule from it,
and the shapes that reach an edge are wells, taps, rails or shared
diffusion, so a tile may be mirrored about any of its four edges. The
diffusion of ``hustl_tinv`` reaches its left edge on the supply side and its
right edge on the output side. A second ``hustl_tinv`` mirrored in x shares
the output diffusion at the common edge, and one mirrored on its left edge
shares the supply diffusion. The output diffusion of ``hustl_ginv`` stops
0.135 um inside its right edge, and its supply diffusion reaches the left
edge, so it may face the supply edge of a ``hustl_tinv``. A bit mirrored in y
shares the VPWR rail, the n-well tap and the n-well with its neighbour, and
one mirrored about VGND shares the VGND rail and the substrate tap.

Because the n-well and the implants pass the tile edge, the layout is larger
than the tile. Signoff's ``area_um2`` figure is the bounding box of the
layout, while the Liberty area and the LEF size are the tile, which is the
area a cell takes in an array.

A device wider than its row is drawn as two mirrored fingers that share the
output diffusion, which ``hustl_ginv`` does. ``hustl_tinv`` is drawn with one
finger only, because a second finger of a stack has a middle node of its own
that the schematic does not have. Widths beyond its rows are refused with a
message, and the item is on the pending list.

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
