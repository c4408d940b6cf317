..
   ----------------------------------------------------------------
   design_review.rst   review findings, fixes and their coverage
   ----------------------------------------------------------------

====================
HUSTL design review
====================

1. Scope
========

HUSTL builds one bit slice of a superscalar operand stack in sky130A, with
eight elements that are each a ganged tri-state inverter multiplexer, a tag
MUX2 and an active-low D latch. The seven leaf cells, the slice and the word
cell of three slices, the benches of the slice and the kit build are
built; the sizing loop is not. This document keeps the review findings on "HUSTL
architecture" with the fix adopted and the test or run that covers each one.
A part not built yet has a row in ``signoff/pending`` under the key given
here.

2. Findings of the design review
================================

The findings of "Design review of the architecture" (Sections 1 and 2) are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - R1
     - hustl_slice has 87 inputs under a one-hot ``legal`` rule, so no
       random vector is legal and the logic check stops.
     - high
     - Explicit ``vectors`` on both slice cells.
     - Both slice cells carry ``vectors`` written by ``hustl vectors``, and
       signoff's logic check runs only those rows. It still looks for a
       legal start among random inputs first and finds none under the
       one-hot selects, so signoff is given only the latch part of the
       legal inputs and ``hustl vectors`` holds every row to the whole
       (pending row ``slice:legal``, ``tests/slice_vectors.test``).
   * - R2
     - Signoff never moves the four pins of a select change, so select
       arcs, the disable arcs of hustl_tinv and the S/SB skew window go
       unsimulated.
     - high
     - Multiplexer ``vectors``, the select bench and a second simulation of
       one arc per cell.
     - hustl_tinv: the disable cross-check of Section 5. The gangs carry
       ``vectors`` in ``signoff/hustl.toml``, with which signoff re-simulates
       their select arcs. The select bench rows ``select_to_y_CELL`` and
       ``crowbar_CELL`` are judged at tt, ss and ff by ``signoff run``, and
       ``tests/select_arc.test`` compares the S0 arc of each multiplexer
       with a second simulation.
   * - R3
     - Ganged einvp_1 outputs fail synthesis in the flow, which always
       repairs the design.
     - high
     - Yosys skipped, repair off, instance check of the final netlist.
     - The kit stage (``kit/config.mk``, ``tclsh bin/hustl kit flow``) with
       the instance check of R14 and netgen's match of the flat extraction
       against the structural netlist (datasheet Section 15.2).
   * - R4
     - One deck cannot take both builds, and a spec limit cannot come from
       another run.
     - high
     - One wrapper, the bound in ``kit/bound.csv``, a 2 percent drift test.
     - Both builds run the slice bench behind ``slice_wrap``. The rows
       ``fo5_cascade_tt``, ``_ss`` and ``_ff`` hold the slice to the bound,
       ``make kit-drift`` in CI fails on a move past 2 percent, and
       ``tests/kit_build.test`` shows 2.1 percent failing and 1.9 percent
       passing in both directions.
   * - R5
     - The loop chose at tt on its own extraction, so its point could fail
       at ss or ff.
     - high
     - ``signoff extract`` per point, confirmation at ss and ff.
     - The loop is not built yet, pending row ``loop:sweep``. The
       extraction agreement is built (``make kit-agreement``, run by
       ``make test`` in CI, R16).
   * - R6
     - Mirrored bits merge their control columns, so per-bit control ports
       fail LVS.
     - medium
     - One set of control ports in the word cell.
     - ``hustl_slice_x3`` has one set of control ports and data ports for
       each bit. Signoff's LVS of it passes at the default vector, and
       ``make lvs-distinct`` matches it at the distinct vector.
   * - R7
     - One ngspice process per point spends about seven core-hours loading
       models.
     - high
     - One ngspice session per cell and corner, bisection by count.
     - The characterisation stage time recorded at each landing under
       ``taskset -c 0,1``.
   * - R8
     - The first budget put CI at about 86 minutes against 60.
     - high
     - Short ``vectors``, measured ``step_ns``, studies outside CI.
     - The stage times recorded at each landing. Slice terms pending with
       ``hustl_slice:cell``.
   * - R9
     - With every output on an edge lane, six lanes cross some cut and no
       met3 track is spare.
     - medium
     - Only Q0, Q6 and Q7 are ports, and e7 is mirrored.
     - At most five lanes cross any cut of ``hustl_slice`` at the default
       vector (``slice-lanes`` in ``tests/paint_slice.test``), and a net
       that would need a seventh track stops the paint. Signoff's DRC and
       LVS of the slice pass.
   * - R10
     - Open latches in a push or swap move data two places with a long
       pulse or miss the write with a short one.
     - high
     - A stated pulse window and a race bench at both ends of it.
     - Built. ``tclsh benches/race.tcl window`` found the window on the
       extracted slice (datasheet Section 14, ``benches/race_window.txt``),
       and the race bench runs a push and a hot-zone swap at both of its
       ends at tt, ss and ff in ``signoff run``, held by the rows
       ``race_push_write``, ``race_swap_write``, ``race_push_single_move``
       and ``race_swap_single_move``.
   * - R11
     - A tool error was recorded as a rejected point and never retried.
     - medium
     - Errors exit non-zero and rerun on resume. The loop fails when no
       point holds.
     - Not built yet, pending row ``loop:sweep``.
   * - R12
     - The corner table claimed RC corners that signoff does not make.
     - low
     - Wire R and C are nominal at every corner.
     - None needed.
   * - R13
     - Select energy counted the column drivers, two more chains on the
       hustl build.
     - low
     - Drivers counted on neither build.
     - Built for the hustl slice. The slice bench counts the charge that
       the rising select pins take and VPWR's, not the drivers' own supply
       (datasheet Section 13), and ``hand-energy`` in
       ``tests/slice_bench.test`` holds it within 25 percent of C times
       VDD squared at tt. The kit build's figure on the same bench is in
       ``kit/bound.csv`` (datasheet Section 15.3).
   * - R14
     - The floorplan step removed 61 of 70 kit-build instances.
     - high
     - ``set_dont_touch`` on every instance in ``kit/constraint.sdc``. The
       flow's global connections pass over such instances, so the PDN
       script lifts the mark while it connects them.
     - The instance check of the kit stage (``tclsh bin/hustl kit flow``,
       in CI through ``make kit-drift``): the routed netlist holds exactly
       the 70 structural instances. ``tests/kit_build.test`` fails a
       planted extra buffer, a removed latch, a moved pin, a changed cell
       and an assign in copies of the routed netlist.
   * - R15
     - The platform power grid has no room for met4 straps on the kit core.
     - high
     - ``kit/pdn.tcl`` with met4 and met5 straps 10.88 um apart.
     - The kit stage in CI builds at 75 percent, and the search table
       ``kit/utilisation.csv`` routed every utilisation from 40 to 75
       percent (80 failed detailed placement).
   * - R16
     - Widths in SI units find no bin in the combined models.
     - high
     - ``kit/extract.tcl`` uses the ``ngspice()`` style, widths in microns.
     - The kit stage's bound runs at tt, ss and ff on that netlist, and
       ``make kit-agreement`` (run by ``make test``, test
       ``agreement-built``) holds the script within 2 percent of
       ``signoff extract`` on the hustl slice's fo5_cascade_ps at tt
       (0.00 percent in the CI run at commit 266f007).
   * - R17
     - Resistance took the kit fo5 bench from about 80 s to 5 minutes for
       8 percent in delay.
     - high
     - Capacitance-only extraction for the bound and the slice,
       resistance study outside CI.
     - The kit stage's stage time in ``reports/ci_stage_times.md``. The
       study (``make study-resistance``, ``study/resistance.md``) found, on
       the 4.08 um drawing before the pitch change, that resistance alone
       slows the hustl slice by 7.9 percent and the kit build by 7.3 percent
       at tt, so the ratio moves from 0.711 to 0.724. It was not run again
       at 10 tracks.

3. Second review
================

The five cases of the second review of the plan are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 33 24

   * - Case
     - Failing case
     - Severity
     - Rule adopted
     - Status
   * - 1
     - Skew between GATE_N columns keeps both latches open longer than the
       pulse, so a legal pulse moves data two places.
     - high
     - The datasheet states a maximum GATE_N skew. The race bench runs the
       longest pulse with the receiving GATE_N late by it, both ways for the
       swap.
     - Built. The datasheet states a skew of 50 ps (Section 14). The race
       bench runs the longest pulse with e1 late by it in the push, and
       with e6 and then e7 late by it in the swap, at every corner, and
       fails when a pin's pulse or skew falls short of the stated one.
   * - 2
     - The loop confirms only delay, so a point that races, fails to write
       or fails DRC can be chosen.
     - high
     - Confirmation runs DRC, the race bench and the select bench on each
       candidate in area order. A failure rejects the point.
     - Not built yet, pending row ``review2:case2``.
   * - 3
     - The VGND seam between bits is in no signed-off cell, so a shape near
       that edge passes alone and fails against its mirror.
     - high
     - Every shape near the VGND and VPWR edges keeps at least half of each
       spacing rule from the edge, so a tile mirrored about either edge is
       legal. This holds for the tiles drawn now.
     - Built. ``hustl_slice_x3`` stacks three slices with the middle one
       mirrored, so it holds the VPWR seam of bits 0 and 1 and the VGND
       seam of bits 1 and 2. Signoff's DRC (the KLayout deck and Magic's
       full rules), LVS and logic check judge it in ``signoff run
       signoff/hustl.toml``, and ``paint-magic-hustl_slice_x3-distinct``
       paints it at the distinct vector. The seams of the leaf cells are
       judged only as they meet in the slice.
   * - 4
     - With specify blocks off, the zero-delay slice model passes MF through
       two elements in a push and oscillates in a swap.
     - medium
     - Each latch output gets a procedural transport delay longer than the
       longest pulse, outside any specify block. Push and swap are tested
       with specify off.
     - Built. Each latch output of ``verilog/hustl_slice.v`` reaches Q<e>
       through ``LATCH_DELAY``, outside any specify block, which the model
       writer sets above the window's longest pulse plus its skew.
       ``tests/slice_model.test`` runs a push and a hot-zone swap with both
       pulses at once in iverilog with specify blocks off, at the shortest
       pulse and at the longest with each receiver late by the skew, for
       both data values, and shows that a delay of 0.1 ns lets the push
       move MF two places.
   * - 5
     - The latch Liberty has no minimum GATE_N pulse width, so a pulse too
       short to write passes STA.
     - high
     - The shortest GATE_N low pulse that writes each value is measured at
       every corner. The larger becomes ``min_pulse_width_low`` and a
       ``$width`` check.
     - Built. ``hustl::sequential`` bisects the pulse that writes 1 and the
       pulse that writes 0 at every corner and keeps the larger
       (``tests/sequential.test``, both orders). Signoff's arcs check
       simulates the pulse width of ``hustl_latch`` at each corner, and its
       liberty check reads the ``$width`` check of ``verilog/hustl_latch.v``.

4. Review of the latch, gang and slice work
===========================================

The findings of "Design review of the architecture" (Section 3) are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - R18
     - A ``vectors`` row lasts far longer than a write pulse, so a push or a
       swap written in one row opens two latches at once and moves data two
       places, in ngspice and in Verilog alike.
     - high
     - Every row opens at most one GATE_N. A push is written from the top
       down, a pop from the bottom up and a swap through CDB. Simultaneous
       writes are judged by the race bench and the slice model test.
     - The ``vectors`` of both slice cells open at most one GATE_N a row,
       which ``hustl vectors`` checks and the latch part of ``legal``
       states to signoff. The slice list writes every select of e0 and e7,
       a push from e7 down, a pop from e0 up and a swap of e6 and e7
       through CDB (44 rows), and signoff's logic check passes on it at tt,
       ss and ff. The model test runs the push and the swap with both
       pulses at once (``tests/slice_model.test``), and the race bench
       writes both with the pulses of the stated window on the extracted
       slice at every corner.
   * - R19
     - A latch fed back from Q puts Q's load inside the storage loop, so
       setup and pulse width grow with the load while Liberty and signoff
       take them at the lightest load.
     - high
     - ``hustl_latch`` holds its storage node with its own keeper inverter
       and a clocked feedback tri-state inverter, and a separate output
       inverter drives Q (14 devices).
     - Built. Signoff's arcs check simulates setup, hold and pulse width of
       ``hustl_latch`` at every corner. The characteriser also runs setup
       and pulse width at tt with 16 fF on Q, and the datasheet (Section 8)
       gives both loads side by side. The race bench writes e0, e1, e6
       and e7 at their loads in the extracted slice.
   * - R20
     - Three slice-level cells with full ``vectors`` lists cost about 64
       minutes of CI.
     - high
     - Only ``hustl_slice`` carries the full list. ``hustl_slice_x3`` takes
       the place of ``hustl_slice_x2`` with a short list.
     - ``hustl_slice`` carries 44 rows and ``hustl_slice_x3`` 14, each
       1.3 ns at 1.25 times the slowest settling measured at ss on the
       extracted slice (``benches/slice_settle.tcl``). The stage times of
       this landing, with the logic check's share, are in
       ``reports/ci_stage_times.md``.
   * - R21
     - xschem writes one ``hustl_tinv`` subcircuit for every gang, so
       per-gang widths never reach the schematic netlist and every gang
       fails LVS at a vector that sizes them apart.
     - medium
     - Each gang cell has its own copies of the tri-state and output
       inverter subcircuits with its own width entries. The distinct-width
       vector sizes every gang apart and LVS runs there.
     - The ``netlist-hustl_mux3`` to ``netlist-hustl_tagmux`` tests of
       ``tests/widths.test`` netlist each gang at
       ``tests/cases/widths_distinct.tcl``, where every device of every cell
       has its own width, and read each gang's own widths back from its own
       subcircuits. ``make lvs-distinct``, a CI stage, builds every cell at
       that vector and matches it with ``signoff extract``, the two slice
       cells included.
   * - R22
     - An odd gang leaves shared-node diffusion at one edge, which breaks
       diffusion spacing or shorts the node against a neighbour in the
       slice.
     - medium
     - An end unit closes the odd gang short of the edge. The datasheet
       states each tile's edge kinds and a test paints every neighbour pair
       of the slice order.
     - ``paint-gang-edges`` and ``paint-gang-end-unit`` in
       ``tests/paint.test`` measure the edge clearance of every tile and the
       end unit. Signoff's DRC of ``hustl_slice`` judges every neighbour
       pair of the slice, and the ``paint-magic-hustl_slice`` tests of
       ``tests/paint_magic.test`` paint it under Magic's full rules at five
       limit vectors. ``paint-magic-pair-wrong`` shows the spacing error of
       an even gang beside an unmirrored tag MUX2, so the slice puts a
       spacer track there. The slice also puts one where a poly contact
       near one tile's supply side faces a taller row of its neighbour,
       which happens at ``tests/cases/widths_gang_output_fits.tcl``
       (``crowded-slice`` in ``tests/paint_slice.test``; datasheet,
       Section 12.2).

5. Disable arc cross-check
==========================

Signoff does not simulate the three_state_disable arcs of hustl_tinv, so
``tests/disable_crosscheck.test`` simulates the arc from S to Y again with a
deck written apart from the characteriser (``benches/tinv_disable.tcl``). It
runs the extracted netlist at tt at the middle point of the typical Liberty's
table, the third value of index_1 and of index_2. S falls while SB rises on
straight ramps whose 20 to 80 percent time is index_1. Y carries index_2 to
VGND and 50 kohm to the rail opposite its driven level. cell_rise starts with
Y driven low (A = 1) and cell_fall with Y driven high (A = 0). Each delay
runs from S at 50 percent of VDD to Y moving 0.1 VDD from its level before the
edge.

Each Liberty value must lie within 10 percent of the simulated one. A table
with swapped edges would pass both comparisons if the simulated edges lay
within 10 percent of each other, so the suite also requires them to differ by
more than that. A missing netlist or Liberty fails the suite.

6. Review of the pitch and tap-track change
===========================================

The findings of "Design review of the architecture" (Section 4) are listed
in the following table. The sizing loop is not built, so the parts of R24
and R25 that belong to it stand under ``loop:sweep`` and ``review2:case2``
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - R23
     - The tag MUX2 and the latch are tapless, so a pair of them painted
       alone breaks nwell.4, LU.2 and LU.3, and pairs painted apart never
       draw a tap track between two different supply rows.
     - high
     - The neighbour test paints each stretch from one tap track to the
       next: tap track, multiplexer, the spacer after an even gang, tag
       MUX2, latch, tap track, and e7 mirrored with its end track. The
       tiles that the slice places beyond each end track set that track's
       other side, so a stretch holds the slice's own tap tracks. A tap
       track between rows of different heights is two tracks wide and
       steps in its middle.
     - ``tests/paint_stretch.test``: the stretches of e0 to e7 at the
       default, minimum (``widths_0420``), distinct and four limit vectors,
       at 10, 11 and 12 tracks (168 paintings), have no error in Magic's
       full rules, and laid end to end they give the slice's diffusion,
       tap and poly shapes. ``stretch-unstepped`` applies
       ``tests/cases/tap_unstepped.patch`` (every tap track one track wide
       with one height) to a copy of the painters, and the stretch of e1
       at the distinct vector then breaks psd.5a and nsd.5a.
       ``stretch-pair-bare`` paints a tag MUX2 and a latch with no tap
       track and gets exactly nwell.4, LU.2 and LU.3.
   * - R24
     - The loop had no DRC step, and the pitch was checked as a width, so
       pitch 9 passed and broke met3.2.
     - high
     - The pitch is a whole number from 10 to 12, refused when the vector
       is read. The loop runs the full DRC as a step, and a violation or a
       painter's refusal is a rejection that names the rule.
     - Pitch rule built: ``tests/widths.test`` refuses 9 and 13 tracks, a
       missing, repeated, text, fractional or zero-led pitch, and reads 10
       and 12. A painter's refusal names the cell, the device, its width,
       the pitch and the most that fits (``tests/paint_fit.test``). The
       DRC step and rejection wait for the loop (``loop:sweep``).
   * - R25
     - At a fixed pitch all one-finger points have equal area, so the loop
       confirmed the widest gangs first and confirmed only fo5 at ss and
       ff.
     - high
     - Ties go to the lower energy, then the lower delay, and confirmation
       runs every ``[[spec]]`` row at tt, ss and ff and the full DRC.
     - The pitch is now an entry of the width vector, so a grid can trade
       it: ``slice-pitch`` in ``tests/paint_slice.test`` paints the slice
       at the default widths at 10, 11 and 12 tracks (417.59, 459.35 and
       501.11 um2). The ranking and the confirmation wait for the loop
       (``loop:sweep``, ``review2:case2``).
   * - R26
     - A tile that paints rail taps is refused at 10 tracks at the default
       widths, and the latch fits at no widths.
     - medium
     - Tiles paint no taps. One procedure (``hustl::paint::tapTrack``)
       paints a tap track, and every leaf cell drawn alone has one at its
       left edge.
     - Every leaf cell and both slice cells are painted under Magic's full
       rules at build time, and ``signoff run`` checks their DRC (Magic's
       full rules and the kit's KLayout deck) in CI. The paint tests of
       ``tests/paint_magic.test`` paint every cell at the minimum, distinct
       and limit vectors.
   * - R27
     - The signoff line of the budget named benches that were measured
       before they existed, and the loop line had no room for its
       confirmation.
     - medium
     - The budget lists the benches and the loop's confirmation as not
       built and shows a loaded total of about 51 minutes.
     - The stage times of every landing under ``taskset -c 0,1`` in
       ``reports/ci_stage_times.md``.

7. Report on the GATE_N pulse window
====================================

A report on the datasheet's Section 14 is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or status
   * - R28
     - Under mismatch at ss the shortest pulse failed to write; late
       selects lost a swap.
     - medium
     - Section 14 states nominal devices, no mismatch margin, selects and
       tags 0.8 ns ahead.
     - Datasheet only; no bench runs mismatch or late selects.
