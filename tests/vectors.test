# ----------------------------------------------------------------
# vectors.test   signoff vectors, legal and step_ns of the gangs
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]

# ----------------------------------------------------------------
# Walk
# ----------------------------------------------------------------
foreach cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
    test vectors-walk-$cell "the walk of $cell moves every select change with each data pair" -body {
        hustl::vectors::missing $cell [hustl::vectors::walk $cell]
    } -result {}
}

test vectors-rows {row counts, against 4 G (G - 1) select changes at least} -body {
    lmap cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {llength [hustl::vectors::walk $cell]}
} -result {34 62 98 14}

test vectors-select-rows {a select row moves exactly the four pins of the old and new input} -body {
    set sizes {}
    foreach row [lrange [hustl::vectors::walk hustl_mux4] 1 end] {
        if {[string match D* [lindex $row 0]]} continue
        lappend sizes [llength $row]
    }
    lsort -unique $sizes
} -result 8

# One select change taken out is one case past the limit.
test vectors-missing-change {a walk without one select change is refused} -body {
    set rows [hustl::vectors::walk hustl_mux3]
    hustl::vectors::missing hustl_mux3 [lreplace $rows 1 1]
} -match glob -result {*select D0 to D1 with data 0 to 0*}

test vectors-illegal {an all-off row is reported} -body {
    set rows [hustl::vectors::walk hustl_tagmux]
    lindex [hustl::vectors::missing hustl_tagmux [linsert $rows 1 {TB 0}]] 0
} -result {illegal after rows 2}

test vectors-untoggled {a data input never moved while selected is reported} -body {
    lrange [hustl::vectors::missing hustl_tagmux {{? T 0 TB 1 D0 0 D1 0}}] end-1 end
} -result {{D0 never moves while selected} {D1 never moves while selected}}

test vectors-garbled-row {a row with a level missing fails} -body {
    hustl::vectors::missing hustl_mux3 {{? S0 1 SB0 0 S1 0 SB1 1 S2 0 SB2 1} {D0}}
} -returnCodes error -result {row 2 is garbled: D0}

test vectors-level {a level other than 0 or 1 fails} -body {
    hustl::vectors::missing hustl_mux3 {{? S0 1 SB0 0 S1 0 SB1 1 S2 0 SB2 x}}
} -returnCodes error -result {row 1: pin SB2 takes 'x', not 0 or 1}

test vectors-no-gang {a cell that is no gang is refused} -body {
    hustl::vectors::walk hustl_latch
} -returnCodes error -result {cell hustl_latch is no gang}

# ----------------------------------------------------------------
# Legal
# ----------------------------------------------------------------
test vectors-legal {the legal expression of a multiplexer and the tag MUX2} -body {
    list [hustl::vectors::legal hustl_mux3] [hustl::vectors::legal hustl_tagmux]
} -result {{(S0 ^ SB0) & (S1 ^ SB1) & (S2 ^ SB2) & ((S0 & !S1 & !S2) | (!S0 & S1 & !S2) | (!S0 & !S1 & S2))} {T ^ TB}}

# ----------------------------------------------------------------
# Step
# ----------------------------------------------------------------
test vectors-step {step_ns is twice the greatest delay plus transition, on 0.5 ns} -body {
    hustl::vectors::step [file join $cases vectors_step.lib] hustl_mux3
} -result 2.5

test vectors-step-swapped {the greatest is found in the other arc too} -body {
    hustl::vectors::step [file join $cases vectors_step_swapped.lib] hustl_mux3
} -result 2.5

test vectors-step-garbled {a table entry that is no number fails} -body {
    hustl::vectors::step [file join $cases vectors_step.lib] hustl_mux4
} -returnCodes error -result "hustl_mux4: a rise_transition table of [file join $cases vectors_step.lib] holds 'oops', not a number"

test vectors-step-no-cell {a cell missing from the Liberty fails} -body {
    hustl::vectors::step [file join $cases vectors_step.lib] hustl_mux5
} -returnCodes error -result "[file join $cases vectors_step.lib] has no cell hustl_mux5"

test vectors-step-no-file {a missing Liberty fails} -body {
    hustl::vectors::step [file join $cases vectors_absent.lib] hustl_mux3
} -returnCodes error -match glob -result {*can't be read*}

# ----------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------

# The [[cell]] blocks of the gangs in the signoff configuration are the
# ones this command prints from the committed slow Liberty.
test vectors-configuration {signoff/hustl.toml holds the printed block of every gang} -body {
    set toml [hustl::readFile [hustl::path signoff hustl.toml] configuration]
    lmap cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
        expr {[string first [hustl::vectors::toml $cell [hustl::path lib hustl__ss_100C_1v60.lib]] $toml] >= 0}
    }
} -result {1 1 1 1}

cleanupTests
