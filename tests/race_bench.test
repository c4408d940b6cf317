# ----------------------------------------------------------------
# race_bench.test   race bench and GATE_N pulse window
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches race.tcl]
source [file join $root benches slice_cross.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

set window [race::readWindow [case race_window_good.txt]]

# Results of the bench's cases with every share 1 and the pulses at the
# window's ends, with changes {INSTANCE FIELD VALUE}.
proc results {args} {
    set results {}
    foreach {instance case} [concat [race::caseList short 0.27 0.0] [race::caseList long 0.40 0.05]] {
        if {[string match *_short_* $instance]} {
            dict set results $instance [dict create share 1.0 widths {270.0 270.0} skew 0.0]
        } else {
            dict set results $instance [dict create share 1.0 widths {400.0 400.0} skew 50.0]
        }
    }
    foreach {instance field value} $args {
        dict set results $instance $field $value
    }
    return $results
}

# ================================================================
# Operations and cases
# ================================================================

test plan-push {before a push Q0 and Q1 hold opposite levels and MF differs from Q0} -body {
    set plan [race::plan push 1]
    set levels [slicedeck::stored $plan]
    list [dict get $levels Q0] [dict get $levels Q1] [dict get $plan mf]
} -result {1 0 0}

test plan-swap {before a swap Q6 and Q7 hold opposite levels} -body {
    set levels [slicedeck::stored [race::plan swap 0]]
    list [dict get $levels Q6] [dict get $levels Q7]
} -result {0 1}

test expected-push {after a push e0 holds MF and e1 the old Q0} -body {
    race::expected push 1
} -result {Q0 0 Q1 1}

test expected-swap {after a swap Q6 and Q7 have exchanged} -body {
    race::expected swap 1
} -result {Q6 0 Q7 1}

test operation-unknown {an operation the bench lacks is refused} -body {
    race::operation pop
} -returnCodes error -result {unknown operation pop (known: push, swap)}

test cases-short {short cases: push and swap at both levels, no skew} -body {
    dict keys [race::caseList short 0.3 0.05]
} -result {push_short_0 push_short_1 swap_short_0 swap_short_1}

test cases-long {long cases: every receiver late in turn} -body {
    set long [race::caseList long 0.4 0.05]
    list [dict keys $long] [dict get $long swap_long_1_late7]
} -result {{push_long_0_late1 push_long_1_late1 swap_long_0_late6 swap_long_0_late7 swap_long_1_late6 swap_long_1_late7} {swap 1 0.4 0.05 7}}

test cases-kind {a kind other than short or long is refused} -body {
    race::caseList middle 0.3 0.0
} -returnCodes error -result {unknown case kind middle}

test source-times {the late element's source moves by the skew, each by its own driver delays} -body {
    set delays {6 {fall 0.10 rise 0.12} 7 {fall 0.11 rise 0.09}}
    list [lmap t [race::sourceTimes $delays 6 0.3 0.0] {format %.3f $t}] \
        [lmap t [race::sourceTimes $delays 7 0.3 0.05] {format %.3f $t}]
} -result {{1.200 1.480} {1.240 1.560}}

test source-short {a pulse shorter than the drivers can make is refused} -body {
    race::sourceTimes {0 {fall 0.10 rise 0.20}} 0 0.05 0.0
} -returnCodes error -result {a pulse of 50.0 ps at GATE_N0 is shorter than its driver makes}

test source-unknown {an element without driver delays is refused} -body {
    race::sourceTimes {0 {fall 0.10 rise 0.10}} 1 0.3 0.0
} -returnCodes error -result {no driver delay of GATE_N1}

# ================================================================
# Shares and figures
# ================================================================

test share-high {a node that must be high counts its share of VDD} -body {
    format %.3f [race::share 1.5 1 2.0]
} -result 0.750

test share-low {a node that must be low counts the rest} -body {
    format %.3f [race::share 0.5 0 2.0]
} -result 0.750

test share-garbled {a voltage that is no number fails} -body {
    race::share nan0 1 1.8
} -returnCodes error -result {voltage 'nan0' is not a number}

test case-result {the least share over the read nodes and the pins' widths and skew} -body {
    set values {swap_long_1_late7_Q6 0.2 swap_long_1_late7_Q7 1.5
        swap_long_1_late7_fall6 1.3e-9 swap_long_1_late7_rise6 1.7e-9
        swap_long_1_late7_fall7 1.35e-9 swap_long_1_late7_rise7 1.75e-9}
    set result [race::caseResult swap_long_1_late7 {swap 1 0.4 0.05 7} $values 1.8]
    list [format %.3f [dict get $result share]] [lmap w [dict get $result widths] {format %.1f $w}] \
        [format %.1f [dict get $result skew]]
} -result {0.833 {400.0 400.0} 50.0}

test least-first {the least of unequal values, the lesser first} -body {
    race::least {{a 0.2} {b 0.9}}
} -result {a 0.2}

test least-second {the least of unequal values, the lesser second} -body {
    race::least {{a 0.9} {b 0.2}}
} -result {b 0.2}

test least-tie {of equal values the first wins} -body {
    race::least {{a 0.5} {b 0.5}}
} -result {a 0.5}

test least-empty {no case fails} -body {
    race::least {}
} -returnCodes error -result {no case was measured}

test figures-families {each figure is the least share of its family} -body {
    set figures [race::figures [results swap_long_0_late7 share 0.1 push_short_1 share 0.95]]
    lmap name {push_write swap_write push_single_move swap_single_move swap_single_move_at} {dict get $figures $name}
} -result {0.95 1.0 1.0 0.1 swap_long_0_late7}

# ================================================================
# Window ends
# ================================================================

test ends-hold {pulses at the window's ends pass} -body {
    race::checkEnds [results] $window
} -result {}

test ends-short-past {a short pulse just wider than the shortest fails} -body {
    race::checkEnds [results push_short_0 widths {270.0 270.01}] $window
} -returnCodes error -result {push_short_0: a GATE_N pulse is 270.01 ps wide at its pin, over the shortest 270 ps}

test ends-long-past {a long pulse just narrower than the longest fails} -body {
    race::checkEnds [results swap_long_1_late6 widths {399.99 400.0}] $window
} -returnCodes error -result {swap_long_1_late6: a GATE_N pulse is 399.99 ps wide at its pin, under the longest 400 ps}

test ends-skew-past {a skew just under the stated one fails} -body {
    race::checkEnds [results push_long_1_late1 skew 49.99] $window
} -returnCodes error -result {push_long_1_late1: the late GATE_N is 49.99 ps late at its pin, under the skew 50 ps}

test window-good {the window as the search writes it} -body {
    lmap key {shortest_ps longest_ps skew_ps} {dict get $window $key}
} -result {270 400 50}

test window-closed {a shortest end past the longest is a closed window} -body {
    race::readWindow [case race_window_closed.txt]
} -returnCodes error -match glob -result {*the window from 400.5 to 400 ps is closed}

test window-garbled {an unreadable line fails} -body {
    race::readWindow [case race_window_garbled.txt]
} -returnCodes error -match glob -result {*line 3: unreadable 'longest_ps = 400'}

test window-no-skew {a window without its skew fails} -body {
    race::readWindow [case race_window_no_skew.txt]
} -returnCodes error -match glob -result {*gives no skew_ps}

test window-twice {a key given twice fails} -body {
    race::readWindow [case race_window_twice.txt]
} -returnCodes error -match glob -result {*line 4: longest_ps is given twice}

test window-negative {a negative skew fails} -body {
    race::readWindow [case race_window_negative.txt]
} -returnCodes error -match glob -result {*skew_ps '-5' is not a time}

test window-missing {a missing window file fails} -body {
    race::readWindow [case no_such_window.txt]
} -returnCodes error -match glob -result {race window * can't be read*}

# ================================================================
# Search
# ================================================================
# A stand-in latch that writes from 237.3 ps and a race that moves two
# places from 412.8 ps, for the bisection alone.
proc writes {width} {
    return [expr {$width >= 237.3}]
}

proc single {width} {
    return [expr {$width <= 412.8}]
}

test bisect-write {the shortest writing width within one step of 250/64 ps} -body {
    lassign [race::bisect writes 150.0 400.0 6] passing failing
    list [expr {$passing >= 237.3 && $passing - 237.3 <= 250.0 / 64}] [expr {$failing < 237.3}]
} -result {1 1}

test bisect-single {the longest single-move width within one step of 300/64 ps} -body {
    lassign [race::bisect single 600.0 300.0 6] passing failing
    list [expr {$passing <= 412.8 && 412.8 - $passing <= 300.0 / 64}] [expr {$failing > 412.8}]
} -result {1 1}

test bisect-passing-fails {a passing bound that fails stops the search} -body {
    race::bisect writes 150.0 237.2 6
} -returnCodes error -result {the search's passing bound 237.2 ps fails}

test bisect-failing-passes {a failing bound that passes stops the search} -body {
    race::bisect writes 237.3 400.0 6
} -returnCodes error -result {the search's failing bound 237.3 ps passes}

# ================================================================
# The window against the Liberty
# ================================================================
# The search's limits in benches/race_window.txt against the latch's
# own figures. GATE_N enters at 30 ps, within the 25 to 50 ps that the
# drivers give at the pins; the tables move by under 3 percent over
# 10 to 60 ps.
set found [race::readWindow [file join $root benches race_window.txt]]

test liberty-write {the shortest pulse that writes at ss within 15 percent of the latch's min_pulse_width at ss} -body {
    set liberty [slicecross::libertyPulse [file join $root lib hustl__ss_100C_1v60.lib] 0.03]
    set measured [dict get $found write_ss_ps]
    puts "liberty-write: [format %.1f $measured] ps against [format %.1f $liberty] ps"
    expr {abs($measured - $liberty) <= 0.15 * $liberty}
} -result 1

# The push at ff moves data two places once d1 reaches latch e1 a setup
# time before GATE_N1 rises: the latch, multiplexer and tag MUX2 delays
# to d1 at their loads in the slice plus the latch's setup, less the
# skew, the earlier of the two data edges. The search's boundary lies
# between its last single and its first double move.
test liberty-race {the longest single-move pulse at ff within 15 percent of the Liberty's race} -body {
    set estimates {}
    foreach edge {rise fall} {
        lappend estimates [list $edge [slicecross::libertyRace [file join $root lib hustl__ff_n40C_1v95.lib] \
                                           [file join $root build extracted hustl_slice.spice] \
                                           [file join $root build extracted] 0.03 $edge]]
    }
    set liberty [expr {[lindex [race::least $estimates] 1] - [dict get $found skew_ps]}]
    set measured [expr {([dict get $found single_ff_ps] + [dict get $found double_ff_ps]) / 2.0}]
    puts "liberty-race: [format %.1f $measured] ps against [format %.1f $liberty] ps"
    expr {abs($measured - $liberty) <= 0.15 * $liberty}
} -result 1

cleanupTests
