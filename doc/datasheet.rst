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
inverters on a shared node, each followed by a gang output inverter, and
every element stores its bit in an active-low D latch. The library holds
seven leaf cells: the tri-state inverter ``hustl_tinv``, the gang output
inverter ``hustl_ginv``, the latch bit ``hustl_latch``, the ganged
multiplexers ``hustl_mux3``, ``hustl_mux4`` and ``hustl_mux5``, and the tag
MUX2 ``hustl_tagmux``. The eight-element slice ``hustl_slice`` is built
from them, and the word cell ``hustl_slice_x3`` stacks three slices
(Section 12). Every device is
``sky130_fd_pr__nfet_01v8`` or ``sky130_fd_pr__pfet_01v8`` with L = 0.15 um.
The cells are drawn from xschem schematics, painted in Magic from a width
vector, and characterised with ngspice on the netlist that ``signoff
extract`` writes from the layout. The width vector also gives the bit pitch,
which is the height of every cell (Section 3).

2. Cells
========

The cells are listed in the following table. The sizes are the LEF sizes at
the default width vector, and each leaf cell includes the tap track at its
left edge (Section 3).

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Devices
     - Size (um)
   * - hustl_tinv
     - Y = !A while S is high, Y off while S is low
     - 2 stacked nfet_01v8, 2 stacked pfet_01v8
     - 1.84 x 3.40
   * - hustl_ginv
     - Y = !A
     - 1 nfet_01v8, 1 pfet_01v8
     - 1.38 x 3.40
   * - hustl_latch
     - Q follows D while GATE_N is low and holds from its rising edge
     - 7 nfet_01v8, 7 pfet_01v8
     - 5.06 x 3.40
   * - hustl_mux3
     - Y = Dk for the one k with Sk high
     - 7 nfet_01v8, 7 pfet_01v8
     - 5.98 x 3.40
   * - hustl_mux4
     - Y = Dk for the one k with Sk high
     - 9 nfet_01v8, 9 pfet_01v8
     - 6.90 x 3.40
   * - hustl_mux5
     - Y = Dk for the one k with Sk high
     - 11 nfet_01v8, 11 pfet_01v8
     - 8.74 x 3.40
   * - hustl_tagmux
     - Y = D1 while T is high, else D0
     - 5 nfet_01v8, 5 pfet_01v8
     - 4.14 x 3.40
   * - hustl_slice
     - the eight-element bit slice (Section 12)
     - 164 nfet_01v8, 164 pfet_01v8
     - 122.82 x 3.40
   * - hustl_slice_x3
     - three slices, the middle one mirrored (Section 12)
     - 492 nfet_01v8, 492 pfet_01v8
     - 122.82 x 10.20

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

``hustl_latch`` makes the complement of GATE_N (net ``en``) with its own
inverter. A clocked tri-state inverter writes the complement of D onto the
storage node while GATE_N is low. A keeper inverter and a clocked feedback
tri-state inverter hold that node while GATE_N is high, and a separate
output inverter drives Q. The load on Q is therefore outside the storage
loop, and the latch holds statically with no refresh. Its pins are listed
in the following table at the default width vector, measured from the left
and bottom edges of the tile. The tap track of the cell drawn alone adds
0.46 um to each x.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Place (um)
     - Function
   * - D
     - input
     - li1
     - gate pad at x 1.005 to 1.175, near the left side
     - data
   * - GATE_N
     - input
     - li1
     - x 0.525 to 1.655, y 1.185 to 2.17, with met1 under the E gate pad
     - enable, active low, clock of the latch
   * - Q
     - output
     - li1
     - output strap at x 3.86 to 4.03, near the right side
     - the stored value, not inverted
   * - VPWR
     - supply
     - met1
     - top half rail
     -
   * - VGND
     - ground
     - met1
     - bottom half rail
     -

A gang of G inputs is G tri-state inverters on one shared node (net
``gang``) followed by the gang output inverter, so Y is the selected D, not
inverted. Each gang has its own copies of the tri-state and output inverter
subcircuits (``hustl_mux3_tinv`` and ``hustl_mux3_ginv`` in ``hustl_mux3``,
and so on), which carry the gang's own width entries. The selects arrive as
complementary pairs. Exactly one Sk must be high, with every SBk its
complement. The state with every select low floats the shared node and is
illegal, as is any other state, and the Liberty and Verilog views describe
none of them (the Verilog model drives x). In ``hustl_tagmux``, T selects
D1 (the common data bus) and TB selects D0, and T and TB must be
complements. The pins of the gangs are listed in the following table, and
their places in Section 3.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Function
   * - D0 .. D(G-1)
     - input
     - met1
     - data of each input
   * - S0 .. S(G-1)
     - input
     - met1
     - select of each input, active high, one at a time
   * - SB0 .. SB(G-1)
     - input
     - met1
     - complement of each select
   * - T, TB (hustl_tagmux)
     - input
     - met1
     - T selects D1, TB selects D0
   * - Y
     - output
     - met1
     - the selected D
   * - VPWR, VGND
     - supply, ground
     - met1
     - half rails, as in every tile

3. Physical grid
================

Every tile is one bit pitch tall and a whole number of 0.46 um tracks wide.
The pitch is the ``pitch`` entry of the width vector, a whole number of met1
tracks of 0.34 um from 10 to 12 (Section 4), and the default of 10 tracks is
3.40 um. The pitch moves the p row, the n-well and the VPWR rail, and sets
the number of met3 lanes of the slice. The widths of the tiles do not
depend on it.

The n row starts 0.235 um above the bottom edge and the p row ends 0.235 um
below the top edge, the poly end cap and half the poly spacing from each
edge, so a bit mirrored about either rail is legal. The n-well runs from its
bottom to the top edge and 0.18 um past the left and right edges. Its
bottom lies at 0.235 + 0.34 + 0.41 (R - 0.52) um on the 0.005 um grid, where
R is the room from the bottom of the n row to the top of the p row and
0.52 um is the well's spacing to n diffusion (0.34 um) and its enclosure of
p diffusion (0.18 um). The widest finger of each row keeps the n
diffusion 0.34 um below the well and the p diffusion 0.18 um inside it. The
grid at each pitch is given in the following table, with y measured from the
bottom edge of the tile.

.. list-table::
   :header-rows: 1

   * - Feature
     - 10 tracks
     - 11 tracks
     - 12 tracks
   * - height (um)
     - 3.40
     - 3.74
     - 4.08
   * - VGND half rail (met1)
     - y 0 to 0.24
     - y 0 to 0.24
     - y 0 to 0.24
   * - VPWR half rail (met1)
     - y 3.16 to 3.40
     - y 3.50 to 3.74
     - y 3.84 to 4.08
   * - VGND rail contact of a supply strap or tap
     - y 0.095 to 0.265, tab to 0.325
     - y 0.095 to 0.265, tab to 0.325
     - y 0.095 to 0.265, tab to 0.325
   * - VPWR rail contact of a supply strap or tap
     - y 3.135 to 3.305, tab from 3.075
     - y 3.475 to 3.645, tab from 3.415
     - y 3.815 to 3.985, tab from 3.755
   * - n row
     - from y 0.235 up, at most 0.990 um a finger
     - from y 0.235 up, at most 1.130 um a finger
     - from y 0.235 up, at most 1.265 um a finger
   * - p row
     - down from y 3.165, at most 1.420 um a finger
     - down from y 3.505, at most 1.620 um a finger
     - down from y 3.845, at most 1.825 um a finger
   * - n-well
     - from y 1.565 to the top edge
     - from y 1.705 to the top edge
     - from y 1.840 to the top edge
   * - taps of a tap track with no diffusion beside it
     - y 0.235 to 0.655 (p), 2.745 to 3.165 (n)
     - y 0.235 to 0.655 (p), 3.085 to 3.505 (n)
     - y 0.235 to 0.655 (p), 3.425 to 3.845 (n)
   * - met3 lanes of the slice, tracks of 0.68 um
     - 5
     - 5
     - 6

Each tile carries its half rails on met1 along its whole width. Every supply
strap runs on li from its diffusion contacts to its rail and has its own
mcon there. The mcon passes the inner edge of the half rail by 0.025 um, so
a met1 tab covers it by 0.03 um in x and reaches 0.06 um past it into the
tile, which with the 0.095 um of rail on the edge side meets met1.5.

Tiles carry no taps. The substrate and the n-well are tied in tap tracks,
each one met2 track (0.46 um) wide. A tap track holds a p tap (psd) under
VGND and an n tap (nsd, inside the n-well) under VPWR, each with a column of
contacts and an li strap to its rail, with an mcon and tab as a supply strap
has. The taps butt the supply rows of the tiles on both sides at exactly
their heights, because psd.5 and nsd.5 allow no step in a tap at a butted
junction and diff/tap.4 asks 0.29 um of tap beside the butted diffusion.
Where the rows on the two sides differ, the tap track is two tracks
(0.92 um) wide and steps in its middle. A side with no diffusion at its
edge, such as the left side of the latch, follows the other side, and with
neither side each tap is 0.42 um tall, as in the table.

Every leaf cell drawn alone, as in its GDS, LEF and Liberty, has one tap
track at its left edge and is tied by it. The slice places the tiles
without those tracks and puts in tap tracks of its own (Section 12.2).

Every shape near an edge keeps at least half of each spacing rule from it,
and the shapes that reach an edge are the n-well, the rails, the li of the
supply straps, shared diffusion and the taps of a tap track, so a tile may
be mirrored about any of its four edges. A bit mirrored about VPWR shares
the VPWR rail and the n-well with its neighbour, and one mirrored about VGND
shares the VGND rail. The edge kind of each side of each tile is listed in
the following table. Supply diffusion reaches the edge and merges with
supply diffusion or a tap across it, output diffusion reaches the edge and
is shared with the mirrored neighbour, and a clear side keeps its diffusion
back from the edge by the distance given. A tap side butts the supply
diffusion across it at that diffusion's own rows.

.. list-table::
   :header-rows: 1

   * - Tile
     - Left side
     - Right side
   * - hustl_tinv, one finger
     - supply diffusion
     - output diffusion
   * - hustl_tinv, two fingers
     - supply diffusion
     - supply diffusion
   * - hustl_ginv, one finger
     - supply diffusion
     - clear, 0.135 um
   * - hustl_ginv, two fingers
     - supply diffusion
     - supply diffusion
   * - hustl_latch, one or two Q fingers
     - clear, 0.27 um
     - supply diffusion
   * - hustl_mux3, hustl_mux5 (odd gangs)
     - supply diffusion
     - supply diffusion
   * - hustl_mux4, hustl_tagmux (even gangs)
     - supply diffusion
     - clear, 0.135 um
   * - tap track
     - tap
     - tap

A second ``hustl_tinv`` mirrored in x shares the output diffusion at the
common edge, and one mirrored on its left edge shares the supply diffusion.
Two clear sides may face each other, because each keeps half the 0.27 um
diffusion spacing, and a supply side may face a supply side or the left side
of the latch.
``hustl_ginv`` may face the supply edge of a ``hustl_tinv``. The left side
of ``hustl_latch`` keeps a whole diffusion spacing, so it abuts a side of any
kind, and its right side merges with the supply side of ``hustl_tinv`` or
of a mirrored latch. Wherever the painters put a tap track, it faces supply
diffusion or the left side of the latch. In a probe outside CI at the
default vector, Magic's full rules were run on rows of tiles without a tap
track: the latch beside its own mirror image in x on either side, and
beside an unmirrored ``hustl_tinv`` and ``hustl_ginv`` on both sides. The
only errors were those of the tap rules nwell.4, LU.2 and LU.3, which any
row without a tap track breaks.

In the slice a tap track stands before each element and one after e7. Each
element is its multiplexer, its tag MUX2 and its latch, left to right, and
e7 is mirrored whole. An even gang (``hustl_mux4``) ends on its clear side,
and a spacer track keeps it from the supply side of its tag MUX2
(Section 12.2). Signoff's DRC of ``hustl_slice`` judges every neighbour pair
of the slice, and the ``paint-magic-hustl_slice`` tests of
``tests/paint_magic.test`` paint it under Magic's full rules at the minimum,
distinct and other limit vectors. ``paint-magic-pair-wrong`` paints
``hustl_mux4`` beside an unmirrored tag MUX2, which breaks the diffusion
spacing.

Because the n-well passes the left and right edges by 0.18 um, the layout is
0.36 um wider than the tile. Signoff's ``area_um2`` figure is the bounding
box of the layout, while the Liberty area and the LEF size are the tile,
which is the area a cell takes in an array.

The gate contacts sit between the rows, so at 10 tracks the widest n finger
and the widest p finger of a tile may take at most 1.795 um together in
``hustl_tinv``, which has three contacts there, and 2.22 um in
``hustl_ginv``, which has one. This limit and every other limit on the room
between the rows below grows by 0.34 um with each track of pitch, as the
room does. A tile whose widths do not fit is drawn as two mirrored fingers
that share the output diffusion, each device split evenly on the 0.005 um
grid, and the tile doubles in width. The two fingers of ``hustl_tinv`` join
their A, S and SB gates on met1 tracks between the rows, one for each net.
They join the middle nodes of both stacks on met1 tracks whose contacts sit
at y 0.41 to 0.58 and mirrored below VPWR, 0.14 um clear of the half rail,
and the li strap of each middle node reaches its track. The netlist thus
keeps one middle node a stack as in the schematic. The tracks between the
rows take room, so with two fingers the widest n and p fingers may take
1.55 um together. Widths that fit no drawing of one or two fingers, or that
would split below 0.42 um, are refused. The message names the cell, the
pitch, each device whose width broke a check with its own width, and the
checks that failed. It then gives the most of each of those devices that
fits with the other widths as given, and for a device that can be split,
the wider widths at which it fits in more fingers. At the default vector
with ``tinv_mpa`` at 1.15 um, ``hustl::paint::tinv`` refuses with the
following message, which is one line and is wrapped here.

.. code-block:: text

   hustl_tinv: widths tinv_mna 0.65, tinv_mns 0.65, tinv_mpa 1.15 um fit no
   drawing at pitch 10 (tracks): in one finger the widest n, tinv_mna and
   tinv_mns, with the widest p, tinv_mpa, are over the 1.795 um that the rows
   share; in two fingers tinv_mna and tinv_mns would be under the least
   finger of 0.42 um. With the other widths as given, the most that fits is
   1.145 um of tinv_mpa and none of tinv_mna or tinv_mns.

The limits of each device at the default vector are given in Section 4.

A gang of G inputs is drawn by ``paint/gang.tcl`` from G tri-state units
and one output inverter unit, the units of ``hustl_tinv`` and ``hustl_ginv``
at the gang's own widths. Every second tri-state unit is mirrored, so that
neighbours share their output or their supply diffusion. In an even gang
the last tri-state unit ends on supply diffusion, which the output inverter
shares. In an odd gang the last tri-state unit is an end unit one track
wider (1.84 um), whose output diffusion stops 0.485 um short of its right
edge, and the output inverter follows it mirrored, with its clear side
towards the end unit. A met1 track 0.345 um below the top of the p row,
clear of the VPWR contact tabs, joins the output strap of every pair to the
output inverter's gate contact, and is the shared node ``gang``. The SB gate
contacts are placed as for a p row that starts at least 0.095 um below that
track, so that their met1 pads keep the met1 spacing from it.

Magic draws the NPC layer 0.1 um round each poly contact, bridges shapes
that come closer than 0.27 um and closes gaps under 0.26 um, while the
kit's KLayout deck refuses any gap under 0.27 um (npc.2). The pads are
placed so that no gap of 0.26 to 0.27 um is left. In a tri-state unit of
one finger the SB pad stands at most 0.40 um above the S pad, because past
about 0.4 um the bridges from the A pad to both leave such a notch, and a
gap of 0.295 to 0.305 um is closed to 0.29 um so that the two pads' NPC
merges. The default widths give 0.355 um, which neither rule moves. The
gate contact of an even gang's output inverter takes the height of the
units' A contacts when it would otherwise lie within 0.03 um of it. In
``hustl_latch`` the middle level is centred between the low and high
levels until they stand 1.06 um apart, and from there it lies one level
pitch (0.42 um) above the low one, which is the case at the default widths
(levels at 0.93, 1.35 and 2.005 um). The pad rules are tested in
``tests/paint.test`` (``paint-npc-*``). Signoff's DRC, which runs the
deck, passes on every cell at the default vector in CI, and passed at the
distinct and minimum vectors in runs outside CI (``signoff run
signoff/hustl.toml --only drc,lvs`` in a copy of the tree built with
``make netlist paint extract WIDTHS=...``).

The widths of the gang tiles, without a tap track, are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Gang
     - Units
     - Width (um)
   * - hustl_tagmux, G = 2
     - 2 tri-state, output inverter
     - 3.68 (8 tracks)
   * - hustl_mux3
     - 2 tri-state, end unit, output inverter
     - 5.52 (12 tracks)
   * - hustl_mux4
     - 4 tri-state, output inverter
     - 6.44 (14 tracks)
   * - hustl_mux5
     - 4 tri-state, end unit, output inverter
     - 8.28 (18 tracks)
   * - G = 6, 7, 8 (study only)
     - as above
     - 9.20, 11.04, 11.96

Each tri-state unit of a gang is drawn in one finger, so its widest n and p
devices may take at most 1.795 um together at 10 tracks, as in
``hustl_tinv``. In an even gang the gate contact of the output inverter
also keeps clear of the supply rows of the tri-state unit that shares its
diffusion. The output inverter's n width with that unit's ``_mpa`` width,
and its p width with that unit's ``_mna`` width, may each take at most
2.22 um together at 10 tracks. Widths past these limits are refused in the
same form, which names the gang and its own entries, and splitting a gang
into fingers stays on the pending list as ``gang:fingers``.

Every input of a gang has three met1 pins, each on a met2 track of its own,
so that the select columns of the slice run straight through the tile and
land on their pins with a via1, and a stub from a met3 data lane lands on
the D pin. The pins of an unmirrored tri-state unit are listed in the
following table, with x from the left edge of the unit; a mirrored unit
takes x' = 1.38 - x. y is the centre of the via1 place at the default width
vector, and moves with the rows and the widths.

.. list-table::
   :header-rows: 1

   * - Pin
     - met2 track x (um)
     - y (um)
     - Pad
   * - Dk
     - 0.23
     - 1.525
     - beside the A gate contact
   * - Sk
     - 0.69
     - 0.885
     - below the S gate contact
   * - SBk
     - 1.15
     - 1.845
     - beside the SB gate contact

The pins of each gang at the default width vector are listed in the
following table as the x of their track in the tile, to which the gang
drawn alone adds its 0.46 um tap track. In the multiplexers y is as in the
previous table, and Y is at y 1.525. The tag MUX2, at its own widths, has
D0 and D1 at y 1.41, T and TB at 0.785 and Y at 1.46.

.. list-table::
   :header-rows: 1

   * - Cell
     - D
     - S
     - SB
     - Y
   * - hustl_mux3
     - 0.23, 2.53, 2.99
     - 0.69, 2.07, 3.45
     - 1.15, 1.61, 3.91
     - 4.83
   * - hustl_mux4
     - 0.23, 2.53, 2.99, 5.29
     - 0.69, 2.07, 3.45, 4.83
     - 1.15, 1.61, 3.91, 4.37
     - 6.21
   * - hustl_mux5
     - 0.23, 2.53, 2.99, 5.29, 5.75
     - 0.69, 2.07, 3.45, 4.83, 6.21
     - 1.15, 1.61, 3.91, 4.37, 6.67
     - 7.59
   * - hustl_tagmux
     - 0.23 (D0), 2.53 (D1)
     - 2.07 (T)
     - 0.69 (TB)
     - 3.45

In ``hustl_tagmux`` the first input is enabled by TB and the second by T.
T joins the SB gate of the first unit to the S gate of the second by a poly
jog through the gap between the rows, and TB joins the S contact of the
first unit to the SB contact of the second on met1, so each has one pin.

``hustl_latch`` is drawn as two chains of diffusion, ``en E VGND D C store H
F VGND K fb`` and ``out Q VGND``, with the gates of C and H split between
their n and p devices, each half with its own contact pad between the rows.
Its limits at 10 tracks are listed in the following table. The limits on
the room between the rows grow by 0.34 um with each track of pitch, and
the limits of one finger are those of the grid. Only the output inverter
is drawn in two fingers (the tile then grows to 11 tracks, 5.06 um). Widths
of the other devices past their limits are refused in the same form, and
this stays on the pending list as ``hustl_latch:fingers``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Limit (um)
   * - widest n and widest p of E, D, C, H and F together
     - 1.495
   * - widest n and widest p of E, D, C, H, F and K together
     - 2.22
   * - widest n and p of F, K and one Q finger together
     - 2.22
   * - one Q finger
     - 0.990 (n), 1.420 (p), at least 0.42


4. Widths
=========

A width vector gives the width of every device by its schematic name, in um
on the 0.005 um grid, each at least 0.42 um, and the bit pitch as its
``pitch`` entry. The default vector (``widths/default.tcl``) has a pitch of
10 tracks, and its widths are listed in the following table.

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

The latch entries are listed in the following table. In each tri-state
inverter of the latch the clocked device sits at the storage node. The
input tri-state inverter's p devices are twice as wide as its n devices,
because they write a 0 through two p devices in series, and the output
inverter is sized as ``sky130_fd_sc_hd__dlxtn_1``'s, for the fan-out-5 lane
that Q drives in the slice. These are starting widths for the sizing loop.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Between
     - Width (um)
   * - latch_mne, latch_mpe
     - nfet_01v8, pfet_01v8
     - GATE_N
     - en and the rails
     - 0.42, 0.42
   * - latch_mnd, latch_mpd
     - nfet_01v8, pfet_01v8
     - D
     - the rails and the stack middles
     - 0.42, 0.84
   * - latch_mnc, latch_mpc
     - nfet_01v8, pfet_01v8
     - en, GATE_N
     - the stack middles and store
     - 0.42, 0.84
   * - latch_mnh, latch_mph
     - nfet_01v8, pfet_01v8
     - GATE_N, en
     - store and the feedback stack middles
     - 0.42, 0.42
   * - latch_mnf, latch_mpf
     - nfet_01v8, pfet_01v8
     - fb
     - the feedback stack middles and the rails
     - 0.42, 0.42
   * - latch_mnk, latch_mpk
     - nfet_01v8, pfet_01v8
     - store
     - fb and the rails (keeper)
     - 0.42, 0.42
   * - latch_mnq, latch_mpq
     - nfet_01v8, pfet_01v8
     - store
     - Q and the rails
     - 0.65, 1.00

Each gang cell has its own entries, named after the cell, so that the
sizing loop can size the tidal and hot multiplexers and the tag MUX2 apart.
Every input of one gang takes the same widths. The entries of cell ``P``
(``mux3``, ``mux4``, ``mux5`` or ``tagmux``) are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - Gate
     - Default (um), multiplexers
     - Default (um), tag MUX2
   * - P_mna
     - nfet_01v8
     - Dk (A)
     - 0.65
     - 0.55
   * - P_mns
     - nfet_01v8
     - Sk
     - 0.65
     - 0.55
   * - P_mpa
     - pfet_01v8
     - Dk (A)
     - 1.00
     - 1.13
   * - P_mpsb
     - pfet_01v8
     - SBk
     - 1.00
     - 1.13
   * - P_mno
     - nfet_01v8
     - gang (output inverter)
     - 0.65
     - 0.65
   * - P_mpo
     - pfet_01v8
     - gang (output inverter)
     - 1.00
     - 1.00

The tag MUX2's p devices are wider than those of the multiplexers because
a select move with the new select 50 ps early makes the new input's p stack
fight the old input's n stack, and at 1.00 um against 0.65 um its select to
Y at ff was 0.6 percent over the kit gang's (select bench, Section 11).

With the other widths of the default vector, each device may grow up to the
limit listed in the following table, past which its painter refuses the
vector (Section 3). P is the prefix of a gang's entries, as in the previous
table. ``tests/paint_fit.test`` paints a case 0.005 um past each limit and
requires the refusal to name the cell, the device at its width, the pitch
and the limit as the most that fits. Nine cases sit exactly at their limits
and must paint: ``tinv_mna``, ``ginv_mn``, ``mux4_mpsb``, ``tagmux_mna``,
``latch_mnc``, ``latch_mpd``, ``latch_mnk``, ``latch_mnq``, and
``latch_mnd`` at 12 tracks.

.. list-table::
   :header-rows: 1

   * - Devices
     - Limit at 10 tracks (um)
     - Check that sets it
   * - tinv_mna, tinv_mns, P_mna and P_mns of the multiplexers
     - 0.795
     - the 1.795 um that the tri-state rows share, less the widest p (1.00)
   * - tinv_mpa, tinv_mpsb, P_mpa and P_mpsb of the multiplexers
     - 1.145
     - the 1.795 um that the tri-state rows share, less the widest n (0.65)
   * - tagmux_mna, tagmux_mns
     - 0.665
     - the 1.795 um that the tri-state rows share, less the widest p (1.13)
   * - tagmux_mpa, tagmux_mpsb
     - 1.245
     - the 1.795 um that the tri-state rows share, less the widest n (0.55)
   * - ginv_mn, latch_mnq
     - 1.980
     - two fingers of 0.990 um, the n row
   * - ginv_mp, latch_mpq
     - 1.420
     - the p row, because the n device of 0.65 um can't be split in two
   * - P_mno, latch_mnk
     - 0.990
     - the n row
   * - P_mpo, latch_mpk
     - 1.420
     - the p row
   * - latch_mne, latch_mnd, latch_mnc, latch_mnh, latch_mnf
     - 0.655
     - the 1.495 um under the latch's three levels, less latch_mpd (0.84)
   * - latch_mpe, latch_mpd, latch_mpc, latch_mph, latch_mpf
     - 1.075
     - the 1.495 um under the latch's three levels, less the widest n (0.42)
   * - latch_mne, latch_mnd, latch_mnc, latch_mnh, latch_mnf at 12 tracks
     - 1.265 (at 12 tracks)
     - the n row at 12 tracks, where the three levels would allow 1.335 um

The ``pitch`` entry is the height of every cell in met1 tracks of 0.34 um,
a whole number from 10 to 12 (3.40 to 4.08 um). Under 10 tracks the slice's
five met3 lanes do not fit (Section 12.2), and 12 is the tallest pitch that
the painters and their tests cover. The reader of the vector
(``hustl::widths::read``) refuses the pitch entries listed in the following
table, with a message that begins with the vector's path, so no cell is
painted from them. A leading zero is refused because Tcl would read the
number as octal. ``tests/widths.test`` writes one case of each from
``widths/default.tcl`` with its pitch line replaced and reads it.

.. list-table::
   :header-rows: 1

   * - Pitch entry
     - Message
   * - missing
     - entry pitch is missing (the bit pitch in met1 tracks)
   * - given twice
     - entry pitch is given twice
   * - not a plain whole number (``ten``, ``10.5``, ``010``)
     - entry pitch: 'ten' is not a whole number of met1 tracks
   * - under 10 (``9``)
     - entry pitch: 9 tracks is under 10, where the slice's five met3 lanes
       do not fit
   * - over 12 (``13``)
     - entry pitch: 13 tracks is over 12, the tallest pitch that the
       painters and their tests cover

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
   * - schematic (gangs)
     - ``xschem/gang.tcl`` writes the gang schematics and symbols and their
       own subcircuit copies, which are committed with it
     - the .sch and .sym
   * - schematic (slices)
     - ``xschem/slice.tcl`` writes the slice and word schematics and
       symbols from ``tcl/hustl/slice.tcl``, and they are committed with it
     - the .sch and .sym
   * - layout (GDS)
     - Magic from ``paint/tiles.tcl``, ``paint/latch.tcl``,
       ``paint/gang.tcl`` and ``paint/slice.tcl``, with Magic's full DRC at
       every paint
     - no
   * - extracted netlist
     - ``signoff extract``, capacitance only
     - no
   * - LEF
     - Magic ``lef write``; for the slice cells with pins on their top
       metal only (``-toplayer``), reduced by ``bin/hustl lef -abstract``
       to full-width rail pins, one li1 obstruction and met1 bands between
       the rails
     - ``lef/CELL.lef``
   * - Liberty
     - the characteriser, ``bin/hustl characterise`` and ``bin/hustl liberty``
     - ``lib/hustl__CORNER.lib``
   * - Verilog
     - ``bin/hustl verilog`` from the typical Liberty; for the slice cells
       ``bin/hustl slicemodel`` from the slice description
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

``hustl_latch`` is characterised in three ngspice sessions a corner, one
for the delay and energy grid and two for the constraint searches, because
every instance of a deck is simulated over the whole of every transient.
The searches with a 1.5 ns edge run about four times as long as the
others, so they have a session of their own. The D to Q arc is taken with GATE_N low. The GATE_N to Q
arc (falling_edge) starts with the latch closed on the value opposite to D,
so Q rises with D high and falls with D low. Leakage is read for six states
of D, GATE_N and Q, each written while the latch is open and then held,
after 100 us of a transient integrated by Gear's method. The current must
agree with its value at 10 us within 5 percent, because the stack nodes
between two off devices settle through leakage alone.

Setup and hold of D against the rising edge of GATE_N are searched at each
point of a 3 by 3 grid of GATE_N and D transitions (0.01, 0.12 and 1.5 ns),
with 0.5 fF on Q. Each search is a bisection of 12 steps inside a bracket
of -((rG + rD)/4 + 0.3) to (rG + rD)/4 + 0.8 ns, where rG and rD are the
full ramps of GATE_N and D. A trial passes when Q ends within 10 percent of
the swing from the value to be stored, and for hold only while Q also
stays within half its swing of the kept value. A bracket whose ends do not
hold one pass and one fail stops the run with an error, and the value
written is the last trial that passed. The minimum pulse width is the
shortest GATE_N low pulse, 50 to 50 percent, that writes a 1 and the
shortest that writes a 0, searched from -rG (no pulse) to 1 + rG/2 ns. The
larger of the two at each GATE_N transition forms the ``min_pulse_width``
table of GATE_N, and ``min_pulse_width_low`` is the largest entry of that
table.

The gangs are characterised in one ngspice session for each cell and
corner, with five gang instances in each transient, because every instance
of a deck is simulated over the whole transient and a deck of 16 instances
took 1.8 times as long for each instance as one of four. Every measured edge
starts from an operating point of a held legal state, because the floating
stack nodes of an off input keep the charge of an earlier edge and move
select delays by several percent. A gang run settles for a third as long as
those of the other cells, with half the steps and a step of at most a
hundredth of the settling time. On the extracted ``hustl_mux3`` at tt this
gave delays within 0.2 percent and transitions within 1.2 percent or 2.6 ps
of a run with ten times finer steps. That comparison was made on the
drawing before the pitch entry, whose cells were 4.08 um tall (the 4.08 um
drawing below), and was not made again at 10 tracks.

Each data arc of a gang has its input selected and the others off (its
``when``), and its side state is the slower of the other data inputs all
low and all high. Each select arc is a four-pin move, S and SB of the old
input and of the new one at the grid transition together, timed from the
new input's S at 50 percent. Its ``cell_rise`` is Y rising as input j is
selected with Dj high, from the slowest old input with its data low, and
its ``cell_fall`` is Y falling as input j is left with Dj high for the
slowest new input with its data low, so the arc is positive unate in Sj as
the function is. Its ``when`` is Dj high with every other data input low.
The side states are ranked once at 0.12 ns and 5 fF and then tabled over
the grid. On the extracted netlists they differ by 0.44 ps at most at tt
and 0.64 ps at most at any corner (``hustl_mux5`` at ss), in the
characterisation files that ``make views`` wrote for the views of commit
9b509de. SB pins carry no arc, because the function does not name them,
and their capacitance is listed. Leakage is read for every legal state
from operating points (160 states of ``hustl_mux5``).

The times of the gang characterisation on one core are listed in the
following table, as recorded in the characterisation files that ``make
views`` wrote for the views of commit 9b509de.

.. list-table::
   :header-rows: 1

   * - Cell
     - tt (s)
     - ss (s)
     - ff (s)
     - Transients a corner
   * - hustl_tagmux
     - 24
     - 28
     - 29
     - 51
   * - hustl_mux3
     - 45
     - 48
     - 54
     - 78
   * - hustl_mux4
     - 74
     - 79
     - 76
     - 105
   * - hustl_mux5
     - 127
     - 115
     - 148
     - 133

7. Typical figures
==================

The figures below were read from ``lib/hustl__tt_025C_1v80.lib``, written by
``make views`` from the default width vector and installed at commit
9b509de, at an input transition of 0.12 ns and a load of 0.005 pF. They are
listed in the following table.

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
     - 150.9
     - 91.3
     - 125.8
     - 59.9
   * - hustl_tinv
     - S and SB to Y, enable
     - 119.7
     - 77.9
     - 127.3
     - 66.5
   * - hustl_tinv
     - S and SB to Y, disable
     - 29.1
     - 23.1
     - none
     - none
   * - hustl_ginv
     - A to Y
     - 86.8
     - 63.3
     - 66.5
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
     - 2.430
   * - hustl_tinv
     - S
     - 1.154
   * - hustl_tinv
     - SB
     - 1.401
   * - hustl_tinv
     - Y, both stacks off
     - 1.386
   * - hustl_ginv
     - A
     - 2.569

The Liberty area is 6.256 um2 for ``hustl_tinv`` and 4.692 um2 for
``hustl_ginv``, the sizes of Section 2, which hold the tap track of the
cell drawn alone.

The delays of ``hustl_latch`` at the same point of
``lib/hustl__tt_025C_1v80.lib`` are listed in the following table. D has
2.050 fF and GATE_N 4.151 fF of pin capacitance, the Liberty area is
17.204 um2, and the leakage is 0.40 nW on average over its six states.

.. list-table::
   :header-rows: 1

   * - Arc
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise transition (ps)
     - Fall transition (ps)
   * - D to Q, GATE_N low
     - 186.4
     - 215.3
     - 65.8
     - 55.7
   * - GATE_N falling to Q
     - 263.0
     - 193.7
     - 66.0
     - 55.5

Its constraints at 0.12 ns on GATE_N and on D are listed for each corner in
the following table, from the three Liberty files. Rise and fall name the
edge of D. The hold values are negative because the storage node decides
before GATE_N reaches 50 percent, and setup and hold of one edge add up to
a few picoseconds, the aperture of the latch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup rise (ps)
     - Setup fall (ps)
     - Hold rise (ps)
     - Hold fall (ps)
     - Pulse width (ps)
     - min_pulse_width_low (ps)
   * - tt
     - 101.8
     - 211.0
     - -84.5
     - -198.5
     - 192.0
     - 611.4
   * - ss
     - 165.9
     - 267.1
     - -129.6
     - -247.3
     - 270.4
     - 697.2
   * - ff
     - 76.7
     - 178.0
     - -66.1
     - -168.9
     - 157.7
     - 580.1

The pulse width in the table is the ``min_pulse_width`` entry at a GATE_N
transition of 0.12 ns, the larger of the pulse that writes 1 and the pulse
that writes 0. ``min_pulse_width_low`` is the largest entry over the three
transitions, which is the one at 1.5 ns, where a low pulse shorter than its
own ramps barely leaves the rail. The Verilog model checks
``$setuphold`` and ``$width`` with the values at 0.12 ns.

The arcs of the gangs at the same point of ``lib/hustl__tt_025C_1v80.lib``
are listed in the following table. The data arcs of the inputs of one gang
differ by less than 1.5 ps and its select arcs by less than 0.8 ps, so the
table gives input 0 (D0 and S0) and, for the tag MUX2, D0, D1, T and TB.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise transition (ps)
     - Fall transition (ps)
   * - hustl_mux3
     - D0 to Y
     - 165.0
     - 229.4
     - 62.1
     - 53.8
   * - hustl_mux3
     - S0 to Y, select move
     - 155.9
     - 202.5
     - 62.2
     - 53.7
   * - hustl_mux4
     - D0 to Y
     - 173.8
     - 245.5
     - 63.4
     - 56.4
   * - hustl_mux4
     - S0 to Y, select move
     - 164.9
     - 218.5
     - 63.4
     - 56.3
   * - hustl_mux5
     - D0 to Y
     - 189.1
     - 271.1
     - 66.6
     - 61.8
   * - hustl_mux5
     - S0 to Y, select move
     - 180.2
     - 244.1
     - 66.7
     - 61.8
   * - hustl_tagmux
     - D0 to Y, D1 to Y
     - 166.3, 167.2
     - 186.0, 187.0
     - 61.5
     - 45.3
   * - hustl_tagmux
     - TB to Y, T to Y
     - 154.2, 152.2
     - 163.4, 161.1
     - 61.6, 61.5
     - 45.3, 45.4

The data pins of the gangs take 2.50 to 2.65 fF, the S pins 1.42 to
1.47 fF, the SB pins 0.82 to 1.73 fF, and T and TB of the tag MUX2 3.20 and
3.36 fF, from the same file. The mean leakage over the legal states is
0.63 nW for ``hustl_mux3``, 0.76 nW for ``hustl_mux4``, 0.90 nW for
``hustl_mux5`` and 0.51 nW for ``hustl_tagmux``.

8. Load on Q
============

Liberty constraints carry no load index, and signoff tests them at the
lightest load, so the latch keeps Q outside its storage loop. The
characteriser runs setup and the writing pulse once more at tt with 16 fF
on Q, at 0.12 ns on both pins. Both loads are listed in the following
table, from ``build/char/tt/hustl_latch/hustl_latch.char`` as written by
``make views`` at the default width vector for the views of commit 9b509de.

.. list-table::
   :header-rows: 1

   * - Load on Q
     - Setup rise (ps)
     - Setup fall (ps)
     - Pulse width (ps)
   * - 0.5 fF
     - 101.8
     - 211.0
     - 192.0
   * - 16 fF
     - 100.8
     - 208.7
     - 191.7

The two loads agree within 2.3 ps. Signoff does not simulate the 16 fF
figures, so ``tests/latch_load.test`` runs ``benches/latch_load.tcl``, a
deck written apart from the characteriser. It requires the latch with 16 fF
on Q to store with D 5 percent earlier than each setup, to miss 30 percent
short of it, to write both values with a pulse 5 percent longer, and to
miss one value with a pulse 30 percent shorter. Figures doubled, or with
the D edges swapped, fail it.

9. Comparison with the kit cells
================================

Each hustl cell was set beside the kit cell that it replaces in the slice,
``sky130_fd_sc_hd__einvp_1`` for ``hustl_tinv``, ``sky130_fd_sc_hd__inv_1``
for ``hustl_ginv`` and ``sky130_fd_sc_hd__dlxtn_1`` for ``hustl_latch``. Both
netlists of each pair come from ``signoff extract`` and went through the
same characteriser at tt. ``make kit-compare`` made the full report,
``reports/kit_compare.md``, at commit 9b509de, and it also gives the kit's
shipped Liberty value beside each simulated kit value. Each hustl cell has
two areas there: the cell drawn alone, which holds its tap track, and the
tapless tile that the slice places. The kit cells carry no tap, because
the kit places its taps as separate cells. The main figures at an input
transition of 0.12 ns and a load of 5 fF are listed in the following table,
with the constraints at 0.12 ns on both pins.

.. list-table::
   :header-rows: 1

   * - Figure
     - hustl (ps or um2)
     - kit, same bench
     - kit, shipped Liberty
   * - hustl_tinv and einvp_1 area, cell alone and tapless tile
     - 6.256, 4.692
     - 6.256
     - 6.256
   * - A to Y (Z), rise and fall
     - 150.9, 91.3
     - 163.2, 84.0
     - 122.7, 68.2
   * - hustl_ginv and inv_1 area, cell alone and tapless tile
     - 4.692, 3.128
     - 3.754
     - 3.754
   * - A to Y, rise and fall
     - 86.8, 63.3
     - 109.0, 63.1
     - 92.5, 64.4
   * - hustl_latch and dlxtn_1 area, cell alone and tapless tile
     - 17.204, 15.640
     - 15.014
     - 15.014
   * - D to Q, rise and fall
     - 186.4, 215.3
     - 381.2, 283.6
     - 360.5, 268.6
   * - GATE_N falling to Q, rise and fall
     - 263.0, 193.7
     - 469.0, 320.0
     - 436.1, 293.6
   * - Setup, D rise and fall
     - 101.8, 211.0
     - 159.2, 138.0
     - 152.4, 137.5
   * - Hold, D rise and fall
     - -84.5, -198.5
     - -151.8, -134.7
     - -142.5, -123.1
   * - Minimum GATE_N low pulse
     - 192.0
     - 255.4
     - 294.9

Into the load of five ``hustl_tinv`` A inputs (12.15 fF), which the latch of
element e4 drives in the slice, ``hustl_latch`` gives D to Q in 230.2 ps
(rise) and 251.2 ps (fall) against 435.2 ps and 310.1 ps for ``dlxtn_1``,
and GATE_N to Q in 306.6 ps and 229.0 ps against 523.0 ps and 346.3 ps, so
the default vector is not slower than the kit latch on that load. The latch
reaches Q through two stages from D where ``dlxtn_1`` uses four, but it is
14.6 percent larger drawn alone with its tap track and 4.2 percent larger as
a tapless tile, because at the bit pitch its tile needs more tracks of
0.46 um than the kit cell's area would fill. Its setup for a falling D is
53 percent longer than the kit's, because the input tri-state inverter
writes a 0 through two p devices in series whose clocked device turns off as
soon as GATE_N rises. GATE_N carries 4.2 fF against 2.0 fF, because it
drives the p device of the input stack and the n device of the feedback
stack directly. The latch leaks 0.40 nW against 0.04 nW, ``hustl_tinv``
7 times and ``hustl_ginv`` 54 times as much as their kit cells, because the
extracted kit cells use ``sky130_fd_pr__pfet_01v8_hvt`` and the hustl cells
``sky130_fd_pr__pfet_01v8`` only. The shipped Liberty of the kit gives
delays up to about 25 percent shorter than its extracted cells on the same
bench (``einvp_1`` A to Z rising), so it is not used for these comparisons.

The gang cells were set beside their kit gangs on the select bench. A kit gang
is G ``sky130_fd_sc_hd__einvp_1`` on one node followed by one
``sky130_fd_sc_hd__inv_1``, as the kit build makes a multiplexer, and the
kit tag MUX2 is two ``einvp_1`` and one ``inv_1``. Both gangs come from
``signoff extract`` and run on one deck of the select bench at tt, with
5 fF on Y. D0 to Y is taken with input 0 selected and D0 a straight ramp
of 0.12 ns from 20 to 80 percent. Select to Y is the bench's clean move
with 50 ps select ramps, and the skewed figure is the worst of its early,
late and SB-late moves. The energy is VDD times the charge drawn from VPWR
from 0.2 to 1.5 ns, with the D0 edge starting at 0.3 ns, less the leakage
over that window, as the mean of a D0 rise and a D0 fall. It includes the
charge into the load, and the ideal data and select sources are counted on
neither build. The hustl area is the SIZE of the gang's LEF macro, which
holds its tap track, and the kit area is the sum of the SIZE of its cells
in the kit LEF. The figures were made at 10 tracks by ``tclsh
benches/select.tcl compare``, which writes ``benches/gang_compare.csv``, and
are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Build
     - Area (um2)
     - D0 to Y, rise and fall (ps)
     - Select to Y, rise and fall (ps)
     - Worst skewed select to Y (ps)
     - Energy per transition (fJ)
   * - ``hustl_mux3``
     - hustl
     - 20.332
     - 165.0, 229.4
     - 124.7, 172.1
     - 222.4
     - 27.83
   * - ``hustl_mux3``
     - kit gang
     - 22.522
     - 192.9, 250.0
     - 169.6, 273.4
     - 273.4
     - 27.41
   * - ``hustl_mux4``
     - hustl
     - 23.460
     - 173.8, 245.4
     - 133.3, 188.3
     - 238.5
     - 29.44
   * - ``hustl_mux4``
     - kit gang
     - 28.778
     - 218.2, 282.3
     - 193.8, 306.0
     - 306.0
     - 31.87
   * - ``hustl_mux5``
     - hustl
     - 29.716
     - 189.1, 271.1
     - 148.6, 214.0
     - 264.2
     - 32.53
   * - ``hustl_mux5``
     - kit gang
     - 35.034
     - 243.3, 313.1
     - 218.2, 336.8
     - 336.8
     - 36.24
   * - ``hustl_tagmux``
     - hustl
     - 14.076
     - 166.3, 186.0
     - 123.5, 130.9
     - 192.9
     - 24.74
   * - ``hustl_tagmux``
     - kit gang
     - 16.266
     - 167.2, 215.5
     - 145.4, 238.1
     - 238.1
     - 22.88

Every hustl gang is faster than its kit gang on each of these delays, and
smaller, by 9.7 to 18.5 percent drawn alone and by 16.7 to 23.9 percent as
the tapless tile that the slice places (HUSTL cells against the kit cells
they replace, Section 6). The energy of ``hustl_mux4`` and ``hustl_mux5`` is
7.6 and 10.3 percent below that of their kit gangs, and the energy of
``hustl_mux3`` and ``hustl_tagmux`` 1.5 and 8.1 percent above it. The worst
skewed move of each kit gang is its SB-late fall, which for a gang without
SB is its clean move, so the kit's worst skewed figure equals its clean
fall. For ``hustl_mux3`` to ``hustl_mux5`` the worst skewed move is also the
SB-late fall, and for ``hustl_tagmux`` it is the early fall. T and TB of the
tag MUX2 are each the select of one input and the complement of the other,
so its SB-late move is its clean move as well.

10. What signoff judges
=======================

``signoff run signoff/hustl.toml`` re-simulates every delay and transition
table, the pin capacitances, the leakage states and the energies of the
seven cells at every corner, except the three_state_disable arcs of
``hustl_tinv``, which it does not simulate. For ``hustl_latch`` it also
simulates setup and hold of each D edge and the ``min_pulse_width`` table at
one grid point of each, requiring the latch to work 5 percent beyond the
Liberty value and to be disturbed 30 percent short of it. It does not
simulate the scalar ``min_pulse_width_low``, which is the largest entry of
the simulated table (``tests/latch_views.test``). Those arcs are compared at
one point with a second simulation, written apart from the characteriser, by
``tests/disable_crosscheck.test`` (``benches/tinv_disable.tcl``). It runs
the extracted ``hustl_tinv`` at tt at 0.12 ns and 0.005 pF and holds each
Liberty value within 10 percent of its own. Its last run, on the 4.08 um
drawing, gave 29.11 ps (rise) and 23.07 ps (fall) against 29.10 ps and
23.01 ps in the Liberty of that drawing. It was not run again at 10 tracks,
where the Liberty gives 29.15 ps and 23.08 ps. Because the two edges differ
by more than 10 percent, a table with the edges swapped, or a value twice or
half as large, fails it.

The fault ``wrong_device_width`` (``tests/faults/wrong_device_width.patch``)
makes the painter draw ``tinv_mna`` at the width of its neighbour
``tinv_mns``. Signoff's faults check plants it in a copy, builds the copy at
``tests/cases/widths_distinct.tcl``, where every device has its own width,
and its LVS check catches it. The default vector, with equal widths in each
stack, would not show it.

A select change of a gang moves four pins, which signoff does not do by
itself, so each gang carries a ``vectors`` list and a ``step_ns`` in
``signoff/hustl.toml``, written by ``tclsh bin/hustl vectors CELL``. With
them, signoff's logic check runs only those rows, and its arcs check
re-simulates each select and data arc from the rows before it, at one grid
point of each corner. The floating stack nodes of an off input keep the
charge of earlier rows, and on the 4.08 um drawing a select change made
right after another was 5 to 8 percent faster than the tables, which start
from a held state. For that reason the list shows each arc first with the
stack nodes of the new input set by its own data, as the characteriser holds
them. For input j, with k the next input, the rows select k with all data
low, raise Dj, move k to j (Sj rising, Y rising), move Dj low and high (the
data arc), raise and lower Dk, and move j to k (Sj falling, Y falling). The
lists have 29, 38, 47 and 19 rows for ``hustl_mux3``, ``hustl_mux4``,
``hustl_mux5`` and ``hustl_tagmux``. They do not walk every select change at
every pair of old and new data. That full walk, 4 G (G - 1) changes after
the arc rows, is written by ``tclsh bin/hustl vectors CELL -full 1`` and
checked by ``tests/vectors.test``, but signoff's arcs check on it ran for
more than 11 minutes on eight cores without ending, because every arc
replays all the rows before it, so it stays on the pending list as
``gang:vectors_full``. ``step_ns`` is twice the longest delay plus
transition of the cell in the ss Liberty at the smallest input transition
and the largest load, rounded up to 0.5 ns (2.5 ns for every gang).

Signoff does not judge the timing of a select change with the new select
early or late, or with SB late, or the charge that such an overlap draws.
The select bench of Section 11 judges them against the kit's gangs. Energy,
pin capacitance and leakage of the gangs are compared within a factor of
1.35. The input energy of a deselected data pin is one state's figure in
the Liberty. For ``hustl_mux5`` at tt the Liberty gives 0.51 to 0.81 fJ
for the rise plus fall of D0 to D4 while their inputs are off, and
signoff's simulation 0.45 to 0.47 fJ, up to 1.8 times less. Those items
passed in the signoff run at commit 9b509de, so signoff judges these
sub-femtojoule figures more loosely than the factor says, and the project
does not bound them either.

Signoff does not judge the abutment of these tiles, because they are blocks
and no row cell abuts them. The neighbour pairs of the slice are judged by
signoff's DRC and LVS of ``hustl_slice``, the abutment inside each gang by
those of the gang itself, and the VPWR and VGND seams between bits by those
of ``hustl_slice_x3``.

11. Select bench
================

A select change of a gang moves four pins at once, the S and SB of the old
input and of the new one, which signoff cannot do, so the project's select
bench (``benches/select.tcl``) moves them. It is a command bench of the
signoff configuration, one for each gang, and runs at tt, ss and ff on the
netlist that ``signoff extract`` writes. Input 0 is selected in place of the
last input, with the old and new data opposite and the other data inputs
low. Selects are 50 ps ramps, the data inputs are DC sources and Y carries
2 fF. Each move is made in four ways, listed in the following table, and
with Y rising and falling.

.. list-table::
   :header-rows: 1

   * - Way
     - Timing
   * - clean
     - all four pins together
   * - early
     - the new S and SB 50 ps before the old ones
   * - late
     - the new S and SB 50 ps after the old ones
   * - SB late
     - both SB pins 50 ps after both S pins

The select to Y delay runs from the new S at 50 percent of VDD to the last
crossing of Y at 50 percent, so that a glitch in the overlap does not count
as the edge. The crowbar charge of a way is the charge drawn from VPWR
between 200 and 1500 ps, less that of the clean move in the same sense, so
it holds only what the overlap adds. In the tag MUX2, T and TB are each the
select of one input and the complement of the other, so its SB-late move is
its clean move. The same bench runs the kit's gang of each cell, G
``sky130_fd_sc_hd__einvp_1`` on one node and one ``sky130_fd_sc_hd__inv_1``,
both from ``signoff extract``, with TE moved as S is; it has no SB, so its
SB-late move is its clean move too. The kit's figures are committed in
``benches/select_kit.csv`` by ``tclsh benches/select.tcl kit -corners
tt,ss,ff``. The bench prints the ratio of the worst hustl figure to the
worst kit figure at the same corner, and the ``[[spec]]`` rows
``select_to_y_CELL`` and ``crowbar_CELL`` hold each ratio at 1 or less at
every corner.

The figures are listed in the following table, from the ``select_CELL``
benches of the signoff run at commit 9b509de at the default width vector,
and the kit's from ``benches/select_kit.csv``. Delays are in ps and charges
in fC.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Clean
     - Worst
     - Kit worst
     - Ratio
     - Crowbar
     - Kit crowbar
     - Ratio
   * - hustl_mux3
     - tt
     - 152.2
     - 202.5
     - 248.9
     - 0.814
     - 1.873
     - 2.433
     - 0.770
   * - hustl_mux3
     - ss
     - 222.3
     - 272.5
     - 395.7
     - 0.689
     - 0.894
     - 1.471
     - 0.608
   * - hustl_mux3
     - ff
     - 114.5
     - 164.9
     - 180.3
     - 0.914
     - 3.150
     - 3.338
     - 0.944
   * - hustl_mux4
     - tt
     - 167.2
     - 217.4
     - 277.6
     - 0.783
     - 1.744
     - 2.189
     - 0.797
   * - hustl_mux4
     - ss
     - 245.5
     - 295.8
     - 445.4
     - 0.664
     - 0.815
     - 1.274
     - 0.640
   * - hustl_mux4
     - ff
     - 125.1
     - 175.5
     - 199.7
     - 0.878
     - 2.989
     - 3.149
     - 0.949
   * - hustl_mux5
     - tt
     - 191.2
     - 241.4
     - 305.3
     - 0.791
     - 1.594
     - 1.965
     - 0.811
   * - hustl_mux5
     - ss
     - 282.1
     - 332.3
     - 493.1
     - 0.674
     - 0.731
     - 1.114
     - 0.656
   * - hustl_mux5
     - ff
     - 142.7
     - 193.0
     - 218.6
     - 0.883
     - 2.786
     - 2.926
     - 0.952
   * - hustl_tagmux
     - tt
     - 113.9
     - 175.9
     - 218.6
     - 0.805
     - 1.141
     - 2.618
     - 0.436
   * - hustl_tagmux
     - ss
     - 164.1
     - 225.6
     - 343.2
     - 0.657
     - 0.730
     - 1.679
     - 0.435
   * - hustl_tagmux
     - ff
     - 86.0
     - 147.9
     - 160.0
     - 0.924
     - 1.448
     - 3.418
     - 0.424

The worst hustl delay of the multiplexers is the SB-late move with Y
falling, in which the old input's p stack stays on for 50 ps after the new
input's n stack has turned on. The worst delay of the tag MUX2 is its early
move with Y falling. The worst crowbar charge of every multiplexer is its
early move, and that of the tag MUX2 its early move at tt and ff and its
late move at ss. The late move draws no crowbar charge in a multiplexer, whose
shared node floats for 50 ps instead.

``tests/select_bench.test`` compares the crowbar charge with a current times
a time, and the test allows 10 percent. The comparison is made over 1 ns,
because at the 50 ps of the bench the node never reaches its DC point. Its
figures were measured on the 4.08 um drawing and not measured again at
10 tracks. There, with the old and new inputs of the extracted
``hustl_mux3`` both enabled and driving opposite levels, the supply current
was 81.0 uA at tt. The bench's early move held for 1 ns drew 77.3 fC beyond
the clean move, against 81.0 fC from the current, and at 50 ps it drew
1.39 fC against 4.05 fC.

The select arcs of the Liberty are compared with a second simulation,
written apart from the characteriser, by ``tests/select_arc.test``
(``benches/select_arc.tcl``), one arc a multiplexer, as Section 10 says.

12. Slice
=========

``hustl_slice`` is the eight-element bit slice. Each element is its
multiplexer, its tag MUX2 and its latch, placed left to right, and e7 is
mirrored whole so that its multiplexer sits at the right edge beside DN.
The multiplexer inputs of each element, in select order, are listed in the
following table with the width of the element's tiles at the default
vector.

.. list-table::
   :header-rows: 1

   * - Element
     - Zone
     - Multiplexer
     - Inputs
     - Tiles, left to right
     - Width (um)
   * - e0
     - tidal
     - hustl_mux3
     - MF, Q0, Q1
     - mux3, tag MUX2, latch
     - 13.80
   * - e1
     - tidal
     - hustl_mux3
     - Q0, Q1, Q2
     - mux3, tag MUX2, latch
     - 13.80
   * - e2
     - tidal
     - hustl_mux3
     - Q1, Q2, Q3
     - mux3, tag MUX2, latch
     - 13.80
   * - e3
     - tidal
     - hustl_mux3
     - Q2, Q3, Q4
     - mux3, tag MUX2, latch
     - 13.80
   * - e4
     - hot
     - hustl_mux5
     - Q3, Q4, Q5, Q6, Q7
     - mux5, tag MUX2, latch
     - 16.56
   * - e5
     - hot
     - hustl_mux4
     - Q4, Q5, Q6, Q7
     - mux4, spacer, tag MUX2, latch
     - 15.18
   * - e6
     - hot
     - hustl_mux4
     - Q4, Q5, Q6, Q7
     - mux4, spacer, tag MUX2, latch
     - 15.18
   * - e7
     - hot
     - hustl_mux5
     - Q4, Q5, Q6, Q7, DN
     - latch, tag MUX2, mux5, all mirrored
     - 16.56

The tag MUX2 of every element takes the multiplexer output on D0 and CDB
on D1, and drives the latch's D. The latch output of element e is Q<e>.
Q4 drives the five inputs of e3 to e7.

12.1 Ports
----------

The ports of ``hustl_slice`` are listed in the following table, in the
order of the schematic and the Magic port indices.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Count
     - Layer and place
   * - S<e>_<k>, SB<e>_<k>
     - input
     - 60
     - met2 column through the whole height
   * - T<e>, TB<e>
     - input
     - 16
     - met2 column through the whole height
   * - GATE_N<e>
     - input
     - 8
     - met2 column through the whole height
   * - CDB, DN, MF
     - input
     - 3
     - met3 lane; CDB and MF at the left edge, DN at the right
   * - Q0, Q6, Q7
     - output
     - 3
     - met3 lane; Q0 at the left edge, Q6 and Q7 at the right
   * - VPWR, VGND
     - inout
     - 2
     - met1 half rails

Q1 to Q5 are labelled on their met3 lanes in the top cell, and benches
probe them by those names. The legal inputs are one select of each element
high with every SB its complement, T against TB, and at most one GATE_N
low (``hustl::slice::legal``). The slice is written with pulsed GATE_N, and
two elements that exchange data in one operation are open together only in
the race bench of Section 14 and in the model test of Section 12.5.

12.2 Layout
-----------

The composition procedure ``hustl::paint::slice`` (``paint/slice.tcl``)
paints the slice from the width vector that paints its cells. It places
the tiles of Section 3 with a tap track before each element and one after
e7, adds the routing, and checks Magic's full rules at every paint. The
tiles carry no taps, and the tag MUX2 and latch of an element are tied by
the tap tracks on either side of it. Every tile and tap track has its own
half rails, so the rails run unbroken along the slice.

A tap track between two elements butts the output rows of one element's
latch (``latch_mnq`` and ``latch_mpq``) and the first supply rows of the
next element's multiplexer (its ``_mna`` and ``_mpa``), or, before e7, the
output rows of e7's mirrored latch. At the default vector these rows are
0.65 um and 1.00 um on both sides, so all nine tap tracks are one track
wide. Where the two sides differ, the tap track steps and is two tracks wide
(Section 12.3).

The routing uses the layers as follows.

- Every S, SB, T, TB and GATE_N pin is reached by a via1 on its own met2
  track, and a met2 column runs from that via through the whole height of
  the slice, so that the columns of stacked bits join.
- Every data input of a multiplexer, the D1 input of every tag MUX2 and
  every latch output is reached by a met2 stub on its own track from its
  via1 to a via2 on the net's met3 lane.
- The multiplexer output goes to the tag MUX2's D0, and the tag MUX2's
  output to the latch's D, by a met2 jog across tracks that carry no
  column.
- ``hustl_latch`` brings D and Q out on li and GATE_N on a met1 bar, so
  the slice adds a met1 pad over each, with its via1 on the latch tracks at
  1.15 um (D), 2.07 um (GATE_N) and the track nearest the Q strap (3.91 um
  with one Q finger). The D pad sits on the latch's middle level and the
  GATE_N pad on its low level, which move with the latch's widths, and
  the Q pad halfway between the rows.
- The tap tracks carry no met2.

The data lanes run on met3 tracks of 0.68 um, 0.34 um wide, as many as the
pitch holds: five at 10 and 11 tracks and six at 12. Each net spans one
lane from its leftmost to its rightmost point, and the lanes are given
tracks by the left edge rule. At the default vector the most lanes at any
cut are five (CDB, Q4, Q5, Q6 and Q7 in e4 to e7), and the lanes take
tracks 0 to 4, so at 10 tracks no track is spare. In the tidal zone at most
three lanes cross any cut. A net that would need a sixth track at 10 or
11 tracks stops the paint with the names of the nets that cross at that
cut.

The use of the met2 tracks by element at the default vector is listed in
the following table. A column runs through the whole height; the other
tracks in use carry a stub or the end of a jog.

.. list-table::
   :header-rows: 1

   * - Element
     - Tracks
     - Columns
     - Tracks in use
   * - e0 to e3
     - 30
     - 9
     - 18
   * - e4, e7
     - 36
     - 13
     - 24
   * - e5, e6
     - 33
     - 11
     - 21

An even gang ends on its clear side, whose diffusion stops 0.135 um short
of the edge, while the tag MUX2 begins with supply diffusion at its edge.
Mirroring the tag MUX2 instead, as an earlier plan had it, would turn its
signal flow round, so that the multiplexer output and the tag MUX2 output
both cross the tag MUX2 on met3, and seven lanes would cross e5 and e6.
The slice puts a spacer of one track (0.46 um, rails and n-well only)
between ``hustl_mux4`` and its tag MUX2 instead, which costs 3.13 um2 in all
at 10 tracks.

The output inverter of an odd gang has its gate contact between the rows,
0.155 um inside the gang's supply side. Where the neighbouring tile's row
is taller than the gang's own, that row comes closer to the contact than
licon.9 with psdm.5a (0.235 um) or licon.14 (0.19 um) allow. The slice
therefore checks every junction between the tiles of an element and puts a
spacer track where a poly contact of one tile faces the other tile's
diffusion too closely. No
junction needs one at the default, minimum or distinct vector. At
``tests/cases/widths_gang_output_fits.tcl``, whose tag MUX2 p row is
1.26 um tall, the six junctions of an odd gang and its tag MUX2 take one
each, and the slice is 128.34 um wide, with six stepped tap tracks
(``tests/paint_slice.test``, ``tests/paint_magic.test``).

12.3 Size
---------

At the default vector the slice is 4 x 13.80 + 2 x 16.56 + 2 x 15.18 +
9 x 0.46 = 122.82 um wide: the eight elements of the table in Section 12
and nine tap tracks, one before each element and one after e7. The default
widths give the same width at every pitch. At a vector whose rows differ on
the two sides of a tap track, that track steps and is two tracks wide. At
``tests/cases/widths_distinct.tcl`` the six tap tracks between a latch and
the next element's multiplexer step, and the slice is 125.58 um wide.

``make study-pitch`` (outside CI) builds the slice at the default widths at
each pitch, each in a copy of the tree, and measures it at tt with ``tclsh
benches/slice.tcl local tt build/extracted/hustl_slice.spice
build/bench_tt`` (Section 13). Its size and figures at each pitch are
listed in the following table. The LEF area is the tile, which is the area
a cell takes in an array. The bench's ``area_um2`` is the bounding box of
the GDS, which is the tile with the n-well's 0.18 um past each side, and
equals signoff's ``area_um2`` figure. ``area_saved_pct`` is taken against
the kit build's core area (Section 15.3).

.. list-table::
   :header-rows: 1

   * - Pitch (tracks)
     - Height (um)
     - LEF area (um2)
     - Bounding box (um2)
     - fo5_cascade_ps
     - energy_select_fj
     - area_saved_pct
   * - 10
     - 3.40
     - 417.59
     - 418.812
     - 1044.740
     - 64.980
     - 21.055
   * - 11
     - 3.74
     - 459.35
     - 460.693
     - 1056.020
     - 66.094
     - 13.160
   * - 12
     - 4.08
     - 501.11
     - 502.574
     - 1069.590
     - 67.469
     - 5.266

The word cell at 10 tracks is 122.82 x 10.20 um, a tile area of
1252.76 um2, and signoff's ``area_um2`` figure for it was 1256.4 um2 in the
signoff run at commit 9b509de.

The same slice built from kit cells uses 30 ``sky130_fd_sc_hd__einvp_1``
gang inputs, 16 einvp_1 tag inputs, 16 ``sky130_fd_sc_hd__inv_1`` and 8
``sky130_fd_sc_hd__dlxtn_1``, whose LEF sizes add up to 467.95 um2
(46 x 6.256, 16 x 3.754 and 8 x 15.014 um2). The hustl tile area at
10 tracks is 10.8 percent smaller than that sum. The eight latch tiles are
5.00 um2 larger than eight dlxtn_1, the nine tap tracks add 14.08 um2 and
the two spacers 3.13 um2, while the gang and tag MUX2 tiles are 72.57 um2
smaller than their kit cells. The sum counts no routing and no taps, which
the kit build's core area of Section 15 holds with its utilisation.

12.4 Word cell
--------------

``hustl_slice_x3`` stacks three slices, the middle one mirrored about its
horizontal axis, so the word holds the VPWR seam of bits 0 and 1 and the
VGND seam of bits 1 and 2. It is three pitches tall, 122.82 x 10.20 um at
the default vector. The tap tracks of the three bits stand at the same x,
and the n-wells of bits 0 and 1 meet at the VPWR seam. The control columns
run on through the three bits, so the word has one set of control ports,
in the order of the slice, and the data ports of bit b are B<b>_CDB,
B<b>_DN, B<b>_MF, B<b>_Q0, B<b>_Q6 and B<b>_Q7. VPWR and VGND are each in
two pieces, an outer rail and a seam, which the level above joins
(``joined`` in the signoff configuration). Signoff's DRC and LVS of the
word judge both seams.

12.5 Model
----------

``verilog/hustl_slice.v`` is written by ``tclsh bin/hustl slicemodel`` from
the slice description and instantiates the cell models, which it includes,
because signoff compiles each cell's file alone. Each latch output reaches
Q<e> through a transport delay, ``LATCH_DELAY``, outside any specify block.
With specify blocks off, a push or a hot-zone swap with both GATE_N pulses
at once would otherwise pass data through two elements or close a loop of
open latches. The writer sets the delay to the least tenth of a nanosecond
above the longest pulse plus the skew of the window in Section 14
(0.5 ns). ``tests/slice_model.test`` runs a push (e1 takes Q0 while
e0 takes MF) and a swap (e6 takes Q7 while e7 takes Q6) in iverilog with
both pulses at once at the window's shortest pulse, and again at its
longest with the receiving element late by the skew (e1 for the push, e6
and then e7 for the swap), for both data values. It also checks that a
delay of 0.1 ns lets the push move MF two places. The word model
instantiates three slices.

12.6 What signoff judges
------------------------

Signoff's DRC, LVS, LEF and extraction checks judge both slice cells, and
its logic check runs their ``vectors`` lists against the models at tt, ss
and ff. The lists are written by ``tclsh bin/hustl vectors hustl_slice``
and ``tclsh bin/hustl vectors hustl_slice_x3``. A row lasts ``step_ns``,
far longer than a write pulse, so no row opens more than one GATE_N. A
push is written element by element from the top down, a pop from the
bottom up, and a swap of e6 and e7 through CDB. The lists are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows
     - Judged rows
     - Content
   * - hustl_slice
     - 44
     - 35
     - every element written once to a known value, then every select of
       e0 (tidal) and e7 (hot), a push from e7 down to e0, a pop from e0
       up, and the swap of e6 and e7 through CDB, each write carried out
       to Q0, Q6 or Q7
   * - hustl_slice_x3
     - 14
     - 6
     - every control column moved, and the three bits written with
       different data from MF, CDB and DN, so that each bit's Q0, Q6 and
       Q7 take both levels

``hustl vectors`` refuses a list in which a row opens two GATE_N, leaves
an input illegal, closes a latch while its select or the latch it reads
moves, or opens a latch on its own output while its select moves. That
last case passes the old input through for a moment, and the latch then
holds it. Each select moves in the row before its latch opens.

``step_ns`` is 1.3 ns for both cells, 1.25 times the slowest settling of
any row at ss on the extracted slice, 1.007 ns (Q6 after row 13 of the word
list), which ``tclsh benches/slice_settle.tcl -out benches/slice_settle.txt
build/extracted/hustl_slice.spice build/settle`` measured. The margin
covers signoff's own input edges, which are not known here.

Signoff's logic check looks for a legal start among random inputs before
it reads the rows, and with one-hot selects on eight elements it finds
none. The slice cells therefore give it only the latch part of the legal
inputs (at most one GATE_N low), and ``hustl vectors`` holds every row to
the whole of ``hustl::slice::legal`` (pending row ``slice:legal``).

Signoff's logic check does not write with two latches open at once, and
it does not time the slice. The race bench of Section 14 writes with two
latches open at every corner, and the slice bench of Section 13 gives the
slice's delay and energy.

13. Slice bench
===============

The slice bench (``benches/slice.tcl``, signoff bench ``slice``) measures
the three figures that the sizing loop trades, on the netlist that
``signoff extract`` writes. The slice sits behind a wrapper subcircuit,
``slice_wrap``, with the port list of Section 12.1, and the kit build of
Section 15 is measured by the same deck with only its wrapper and netlist
changed. Every data input and GATE_N that switches is driven from
an ideal step through two ``sky130_fd_sc_hd__inv_1`` (from ``signoff
extract``) on a supply of their own, every select and tag select that moves
is a 50 ps ramp, every static input is a DC source, and Q0, Q6 and Q7 each
carry 2 fF. The deck uses Gear integration, because the trapezoidal rule
rang in the supply current for nanoseconds after each GATE_N edge. Q7 is
read 3 ns after the event and the energy over the first 2 ns, because
the kit build's cascade takes 2.3 ns at ss.

Each case sets its state through the ports. At the operating point every
latch is open on its source (CDB, MF, DN or another element's output,
with no loop), every latch that must hold closes at 0.1 ns, tags and
selects move to their final settings at 0.4 ns, and the measured event
comes at 1.2 ns. The figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - ``fo5_cascade_ps``
     - Q4 holds the level opposite to Q3 (Q3 comes from MF through the open
       tidal zone), e4 selects Q3 through its tag MUX2, and e7 is open on
       Q4. The figure is the time from GATE_N4 falling through 50 percent
       at its pin to Q7 crossing 50 percent, the worse of Q7 rising and
       falling. The path is latch e4, the fan-out-5 net Q4, the
       ``hustl_mux5`` and tag MUX2 of e7, and latch e7.
   * - ``energy_select_fj``
     - e7 holds Q4, its tag MUX2 passes its multiplexer, and its select
       moves from Q4 to Q5, which hold opposite levels. The energy is VDD
       times the charge drawn from VPWR over 2 ns from the select edge,
       plus VDD times the charge that each rising select pin takes (a
       falling pin returns charge to its driver's ground and draws
       nothing), less VDD times the mean VPWR current of the 0.2 ns before
       the edge over 2 ns. It is the mean of the multiplexer output rising
       and falling. The select drivers serve the whole word and are
       counted on neither build.
   * - ``area_um2``
     - the bounding box of ``hustl_slice`` in its GDS, read by KLayout
       (``benches/gds_bbox.py``), which equals signoff's ``area_um2``

The figures at each corner, from the slice bench on the extracted slice in
the signoff run at commit 9b509de, are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - fo5_cascade_ps
     - Q7 rise (ps)
     - Q7 fall (ps)
     - energy_select_fj
     - area_um2
   * - tt
     - 1044.7
     - 1044.7
     - 997.1
     - 64.98
     - 418.81
   * - ss
     - 1614.9
     - 1614.9
     - 1463.7
     - 52.27
     - 418.81
   * - ff
     - 787.1
     - 787.1
     - 740.7
     - 74.98
     - 418.81

Q4 takes 393 ps (rising) and 284 ps (falling) of the tt figure, because
its net carries five multiplexer inputs and the wiring across the hot
zone, which runs beside the CDB lane. On the 4.08 um drawing the
calculation of Section 13.1 found about 32 fF on that net, 6.6 fF of it
coupled to the CDB lane, and it was not run again at 10 tracks. The energy
is lower at ss because VDD is 1.6 V there. The leakage term is 0.70 to
0.83 fJ at tt, mostly the settling tail of the GATE_N edges at 0.1 ns. On
the 4.08 um drawing that tail drew 0.2 uA against a static leakage of
about 7 nA at the operating point, and neither current was measured again
at 10 tracks.

The bench also prints the slice against the kit build's bound at the
same corner (Section 15.3): ``fo5_over_kit``, ``energy_over_kit`` and
``area_saved_pct``. Three ``[[spec]]`` rows, one a corner, hold
``fo5_cascade_ps`` to the kit build's value. Energy and area have no limit
and are printed by every CI run with ``signoff sim``.

13.1 Second calculations
------------------------

``tests/slice_bench.test`` runs the bench at tt and compares its figures
with two calculations written apart from it (``benches/slice_cross.tcl``).

The energy is set against C times VDD squared of the nets that move,
from the extracted slice and the first bin of the tt model cards of
``sky130_fd_pr__nfet_01v8`` and ``__pfet_01v8``. A net's capacitance is its
extracted capacitors to any other net, the gates on it (W times L times
the oxide capacitance from ``toxe``, plus both overlaps), and the
diffusions on it at zero bias (bottom, sidewall and gate edge). The
rising select pins S7_1 and SB7_0 take C times VDD squared in both
senses, and each data net (the shared node of e7's multiplexer, m7, the
tag MUX2's shared node and d7) draws half of that on average, because it
rises in one sense of the two. Short-circuit current and the stack nodes
are left out. The test allows 25 percent, so a factor of 2 in either
direction fails it.

``fo5_cascade_ps`` is set against the sum of its four stages read from the
tt Liberty (``hustl_latch`` GATE_N to Q, ``hustl_mux5`` D0 to Y with S0
selected, ``hustl_tagmux`` D0 to Y, ``hustl_latch`` D to Q), each at the
transition of the stage before and at its load in the slice: the receivers'
Liberty capacitance, the slice's wiring less what the cells' own netlists
already hold, and 2 fF on Q7. GATE_N4 enters at the bench's own transition
(33 ps, 80 to 20 percent). The test holds the rise and the fall of the sum
and of the arrival at Q4 each within 10 percent. In the signoff run at
commit 9b509de the two edges of Q4 differ by about 39 percent (393.4 ps and
283.5 ps), so a bench with its edges swapped fails at Q4, and the totals by
only 5 percent, which could not show it alone.

Neither calculation was run again at 10 tracks. Their last figures are
those of the 4.08 um drawing, in the CI run at commit 6f25767, and do not
describe the slice at 10 tracks. There the energy calculation gave 60.92 fJ
at tt against the bench's 65.67 fJ (S7_1 2.41 fF, SB7_0 2.66 fF, shared
node 11.80 fF, m7 4.83 fF, tag node 6.36 fF, d7 4.49 fF), and the sum of
the stages gave 1005.1 ps (rise) and 964.6 ps (fall) against the bench's
1036.1 ps and 988.1 ps, and the arrival at Q4 382.6 ps and 276.6 ps against
391.4 ps and 281.4 ps.

14. GATE_N pulse window
=======================

A push or a swap writes two elements with both GATE_N pulses at once, so
both latches are open together. A pulse that is too short fails to write,
and one that is too long lets the new data of one element run on into the
other. The slice is written within the window in the following table,
with every width and skew at the slice's GATE_N pins between 50 percent
crossings, from ``benches/race_window.txt``, when the selects and tags of
both elements are moved at least 0.8 ns ahead of the GATE_N steps, as in
the slice bench (Section 13), and with nominal devices. Selects and tags
that have only reached their final levels when GATE_N falls are not
enough: in a report on this section, a hot swap with a shorter lead failed
to write at ss. The window was found, and the race bench holds it at tt,
ss and ff, under these two conditions. It carries no margin
for device mismatch: with the PDK's mismatch models, a push and a swap at
its shortest pulse failed to write at ss in some samples. The project's
benches run no other lead and no mismatch models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - shortest GATE_N low pulse
     - 290 ps
   * - longest GATE_N low pulse
     - 380 ps
   * - greatest skew between the GATE_N pulses of one operation
     - 50 ps

The window was found on the extracted slice by ``tclsh benches/race.tcl
window -skew 50 -margin 30 -short "150 400" -long "600 300" -out
benches/race_window.txt build/extracted/hustl_slice.spice FOLDER``, with
the stimulus of the slice bench (Section 13): each GATE_N from an ideal
step through two ``sky130_fd_sc_hd__inv_1``, and 2 fF on Q0, Q6 and Q7.
It bisects, in six steps each, the shortest pulse with which a push and a
swap both write at ss, and the longest with which both move data one
place only at ff while the receiving element is late by the skew (e1 in
the push, e6 and then e7 in the swap). Each bisection runs both of its
bounds first. The window was measured again at 10 tracks with the same
command, and came out identical to that of the 4.08 um drawing at the
search's resolution (3.9 ps on the short search and 4.7 ps on the long).
The shortest pulse that wrote at ss was 255.5 ps (251.6 ps failed), and
the longest that moved data one place at ff was 412.5 ps (417.2 ps moved
it two places), in both cases the push. Each stated end keeps at least
30 ps inside its limit, rounded to 10 ps, so that the bench's guard
(below) stays inside the window. The skew is a choice that leaves both
margins, and the greater the skew, the shorter the longest pulse.

A case writes correctly when every latch output that it reads (Q0 and Q1 in
the push, Q6 and Q7 in the swap) ends within 10 percent of VDD of its right
level, 1.5 ns after the later pulse ends. Near the shortest pulse an output
settles slowly, and on the 4.08 um drawing a 275 ps pulse had reached only
87 percent 0.8 ns after the pulse, so the bench reads later. The drivers'
own skew is taken out by their measured delays. Each pulse is set 12 ps and
the skew 5 ps beyond the end that a case tests, because at the pin they
still differ from their sources with the case's data moving beside them. In
the signoff run at commit 9b509de the pins were up to 8.2 ps in width and
3.7 ps in skew from the values set, both at ss. A bench run whose pulses or
skew at the pins are not at least as far out as the stated ends fails.

The window is set against the latch's Liberty by ``tests/race_bench.test``,
with GATE_N entering at 30 ps. The latch's ``min_pulse_width`` at ss and a
GATE_N transition of 30 ps is 268.3 ps, against the 255.5 ps that wrote in
the slice. In the push at ff, d1 reaches latch e1 through latch e0, e1's
``hustl_mux3`` and its tag MUX2, at their loads in the slice. On the
4.08 um drawing it arrived 451.1 ps after GATE_N0 fell when the data rose,
including e1's setup time, so that, less the 50 ps skew, data moved two
places from 401.1 ps, against the search's 412.5 to 417.2 ps. That sum was
not taken again at 10 tracks. The test allows 15 percent for each.

14.1 Race bench
---------------

The race bench (``benches/race.tcl``, signoff bench ``race``) runs at tt,
ss and ff on the netlist that ``signoff extract`` writes. It writes a push
(e1 takes Q0 while e0 takes MF) and a hot-zone swap (e6 takes Q7 while e7
takes Q6), each for both data levels, with the shortest pulse on both
elements at once, and with the longest pulse and the receiving element
late by the skew, both ways for the swap: ten cases in one deck. Before
the write, Q0 and Q1 (and Q6 and Q7) hold opposite levels and MF differs
from Q0, so a missed write and a two-place move both leave a wrong level.
Each figure is the least share of VDD by which a read output ends toward
its right level, over the cases of its row. The ``[[spec]]`` rows of
``signoff/hustl.toml`` are listed in the following table, and each holds
at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Cases
     - Limit
   * - race_push_write
     - ``race.push_write``
     - push, shortest pulse
     - at least 0.9
   * - race_swap_write
     - ``race.swap_write``
     - swap, shortest pulse
     - at least 0.9
   * - race_push_single_move
     - ``race.push_single_move``
     - push, longest pulse, e1 late by the skew
     - at least 0.9
   * - race_swap_single_move
     - ``race.swap_single_move``
     - swap, longest pulse, e6 or e7 late by the skew
     - at least 0.9

The writes at ss with the shortest pulse and the single moves at ff with
the longest are the ends that the window was found at, and the other
corners are held as well. In the signoff run at commit 9b509de, every
row's figure was at least 0.9996 at every corner (the least was the swap
at ss). The short pulses were 271.4 to 286.2 ps wide at the pins, the long
ones 386.2 to 395.3 ps, and the skews 51.3 to 57.1 ps.

Signoff does not move two GATE_N at once, so this bench and the model test
of Section 12.5 are what judge simultaneous writes. The slice has no
Liberty, and the window is stated here rather than as a timing check of a
model.

15. Kit build
=============

The kit build is the slice of Section 12 made of ``sky130_fd_sc_hd``
cells. ``tclsh bin/hustl kit verilog`` writes its structural Verilog
(``build/kit/hustl_kit_slice.v``) from the slice description, so both
builds share one element table. It holds 70 instances: 46
``sky130_fd_sc_hd__einvp_1``, 16 ``sky130_fd_sc_hd__inv_1`` and 8
``sky130_fd_sc_hd__dlxtn_1``. The einvp_1 makes its own enable
complement, so the build has no SB ports, and the bench's wrapper leaves
them open. Its instances and nets are listed in the following table, for
element e and gang input k.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Instance
     - Cell
     - Pins
   * - ``g<e>_<k>``
     - ``einvp_1``
     - A on the k-th input of the element, TE on S<e>_<k>, Z on the shared node n<e>
   * - ``o<e>``
     - ``inv_1``
     - A on n<e>, Y on m<e>
   * - ``tm<e>``
     - ``einvp_1``
     - A on m<e>, TE on TB<e>, Z on tn<e>
   * - ``tc<e>``
     - ``einvp_1``
     - A on CDB, TE on T<e>, Z on tn<e>
   * - ``ti<e>``
     - ``inv_1``
     - A on tn<e>, Y on d<e>
   * - ``l<e>``
     - ``dlxtn_1``
     - D on d<e>, GATE_N on GATE_N<e>, Q on Q<e>

The tag node is tn<e> rather than t<e>, because SPICE does not tell t<e>
from the port T<e>, and netgen would merge the two.

OpenROAD-flow-scripts in ``$FLOW_HOME`` places and routes the build on
sky130hd (``kit/config.mk``). Synthesis is skipped
(``SYNTH_NETLIST_FILES``), and port buffering and timing repair are off
(``DONT_BUFFER_PORTS``, ``SKIP_INCREMENTAL_REPAIR``,
``SKIP_CTS_REPAIR_TIMING``, ``SKIP_LAST_GASP``). The slice has only three
outputs, so the floorplan step would remove most of it as dead logic, and
``kit/constraint.sdc`` marks every instance ``set_dont_touch``. The
platform's met4 straps of 27.14 um pitch do not fit the core, so
``kit/pdn.tcl`` lays met4 and met5 straps 10.88 um apart on the supplies
VPWR and VGND. The flow's global connections pass over instances marked
dont_touch, so the PDN script lifts the mark while it connects them. Each
utilisation runs in its own variant folder (``u<N>``) with two cores and
the flow's seed at 1, and two runs at 75 percent gave byte-equal DEF.

15.1 Utilisation
----------------

``make kit-search`` runs the flow at every utilisation from 40 to 80
percent in steps of 5 and writes ``kit/utilisation.csv``. A run counts as
routed when the flow ends, the detailed router's last violation count and
both antenna counts of the route log are zero, the route DRC report is
empty, and the instance check of Section 15.2 passes. CI builds at the
highest utilisation that routed, and fails with a clear message when none
did. The table from the search is given below. Its flows ran on commit
27916a4, and the table was written by the corrected writer of commit
929faa2.

.. list-table::
   :header-rows: 1

   * - Utilisation (%)
     - Outcome
     - Core area (um2)
   * - 40
     - routed
     - 1004.71
   * - 45
     - routed
     - 949.66
   * - 50
     - routed
     - 813.28
   * - 55
     - routed
     - 775.74
   * - 60
     - routed
     - 664.39
   * - 65
     - routed
     - 641.87
   * - 70
     - routed
     - 550.53
   * - 75
     - routed
     - 530.51
   * - 80
     - failed (DPL-0036, detailed placement failed)
     -

The kit cells take 474.2 um2 with the taps, so the core at 75 percent is
89 percent full.

15.2 Checks of the routed block
-------------------------------

The flow's ``repair_design`` can't be turned off, so the routed netlist
(``6_final.v``) must hold exactly the instances of the structural netlist,
by name, cell and the net on every pin, apart from taps and fill. Any
other difference fails the stage and names the instance.

The flat extraction starts from a copy of the routed GDS that
``kit/label_nets.py`` (KLayout) gives a text label on the first routing
point of every internal net of the DEF, so that the extracted nets carry
the structural names (n<e>, m<e>, tn<e>, d<e>, Q1 to Q5). Magic reads the
kit's cell GDS from the PDK first and then the routed GDS without
replacing those cells, flattens the block keeping only its top labels,
and extracts it with capacitance and no resistance in the ``ngspice()``
style (``kit/extract.tcl``). That style writes widths in microns, as the
kit's models expect; the ``ngspice(si)`` style writes SI units, and the
models then find no bin. A second netlist without capacitors goes to
netgen, which must find that it matches the structural netlist with the
kit's SPICE library uniquely (``tclsh bin/hustl kit lvs``). The kit area is
the core area, the rows of the routed DEF (530.5088 um2, equal to the
flow's own figure).

The same extraction script, run on the hustl slice's GDS with the slice's
ports named, is held within 2 percent of ``signoff extract`` on
``fo5_cascade_ps`` at tt (``make kit-agreement``, the fo5 part of the slice
bench alone, which ``make test`` runs for ``tests/kit_build.test``).
Both gave 1036.130 ps on the 4.08 um drawing in the CI run at commit
266f007, with equal total capacitance (258.0 fF). The agreement was not run
again at 10 tracks.

15.3 Bound
----------

The slice bench of Section 13 runs on the flat extraction behind a wrapper
with the slice's ports (``tclsh benches/slice.tcl kit``). Its internal
probes Q4 and m7 are found by their labelled names. ``make kit-bound``
writes ``kit/bound.csv`` from a work tree without changes, with the
command and the commit of each row. The bound and the slice's figures are
listed in the following table. The kit figures are from the bound
(commit 929faa2), and the slice's from the slice bench of the signoff run
at commit 9b509de.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit fo5 (ps)
     - Slice fo5 (ps)
     - Ratio
     - Kit energy (fJ)
     - Slice energy (fJ)
     - Ratio
   * - tt
     - 1457.27
     - 1044.7
     - 0.717
     - 101.87
     - 64.98
     - 0.638
   * - ss
     - 2332.34
     - 1614.9
     - 0.692
     - 81.29
     - 52.27
     - 0.643
   * - ff
     - 1051.83
     - 787.1
     - 0.748
     - 117.82
     - 74.98
     - 0.636

The slice's 418.81 um2 against the kit core of 530.51 um2 saves
21.05 percent of the area. Each ``[[spec]]`` row ``fo5_cascade_tt``,
``_ss`` and ``_ff`` holds the slice's ``fo5_cascade_ps`` to the bound at its
corner, and ``tests/kit_build.test`` holds the rows equal to the file.

CI rebuilds the kit build, measures it again at every corner and fails
when ``fo5_cascade_ps``, ``energy_select_fj`` or ``area_um2`` moves by more
than 2 percent from ``kit/bound.csv`` (``make kit-drift``).

15.4 Second measurement
-----------------------

``benches/kit_path.tcl`` measures the kit build's fo5 path at tt without
the flat netlist's devices. It chains the path's cells from ``signoff
extract`` (l4, g7_0, o7, tm7, ti7 and l7) with every other kit instance
on the path's nets, each held at its level in the slice bench, and a
capacitor to ground on each net. That capacitor is the sum of every
capacitor that the flat extraction puts on the net, less the cells' own
capacitance on their pins, which the cell netlists already hold. The
stimulus, models and steps are those of the slice bench. The arrivals
from ``tclsh benches/kit_path.tcl compare tt
build/kit/extracted/hustl_kit_slice.spice build/kit_path/tt
build/kit/bench_tt.txt`` on the build of the CI run at commit 266f007 are
given below.

.. list-table::
   :header-rows: 1

   * - Arrival
     - Path deck (ps)
     - Slice bench (ps)
     - Deviation
   * - Q4 rise
     - 502.7
     - 513.3
     - -2.1 %
   * - Q4 fall
     - 313.7
     - 320.3
     - -2.1 %
   * - Q7 rise
     - 1439.6
     - 1457.3
     - -1.2 %
   * - Q7 fall
     - 1383.2
     - 1392.9
     - -0.7 %

``tests/kit_path.test`` holds each within 10 percent. The two edges of Q4
differ by about 60 percent, so a bench or a deck with its edges swapped
fails at Q4.

15.5 Wire resistance
--------------------

Every build is extracted with capacitance only. ``make study-resistance``
(``tclsh study/resistance.tcl``, outside CI) extracts both builds again
with wire resistance and runs the slice bench at tt on them. Magic's
extresist writes a capacitance of its own on each resistor node beside
the ordinary capacitors, so the study keeps each net's capacitance once,
with coupling moved to ground (``study/resistance.md``, Section 3). The
study was not run again at 10 tracks, so its figures are those of the
4.08 um drawing and do not describe the slice at 10 tracks. In that run,
on the kit build at 75 percent, resistance alone slowed the hustl slice
from 1021.9 to 1102.6 ps (7.9 percent) and the kit build from 1418.4 to
1522.5 ps (7.3 percent), against the netlists with coupling moved to
ground, and the ratio of the two builds moved from 0.711 with capacitance
only to 0.724 with resistance.
