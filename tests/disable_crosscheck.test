# ----------------------------------------------------------------
# disable_crosscheck.test   hustl_tinv disable arc, second simulation
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches tinv_disable.tcl]
set cases [file join $root tests cases]
set tt {process tt vdd 1.8 temp 25}

proc case {name} {
    return [file join $::cases $name]
}

proc ps {seconds} {
    return [format %.4g [expr {$seconds * 1e12}]]
}

# ================================================================
# Liberty reader
# ================================================================

test liberty-middle {third transition and third load of the S disable arc} -body {
    set point [crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_good.lib]]]
    list [ps [dict get $point transition]] [format %.4g [expr {[dict get $point load] * 1e15}]] \
        [ps [dict get $point cell_rise]] [ps [dict get $point cell_fall]]
} -result {100 5 33.3 44.4}

test liberty-no-arc {a missing disable group fails} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_no_disable.lib]]
} -returnCodes error -match glob -result {*three_state_disable timing group*found 0}

test liberty-two-arcs {two disable groups for S fail} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_two_disable.lib]]
} -returnCodes error -match glob -result {*three_state_disable timing group*found 2}

test liberty-garbled {a table entry that is no number fails} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_garbled.lib]]
} -returnCodes error -match glob -result {*cell_rise values holds "0.03x3"*}

test liberty-short-row {a short table row fails} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_short_row.lib]]
} -returnCodes error -match glob -result {*row of cell_fall has 4 values for 5 loads}

test liberty-cut-off {a file cut off inside a group fails} -body {
    crosscheck::readLiberty [case crosscheck_unclosed.lib]
} -returnCodes error -result {Liberty: file ends inside a group}

test liberty-axes {a template with exchanged axes fails} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_axes.lib]]
} -returnCodes error -match glob -result {*variable_1 total_output_net_capacitance, expected input_net_transition}

test liberty-units {a missing capacitance unit fails} -body {
    crosscheck::libertyPoint [crosscheck::readLiberty [case crosscheck_units.lib]]
} -returnCodes error -match glob -result {*capacitive_load_unit*not understood}

test liberty-missing {a missing Liberty file fails} -body {
    crosscheck::readLiberty [case crosscheck_absent.lib]
} -returnCodes error -match glob -result {Liberty *crosscheck_absent.lib is missing}

# ================================================================
# Deck and log
# ================================================================

test deck-ports {cells are wired in the netlist's own port order} -body {
    set text [crosscheck::deck [case crosscheck_ports.spice] $tt {{middle 1e-10 5e-15}}]
    regexp -line -inline {^xrise_middle .*$} $text
} -result {{xrise_middle yrise_middle 0 vpwr ahigh sb_middle s_middle hustl_tinv}}

test deck-ramps {S falls and SB rises over the transition over 0.6} -body {
    set text [crosscheck::deck [case crosscheck_ports.spice] $tt {{middle 1e-10 5e-15}}]
    regexp -all -line -inline {^vs\S* .*$} $text
} -result {{vs_middle s_middle 0 pwl(0 1.8 1e-10 1.8 2.66667e-10 0)} {vsb_middle sb_middle 0 pwl(0 0 1e-10 0 2.66667e-10 1.8)}}

test deck-loads {Y carries the load and 50 kohm to the opposite rail} -body {
    set text [crosscheck::deck [case crosscheck_ports.spice] $tt {{middle 1e-10 5e-15}}]
    regexp -all -line -inline {^[cr](?:rise|fall)\S* .*$} $text
} -result {{crise_middle yrise_middle 0 5e-15} {rrise_middle yrise_middle vpwr 50e3} {cfall_middle yfall_middle 0 5e-15} {rfall_middle yfall_middle 0 50e3}}

test deck-no-port {a netlist without SB fails} -body {
    crosscheck::deck [case crosscheck_no_port.spice] $tt {{middle 1e-10 5e-15}}
} -returnCodes error -match glob -result {*has no port SB}

test deck-no-netlist {a missing netlist fails} -body {
    crosscheck::deck [case crosscheck_absent.spice] $tt {{middle 1e-10 5e-15}}
} -returnCodes error -match glob -result {netlist *crosscheck_absent.spice is missing}

test log-good {delays and levels are read back} -body {
    set handle [open [case crosscheck_good.log]]
    set log [read $handle]
    close $handle
    crosscheck::results $log {{middle 1e-10 5e-15}}
} -result {middle {rise {2.67216E-11 0.100471} fall {2.25364E-11 1.54711}}}

test log-garbled {a result line that is no number fails} -body {
    set handle [open [case crosscheck_garbled.log]]
    set log [read $handle]
    close $handle
    crosscheck::results $log {{middle 1e-10 5e-15}}
} -returnCodes error -match glob -result {ngspice log line "crosscheck middle fall $&delay_fall_middle 1.54711" is not understood}

test log-no-fall {a missing result line fails} -body {
    set handle [open [case crosscheck_no_fall.log]]
    set log [read $handle]
    close $handle
    crosscheck::results $log {{middle 1e-10 5e-15}}
} -returnCodes error -result {ngspice log has no fall delay at point middle}

# ================================================================
# Comparison
# ================================================================

test compare-limits {just inside and just past 10 percent either way} -body {
    list [crosscheck::compare 100.0 109.9] [crosscheck::compare 100.0 110.1] \
        [crosscheck::compare 100.0 90.1] [crosscheck::compare 100.0 89.9]
} -result {1 0 1 0}

test compare-factor-two {twice and half the simulated delay both fail} -body {
    list [crosscheck::compare 26.7e-12 53.4e-12] [crosscheck::compare 26.7e-12 13.35e-12] \
        [crosscheck::compare 53.4e-12 26.7e-12] [crosscheck::compare 13.35e-12 26.7e-12]
} -result {0 0 0 0}

test compare-swapped {swapped edges fail where the edges are distinct} -body {
    list [crosscheck::compare 26.72e-12 22.54e-12] [crosscheck::compare 22.54e-12 26.72e-12]
} -result {0 0}

test compare-zero {a zero simulated delay fails} -body {
    crosscheck::compare 0 26.7e-12
} -returnCodes error -match glob -result {*zero*}

test compare-garbled {a delay that is no number fails} -body {
    crosscheck::compare 26.7e-12 nan1
} -returnCodes error -match glob -result {delay "nan1" is not a number}

test distinct-limits {edges 10 percent apart, just either side, both orders} -body {
    list [crosscheck::distinct 100.0 110.1] [crosscheck::distinct 110.1 100.0] \
        [crosscheck::distinct 100.0 109.9] [crosscheck::distinct 109.9 100.0]
} -result {1 1 0 0}

test distinct-garbled {a negative or garbled delay fails} -body {
    list [catch {crosscheck::distinct -1e-12 20e-12}] [catch {crosscheck::distinct 20e-12 x}]
} -result {1 1}

# ================================================================
# Schematic netlist
# ================================================================

# The pull resistor dominates at 1 pF, so Y moves as a plain RC from
# its level before the edge to the opposite rail.
proc schematicRun {} {
    if {![info exists ::schematicStatus]} {
        set folder [file join $::root build crosscheck schematic]
        set ::schematicStatus [catch {
            exec tclsh [file join $::root bin hustl] netlist -out $folder hustl_tinv 2>@1
            crosscheck::simulate [file join $folder hustl_tinv.spice] $::tt \
                {{hand 1e-11 1e-12} {middle 1e-10 5e-15}} $folder
        } ::schematicResult]
    }
    if {$::schematicStatus} {
        error $::schematicResult
    }
    return $::schematicResult
}

test schematic-rc {1 pF delays within 2 percent of the RC figure} -body {
    set delays [schematicRun]
    set tau [expr {50e3 * 1e-12}]
    lassign [dict get $delays hand rise] rise low
    lassign [dict get $delays hand fall] fall high
    set expectRise [expr {$tau * log((1.8 - $low) / (1.8 - $low - 0.18))}]
    set expectFall [expr {$tau * log($high / ($high - 0.18))}]
    list [expr {abs($rise - $expectRise) <= 0.02 * $expectRise}] \
        [expr {abs($fall - $expectFall) <= 0.02 * $expectFall}]
} -result {1 1}

test schematic-distinct {rise and fall at the middle point tell a swap apart} -body {
    set delays [schematicRun]
    crosscheck::distinct [lindex [dict get $delays middle rise] 0] [lindex [dict get $delays middle fall] 0]
} -result 1

# ================================================================
# Extracted netlist against the typical Liberty
# ================================================================

proc extractedRun {} {
    if {![info exists ::extractedStatus]} {
        set netlist [file join $::root build extracted hustl_tinv.spice]
        set liberty [file join $::root lib hustl__tt_025C_1v80.lib]
        set ::extractedStatus [catch {
            if {![file exists $netlist]} {
                error "extracted netlist $netlist is missing (signoff extract signoff/hustl.toml hustl_tinv makes it)"
            }
            if {![file exists $liberty]} {
                error "typical Liberty $liberty is missing"
            }
            crosscheck::check $netlist $liberty [file join $::root build crosscheck extracted]
        } ::extractedResult]
    }
    if {$::extractedStatus} {
        error $::extractedResult
    }
    return $::extractedResult
}

proc agrees {edge} {
    lassign [dict get [extractedRun] $edge] simulated table ok
    if {!$ok} {
        error "cell_$edge: ngspice [ps $simulated] ps, Liberty [ps $table] ps, more than 10 percent apart"
    }
    return agrees
}

test extracted-rise {cell_rise of the disable arc within 10 percent of ngspice} -body {
    agrees rise
} -result agrees

test extracted-fall {cell_fall of the disable arc within 10 percent of ngspice} -body {
    agrees fall
} -result agrees

test extracted-distinct {rise and fall differ enough to catch swapped edges} -body {
    dict get [extractedRun] distinct
} -result 1

cleanupTests
