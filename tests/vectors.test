# ----------------------------------------------------------------
# vectors.test   signoff vectors, legal and step_ns of the gangs
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
set gangs {hustl_mux3 3 hustl_mux4 4 hustl_mux5 5 hustl_tagmux 2}

proc rowsOf {name} {
    set rows {}
    foreach line [split [hustl::readFile [file join $::cases vectors_$name.txt] rows] \n] {
        if {[string trim $line] ne ""} {
            lappend rows $line
        }
    }
    return $rows
}

proc legalAt {cell levels} {
    hustl::vectors::isLegal [hustl::vectors::legal $cell] $levels
}

# ----------------------------------------------------------------
# Legal expression
# ----------------------------------------------------------------
test legal-mux3-one {one select high with every complement its inverse is legal} -body {
    legalAt hustl_mux3 {S0 0 S1 1 S2 0 SB0 1 SB1 0 SB2 1}
} -result 1

test legal-mux3-off {the all-off state is illegal} -body {
    legalAt hustl_mux3 {S0 0 S1 0 S2 0 SB0 1 SB1 1 SB2 1}
} -result 0

test legal-mux3-two {two selects high are illegal} -body {
    legalAt hustl_mux3 {S0 1 S1 1 S2 0 SB0 0 SB1 0 SB2 1}
} -result 0

test legal-mux3-complement {a complement equal to its select is illegal} -body {
    legalAt hustl_mux3 {S0 0 S1 1 S2 0 SB0 1 SB1 1 SB2 1}
} -result 0

test legal-mux5-each {each of the five one-hot states is legal, and no other of 1024} -body {
    set legal {}
    for {set code 0} {$code < 1024} {incr code} {
        set levels {}
        for {set k 0} {$k < 5} {incr k} {
            lappend levels S$k [expr {($code >> $k) & 1}] SB$k [expr {($code >> ($k + 5)) & 1}]
        }
        if {[legalAt hustl_mux5 $levels]} {
            lappend legal $code
        }
    }
    set legal
} -result {496 744 868 930 961}

test legal-tagmux {the tag pair is legal only when T and TB differ} -body {
    lmap {t tb} {0 0 0 1 1 0 1 1} {legalAt hustl_tagmux [list T $t TB $tb]}
} -result {0 1 1 0}

# ----------------------------------------------------------------
# Walk
# ----------------------------------------------------------------
# Rows of the committed short list and of the full walk: select rows,
# data rows. The full walk holds each of the 4 G (G - 1) select changes
# after the arc steps.
set counts {
    hustl_mux3   {10 18 34 24}
    hustl_mux4   {13 24 61 32}
    hustl_mux5   {16 30 96 40}
    hustl_tagmux {6 12 14 16}
}
foreach {cell count} $gangs {
    test vectors-walk-$cell "$cell: the full walk holds every change at every data pair" -body {
        set rows [hustl::vectors::rows $cell 1]
        set found [hustl::vectors::check $cell $rows]
        list [dict get $found select] [dict get $found data] [dict get $found rows] \
            [expr {[string index [lindex $rows 0] 0] eq "?"}] \
            [llength [lsearch -all -glob [lrange $rows 1 end] {[?]*}]]
    } -result [list [lindex [dict get $counts $cell] 2] [lindex [dict get $counts $cell] 3] \
                   [expr {1 + [lindex [dict get $counts $cell] 2] + [lindex [dict get $counts $cell] 3]}] 1 0]

    test vectors-arcs-$cell "$cell: the short list shows every select arc and moves every data input" -body {
        set found [hustl::vectors::check $cell [hustl::vectors::rows $cell 0] 0]
        list [dict get $found select] [dict get $found data]
    } -result [lrange [dict get $counts $cell] 0 1]

    test vectors-short-$cell "$cell: the full walk one row short is rejected" -body {
        hustl::vectors::check $cell [lrange [hustl::vectors::rows $cell 1] 0 end-1]
    } -returnCodes error -match glob -result "$cell: the select change from * to * with *=1 *=1 is missing"

    test vectors-arc-missing-$cell "$cell: the short list without the last input's fall is rejected" -body {
        hustl::vectors::check $cell [lrange [hustl::vectors::rows $cell 0] 0 end-3] 0
    } -returnCodes error -match glob -result "$cell: no select change shows the fall arc of * with only D[expr {$count - 1}] high"
}

test vectors-every-row-legal {the legal expression holds after every row of every gang} -body {
    set illegal {}
    foreach {cell count} $gangs {
        set levels [dict create]
        foreach pin [hustl::vectors::pins $cell] {
            dict set levels $pin 0
        }
        foreach row [hustl::vectors::rows $cell] {
            foreach setting [string trimleft $row "? "] {
                lassign [split $setting =] pin level
                dict set levels $pin $level
            }
            if {![legalAt $cell $levels]} {
                lappend illegal "$cell: $row"
            }
        }
    }
    set illegal
} -result {}

test vectors-tagmux-rows {the tag MUX2 moves T and TB together} -body {
    hustl::vectors::rows hustl_tagmux 0
} -result {{? T=1 TB=0} D0=1 {T=0 TB=1} D0=0 D0=1 D1=1 D1=0 {T=1 TB=0} {T=0 TB=1} D0=0 D1=1 {T=1 TB=0}\
    D1=0 D1=1 D0=1 D0=0 {T=0 TB=1} D1=0 {T=1 TB=0}}

test vectors-unmoved {a walk with every change but D0 never moved while selected is rejected} -body {
    hustl::vectors::check hustl_tagmux [rowsOf tagmux_unmoved]
} -returnCodes error -result {hustl_tagmux: D0 is never moved while selected}

test vectors-half {a select change that moves T alone is illegal} -body {
    hustl::vectors::check hustl_tagmux [rowsOf tagmux_half]
} -returnCodes error -match glob -result {*row 2 (T=1): the inputs are not legal (T ^ TB)}

test vectors-mixed {a select change that moves data too is rejected} -body {
    hustl::vectors::check hustl_tagmux [rowsOf tagmux_mixed]
} -returnCodes error -match glob -result {*row 2 (*): a select change moves data too}

test vectors-still {a row that moves nothing is rejected} -body {
    hustl::vectors::check hustl_mux3 [rowsOf mux3_still]
} -returnCodes error -match glob -result {*row 2 (S0=1 SB0=0): the row moves nothing}

test vectors-unjudged-start {a walk must start with an unjudged row} -body {
    hustl::vectors::check hustl_mux3 [rowsOf mux3_unjudged]
} -returnCodes error -match glob -result {*row 1 (*): the first row must be '?'*}

test vectors-not-gang {a cell that is no gang has no walk} -body {
    hustl::vectors::rows hustl_tinv
} -returnCodes error -match glob -result {cell hustl_tinv is not a gang*}

# ----------------------------------------------------------------
# Settling and step_ns
# ----------------------------------------------------------------
test settling-first {the greatest settling is found in the first arc} -body {
    lassign [hustl::vectors::settling hustl_mux3 [file join $cases vectors_good.lib]] settle arc
    list [format %.3f $settle] $arc
} -result {0.550 {D0 to Y rise}}

test settling-last {the greatest settling is found in the last arc, by delay plus transition} -body {
    lassign [hustl::vectors::settling hustl_mux4 [file join $cases vectors_good.lib]] settle arc
    list [format %.3f $settle] $arc
} -result {0.650 {S0 to Y fall}}

test settling-on-grid {a settling of 0.75 ns gives a step of exactly 1.5 ns} -body {
    set settle [lindex [hustl::vectors::settling hustl_mux5 [file join $cases vectors_good.lib]] 0]
    list [format %.3f $settle] [hustl::vectors::step $settle]
} -result {0.750 1.5}

test step-grid {twice the settling, rounded up to 0.5 ns} -body {
    lmap settle {0.55 0.65 0.75 0.7501 0.2} {hustl::vectors::step $settle}
} -result {1.5 1.5 1.5 2.0 0.5}

test step-toml {the TOML block takes step_ns from the Liberty} -body {
    set text [hustl::vectors::toml hustl_mux4 "" [file join $cases vectors_good.lib]]
    list [regexp -inline -line {^step_ns = .*$} $text] [regexp -inline -line {^name .*$} $text] \
        [regexp -all -line {^    ".*",$} $text]
} -result {{{step_ns = 1.5}} {{name    = "hustl_mux4"}} 38}

test step-given {a step given on the command line is used as it is} -body {
    regexp -inline -line {^step_ns = .*$} [hustl::vectors::toml hustl_tagmux 2.5]
} -result {{step_ns = 2.5}}

test step-garbled-given {a step that is not a time is rejected} -body {
    hustl::vectors::toml hustl_tagmux 2ns
} -returnCodes error -result {step '2ns' is not a time in ns}

test settling-missing-cell {a cell that is not in the Liberty fails} -body {
    hustl::vectors::settling hustl_mux5 [file join $cases vectors_no_delay.lib]
} -returnCodes error -match glob -result {*vectors_no_delay.lib: no cell hustl_mux5}

test settling-no-transition {a delay table without its transition fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_no_transition.lib]
} -returnCodes error -match glob -result {*arc D0 to Y: cell_rise has no rise_transition table}

test settling-no-delay {an arc without a delay table fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_no_delay.lib]
} -returnCodes error -match glob -result {*arc D0 to Y: no cell_rise or cell_fall table}

test settling-garbled {a value that is not a number fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_garbled.lib]
} -returnCodes error -match glob -result {*values of cell_rise: *'0.3o' is not a number}

test settling-short-row {a table row one value short fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_short_row.lib]
} -returnCodes error -match glob -result {*cell_rise is not 3 by 3 values}

test settling-units {a Liberty in picoseconds fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_ps.lib]
} -returnCodes error -match glob -result {*time_unit is '1ps', expected 1ns}

test settling-no-file {a Liberty that is not there fails} -body {
    hustl::vectors::settling hustl_mux3 [file join $cases vectors_absent.lib]
} -returnCodes error -match glob -result {*can't be read*}

# ----------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------

# The gang blocks of the signoff configuration are the ones that the
# command prints from the committed slow Liberty.
test vectors-configuration {signoff/hustl.toml holds the printed block of every gang} -body {
    set toml [hustl::readFile [hustl::path signoff hustl.toml] configuration]
    lmap cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
        expr {[string first [hustl::vectors::toml $cell] $toml] >= 0}
    }
} -result {1 1 1 1}

cleanupTests
