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
    set env(HUSTL_CELL) $cell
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
