# ----------------------------------------------------------------
# gang.test   gang states, moves, picks and ngspice figures
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
source [file join $cases gang_fabricate.tcl]

proc directions {move} {
    set from [dict get $move from]
    set to [dict get $move to]
    lmap pin [hustl::gang::moving $move] {
        list $pin [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
    }
}

# ================================================================
# States
# ================================================================
test states-count {one leg selected with every set of data values} -body {
    lmap cell {hustl_tagmux hustl_mux3 hustl_mux4 hustl_mux5} {llength [hustl::cells::states $cell]}
} -result {8 24 64 160}

test states-one-hot {no legal state has every select low, or two high} -body {
    set counts {}
    foreach state [hustl::cells::states hustl_mux4] {
        lappend counts [expr {[dict get $state S0] + [dict get $state S1] + [dict get $state S2] + [dict get $state S3]}]
    }
    lsort -unique $counts
} -result 1

test states-complement {every SB is the complement of its S} -body {
    set pairs {}
    foreach state [hustl::cells::states hustl_mux3] {
        foreach k {0 1 2} {
            lappend pairs [expr {[dict get $state S$k] != [dict get $state SB$k]}]
        }
    }
    lsort -unique $pairs
} -result 1

test legal-all-off {the all-off state and a two-on state are illegal} -body {
    set off [dict create D0 1 D1 0 D2 0 S0 0 S1 0 S2 0 SB0 1 SB1 1 SB2 1]
    set two [dict create D0 1 D1 0 D2 0 S0 1 S1 1 S2 0 SB0 0 SB1 0 SB2 1]
    list [hustl::cells::evaluate hustl_mux3 legal $off] [hustl::cells::evaluate hustl_mux3 legal $two]
} -result {0 0}

test tagmux-function {Y is D1 while T is high, else D0} -body {
    lmap state [hustl::cells::states hustl_tagmux] {
        expr {[hustl::cells::output hustl_tagmux $state] == ([dict get $state T] ? [dict get $state D1] : [dict get $state D0])}
    }
} -result {1 1 1 1 1 1 1 1}

# ================================================================
# Moves
# ================================================================
test select-rise-pins {selecting leg 2 from leg 0 raises S2 and SB0, lowers S0 and SB2, and raises Y} -body {
    set move [hustl::gang::selectMove hustl_mux3 2 0 {D1 0} rise]
    list [directions $move] [hustl::cells::output hustl_mux3 [dict get $move from]] \
        [hustl::cells::output hustl_mux3 [dict get $move to]] [dict get $move pin]
} -result {{{S0 fall} {S2 rise} {SB0 rise} {SB2 fall}} 0 1 S2}

test select-fall-pins {leaving leg 2 for leg 0 lowers S2 and SB0, raises S0 and SB2, and lowers Y} -body {
    set move [hustl::gang::selectMove hustl_mux3 2 0 {D1 0} fall]
    list [directions $move] [hustl::cells::output hustl_mux3 [dict get $move from]] \
        [hustl::cells::output hustl_mux3 [dict get $move to]] [dict get $move pin]
} -result {{{S0 rise} {S2 fall} {SB0 fall} {SB2 rise}} 1 0 S2}

test select-data {a select move keeps the new leg's data high and the old one's low} -body {
    lmap direction {rise fall} {
        set move [hustl::gang::selectMove hustl_mux3 2 0 {D1 1} $direction]
        lmap pin {D0 D1 D2} {dict get $move from $pin}
    }
} -result {{0 1 1} {0 1 1}}

test select-tagmux {the tag MUX2 select of D1 moves T up and TB down} -body {
    set move [hustl::gang::selectMove hustl_tagmux 1 0 {} rise]
    list [dict get $move pin] [directions $move] [dict get $move from D0] [dict get $move from D1]
} -result {T {{T rise} {TB fall}} 0 1}

test data-move {a data arc moves its pin alone with its leg selected} -body {
    set move [hustl::gang::dataMove hustl_mux3 1 {D0 1 D2 1} fall]
    list [directions $move] [hustl::gang::selectWhen hustl_mux3 1]
} -result {{{D1 fall}} !S0&S1&!S2&SB0&!SB1&SB2}

test candidates-count {both directions of every arc, data with others all low or high, selects to and from every other leg} -body {
    lmap cell {hustl_tagmux hustl_mux3 hustl_mux4 hustl_mux5} {llength [hustl::gang::candidates $cell]}
} -result {12 24 40 60}

test candidates-data {a data candidate has the other data pins all high} -body {
    set move [lindex [hustl::gang::candidates hustl_mux5] 2]
    list [dict get $move name] [lmap pin {D0 D1 D2 D3 D4} {dict get $move from $pin}]
} -result {{D0 rise, other data high} {0 1 1 1 1}}

test candidates-select {a select candidate has its new data high and every other low, as its when} -body {
    set move [lindex [hustl::gang::candidates hustl_mux5] 22]
    list [dict get $move name] [lmap pin {D0 D1 D2 D3 D4} {dict get $move from $pin}] [hustl::gang::arcWhen hustl_mux5 S0]
} -result {{S0 rise from S2} {1 0 0 0 0} D0&!D1&!D2&!D3&!D4}

test quiet-rotation {every data pin moves quiet both ways at every transition} -body {
    set seen {}
    foreach i {0 1 2 3 4} {
        foreach j {0 1 2 3 4} {
            foreach move [hustl::gang::quietAt hustl_mux3 [list $i $j]] {
                lappend seen "[dict get $move pin] [dict get $move direction] $i"
            }
        }
    }
    llength [lsort -unique $seen]
} -result 30

test quiet-holds {a quiet move keeps Y high while its pin moves} -body {
    set move [hustl::gang::quietMove hustl_mux3 2 rise]
    list [directions $move] [hustl::cells::output hustl_mux3 [dict get $move from]] \
        [hustl::cells::output hustl_mux3 [dict get $move to]] [dict get $move from S0] [dict get $move from D0]
} -result {{{D2 rise}} 1 1 1 1}

# ================================================================
# Picks
# ================================================================
proc candidateMoves {cell} {
    return [hustl::gang::candidates $cell]
}

# Picks from delays given by move name; each arc of the tag MUX2 gets
# a rising and a falling candidate per side state.
proc picksOf {delays} {
    set byArc [dict create]
    foreach {name delay} $delays {
        regexp {^(\S+) (rise|fall)} $name - pin direction
        dict lappend byArc [list $pin $direction] $name $delay
    }
    set nested [dict create]
    dict for {key list} $byArc {
        dict set nested {*}$key $list
    }
    lindex [hustl::gang::choose [candidateMoves hustl_tagmux] $nested] 0
}

test pick-slow-last {the slower side state wins when it comes last} -body {
    dict get [picksOf {
        {D0 rise, other data low} 0.100 {D0 rise, other data high} 0.101
        {D0 fall, other data low} 0.200 {D0 fall, other data high} 0.201
    }] D0
} -result {rise {D0 rise, other data high} fall {D0 fall, other data high}}

test pick-slow-first {the slower side state wins when it comes first} -body {
    dict get [picksOf {
        {D0 rise, other data high} 0.101 {D0 rise, other data low} 0.100
        {D0 fall, other data high} 0.201 {D0 fall, other data low} 0.200
    }] D0
} -result {rise {D0 rise, other data high} fall {D0 fall, other data high}}

test pick-directions {rise and fall pick their own slowest side states} -body {
    dict get [picksOf {
        {D0 rise, other data low} 0.101 {D0 rise, other data high} 0.100
        {D0 fall, other data low} 0.200 {D0 fall, other data high} 0.201
    }] D0
} -result {rise {D0 rise, other data low} fall {D0 fall, other data high}}

test pick-garbled {a delay that is no number fails} -body {
    picksOf {{D0 rise, other data low} 0.1x {D0 fall, other data low} 0.2}
} -returnCodes error -match glob -result {*value '0.1x' is not a number*}

test pick-one-direction {an arc with no falling candidate fails} -body {
    picksOf {{D0 rise, other data low} 0.1}
} -returnCodes error -result {the arc from D0 has no fall candidate}

test pick-missing-figures {a candidate without figures at the pick point fails} -body {
    hustl::gang::byArc [candidateMoves hustl_tagmux] {}
} -returnCodes error -result {no figures for D0 rise, other data low at the pick point}

test choose-fabricated {a slower select move made up for S1 is picked} -body {
    lassign [fabricateGang hustl_mux3 tt {{S1 fall to S0} 0.002}] - - - picks
    dict get $picks S1
} -result {rise {S1 rise from S2} fall {S1 fall to S0}}

# ================================================================
# Runs and ngspice values
# ================================================================
test timing-window {one edge at 0.1 ns, then its ramp and the settling for its load} -body {
    set times [hustl::gang::timing 0.12 0.005]
    lmap key {t1 ramp stop step} {format %.4f [dict get $times $key]}
} -result {0.1000 0.2000 1.2000 0.0055}

test timing-slow-ramp {a slow ramp into a light load steps by a hundredth of the settling} -body {
    format %.5f [dict get [hustl::gang::timing 1.5 0.0005] step]
} -result 0.00450

test timing-heavy-load {a heavy load steps by a two-hundredth of the window} -body {
    format %.5f [dict get [hustl::gang::timing 0.12 0.05] step]
} -result 0.02800

proc planFor {cell moves} {
    hustl::gang::runPlan $cell 1.8 {2 0} $moves [llength $moves] 9
}

# Values of a plan with outputs on the levels its moves give.
proc valuesFor {cell plan moves} {
    set values [dict create]
    foreach move $moves slot [hustl::characterise::range [llength $moves]] {
        dict for {quantity key} [dict get $plan keys $slot] {
            switch -- $quantity {
                before  { dict set values $key [expr {[hustl::cells::output $cell [dict get $move from]] * 1.8}] }
                after   { dict set values $key [expr {[hustl::cells::output $cell [dict get $move to]] * 1.8}] }
                pins    { dict for {pin pinKey} $key { dict set values $pinKey 1e-15 } }
                default { dict set values $key 1e-12 }
            }
        }
    }
    return $values
}

proc powerFor {cell} {
    set power [dict create]
    foreach state [hustl::cells::states $cell] {
        dict set power [hustl::cells::label $state] 1e-9
    }
    return $power
}

set selectMoves {}
foreach direction {rise fall} {
    set move [hustl::gang::selectMove hustl_mux3 1 0 {D2 0} $direction]
    lappend selectMoves [dict set move name "S1 $direction"]
}

test plan-trigger {a select move is timed from its new select, in its own direction} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    regexp -all -inline {trig v\(g\d_s\d\) val=0.9 td=\S+ (?:rise|fall)=1 targ v\(g\d_y\) val=0.9 td=\S+ (?:rise|fall)=1} \
        [join [dict get $plan commands] \n]
} -result {{trig v(g0_s1) val=0.9 td=1.000000e-10 rise=1 targ v(g0_y) val=0.9 td=1.000000e-10 rise=1} {trig v(g1_s1) val=0.9 td=1.000000e-10 fall=1 targ v(g1_y) val=0.9 td=1.000000e-10 fall=1}}

test plan-four-pins {all four pins of a select move ramp together at the grid transition} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set ramps {}
    foreach line [dict get $plan commands] {
        if {[regexp {^alter @vg0_(\S+)\[pulse\] = \[ (\S+) (\S+) (\S+) (\S+) } $line - pin from to at ramp] && $from != $to} {
            lappend ramps $pin $at $ramp
        }
    }
    set ramps
} -result {s0 1.000000e-10 2.000000e-10 s1 1.000000e-10 2.000000e-10 sb0 1.000000e-10 2.000000e-10 sb1 1.000000e-10 2.000000e-10}

test plan-idle {an idle slot holds a legal state} -body {
    set plan [hustl::gang::runPlan hustl_mux3 1.8 {2 0} $selectMoves 3 9]
    set levels [dict create]
    foreach line [dict get $plan commands] {
        if {[regexp {^alter @vg2_(\S+)\[pulse\] = \[ (\S+) (\S+) } $line - pin from to] && $from == $to} {
            dict set levels [string toupper $pin] [expr {$from > 0.9}]
        }
    }
    hustl::cells::evaluate hustl_mux3 legal $levels
} -result 1

test plan-pin-charges {the four moving pins' charges are read at the capacitance point} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    dict keys [dict get $plan keys 0 pins]
} -result {S0 S1 SB0 SB1}

test results-good {the select moves give a rising and a falling edge} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    set results [hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values [powerFor hustl_mux3] test]
    lmap result $results {
        list [dict get $result direction] [format %.3f [dict get $result delay]] [dict keys [dict get $result charges]]
    }
} -result {{rise 0.001 {S0 S1 SB0 SB1}} {fall 0.001 {S0 S1 SB0 SB1}}}

test results-missing {a measurement missing from the values fails, naming it} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [dict remove [valuesFor hustl_mux3 $plan $selectMoves] [dict get $plan keys 1 delay]]
    hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values [powerFor hustl_mux3] test
} -returnCodes error -result {no value for test, S1 fall at transition 0.12 ns, load 0.0005 pF: delay}

test results-garbled {a garbled measurement fails, naming it} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    dict set values [dict get $plan keys 0 transition] 4.1e-1x1
    hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values [powerFor hustl_mux3] test
} -returnCodes error -match glob -result {garbled value '4.1e-1x1' for *S1 rise *: transition}

test results-unsettled {an output 2.1 percent of VDD off its rail fails} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    dict set values [dict get $plan keys 0 after] [expr {1.8 * 0.979}]
    hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values [powerFor hustl_mux3] test
} -returnCodes error -match glob -result {*S1 rise *: output is at 1.7622 V after the edge, not settled to 1}

test results-settled {an output 1.9 percent of VDD off its rail is settled} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    dict set values [dict get $plan keys 0 after] [expr {1.8 * 0.981}]
    llength [hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values [powerFor hustl_mux3] test]
} -result 2

test results-energy {rising output energy is less the load's charge} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    set power [dict map {label watts} [powerFor hustl_mux3] {expr {0.0}}]
    lassign [hustl::gang::runResults hustl_mux3 1.8 $plan $selectMoves $values $power test] rise fall
    list [format %.5f [dict get $fall energy]] [format %.5f [expr {[dict get $rise energy] - [dict get $fall energy]}]]
} -result {-1.80000 -0.00162}

test parse-missing-line {a value line missing from ngspice's output fails} -body {
    set plan [planFor hustl_mux3 $selectMoves]
    set values [valuesFor hustl_mux3 $plan $selectMoves]
    set text [join [lmap {key value} $values {
        expr {$key eq [dict get $plan keys 0 charge] ? [continue] : "@hustl $key $value"}
    }] \n]
    hustl::characterise::parse $text [dict get $plan names] test
} -returnCodes error -match glob -result {test: missing from ngspice output: supply charge of S1 rise *}

test figures-no-leakage {a legal state without leakage fails} -body {
    lassign [fabricateGang hustl_tagmux tt] power results byArc picks
    dict unset power [lindex [dict keys $power] 3]
    hustl::gang::figures hustl_tagmux tt x.spice $power $results $byArc $picks {}
} -returnCodes error -match glob -result {hustl_tagmux at tt: no leakage at D0=0 D1=1 T=1 TB=0}

test figures-missing-point {a picked move missing at a grid point fails} -body {
    lassign [fabricateGang hustl_tagmux tt] power results byArc picks
    dict unset results {0 0} {T fall to TB}
    hustl::gang::figures hustl_tagmux tt x.spice $power $results $byArc $picks {}
} -returnCodes error -result {no delay of T fall to TB at grid point 0 0}

test figures-capacitance {the greater of two moves' pin charges is the capacitance} -body {
    lassign [fabricateGang hustl_tagmux tt] power results byArc picks
    dict set results {2 0} {D0 rise, other data high} charges D0 -3.6e-3
    set figures [hustl::gang::figures hustl_tagmux tt x.spice $power $results $byArc $picks {}]
    format %.6f [dict get $figures capacitance D0 rise_capacitance]
} -result 0.002000

cleanupTests
