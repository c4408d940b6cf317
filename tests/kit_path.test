# ----------------------------------------------------------------
# kit_path.test   kit path deck against the slice bench
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches kit_path.tcl]
set cases [file join $root tests cases]
set work [file join $root build kit_path tests]
set kitNetlist [file join $root build kit extracted hustl_kit_slice.spice]
set benchFile [file join $root build kit bench_tt.txt]

proc case {name} {
    return [file join $::cases $name]
}

proc femto {value} {
    return [format %.4f [expr {$value * 1e15}]]
}

# Log values of both senses, with changes.
proc logged {args} {
    set values {}
    foreach sense {rise fall} {
        set new [expr {$sense eq "rise" ? 1.8 : 0.0}]
        foreach net {q4 q7} {
            dict set values ${net}_$sense 5e-10
            dict set values ${net}_${sense}_start [expr {1.8 - $new}]
            dict set values ${net}_${sense}_end $new
        }
        dict set values gate_fall_$sense 3e-11
    }
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

# ================================================================
# Net capacitance
# ================================================================

test caps-sum {capacitors of the kit module only, coupling counted on both nets, any case} -body {
    dict map {net value} [kitpath::capacitance [case kit_path_caps.spice] {Q4 n7 Q7}] {femto $value}
} -result {Q4 1.9500 n7 0.2500 Q7 1.0030}

test caps-none {a net with no capacitor fails} -body {
    kitpath::capacitance [case kit_path_caps.spice] {Q4 d7}
} -returnCodes error -match glob -result {*kit_path_caps.spice puts no capacitor on net d7}

test caps-garbled {a capacitor whose value is unreadable fails} -body {
    kitpath::capacitance [case kit_path_caps_garbled.spice] {Q4}
} -returnCodes error -match glob -result {*kit_path_caps_garbled.spice: unreadable capacitor 'C1 n7 Q4 0,25f'}

test caps-module {a netlist without the kit module fails} -body {
    kitpath::capacitance [case slice_cross_small.spice] {Q4}
} -returnCodes error -match glob -result {*slice_cross_small.spice has no subcircuit hustl_kit_slice}

test caps-missing {a missing netlist fails} -body {
    kitpath::capacitance [case kit_path_no_such.spice] {Q4}
} -returnCodes error -match glob -result {netlist * can't be read*}

test farads-scales {scale factors, meg before milli} -body {
    lmap text {1.5f 2e-16 0.001p 3A 2meg 4m 0} {format %.4g [kitpath::farads $text]}
} -result {1.5e-15 2e-16 1e-15 3e-18 2e+06 0.004 0}

test farads-signed {Magic writes a rounded negative value as -0, which reads as a number} -body {
    lmap text {-0 -1f +2f} {format %.4g [kitpath::farads $text]}
} -result {0 -1e-15 2e-15}

test farads-garbled {a value with a stray sign or unit fails} -body {
    kitpath::farads --1f
} -returnCodes error -result {'--1f' is not a capacitance}

# Q4 carries l4's Q (0.75 + 0.25 fF) and five einvp_1 A pins (0.5 fF
# each): 10 - 1 - 2.5 = 6.5 fF of wiring. d7 carries ti7's Y (0.125 fF)
# and l7's D (0.2 fF): 1 - 0.325 = 0.675 fF.
proc pathCells {} {
    set cells {}
    foreach cell {sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dlxtn_1} {
        set order [dict get [hustl::subcircuitPorts [case kit_path_cells.spice] [list $cell]] $cell]
        dict set cells $cell [dict create path [case kit_path_cells.spice] pins $order]
    }
    return $cells
}

test wiring-hand {the cells' own pin capacitance is taken off each net} -body {
    set loads [kitpath::wiring {Q4 10e-15 d7 1e-15} [pathCells]]
    lmap net {Q4 d7} {format %.4f [femto [dict get $loads $net]]}
} -result {6.5000 0.6750}

test wiring-excess {a net with less capacitance than its cells' own fails} -body {
    kitpath::wiring {Q4 3e-15} [pathCells]
} -returnCodes error -match glob -result {net Q4: the cells' own capacitance exceeds the extracted *}

# ================================================================
# Instances and nodes
# ================================================================

test instances-path {every kit instance with a pin on Q4, n7, m7, tn7, d7 or Q7} -body {
    lmap {name - -} [kitpath::instances] {set name}
} -result {g3_2 g4_1 g4_4 l4 g5_0 g5_3 g6_0 g6_3 g7_0 g7_1 g7_2 g7_3 g7_4 o7 tm7 tc7 ti7 l7}

test instances-placed {every pin of the path instances has a node in both senses} -body {
    set count 0
    foreach sense {rise fall} {
        foreach {- - pins} [kitpath::instances] {
            foreach net [dict values $pins] {
                kitpath::node $sense $net
                incr count
            }
        }
    }
    set count
} -result 104

test node-old {the old level is low before a rise of Q4 and high before a fall} -body {
    lmap {sense net} {rise CDB fall CDB rise n4 rise S7_0 fall T7 fall Q7} {kitpath::node $sense $net}
} -result {lo hi lo hi lo fall_q7}

test node-unknown {a net the deck does not hold fails} -body {
    kitpath::node rise S2_0
} -returnCodes error -result {net S2_0 has no place in the path deck}

test node-sense {a sense other than rise or fall fails} -body {
    kitpath::node up Q4
} -returnCodes error -result {sense 'up' is not rise or fall}

test cell-missing {a missing cell netlist names the extraction} -body {
    kitpath::cells [file join $cases no_such_folder] {sky130_fd_sc_hd__inv_1}
} -returnCodes error -match glob -result {cell netlist */sky130_fd_sc_hd__inv_1.spice is missing (make *)}

test cell-pin {an instance that leaves a signal pin open fails} -body {
    set cells [kitpath::cells [file join $root build extracted] {sky130_fd_sc_hd__inv_1}]
    kitpath::cellLine x1 sky130_fd_sc_hd__inv_1 {A a} $cells
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has a pin Y that instance x1 does not connect}

# ================================================================
# Figures
# ================================================================

test figures-ps {arrivals of both edges in ps} -body {
    set figures [kitpath::figures [logged q7_fall 1.4e-9 q4_rise 3.2e-10] 1.8]
    lmap name {q4_rise_ps q4_fall_ps q7_rise_ps q7_fall_ps} {format %.1f [dict get $figures $name]}
} -result {320.0 500.0 500.0 1400.0}

test figures-end-past {Q7 ending just past 10 percent of VDD from its level fails} -body {
    kitpath::figures [logged q7_rise_end 1.6199] 1.8
} -returnCodes error -result {rise case: Q7 is at 1.620 V at the end, not at 1.80 V}

test figures-end-within {Q7 ending just within 10 percent of VDD passes} -body {
    format %.1f [dict get [kitpath::figures [logged q7_rise_end 1.6201] 1.8] q7_rise_ps]
} -result {500.0}

test figures-unset {Q4 already at the new level before the event fails} -body {
    kitpath::figures [logged q4_fall_start 0.0] 1.8
} -returnCodes error -result {fall case: Q4 is at 0.000 V at the start, not at 1.80 V}

test within-above {a figure just past 10 percent above the bench misses, just inside passes} -body {
    list [kitpath::within 110.01 100] [kitpath::within 109.99 100]
} -result {0 1}

test within-below {a figure just past 10 percent below the bench misses, just inside passes} -body {
    list [kitpath::within 89.99 100] [kitpath::within 90.01 100]
} -result {0 1}

test within-zero {a bench figure of zero is no time} -body {
    kitpath::within 100 0
} -returnCodes error -result {'0' is not a positive time}

# ================================================================
# The slice bench's figures
# ================================================================

test target-relative {a make target under the project is relative to it} -body {
    list [kitpath::target [file join $root build kit bench_tt.txt]] [kitpath::target /nokit/bench_tt.txt]
} -result {build/kit/bench_tt.txt /nokit/bench_tt.txt}

test bench-read {the four arrivals of the bench} -body {
    kitpath::readBench [case kit_path_bench_good.txt]
} -result {q4_rise_ps 500.000 q4_fall_ps 300.000 fo5_rise_ps 1400.000 fo5_fall_ps 1300.000}

test bench-missing {a missing bench file names its make target} -body {
    kitpath::readBench [case kit_path_no_such.txt]
} -returnCodes error -match glob -result {slice bench figures *kit_path_no_such.txt are missing (make *)}

test bench-garbled {a value that is no number fails} -body {
    kitpath::readBench [case kit_path_bench_garbled.txt]
} -returnCodes error -match glob -result {*: q4_fall_ps '300.000 ps' is not a positive number}

test bench-short {a bench file without one of the four fails} -body {
    kitpath::readBench [case kit_path_bench_short.txt]
} -returnCodes error -match glob -result {*kit_path_bench_short.txt gives no fo5_fall_ps}

test bench-twice {a value given twice fails} -body {
    kitpath::readBench [case kit_path_bench_twice.txt]
} -returnCodes error -match glob -result {*kit_path_bench_twice.txt gives q4_rise_ps twice}

# ================================================================
# The deck against the slice bench on the kit build
# ================================================================
# One run of the deck at tt, shared by the comparisons below (about
# 8 s on one thread).
proc deckAtTt {} {
    global root work kitNetlist deckFigures
    if {![info exists deckFigures]} {
        if {![file exists $kitNetlist]} {
            error "$kitNetlist is missing (make [kitpath::target $kitNetlist])"
        }
        set deckFigures [dict get [kitpath::local tt $kitNetlist [file join $work tt]] figures]
    }
    return $deckFigures
}

test deck-bench {Q4 and Q7 of both edges within 10 percent of the slice bench on the kit build} -body {
    set bench [kitpath::readBench $benchFile]
    set result {}
    foreach row [kitpath::compare [deckAtTt] $bench] {
        lassign $row mine figure theirs reference share ok
        puts [format "deck-bench: %s %.1f ps against %s %.1f ps, %+.1f percent" \
                  $mine $figure $theirs $reference [expr {$share * 100}]]
        lappend result $ok
    }
    set result
} -result {1 1 1 1}

# The arrival at Q4 differs by about 40 percent between the edges, so a
# deck or a bench that swapped its edges fails here.
test deck-swapped {the deck's Q4 of one edge misses the bench's Q4 of the other} -body {
    set bench [kitpath::readBench $benchFile]
    set figures [deckAtTt]
    list [kitpath::within [dict get $figures q4_rise_ps] [dict get $bench q4_fall_ps]] \
        [kitpath::within [dict get $figures q4_fall_ps] [dict get $bench q4_rise_ps]]
} -result {0 0}

cleanupTests
