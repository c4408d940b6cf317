# ----------------------------------------------------------------
# select_arc.test   multiplexer select arcs, second simulation
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches select_arc.tcl]
set cases [file join $root tests cases]
set work [file join $root build select_arc tests]
set tt {process tt vdd 1.8 temp 25}

proc case {name} {
    return [file join $::cases $name]
}

proc readCase {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc ps {seconds} {
    return [format %.4g [expr {$seconds * 1e12}]]
}

proc arcOf {name} {
    return [selectarc::libertyArc [crosscheck::readLiberty [case $name]] hustl_mux3 3 0]
}

# ================================================================
# Liberty reader
# ================================================================

test liberty-good {third transition and load of the S0 arc with D0 high} -body {
    set arc [arcOf select_arc_good.lib]
    list [ps [dict get $arc transition]] [format %.4g [expr {[dict get $arc load] * 1e15}]] \
        [ps [dict get $arc cell_rise]] [ps [dict get $arc cell_fall]]
} -result {120 5 81.1 92.2}

test liberty-units {ps and fF tables and a when in another order read the same} -body {
    set arc [arcOf select_arc_ps.lib]
    list [ps [dict get $arc transition]] [format %.4g [expr {[dict get $arc load] * 1e15}]] \
        [ps [dict get $arc cell_rise]] [ps [dict get $arc cell_fall]]
} -result {120 5 81.1 92.2}

test liberty-no-arc {a cell without an S0 arc fails} -body {
    arcOf select_arc_no_arc.lib
} -returnCodes error -result {Liberty: hustl_mux3/Y has no timing group related to S0}

test liberty-other-when {S0 arcs only in forms the check does not know fail and name them} -body {
    arcOf select_arc_other_when.lib
} -returnCodes error -match glob -result {*no S0 arc of hustl_mux3/Y is in a form this check knows*when found: "D0&!D1&!D2&S1", "D0|D1"}

test liberty-no-when {an S0 arc without a when fails} -body {
    arcOf select_arc_no_when.lib
} -returnCodes error -match glob -result {*is in a form this check knows*when found: ""}

test liberty-two {two S0 arcs of the known form fail} -body {
    arcOf select_arc_two.lib
} -returnCodes error -match glob -result {*S0 timing group of hustl_mux3/Y with D0 high and every other D low, found 2}

test liberty-negative {a negative unate S0 arc fails} -body {
    arcOf select_arc_negative.lib
} -returnCodes error -match glob -result {*is negative_unate, a form this check does not know}

test liberty-type {a three-state S0 arc fails} -body {
    arcOf select_arc_type.lib
} -returnCodes error -match glob -result {*timing_type three_state_enable, a form this check does not know}

test liberty-garbled {a table entry that is no number fails} -body {
    arcOf select_arc_garbled.lib
} -returnCodes error -match glob -result {*cell_rise values holds "0.08x1"*}

test liberty-no-fall {an arc without cell_fall fails} -body {
    arcOf select_arc_no_fall.lib
} -returnCodes error -match glob -result {*expected exactly one cell_fall table, found 0}

test liberty-capacitance-unit {a missing capacitance unit fails} -body {
    arcOf select_arc_units.lib
} -returnCodes error -match glob -result {*capacitive_load_unit*not understood}

test liberty-time-unit {a time unit the reader does not take fails} -body {
    arcOf select_arc_ms.lib
} -returnCodes error -match glob -result {*time_unit "1fs" is not understood}

test liberty-cut-off {a file cut off inside a group fails} -body {
    crosscheck::readLiberty [case select_arc_unclosed.lib]
} -returnCodes error -result {Liberty: file ends inside a group}

test liberty-missing {a missing Liberty file fails} -body {
    crosscheck::readLiberty [case select_arc_absent.lib]
} -returnCodes error -match glob -result {Liberty *select_arc_absent.lib is missing}

test when-forms {only Dj high with every other D low is known} -body {
    list [selectarc::knownWhen "D1&!D0&!D2" 3 1] [selectarc::knownWhen "D0&!D1" 3 0] \
        [selectarc::knownWhen "D0&D1&!D2" 3 0] [selectarc::knownWhen "D0&!D1&!D2&!D3" 3 0] \
        [selectarc::knownWhen "D0&!D0&!D1&!D2" 3 0] [selectarc::knownWhen "!D0&!D1&!D2" 3 0]
} -result {{1 1 0 0 2 0} {} {} {} {} {}}

# ================================================================
# Deck and log
# ================================================================

test deck-moves {every old input moves to S0 and back} -body {
    list [selectarc::moves 3 0] [selectarc::moves 4 2]
} -result {{rise 1 fall 1 rise 2 fall 2} {rise 0 fall 0 rise 1 fall 1 rise 3 fall 3}}

test deck-ramps {four pins on one ramp of the transition over 0.6} -body {
    set text [selectarc::deck [dict create hustl_mux3 [case select_ports.spice]] $tt 0.12e-9 5e-15]
    regexp -all -line -inline {^v\S+_mux3_fall_2 .*$} $text
} -result {{vs2_mux3_fall_2 s2_mux3_fall_2 0 pwl(0 0 1e-10 0 3e-10 1.8)} {vs0_mux3_fall_2 s0_mux3_fall_2 0 pwl(0 1.8 1e-10 1.8 3e-10 0)} {vsb2_mux3_fall_2 sb2_mux3_fall_2 0 pwl(0 1.8 1e-10 1.8 3e-10 0)} {vsb0_mux3_fall_2 sb0_mux3_fall_2 0 pwl(0 0 1e-10 0 3e-10 1.8)} {vvpwr_mux3_fall_2 vpwr_mux3_fall_2 0 1.8}}

test deck-ports {the gang is wired in the netlist's own port order, D0 high} -body {
    set text [selectarc::deck [dict create hustl_mux3 [case select_ports.spice]] $tt 0.12e-9 5e-15]
    list [regexp -line -inline {^xmux3_rise_1 .*$} $text] [regexp -line -inline {^cmux3_rise_1 .*$} $text] \
        [regexp -line -inline {^meas tran delay_mux3_rise_1 .*$} $text]
} -result {{{xmux3_rise_1 0 vpwr_mux3_rise_1 y_mux3_rise_1 lo lo hi lo s1_mux3_rise_1 s0_mux3_rise_1 hi sb1_mux3_rise_1 sb0_mux3_rise_1 hustl_mux3}} {{cmux3_rise_1 y_mux3_rise_1 0 5e-15}} {{meas tran delay_mux3_rise_1 trig v(s0_mux3_rise_1) val=0.9 rise=1 targ v(y_mux3_rise_1) val=0.9 rise=last}}}

test deck-no-port {a netlist whose gang lacks a port fails} -body {
    selectarc::deck [dict create hustl_mux4 [case select_ports.spice]] $tt 0.12e-9 5e-15
} -returnCodes error -match glob -result {subcircuit hustl_mux4 in * has ports *, expected*}

test deck-no-netlist {a missing netlist fails} -body {
    selectarc::deck [dict create hustl_mux3 [case select_absent.spice]] $tt 0.12e-9 5e-15
} -returnCodes error -match glob -result {netlist *select_absent.spice is missing}

test log-good {delays and levels of every old input are read back} -body {
    dict get [selectarc::results [readCase select_arc_good.log] hustl_mux3] hustl_mux3 fall
} -result {1 {1.9095E-10 4.70634E-07} 2 {1.9095E-10 4.70634E-07}}

test log-garbled {a delay that is no number fails} -body {
    selectarc::results [readCase select_arc_garbled.log] hustl_mux3
} -returnCodes error -result {ngspice line "@arc hustl_mux3 fall 2 $&delay_mux3_fall_2 4.70634E-07" is not understood}

test log-no-fall {a missing move fails} -body {
    selectarc::results [readCase select_arc_no_fall.log] hustl_mux3
} -returnCodes error -result {ngspice gave no fall delay of hustl_mux3 from input 2}

test log-other-cell {a cell the log does not hold fails} -body {
    selectarc::results [readCase select_arc_good.log] {hustl_mux3 hustl_mux4}
} -returnCodes error -result {ngspice gave no rise delay of hustl_mux4 from input 1}

# ================================================================
# Slowest move and comparison
# ================================================================

test slowest-orders {the slowest old input wins in either order} -body {
    list [selectarc::slowest {1 {90e-12 1.8} 2 {95e-12 1.8}} rise 1.8] \
        [selectarc::slowest {1 {95e-12 1.8} 2 {90e-12 1.8}} rise 1.8]
} -result {{2 95e-12} {1 95e-12}}

test slowest-level {a move that leaves Y short of the new data fails} -body {
    selectarc::slowest {1 {90e-12 0.0} 2 {95e-12 0.19}} fall 1.8
} -returnCodes error -result {the fall move from input 2 leaves Y at 0.19 V}

test compare-limits {just inside and just past 5 percent either way} -body {
    list [selectarc::compare 100e-12 104.9e-12] [selectarc::compare 100e-12 105.1e-12] \
        [selectarc::compare 100e-12 95.1e-12] [selectarc::compare 100e-12 94.9e-12]
} -result {1 0 1 0}

test compare-floor {below 40 ps the 2 ps floor holds} -body {
    list [selectarc::compare 20e-12 21.9e-12] [selectarc::compare 20e-12 22.1e-12] \
        [selectarc::compare 20e-12 18.1e-12] [selectarc::compare 20e-12 17.9e-12]
} -result {1 0 1 0}

test compare-factor-two {twice and half the simulated delay both fail} -body {
    list [selectarc::compare 148e-12 296e-12] [selectarc::compare 148e-12 74e-12] \
        [selectarc::compare 296e-12 148e-12] [selectarc::compare 74e-12 148e-12]
} -result {0 0 0 0}

test compare-garbled {a zero or garbled delay fails} -body {
    list [catch {selectarc::compare 0 1e-10}] [catch {selectarc::compare 1e-10 x}]
} -result {1 1}

test distinct-limits {edges 5 percent apart, just either side, both orders} -body {
    list [selectarc::distinct 100e-12 105.1e-12] [selectarc::distinct 105.1e-12 100e-12] \
        [selectarc::distinct 100e-12 104.9e-12] [selectarc::distinct 104.9e-12 100e-12] \
        [selectarc::distinct 20e-12 22.1e-12] [selectarc::distinct 20e-12 21.9e-12]
} -result {1 1 0 0 1 0}

# ================================================================
# Stand-in gang against planted tables
# ================================================================

# A stand-in hustl_mux3 of the extracted hustl_tinv and hustl_ginv at the
# characteriser's middle point, simulated once.
proc standinRun {} {
    if {![info exists ::standinStatus]} {
        set ::standinStatus [catch {
            set extracted [file join $::root build extracted]
            foreach cell {hustl_tinv hustl_ginv} {
                if {![file exists [file join $extracted $cell.spice]]} {
                    error "[file join $extracted $cell.spice] is missing (make extract makes it)"
                }
            }
            set netlist [file join $::work standin hustl_mux3.spice]
            select::writeText $netlist [select::standin hustl_mux3 $extracted]
            selectarc::simulate [dict create hustl_mux3 $netlist] $::tt 0.12e-9 5e-15 [file join $::work standin]
        } ::standinResult]
    }
    if {$::standinStatus} {
        error $::standinResult
    }
    return [dict get $::standinResult hustl_mux3]
}

# Liberty of the template with the S0 arc's middle entries in ns.
proc planted {rise fall} {
    set text [string map [list @RISE@ [format %.6f [expr {$rise * 1e9}]] @FALL@ [format %.6f [expr {$fall * 1e9}]]] \
                  [readCase select_arc_template.lib]]
    return [selectarc::libertyArc [crosscheck::parse $text] hustl_mux3 3 0]
}

proc plantedJudge {riseScale fallScale {swap 0}} {
    set moves [standinRun]
    set rise [lindex [selectarc::slowest [dict get $moves rise] rise 1.8] 1]
    set fall [lindex [selectarc::slowest [dict get $moves fall] fall 1.8] 1]
    if {$swap} {
        lassign [list $fall $rise] rise fall
    }
    set report [selectarc::judge [planted [expr {$rise * $riseScale}] [expr {$fall * $fallScale}]] $moves 1.8]
    list [lindex [dict get $report rise] 2] [lindex [dict get $report fall] 2] [dict get $report distinct]
}

test planted-agrees {a table of the simulated delays agrees} -body {
    plantedJudge 1.0 1.0
} -result {1 1 1}

test planted-factor-two {a table at twice or half the delay differs} -body {
    list [plantedJudge 2.0 1.0] [plantedJudge 1.0 0.5]
} -result {{0 1 1} {1 0 1}}

test planted-swapped {a table with rise and fall swapped differs} -body {
    plantedJudge 1.0 1.0 1
} -result {0 0 1}

# ================================================================
# Extracted gangs against the typical Liberty
# ================================================================

proc extractedRun {} {
    if {![info exists ::extractedStatus]} {
        set liberty [file join $::root lib hustl__tt_025C_1v80.lib]
        set ::extractedStatus [catch {
            set netlists [dict create]
            foreach cell [dict keys $selectarc::cells] {
                set netlist [file join $::root build extracted $cell.spice]
                if {![file exists $netlist]} {
                    error "extracted netlist $netlist is missing (signoff extract signoff/hustl.toml $cell makes it)"
                }
                dict set netlists $cell $netlist
            }
            selectarc::check $netlists $liberty [file join $::root build select_arc extracted]
        } ::extractedResult]
    }
    if {$::extractedStatus} {
        error $::extractedResult
    }
    return $::extractedResult
}

proc agrees {cell edge} {
    lassign [dict get [extractedRun] $cell $edge] simulated table ok
    if {!$ok} {
        error "$cell cell_$edge: ngspice [ps $simulated] ps, Liberty [ps $table] ps, apart by more than 5 percent and 2 ps"
    }
    return agrees
}

test extracted-mux3 {both edges of the hustl_mux3 S0 arc agree with ngspice} -body {
    list [agrees hustl_mux3 rise] [agrees hustl_mux3 fall] [dict get [extractedRun] hustl_mux3 distinct]
} -result {agrees agrees 1}

test extracted-mux4 {both edges of the hustl_mux4 S0 arc agree with ngspice} -body {
    list [agrees hustl_mux4 rise] [agrees hustl_mux4 fall] [dict get [extractedRun] hustl_mux4 distinct]
} -result {agrees agrees 1}

test extracted-mux5 {both edges of the hustl_mux5 S0 arc agree with ngspice} -body {
    list [agrees hustl_mux5 rise] [agrees hustl_mux5 fall] [dict get [extractedRun] hustl_mux5 distinct]
} -result {agrees agrees 1}

cleanupTests
