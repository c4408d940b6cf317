# ----------------------------------------------------------------
# paint_magic.test   tiles at their limits painted by Magic
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root $::env(HUSTL_ROOT)
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so Magic can't be run"
}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Paint one cell from a width vector of tests/cases in a folder of its own;
# returns the painter's last line, or its error.
proc paint {cell widths} {
    set out [makeDirectory paint_${cell}_$widths]
    set ::env(HUSTL_CELL) $cell
    set ::env(HUSTL_WIDTHS) [file join $::root tests cases widths_$widths.tcl]
    set ::env(HUSTL_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $::root paint build.tcl] 2>@1
    } output]
    removeDirectory paint_${cell}_$widths
    set lines [lmap line [split $output \n] {
        if {![string match "paint:*" $line] && ![string match "DRC:*" $line]} continue
        set line
    }]
    return [list $status [lindex $lines end]]
}

foreach {cell widths} {
    hustl_tinv 0420  hustl_tinv distinct  hustl_tinv tinv_fits
    hustl_tinv tinv_two  hustl_tinv tinv_two_fits
    hustl_ginv 0420  hustl_ginv distinct  hustl_ginv ginv_one  hustl_ginv ginv_two
    hustl_latch 0420  hustl_latch distinct  hustl_latch latch_one  hustl_latch latch_two
    hustl_latch latch_keeper
} {
    test paint-magic-$cell-$widths "$cell at widths_$widths paints with no DRC error" -body {
        lindex [paint $cell $widths] 0
    } -result 0
}

foreach {cell widths} {
    hustl_mux3 0420  hustl_mux3 distinct  hustl_mux4 0420  hustl_mux4 distinct
    hustl_mux5 0420  hustl_mux5 distinct  hustl_tagmux 0420  hustl_tagmux distinct
    hustl_mux4 gang_fits  hustl_tagmux gang_fits  hustl_mux4 gang_output_fits
    gang2 distinct  gang6 distinct  gang7 distinct  gang8 distinct
} {
    test paint-magic-$cell-$widths "$cell at widths_$widths paints with no DRC error" -body {
        lindex [paint $cell $widths] 0
    } -result 0
}

# ----------------------------------------------------------------
# Neighbours in the slice
# ----------------------------------------------------------------

# Paint a row of tiles under one name; returns the painter's status and
# last line.
proc paintRow {name row widths} {
    set ::env(HUSTL_ROW) $row
    set result [paint $name $widths]
    unset ::env(HUSTL_ROW)
    return $result
}

# The slice itself is the test of every neighbour pair in its order.
foreach {cell widths} {
    hustl_slice 0420  hustl_slice distinct  hustl_slice latch_two  hustl_slice gang_fits
    hustl_slice tinv_two  hustl_slice_x3 distinct
} {
    test paint-magic-$cell-$widths "$cell at widths_$widths paints with no DRC error" -body {
        paint $cell $widths
    } -match glob -result "0 {paint: $cell * x * um}"
}

# A tall tag MUX2 p row reaches the gate contact of an odd gang's output
# inverter, which sits 0.155 um inside the gang's supply side, so the
# slice puts a spacer track at those six junctions.
test paint-magic-hustl_slice-gang_output_fits {hustl_slice at widths_gang_output_fits paints with no DRC error} -body {
    paint hustl_slice gang_output_fits
} -result {0 {paint: hustl_slice 128.340 x 3.400 um}}

# An even gang's clear side against the supply side of an unmirrored
# tag MUX2 leaves 0.135 um between two diffusions. The tiles are tapless,
# so the stretch is painted between its tap tracks, as in the slice.
test paint-magic-pair-wrong {an even gang beside an unmirrored tag MUX2 breaks the diffusion spacing} -body {
    paintRow pair_wrong {tap hustl_mux4 hustl_tagmux hustl_latch tap} distinct
} -result {1 {paint: pair_wrong has 1 kinds of DRC error in Magic's full rules}}

test paint-magic-pair-spacer {the spacer track after an even gang clears that spacing} -body {
    paintRow pair_spacer {tap hustl_mux4 spacer hustl_tagmux hustl_latch tap} distinct
} -match glob -result {0 {paint: row tap hustl_mux4 spacer hustl_tagmux hustl_latch tap * x 3.400 um}}

test paint-magic-crowded {a tinv past the room between its rows is refused} -body {
    paint hustl_tinv tinv_crowded
} -match glob -result {1 {paint: hustl_tinv: widths * fit no drawing*}}

test paint-magic-latch-crowded {a latch past the room between its rows is refused} -body {
    paint hustl_latch latch_crowded
} -match glob -result {1 {paint: hustl_latch: widths * fit no drawing*}}

test paint-magic-unknown-cell {a cell with no painter is refused} -body {
    paint hustl_nocell 0420
} -result {1 {paint: no painter for cell hustl_nocell}}

cleanupTests
