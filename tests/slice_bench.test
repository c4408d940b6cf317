# ----------------------------------------------------------------
# slice_bench.test   slice bench, hand energy and Liberty fo5
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches slice.tcl]
source [file join $root benches slice_cross.tcl]
set cases [file join $root tests cases]
set work [file join $root build slice_bench tests]

proc case {name} {
    return [file join $::cases $name]
}

proc femto {value} {
    return [format %.4f [expr {$value * 1e15}]]
}

# Values of both senses as the bench's log gives them, with changes.
proc logged {args} {
    set values {}
    foreach sense {rise fall} {
        set high [expr {$sense eq "rise" ? 1.8 : 0.0}]
        dict set values fo5_$sense 1e-9
        dict set values q4_$sense 3e-10
        dict set values gate_fall_$sense 3e-11
        dict set values q7_end_$sense $high
        dict set values supply_$sense -30e-15
        dict set values leak_$sense -1e-9
        dict set values m7_start_$sense [expr {1.8 - $high}]
        dict set values m7_end_$sense $high
        foreach pin {S7_0 SB7_0 S7_1 SB7_1} {
            dict set values pin_${pin}_$sense 0.0
        }
    }
    foreach {key value} $args {
        dict set values $key $value
    }
    return $values
}

# ================================================================
# State setting
# ================================================================

test stored-fo5 {the fo5 plan holds Q3 against Q4, Q3 from MF through the tidal zone} -body {
    set plan [dict create cdb 0 mf 1 dn 0 open {7} sources {0 mf 1 0 2 0 3 0 4 cdb 5 cdb 6 cdb 7 0} final {}]
    set levels [slicedeck::stored $plan]
    lmap node {Q0 Q3 Q4 Q7} {dict get $levels $node}
} -result {1 1 0 0}

test stored-loop {sources that form a loop of open latches are refused} -body {
    slicedeck::stored [dict create cdb 0 mf 0 dn 0 open {} \
                           sources {0 cdb 1 cdb 2 cdb 3 cdb 4 cdb 5 2 6 1 7 cdb} final {}]
} -returnCodes error -result {state plan: elements 5, 6 form a loop of open latches}

test stored-self {an element open on its own output is a loop} -body {
    slicedeck::stored [dict create cdb 0 mf 0 dn 0 open {} \
                           sources {0 cdb 1 1 2 cdb 3 cdb 4 cdb 5 cdb 6 cdb 7 cdb} final {}]
} -returnCodes error -result {state plan: elements 1 form a loop of open latches}

test stored-mf-elsewhere {MF reaches e0 only} -body {
    slicedeck::stored [dict create cdb 0 mf 0 dn 0 open {} \
                           sources {0 cdb 1 cdb 2 cdb 3 mf 4 cdb 5 cdb 6 cdb 7 cdb} final {}]
} -returnCodes error -result {state plan: element 3 has no source 'mf'}

test stored-input-past {an input index just past the multiplexer is refused} -body {
    slicedeck::stored [dict create cdb 0 mf 0 dn 0 open {} \
                           sources {0 cdb 1 3 2 cdb 3 cdb 4 cdb 5 cdb 6 cdb 7 cdb} final {}]
} -returnCodes error -result {state plan: element 1 has no source '3'}

test state-missing-key {a plan without its open list is refused} -body {
    slicedeck::state [dict create cdb 0 mf 0 dn 0 sources {} final {}]
} -returnCodes error -result {state plan has no open}

test state-final-past {a final select just past the multiplexer is refused} -body {
    slicedeck::state [dict create cdb 0 mf 0 dn 0 open {} \
                          sources {0 cdb 1 cdb 2 cdb 3 cdb 4 cdb 5 cdb 6 cdb 7 cdb} final {5 {0 4}}]
} -returnCodes error -result {element 5: final setting '0 4' is not a tag and one of its inputs}

test state-moves {closing, the tag move and the select move of the push plan} -body {
    set waves [slicedeck::state [dict create cdb 1 mf 0 dn 0 open {} \
                                     sources {0 cdb 1 2 2 2 3 2 4 4 5 cdb 6 cdb 7 dn} final {0 {0 0} 1 {0 0}}]]
    lmap pin {GATE_N0 T0 TB0 S1_0 S1_2 SB1_2 T1 S7_4 CDB MF} {dict get $waves $pin}
} -result {{0 {{0.1 1}}} {1 {{0.4 0}}} {0 {{0.4 1}}} {0 {{0.4 1}}} {1 {{0.4 0}}} {0 {{0.4 1}}} {0 {}} {1 {}} {1 {}} {0 {}}}

test move-level {a level other than 0 or 1 is refused} -body {
    slicedeck::move [dict create CDB {0 {}}] CDB 1.0 2
} -returnCodes error -result {level '2' of CDB is not 0 or 1}

test move-pin {a pin that is not an input is refused} -body {
    slicedeck::move [dict create CDB {0 {}}] Q7 1.0 1
} -returnCodes error -result {no input Q7}

test points-ramp {a wave becomes piecewise-linear points, a held level adds none} -body {
    slicedeck::points {0 {{1.0 1} {1.5 1} {2.0 0}}} 1.8 0.05
} -result {0 0 1e-09 0 1.05e-09 1.8 2e-09 1.8 2.05e-09 0}

test chained {data and GATE_N inputs go through the inverters, selects do not} -body {
    lmap pin {CDB MF DN GATE_N3 S7_0 SB7_0 T7 TB7} {slicedeck::chained $pin}
} -result {1 1 1 1 0 0 0 0}

# ================================================================
# Builds and logs
# ================================================================

test build-ports {a netlist whose hustl_slice lacks a port is refused} -body {
    slicedeck::hustlBuild [case slice_wrong_ports.spice]
} -returnCodes error -match glob -result {*slice_wrong_ports.spice: hustl_slice lacks the port GATE_N7}

test build-missing {a missing netlist is refused} -body {
    slicedeck::hustlBuild [case no_such_slice.spice]
} -returnCodes error -match glob -result {netlist * can't be read*}

test driver-missing {a missing driver netlist names the make target} -body {
    slicedeck::driverNetlist [file join $cases no_such_folder]
} -returnCodes error -match glob -result {driver netlist */sky130_fd_sc_hd__inv_1.spice is missing (make *)}

test values-read {values are read by name} -body {
    slicedeck::values "x\n@value a 1.5E-09\n@value b 2\n" {a b}
} -result {a 1.5E-09 b 2}

test values-failed {a measure that failed is named} -body {
    slicedeck::values "@value a\n" {a}
} -returnCodes error -result {a was not measured}

test values-garbled {a value that is no number fails} -body {
    slicedeck::values "@value a 1.2.3\n" {a}
} -returnCodes error -result {a is '1.2.3', not a number (a failed measure)}

test values-missing {a value the bench needs must be in the log} -body {
    slicedeck::values "@value a 1\n" {a b}
} -returnCodes error -result {no value of b in the log}

test values-twice {a value given twice fails} -body {
    slicedeck::values "@value a 1\n@value a 2\n" {a}
} -returnCodes error -result {a is given twice}

# ================================================================
# Figures
# ================================================================

test energy-parts {VPWR charge and rising pins count, falling pins do not, leakage comes off} -body {
    set values [logged pin_S7_1_rise -2e-15 pin_SB7_0_rise -3e-15 pin_S7_0_rise 1e-15 pin_SB7_1_rise 4e-15]
    set parts [slicebench::energy $values rise 2.0]
    lmap part {energy supply pins leak} {femto [dict get $parts $part]}
} -result {69.9960 60.0000 10.0000 0.0040}

test worse-first {the greater delay wins, rise given first} -body {
    slicebench::worse {rise 900 fall 1000}
} -result {fall 1000}

test worse-second {the greater delay wins, fall given first} -body {
    slicebench::worse {fall 900 rise 1000}
} -result {rise 1000}

test worse-zero {a delay of zero is no time} -body {
    slicebench::worse {rise 0 fall 1000}
} -returnCodes error -result {delay rise '0' is not a positive time}

test figures-worst {fo5_cascade_ps is the slower edge and energy the mean of both senses} -body {
    set figures [slicebench::figures [logged fo5_fall 1.2e-9 supply_fall -40e-15] 1.8]
    list [dict get $figures fo5_edge] [format %.1f [dict get $figures fo5_cascade_ps]] \
        [format %.3f [dict get $figures energy_select_fj]]
} -result {fall 1200.0 62.996}

test ends-q7-past {Q7 just past 10 percent of VDD from its level fails} -body {
    slicebench::figures [logged q7_end_rise 1.6199] 1.8
} -returnCodes error -result {fo5 rise: Q7 ends at 1.620 V, not at 1.80 V}

test ends-q7-within {Q7 just within 10 percent of VDD passes} -body {
    dict get [slicebench::figures [logged q7_end_rise 1.6201] 1.8] fo5_edge
} -result {rise}

test ends-m7-still {an energy case whose multiplexer output does not move fails} -body {
    slicebench::figures [logged m7_end_fall 1.8] 1.8
} -returnCodes error -result {energy fall: m7 moves from 1.800 V to 1.800 V}

test area-missing {a missing layout fails} -body {
    slicebench::area [case no_such.gds] hustl_slice
} -returnCodes error -match glob -result {layout * is missing}

test area-garbled {a file that is no GDS fails} -body {
    slicebench::area [case race_window_good.txt] hustl_slice
} -returnCodes error -match glob -result {bounding box of hustl_slice in *race_window_good.txt: *}

# 122.82 um of tiles and the n-well 0.18 um past each side, 3.40 um tall
test area-slice {the bounding box of the painted slice} -body {
    format %.4f [slicebench::area [file join $root build gds hustl_slice.gds] hustl_slice]
} -result [format %.4f [expr {(122.82 + 2 * 0.18) * 3.40}]]

test area-cell {a cell that the layout lacks fails} -body {
    slicebench::area [file join $root build gds hustl_slice.gds] nokit_cell
} -returnCodes error -match glob -result {*has no cell nokit_cell*}

# ================================================================
# Hand calculation
# ================================================================

test net-gate {wiring and two gates on A, from the tt model card} -body {
    set netlist [slicecross::readNetlist [case slice_cross_small.spice]]
    dict map {part value} [slicecross::netCapacitance $netlist A] {femto $value}
} -result {wire 1.5000 gate 4.3975 junction 0.0000 total 5.8975}

test net-drain {wiring and two drains on Y} -body {
    set netlist [slicecross::readNetlist [case slice_cross_small.spice]]
    dict map {part value} [slicecross::netCapacitance $netlist Y] {femto $value}
} -result {wire 0.5000 gate 0.0000 junction 1.4551 total 1.9551}

test net-none {a net on no device fails} -body {
    slicecross::netCapacitance [slicecross::readNetlist [case slice_cross_small.spice]] nokit_net
} -returnCodes error -result {net nokit_net touches no device}

test netlist-garbled {a parameter that is no number fails} -body {
    slicecross::readNetlist [case slice_cross_garbled.spice]
} -returnCodes error -match glob -result {*line 3: unreadable parameter 'as=zero'}

test netlist-element {an element the calculation does not know fails} -body {
    slicecross::readNetlist [case slice_cross_unknown.spice]
} -returnCodes error -match glob -result {*line 4: unknown element 'R0 A Y 100'}

test netlist-model {a model outside the model card fails} -body {
    slicecross::readNetlist [case slice_cross_model.spice]
} -returnCodes error -match glob -result {*device model 'sky130_fd_pr__nfet_01v8_lvt' is not one this calculation knows}

test receivers-q4 {Q4 is the fan-out-5 net} -body {
    slicecross::receivers Q4
} -result {{hustl_mux3 D2} {hustl_mux5 D1} {hustl_mux4 D0} {hustl_mux4 D0} {hustl_mux5 D0}}

test liberty-edge {an edge other than rise or fall is refused} -body {
    slicecross::libertyFo5 x y z 0.03 up
} -returnCodes error -result {edge 'up' is not rise or fall}

# ================================================================
# The bench against the hand calculation and the Liberty
# ================================================================
# One run of the bench at tt on the extracted slice, shared by the
# comparisons below (about 75 s on one thread).
proc benchAtTt {} {
    global root work benchFigures
    if {![info exists benchFigures]} {
        set netlist [file join $root build extracted hustl_slice.spice]
        if {![file exists $netlist]} {
            error "$netlist is missing (make extract makes it)"
        }
        set benchFigures [lindex [slicebench::local tt $netlist [file join $work tt]] 0]
    }
    return $benchFigures
}


# The e7 select move at tt (1.8 V): the rising select pins' C * VDD^2
# and half of C * VDD^2 for each data net, against the bench's mean of
# both senses. Short-circuit current makes the bench the larger.
test hand-energy {energy_select_fj within 25 percent of C times VDD squared at tt} -body {
    set figures [benchAtTt]
    set hand [expr {[dict get [slicecross::handEnergy [file join $root build extracted hustl_slice.spice] 1.8] energy] * 1e15}]
    set bench [dict get $figures energy_select_fj]
    puts "hand-energy: bench [format %.2f $bench] fJ, hand [format %.2f $hand] fJ"
    expr {abs($bench - $hand) <= 0.25 * $hand}
} -result 1

# fo5 of each edge at tt as the sum of the four stages read from the
# tt Liberty at their loads in the slice, from the bench's own GATE_N4
# transition. The arrival at Q4 differs by about 38 percent between the
# edges, so a bench that swapped its edges fails the Q4 comparison.
proc libertyAt {edge} {
    global root
    set figures [benchAtTt]
    return [slicecross::libertyFo5 [file join $root lib hustl__tt_025C_1v80.lib] \
                [file join $root build extracted hustl_slice.spice] [file join $root build extracted] \
                [expr {[dict get $figures gate_n4_fall_ps] / 1e3}] $edge]
}

proc within {measured predicted share} {
    return [expr {abs($measured - $predicted) <= $share * $predicted}]
}

test liberty-fo5 {fo5 and the arrival at Q4 of both edges within 10 percent of the Liberty sum} -body {
    set figures [benchAtTt]
    set result {}
    foreach edge {rise fall} {
        set sum [libertyAt $edge]
        puts [format "liberty-fo5: %s Q4 %.1f ps against %.1f, Q7 %.1f ps against %.1f" $edge \
                  [dict get $figures q4_${edge}_ps] [dict get $sum Q4] [dict get $figures fo5_${edge}_ps] [dict get $sum Q7]]
        lappend result [within [dict get $figures q4_${edge}_ps] [dict get $sum Q4] 0.10] \
            [within [dict get $figures fo5_${edge}_ps] [dict get $sum Q7] 0.10]
    }
    set result
} -result {1 1 1 1}

test liberty-swapped {the Liberty sum of one edge does not match the bench's other edge at Q4} -body {
    set figures [benchAtTt]
    list [within [dict get $figures q4_fall_ps] [dict get [libertyAt rise] Q4] 0.10] \
        [within [dict get $figures q4_rise_ps] [dict get [libertyAt fall] Q4] 0.10]
} -result {0 0}

cleanupTests
