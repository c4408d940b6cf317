# ----------------------------------------------------------------
# characterise.test   side-state picks, ngspice output and figures
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
source [file join $cases char_fabricate.tcl]

proc output {name} {
    set handle [open [file join $::cases char_$name.txt]]
    set text [read $handle]
    close $handle
    return $text
}

set names [dict create \
               m1_1 {run 1 text {delay of u1, edge 1}} \
               m1_2 {run 1 text {supply charge of u1, edge 1}} \
               m1_3 {run 1 text {output of u1 before mark 1}}]

# ================================================================
# Picks
# ================================================================
test slowest-second {the slower state wins when it comes second} -body {
    hustl::characterise::slowest {{S=1 A1=0} 0.031 {S=1 A1=1} 0.047}
} -result {{S=1 A1=1} 0.047}

test slowest-first {the slower state wins when it comes first} -body {
    hustl::characterise::slowest {{S=1 A1=1} 0.047 {S=1 A1=0} 0.031}
} -result {{S=1 A1=1} 0.047}

test slowest-negative {negative delays compare by value} -body {
    hustl::characterise::slowest {a -0.012 b -0.004}
} -result {b -0.004}

test slowest-one {a single legal side state is its own pick} -body {
    hustl::characterise::slowest {{S=1 SB=0} 0.1}
} -result {{S=1 SB=0} 0.1}

test slowest-garbled {a value that is no number fails} -body {
    hustl::characterise::slowest {a 0.1 b 0.2x}
} -returnCodes error -match glob -result {*state b: value '0.2x' is not a number*}

test slowest-odd {an unpaired list fails} -body {
    hustl::characterise::slowest {a 0.1 b}
} -returnCodes error -match glob -result {*expected pairs*}

test slowest-empty {no state at all fails} -body {
    hustl::characterise::slowest {}
} -returnCodes error -match glob -result {*expected pairs*}

test greatest-both-orders {capacitance takes the greatest, in either order} -body {
    list [hustl::characterise::greatest {u1 0.0021 u2 0.0024}] \
        [hustl::characterise::greatest {u2 0.0024 u1 0.0021}]
} -result {{u2 0.0024} {u2 0.0024}}

# The transition follows the state picked for the delay, point by point.
test pick-arc-both-orders {the transition comes from the slower state} -body {
    set slowFirst {rise {slow {0 {0 {0.05 0.2 negative_unate}}} fast {0 {0 {0.03 0.1 negative_unate}}}}}
    set slowLast {rise {fast {0 {0 {0.03 0.1 negative_unate}}} slow {0 {0 {0.05 0.2 negative_unate}}}}}
    lmap byDirection [list $slowFirst $slowLast] {
        lassign [hustl::characterise::pickArc $byDirection 1 1] tables picks senses
        list [dict get $tables cell_rise] [dict get $tables rise_transition] \
            [dict get $picks cell_rise] $senses
    }
} -result [lrepeat 2 {0.05 0.2 slow negative_unate}]

# ================================================================
# Cells and corners
# ================================================================
test moves-tinv {tinv has one combinational, one quiet and two three-state moves} -body {
    lmap move [hustl::cells::moves hustl_tinv] {
        list [dict get $move group] [dict get $move kind] [dict get $move before] [dict get $move after]
    }
} -result {{A quiet z z} {A combinational 1 0} {{S SB} three_state z 1} {{S SB} three_state z 0}}

test states-tinv {only states with SB the complement of S are legal} -body {
    lmap state [hustl::cells::states hustl_tinv] {hustl::cells::when $state}
} -result {!A&!S&SB !A&S&!SB A&!S&SB A&S&!SB}

test corner-unknown {an unknown corner fails} -body {
    hustl::characterise::corner nokit
} -returnCodes error -match glob -result {unknown corner nokit*}

test cell-unknown {an undescribed cell fails} -body {
    hustl::cells::get hustl_nocell
} -returnCodes error -result {cell hustl_nocell is not described in cells.tcl}

# ================================================================
# ngspice output
# ================================================================
test parse-good {every value is read} -body {
    hustl::characterise::parse [output good] $names "hustl_ginv at tt"
} -result {m1_1 6.59265E-11 m1_2 -4.72662E-12 m1_3 1.79999}

test parse-missing {a measurement missing from the output fails, naming it} -body {
    hustl::characterise::parse [output missing] $names "hustl_ginv at tt"
} -returnCodes error -result {hustl_ginv at tt: missing from ngspice output: supply charge of u1, edge 1}

test parse-empty {a value line without its value fails} -body {
    hustl::characterise::parse [output empty] $names "hustl_ginv at tt"
} -returnCodes error -result {hustl_ginv at tt: no value for supply charge of u1, edge 1}

test parse-garbled {a garbled value fails} -body {
    hustl::characterise::parse [output garbled] $names "hustl_ginv at tt"
} -returnCodes error -match glob -result {*garbled value '-4.72662E-1x2' for supply charge of u1, edge 1}

test parse-cut {a value line that can't be parsed fails} -body {
    hustl::characterise::parse [output cut] $names "hustl_ginv at tt"
} -returnCodes error -match glob -result {*unparsed ngspice line '@hustlm1_4 0.5'}

test parse-error {an ngspice error line fails, naming the measurement} -body {
    hustl::characterise::parse [output error] $names "hustl_ginv at tt"
} -returnCodes error -match glob -result {hustl_ginv at tt: ngspice error in supply charge of u1, edge 1: Error: measure*}

test parse-failed {a failed measurement fails, naming it} -body {
    hustl::characterise::parse [output failed] $names "hustl_ginv at tt"
} -returnCodes error -match glob -result {*ngspice error in output of u1 before mark 1: meas tran m1_3*failed!}

test parse-twice {a value given twice fails} -body {
    hustl::characterise::parse [output twice] $names "hustl_ginv at tt"
} -returnCodes error -match glob -result {*two values for output of u1 before mark 1}

test parse-unknown {a value for no planned measurement fails} -body {
    hustl::characterise::parse [output good] [dict remove $names m1_3] "hustl_ginv at tt"
} -returnCodes error -match glob -result {*unknown measurement m1_3*}

test simulate-exit {ngspice stopping with a non-zero status fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $cases char_ngspice_exit]:$path
} -body {
    hustl::characterise::simulate "* empty\n.end" [hustl::path build char tests exit] hustl_ginv
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result {ngspice failed (*status 1*}

# ================================================================
# Entry point checks
# ================================================================
test cell-no-netlist {a missing netlist fails before ngspice runs} -body {
    hustl::characterise::cell hustl_ginv tt [file join $cases char_none.spice] [hustl::path build char tests none]
} -returnCodes error -match glob -result {netlist *char_none.spice can't be read*}

test cell-ports {a netlist with the ports out of order fails} -body {
    hustl::characterise::cell hustl_ginv tt [file join $cases char_ports.spice] [hustl::path build char tests ports]
} -returnCodes error -result "netlist [file join $cases char_ports.spice]: ports of hustl_ginv are 'Y A VPWR VGND', expected 'A Y VPWR VGND'"

test cell-corner {an unknown corner fails before ngspice runs} -body {
    hustl::characterise::cell hustl_ginv nokit [file join $cases char_ports.spice] [hustl::path build char tests corner]
} -returnCodes error -match glob -result {unknown corner nokit*}

test pdk-missing {a missing PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    hustl::characterise::pdk
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# ================================================================
# Deck
# ================================================================
test plan-runs {one operating point a legal state and one transient a grid point} -body {
    set plan [hustl::characterise::plan hustl_tinv tt [hustl::path build extracted hustl_tinv.spice]]
    set deck [dict get $plan deck]
    list [regexp -all -line {^op$} $deck] [regexp -all -line {^tran } $deck] \
        [regexp -line {^\.lib ".*/sky130A/libs.tech/combined/sky130.lib.spice" tt$} $deck]
} -result {4 25 1}

test plan-disable {the disable arc pulls Y through 50 kohm to the opposite rail} -body {
    set plan [hustl::characterise::plan hustl_tinv tt [hustl::path build extracted hustl_tinv.spice]]
    regexp -all -inline -line {^r\S+ \S+ \S+ \S+$} [dict get $plan deck]
} -result {{ru4 u4_y 0 50e3} {ru6 u6_y u6_vpwr 50e3}}

test plan-ramp {the full ramp lasts the table transition over 0.6} -body {
    format %.6f [dict get [hustl::characterise::timing 0.12 0.005] ramp]
} -result 0.200000

# ================================================================
# Figures
# ================================================================
proc ginvFigures {change} {
    set plan [hustl::characterise::plan hustl_ginv tt [hustl::path build extracted hustl_ginv.spice]]
    set values [fabricate hustl_ginv tt $plan]
    dict for {key value} $change {
        dict set values [dict get $plan lookup $key] $value
    }
    hustl::characterise::figures hustl_ginv tt $plan $values build/extracted/hustl_ginv.spice
}

test figures-settled {an output 1.9 percent of VDD off its rail is settled} -body {
    set figures [ginvFigures [list {1 u1 level 1} [expr {0.019 * 1.8}]]]
    lindex [dict get [lindex [dict get $figures timing] 0] cell_fall] 0 0
} -result 0.0101

test figures-unsettled {an output 2.1 percent of VDD off its rail fails} -body {
    ginvFigures [list {1 u1 level 1} [expr {0.021 * 1.8}]]
} -returnCodes error -match glob -result {hustl_ginv at tt, u1 (combinational, A from A=0) at transition 0.01 ns, load 0.0005 pF: output has not settled to 0 after edge 1*}

proc tinvFigures {change} {
    set plan [hustl::characterise::plan hustl_tinv tt [hustl::path build extracted hustl_tinv.spice]]
    set values [fabricate hustl_tinv tt $plan]
    dict for {key value} $change {
        dict set values [dict get $plan lookup $key] $value
    }
    hustl::characterise::figures hustl_tinv tt $plan $values build/extracted/hustl_tinv.spice
}

test figures-driven {a disable arc's output just above mid-rail counts as driven high} -body {
    set figures [tinvFigures [list {1 u4 level 1} [expr {0.51 * 1.8}]]]
    llength [dict get $figures timing]
} -result 5

test figures-not-driven {a disable arc's output just below mid-rail fails} -body {
    tinvFigures [list {1 u4 level 1} [expr {0.49 * 1.8}]]
} -returnCodes error -match glob -result {*u4 (disable, S/SB from A=0 S=0 SB=1, 50 kohm to VGND)*output is not driven to 1 before the disabling edge*}

test figures-energy {rise energy is less the load's charge, fall energy is not} -body {
    set figures [ginvFigures {}]
    set group [lindex [dict get $figures power] 0]
    list [format %.6f [lindex [dict get $group fall_power] 0 0]] \
        [format %.6f [lindex [dict get $group rise_power] 0 0]]
} -result {0.003600 -0.005220}

test figures-leakage {leakage is given for each legal state in nW} -body {
    dict get [ginvFigures {}] leakage
} -result {!A 0.0018 A 0.0018}

test figures-missing {a value missing from the values fails} -body {
    set plan [hustl::characterise::plan hustl_ginv tt [hustl::path build extracted hustl_ginv.spice]]
    set values [dict remove [fabricate hustl_ginv tt $plan] [dict get $plan lookup {3 u1 delay 2}]]
    hustl::characterise::figures hustl_ginv tt $plan $values build/extracted/hustl_ginv.spice
} -returnCodes error -match glob -result {no value for measurement m3_* (3 u1 delay 2)}

cleanupTests
