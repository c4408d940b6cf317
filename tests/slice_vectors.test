# ----------------------------------------------------------------
# slice_vectors.test   signoff vectors of the slice cells
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
set sliceRows [hustl::vectors::pack hustl_slice [hustl::vectors::slicePlan]]
set wordRows [hustl::vectors::pack hustl_slice_x3 [hustl::vectors::wordPlan]]

proc caseRows {name} {
    set rows {}
    foreach line [split [hustl::readFile [file join $::cases $name] rows] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    return $rows
}

# A plan with one step changed by a script on its fields.
proc changedPlan {plan index script} {
    lassign [lindex $plan $index] flag element source value moves
    eval $script
    return [lreplace $plan $index $index [list $flag $element $source $value $moves]]
}

# Levels after each row, replayed apart from the checker: a list of
# {FREE LEVELS} with inputs starting at 0.
proc levelsByRow {cell rows} {
    set levels [dict create]
    foreach pin [hustl::vectors::sliceInputs $cell] {
        dict set levels $pin 0
    }
    set result {}
    foreach row $rows {
        set free [expr {[string index $row 0] eq "?"}]
        foreach token [split [string trimleft $row "? "]] {
            if {$token eq ""} continue
            lassign [split $token =] pin level
            dict set levels $pin $level
        }
        lappend result [list $free $levels]
    }
    return $result
}

proc lowGates {levels} {
    lmap element [hustl::slice::elementList] {
        if {[dict get $levels GATE_N$element]} continue
        set element
    }
}

# ----------------------------------------------------------------
# Rules of every row
# ----------------------------------------------------------------
foreach {cell rows} [list hustl_slice $sliceRows hustl_slice_x3 $wordRows] {
    test rows-legal-$cell "$cell: every row is legal under hustl::slice::legal" -body {
        set legal [hustl::slice::legal]
        set illegal {}
        set number 0
        foreach entry [levelsByRow $cell $rows] {
            incr number
            if {![hustl::vectors::isLegal $legal [lindex $entry 1]]} {
                lappend illegal $number
            }
        }
        set illegal
    } -result {}

    test rows-one-gate-$cell "$cell: no row leaves more than one GATE_N low or opens two" -body {
        set bad {}
        set before {}
        set number 0
        foreach entry [levelsByRow $cell $rows] {
            incr number
            set low [lowGates [lindex $entry 1]]
            set opened [lmap element $low {expr {$element in $before ? [continue] : $element}}]
            if {[llength $low] > 1 || [llength $opened] > 1} {
                lappend bad $number
            }
            set before $low
        }
        set bad
    } -result {}

    test rows-first-$cell "$cell: row 1 is unjudged, sets every control port and leaves every GATE_N high" -body {
        set first [lindex $rows 0]
        set named [lmap token [lrange [split $first] 1 end] {lindex [split $token =] 0}]
        set levels [lindex [levelsByRow $cell [list $first]] 0 1]
        list [string index $first 0] \
            [llength [lmap port [hustl::slice::controlPorts] {expr {$port in $named ? [continue] : $port}}]] \
            [llength [lowGates $levels]]
    } -result {? 0 0}
}

foreach {cell rows} [list hustl_slice $sliceRows hustl_slice_x3 $wordRows] {
    test rows-settled-select-$cell "$cell: no latch opens in the row where its select or tag select moves" -body {
        set moving {}
        set number 0
        set before {}
        foreach row $rows entry [levelsByRow $cell $rows] {
            incr number
            set low [lowGates [lindex $entry 1]]
            foreach element $low {
                if {$element in $before} continue
                foreach token [split [string trimleft $row "? "]] {
                    set pin [lindex [split $token =] 0]
                    if {$pin in [concat [hustl::slice::controls $element] T$element TB$element]} {
                        lappend moving $number
                        break
                    }
                }
            }
            set before $low
        }
        lsort -unique -integer $moving
    } -result {}
}

test rows-first-writes {hustl_slice: the unjudged rows open every latch once, one at a time} -body {
    set opened {}
    set before {}
    foreach entry [levelsByRow hustl_slice $sliceRows] {
        if {![lindex $entry 0]} break
        set low [lowGates [lindex $entry 1]]
        foreach element $low {
            if {$element ni $before} {
                lappend opened $element
            }
        }
        set before $low
    }
    lsort -integer $opened
} -result {0 1 2 3 4 5 6 7}

test rows-count {rows of the two lists and their judged rows} -body {
    set slice [hustl::vectors::checkSlice $sliceRows]
    set word [hustl::vectors::checkWord $wordRows]
    list [dict get $slice rows] [dict get $slice judged] [dict get $word rows] [dict get $word judged]
} -result {44 35 14 6}

# ----------------------------------------------------------------
# Operations of hustl_slice
# ----------------------------------------------------------------
test slice-operations {the list holds a push from e7 down, a pop from e0 up and a swap through CDB} -body {
    set found [hustl::vectors::checkSlice $sliceRows]
    set elements {}
    foreach key {push pop} {
        lappend elements [lmap row [dict get $found $key] {
            lindex [lowGates [lindex [levelsByRow hustl_slice [lrange $sliceRows 0 $row-1]] end 1]] 0
        }]
    }
    list {*}$elements [llength [dict get $found swap]] [dict get $found full]
} -result {{7 6 5 4 3 2 1 0} {0 1 2 3 4 5 6 7} 2 {0 7}}

test slice-selects {e0 and e7 are written from every input in judged rows} -body {
    set used [dict create]
    set before {}
    foreach entry [levelsByRow hustl_slice $sliceRows] {
        lassign $entry free levels
        set low [lowGates $levels]
        if {!$free && [llength $low] && [lindex $low 0] ni $before} {
            set element [lindex $low 0]
            dict set used $element [hustl::vectors::sourceOf $element $levels] 1
        }
        set before $low
    }
    list [lsort [dict keys [dict get $used 0]]] [lsort [dict keys [dict get $used 7]]]
} -result {{MF Q0 Q1} {CDB DN Q4 Q5 Q6 Q7}}

# The table, simulated on its own: a push leaves each element with the
# level of the one below it before the push, and the pop after it takes
# each level back down.
test slice-table-push-pop {the push moves every level up one place and the pop moves it back} -body {
    set replay [hustl::vectors::replay hustl_slice $sliceRows]
    set found [hustl::vectors::checkSlice $sliceRows]
    set writes [dict get $replay writes]
    set byRow [dict create]
    foreach write $writes {
        dict set byRow [dict get $write row] $write
    }
    set push [lmap row [dict get $found push] {dict get $byRow $row}]
    set pop [lmap row [dict get $found pop] {dict get $byRow $row}]
    set start [dict get [lindex $push 0] before]
    set pushed [lmap write [lrange $push 0 end-1] {
        expr {[dict get $write value] eq [lindex [dict get $start [expr {[dict get $write element] - 1}]] 0]}
    }]
    set start [dict get [lindex $pop 0] before]
    set popped [lmap write [lrange $pop 0 end-1] {
        expr {[dict get $write value] eq [lindex [dict get $start [expr {[dict get $write element] + 1}]] 0]}
    }]
    list $pushed $popped [lsort -unique [lmap write $writes {expr {[dict get $write judged] ? [dict exists [dict get $replay seen] [dict get $write id]] : [continue]}}]]
} -result {{1 1 1 1 1 1 1} {1 1 1 1 1 1 1} 1}

proc judgedWrites {rows} {
    lmap write [dict get [hustl::vectors::replay hustl_slice $rows] writes] {
        if {![dict get $write judged]} continue
        set write
    }
}

set pushSteps {{7 Q6} {6 Q5} {5 Q4} {4 Q3} {3 Q2} {2 Q1} {1 Q0} {0 MF}}
set pushStart [lsearch -exact [hustl::vectors::slicePlan] {"" 7 Q6  {} {}}]

test slice-push-bottom-up {the push steps written from e0 up make no push} -body {
    set plan [hustl::vectors::slicePlan]
    set steps [lrange $plan $pushStart [expr {$pushStart + 15}]]
    set pushes [lmap index {0 2 4 6 8 10 12 14} {lindex $steps $index}]
    set others [lmap index {1 3 5 7 9 11 13 15} {lindex $steps $index}]
    set reordered [lrange $plan 0 $pushStart-1]
    foreach push [lreverse $pushes] other $others {
        lappend reordered $push $other
    }
    lappend reordered {*}[lrange $plan [expr {$pushStart + 16}] end]
    list [llength [hustl::vectors::operation [judgedWrites $sliceRows] $pushSteps]] \
        [llength [hustl::vectors::operation [judgedWrites [hustl::vectors::pack hustl_slice $reordered]] $pushSteps]]
} -result {8 0}

test slice-pop-top-down {the pop steps written from e7 down make no pop} -body {
    set plan [hustl::vectors::slicePlan]
    set popStart [lsearch -exact $plan {"" 0 Q1  {} {}}]
    set pops [lmap step [lrange $plan $popStart end] {
        lassign $step - element source
        if {"$element $source" ni {{0 Q1} {1 Q2} {2 Q3} {3 Q4} {4 Q5} {5 Q6} {6 Q7} {7 DN}}} continue
        set step
    }]
    set reordered [concat [lrange $plan 0 $popStart-1] [lreverse [lrange $pops 0 end-1]] [lrange $pops end end]]
    hustl::vectors::operation [judgedWrites [hustl::vectors::pack hustl_slice $reordered]] \
        {{0 Q1} {1 Q2} {2 Q3} {3 Q4} {4 Q5} {5 Q6} {6 Q7} {7 DN}}
} -result {}

test slice-swap-level {a swap needs e7 to take e6's old level from CDB} -body {
    set plan [hustl::vectors::slicePlan]
    set index [lsearch -exact $plan {"" 7 CDB 1 {}}]
    list [hustl::vectors::swap [judgedWrites $sliceRows] 6 7] \
        [hustl::vectors::swap [judgedWrites [hustl::vectors::pack hustl_slice [changedPlan $plan $index {set value 0}]]] 6 7]
} -result {{15 17} {}}

test slice-swap-equal {e6 and e7 with equal levels make no swap} -body {
    set plan [hustl::vectors::slicePlan]
    set index [lsearch -exact $plan {"" 6 Q7  {} {}}]
    set plan [linsert $plan $index {"" 7 Q6 {} {}} {"" 5 Q5 {} {}}]
    hustl::vectors::swap [judgedWrites [hustl::vectors::pack hustl_slice $plan]] 6 7
} -result {}

test slice-unseen {without the read of e4 after the pop, the pop's write of e4 is never seen} -body {
    set plan [hustl::vectors::slicePlan]
    hustl::vectors::checkSlice [hustl::vectors::pack hustl_slice [lrange $plan 0 end-1]]
} -returnCodes error -match glob -result {hustl_slice row *: e4 from Q5 is never seen at Q0, Q6 or Q7}

test slice-unchanged {a write that leaves its element as it was is refused} -body {
    set plan [hustl::vectors::slicePlan]
    set index [lsearch -exact $plan {"" 7 DN  1 {}}]
    hustl::vectors::checkSlice [hustl::vectors::pack hustl_slice [changedPlan $plan $index {set value 0}]]
} -returnCodes error -match glob -result {hustl_slice row *: e7 from DN leaves the element at 0}

test slice-full-elements {only elements written from every input count as fully written} -body {
    set writes [judgedWrites $sliceRows]
    set withoutSelf [lmap write $writes {
        if {[dict get $write element] == 0 && [dict get $write source] eq "Q0"} continue
        set write
    }]
    list [hustl::vectors::fullElements $writes] [hustl::vectors::fullElements $withoutSelf]
} -result {{0 7} 7}

test slice-zone-missing {a list without e0 from its own output has no tidal element with every select written} -body {
    set plan [hustl::vectors::slicePlan]
    set index [lsearch -exact $plan {"" 0 Q0  {} {}}]
    hustl::vectors::checkSlice [hustl::vectors::pack hustl_slice [changedPlan $plan $index {set element 7; set source Q7}]]
} -returnCodes error -result {hustl_slice: no tidal element has every select written}

test slice-unknown-port {a judged row before every port is written is refused} -body {
    set plan [hustl::vectors::slicePlan]
    hustl::vectors::checkSlice [hustl::vectors::pack hustl_slice [changedPlan $plan 0 {set flag ""}]]
} -returnCodes error -match glob -result {hustl_slice row 2: * is unknown in a judged row}

# ----------------------------------------------------------------
# Refused lists
# ----------------------------------------------------------------
test refuse-two-gates {a row that opens two GATE_N is refused} -body {
    hustl::vectors::replay hustl_slice [caseRows slice_two_gates.txt]
} -returnCodes error -result {hustl_slice row 2: opens GATE_N0 and GATE_N1 in one row}

test refuse-two-open {a row that opens a latch while another stays open is refused} -body {
    hustl::vectors::replay hustl_slice [caseRows slice_two_open.txt]
} -returnCodes error -result {hustl_slice row 3: leaves GATE_N0 and GATE_N1 low together}

test refuse-race {a latch that closes in the row where the latch it reads opens is refused} -body {
    hustl::vectors::replay hustl_slice [caseRows slice_race.txt]
} -returnCodes error -result {hustl_slice row 3: e1 closes while e0, which it reads, opens}

test refuse-port-race {a latch that closes in the row where its data port moves is refused} -body {
    hustl::vectors::replay hustl_slice [caseRows slice_port_race.txt]
} -returnCodes error -result {hustl_slice row 3: e0 closes while MF, which it reads, moves}

test refuse-first-open {a first row that leaves a latch open is refused} -body {
    hustl::vectors::replay hustl_slice [caseRows slice_first_open.txt]
} -returnCodes error -result {hustl_slice row 1: the first row must leave every GATE_N high}

test refuse-select-race {a latch that closes while its select moves is refused} -body {
    set rows [caseRows slice_race.txt]
    hustl::vectors::replay hustl_slice [list [lindex $rows 0] "? GATE_N1=0" "? GATE_N1=1 S1_0=0 S1_1=1 SB1_0=1 SB1_1=0"]
} -returnCodes error -result {hustl_slice row 3: e1 closes while S1_0 moves}

test refuse-illegal {a select change that moves S without SB is refused} -body {
    set rows [caseRows slice_race.txt]
    hustl::vectors::replay hustl_slice [list [lindex $rows 0] "? S1_0=0 S1_1=1"]
} -returnCodes error -result {hustl_slice row 2: the inputs are not legal}

test refuse-late-unjudged {an unjudged row after a judged one is refused} -body {
    hustl::vectors::replay hustl_slice [concat [lrange $sliceRows 0 10] [list "? [lindex $sliceRows 11]"]]
} -returnCodes error -result {hustl_slice row 12: an unjudged row after a judged one}

test refuse-garbled {a setting that is not PIN=0 or PIN=1 is refused} -body {
    hustl::vectors::replay hustl_slice [list [lindex $sliceRows 0] "GATE_N0=low"]
} -returnCodes error -result {hustl_slice row 2: 'GATE_N0=low' is not PIN=0 or PIN=1}

test refuse-unknown-pin {a pin that the cell lacks is refused} -body {
    hustl::vectors::replay hustl_slice [list [lindex $sliceRows 0] "B0_MF=1"]
} -returnCodes error -result {hustl_slice row 2: hustl_slice has no input B0_MF}

test refuse-still {a row that moves nothing is refused} -body {
    hustl::vectors::replay hustl_slice [list [lindex $sliceRows 0] "GATE_N0=1"]
} -returnCodes error -result {hustl_slice row 2: the row moves nothing}

test refuse-judged-first {a first row that is judged is refused} -body {
    hustl::vectors::replay hustl_slice [list [string range [lindex $sliceRows 0] 2 end]]
} -returnCodes error -result {hustl_slice row 1: the first row must be '?' and set every input}

# ----------------------------------------------------------------
# hustl_slice_x3
# ----------------------------------------------------------------
test word-columns {every control column of the word cell moves after row 1} -body {
    set levels [lindex [levelsByRow hustl_slice_x3 [lrange $wordRows 0 0]] 0 1]
    set unmoved {}
    foreach port [hustl::slice::controlPorts] {
        set moved 0
        foreach entry [lrange [levelsByRow hustl_slice_x3 $wordRows] 1 end] {
            if {[dict get [lindex $entry 1] $port] != [dict get $levels $port]} {
                set moved 1
            }
        }
        if {!$moved} {
            lappend unmoved $port
        }
    }
    set unmoved
} -result {}

test word-bits-differ {the three bits end with different levels at Q0, Q6 and Q7} -body {
    lindex [dict get [hustl::vectors::replay hustl_slice_x3 $wordRows] outputs] end 1
} -result {1 1 0 0 0 0 0 1 1}

test word-unmoved {a word list in which a column never moves is refused} -body {
    set plan [hustl::vectors::wordPlan]
    hustl::vectors::checkWord [hustl::vectors::pack hustl_slice_x3 [changedPlan $plan 3 {set moves {}}]]
} -returnCodes error -result {hustl_slice_x3: S0_1 never moves after row 1}

test word-same-bits {a word list whose bits carry the same data is refused} -body {
    set plan [hustl::vectors::wordPlan]
    for {set index 1} {$index < [llength $plan]} {incr index} {
        if {[lindex $plan $index 2] in {CDB DN MF}} {
            set plan [changedPlan $plan $index {set value {1 1 1}}]
        }
    }
    hustl::vectors::checkWord [hustl::vectors::pack hustl_slice_x3 $plan]
} -returnCodes error -result {hustl_slice_x3: bits 0 and 1 show the same levels at every judged row}

test word-unread {a word list in which e7 never reads DN is refused} -body {
    set plan [hustl::vectors::wordPlan]
    for {set index 1} {$index < [llength $plan]} {incr index} {
        if {[lindex $plan $index 2] eq "DN"} {
            set plan [changedPlan $plan $index {set source Q4}]
        }
    }
    hustl::vectors::checkWord [hustl::vectors::pack hustl_slice_x3 $plan]
} -returnCodes error -result {hustl_slice_x3: bit 0 never reads B0_DN}

# ----------------------------------------------------------------
# Step and TOML block
# ----------------------------------------------------------------
test slice-step-grid {the step is 1.25 times the settling, rounded up to 0.1 ns} -body {
    lmap settle {0.8 0.81 0.4 0.01} {hustl::vectors::sliceStep $settle}
} -result {1.0 1.1 0.5 0.1}

test slice-toml {the block takes step_ns from the settling file and holds every row} -body {
    set text [hustl::vectors::sliceToml hustl_slice "" [file join $cases settle_result_good.txt]]
    list [regexp -inline -line {^step_ns = .*$} $text] [regexp -all -line {^    ".*",$} $text] \
        [regexp -line {^# written by hustl vectors: step_ns is 1.25 times the slowest settling in .* \(0.810 ns, Q4 after slice row 17, ss on build/schematic/hustl_slice.spice\)$} $text]
} -result {{{step_ns = 1.1}} 44 1}

test slice-toml-word {the word cell's block holds its rows and the latch part of the legal expression} -body {
    set text [hustl::vectors::sliceToml hustl_slice_x3 1.1]
    list [regexp -all -line {^    ".*",$} $text] [string first "legal   = \"[hustl::slice::latchLegal]\"" $text]
} -match glob -result {14 [1-9]*}

# The slice blocks of the signoff configuration are the ones that the
# command prints from the committed settling figure.
test slice-configuration {signoff/hustl.toml holds the printed block of both slice cells} -body {
    set toml [hustl::readFile [hustl::path signoff hustl.toml] configuration]
    lmap cell {hustl_slice hustl_slice_x3} {
        expr {[string first [hustl::vectors::sliceToml $cell ""] $toml] >= 0}
    }
} -result {1 1}

test slice-toml-no-settle {a missing settling file fails} -body {
    hustl::vectors::sliceToml hustl_slice "" [file join $cases settle_absent.txt]
} -returnCodes error -match glob -result {no measured settling in *settle_absent.txt*}

test slice-toml-garbled-step {a step that is not a time is refused} -body {
    hustl::vectors::sliceToml hustl_slice 1ns
} -returnCodes error -result {step '1ns' is not a time in ns}

test settle-file-no-node {a settling file without its node fails} -body {
    hustl::vectors::readSettle [file join $cases settle_result_no_node.txt]
} -returnCodes error -match glob -result {*settle_result_no_node.txt: no node}

test settle-file-garbled {a settling figure that is not a number fails} -body {
    hustl::vectors::readSettle [file join $cases settle_result_garbled.txt]
} -returnCodes error -match glob -result {*: settle_ns '0.81ns' is not a time}

test slice-not-slice {a gang is no slice cell} -body {
    hustl::vectors::sliceRows hustl_mux3
} -returnCodes error -match glob -result {cell hustl_mux3 is not a slice cell*}

cleanupTests
