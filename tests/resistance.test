# ----------------------------------------------------------------
# resistance.test   figures, tables and netlists of the RC study
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root study resistance.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc caseText {name} {
    return [rcstudy::readText [case $name] "test case"]
}

proc figures {args} {
    set figures [dict create \
        hustl [dict create c 1000.0 grounded 1010.0 rc 1100.0] \
        kit   [dict create c 1250.0 grounded 1300.0 rc 1375.0]]
    foreach {key value} $args {
        dict set figures {*}$key $value
    }
    return $figures
}

# ================================================================
# Bench reports
# ================================================================

test report-figure {fo5_cascade_ps is read from the bench report} -body {
    resistance::reportFigure [caseText resistance_report.txt] fo5_cascade_ps
} -result 1200.000

test report-garbled {a garbled fo5_cascade_ps fails} -body {
    resistance::reportFigure [caseText resistance_report_garbled.txt] fo5_cascade_ps
} -returnCodes error -result {fo5_cascade_ps is '1200.0.00', not a positive time}

test report-missing {a report without fo5_cascade_ps fails} -body {
    resistance::reportFigure [caseText resistance_report_missing.txt] fo5_cascade_ps
} -returnCodes error -result {the bench report gives no fo5_cascade_ps}

test report-twice {a figure given twice fails} -body {
    resistance::reportFigure "fo5_cascade_ps = 1.0\nfo5_cascade_ps = 2.0\n" fo5_cascade_ps
} -returnCodes error -result {the bench report gives fo5_cascade_ps 2 times}

test report-zero {a delay of zero is no time} -body {
    resistance::reportFigure "fo5_cascade_ps = 0.000\n" fo5_cascade_ps
} -returnCodes error -result {fo5_cascade_ps is '0.000', not a positive time}

test report-empty {an empty value fails} -body {
    resistance::reportFigure "fo5_cascade_ps = \n" fo5_cascade_ps
} -returnCodes error -result {fo5_cascade_ps is '', not a positive time}

# ================================================================
# Change and ratio
# ================================================================

test change-up {a rise from 1000 to 1100 is 10 percent} -body {
    format %.3f [resistance::change 1000 1100]
} -result 10.000

test change-down {a fall from 1100 to 1000 is 9.091 percent} -body {
    format %.3f [resistance::change 1100 1000]
} -result -9.091

test change-zero {a change from zero fails} -body {
    resistance::change 0 1100
} -returnCodes error -result {'0' is not a positive figure}

test change-garbled {a change to a word fails} -body {
    resistance::change 1000 fast
} -returnCodes error -result {'fast' is not a positive figure}

test ratio-below {hustl faster than kit gives a ratio below one} -body {
    format %.4f [resistance::ratio 1036.1 1434.6]
} -result 0.7222

test ratio-above {hustl slower than kit gives the inverse} -body {
    format %.4f [resistance::ratio 1434.6 1036.1]
} -result 1.3846

test ratio-missing {a missing kit figure fails} -body {
    resistance::ratio 1036.1 {}
} -returnCodes error -result {'' is not a positive figure}

# ================================================================
# Tables
# ================================================================

test result-table {delays, changes and ratios in padded columns} -body {
    resistance::resultTable [figures]
} -result [join {
    {| Build          | C only (ps) | C only, coupling to ground (ps) | R and C (ps) | R and C over C only (%) | R and C over coupling to ground (%) |}
    {| -------------- | ----------- | ------------------------------- | ------------ | ----------------------- | ----------------------------------- |}
    {| hustl slice    | 1000.0      | 1010.0                          | 1100.0       | +10.0                   | +8.9                                |}
    {| kit build      | 1250.0      | 1300.0                          | 1375.0       | +10.0                   | +5.8                                |}
    {| hustl over kit | 0.800       | 0.777                           | 0.800        |                         |                                     |}
} \n]

test result-missing {a build without its R and C figure fails} -body {
    resistance::resultTable [dict create hustl [dict create c 1.0 grounded 1.0 rc 1.0] \
                                 kit [dict create c 1.0 grounded 1.0]]
} -returnCodes error -result {no R and C figure of the kit build}

test result-garbled {a garbled figure in the table fails} -body {
    resistance::resultTable [figures {kit rc} n/a]
} -returnCodes error -result {'n/a' is not a positive figure}

test markdown-row {a row with a cell too many fails} -body {
    resistance::markdown {a b} {{1 2 3}}
} -returnCodes error -result {row '1 2 3' has 3 cells, the table 2}

test time-table {run times in whole seconds} -body {
    resistance::timeTable {{extraction 2.4} {bench 61.6}}
} -result [join {
    {| Step       | Wall time (s) |}
    {| ---------- | ------------- |}
    {| extraction | 2             |}
    {| bench      | 62            |}
} \n]

# ================================================================
# Netlists
# ================================================================

test farads-suffix {a value with a suffix is scaled} -body {
    lmap value {1.5f 2e-15 30a 0 4.7P} {format %.3e [rcstudy::farads $value]}
} -result {1.500e-15 2.000e-15 3.000e-17 0.000e+00 4.700e-12}

test farads-garbled {a value with an unknown suffix fails} -body {
    rcstudy::farads 1.2x
} -returnCodes error -result {capacitance '1.2x' is not a number}

test capacitance-sum {every capacitor counts once} -body {
    format %.3e [rcstudy::capacitance [caseText resistance_ours.spice] ours]
} -result 4.000e-15

test capacitance-garbled {a capacitor without a readable value fails} -body {
    rcstudy::capacitance [caseText resistance_garbled.spice] garbled
} -returnCodes error -result {garbled: capacitance '1.2x' is not a number in 'C1 Y VGND 1.2x'}

test capacitance-none {a netlist without capacitors fails} -body {
    rcstudy::capacitance "* nothing\n.subckt pair A Y\n.ends\n" empty
} -returnCodes error -result {empty has no capacitor}

test ground-coupling {a coupling capacitor goes to ground on both nets, others stay} -body {
    set text [rcstudy::groundCoupling [caseText resistance_ours.spice] VGND]
    list [lsearch -all -inline -regexp [split $text \n] {^C}] \
        [format %.3e [rcstudy::capacitance $text grounded]]
} -result {{{C0_a A VGND 0.5f} {C0_b a_10_20# VGND 0.5f} {C1 a_10_20# VGND 1.5f} {C2 Y VGND 2e-15}} 4.500e-15}

test ground-garbled {grounding a capacitor without a readable value fails} -body {
    rcstudy::groundCoupling [caseText resistance_garbled.spice] VGND
} -returnCodes error -result {capacitance '1.2x' is not a number}

test has-node {nodes are found in any case, and only as nodes} -body {
    set text [caseText resistance_reference.spice]
    list [rcstudy::hasNode $text MID] [rcstudy::hasNode $text y] [rcstudy::hasNode $text pair] \
        [rcstudy::hasNode $text sky130_fd_pr__nfet_01v8x]
} -result {1 1 0 0}

# ================================================================
# Names from the reference
# ================================================================

test devices-continued {a device continued on the next line is one device} -body {
    lindex [rcstudy::devices [caseText resistance_ours.spice] ours] 2
} -result {X2 {VGND a_10_20# Y VGND} sky130_fd_pr__nfet_01v8 {ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.15}}

test carry-names {names carry over device by device, in any case} -body {
    rcstudy::carryNames [caseText resistance_ours.spice] [caseText resistance_reference.spice] {MID Y}
} -result {MID a_10_20# Y Y}

test carry-wide {a device whose sizes differ stops the transfer} -body {
    rcstudy::carryNames [caseText resistance_ours.spice] [caseText resistance_reference_wide.spice] {mid}
} -returnCodes error -match glob -result {device X3 differs from the reference (*w=1 l=0.15 against *w=2 l=0.15)}

test carry-short {a reference with a device fewer fails} -body {
    rcstudy::carryNames [caseText resistance_ours.spice] [caseText resistance_reference_short.spice] {mid}
} -returnCodes error -result {the reference has 3 devices and our extraction 4}

test carry-split {a name on two of our nets fails} -body {
    rcstudy::carryNames [caseText resistance_ours_split.spice] [caseText resistance_reference.spice] {mid}
} -returnCodes error -result {mid is on two nets of our extraction, a_10_20# and a_30_40#}

test carry-merged {two names on one of our nets fail} -body {
    rcstudy::carryNames [caseText resistance_ours.spice] [caseText resistance_reference_merged.spice] {mid other}
} -returnCodes error -result {other and mid are one net of our extraction (a_10_20#)}

test carry-absent {a name that no device of the reference touches fails} -body {
    rcstudy::carryNames [caseText resistance_ours.spice] [caseText resistance_reference.spice] {m7}
} -returnCodes error -result {no device of the reference touches m7}

# ================================================================
# Capacitance spread
# ================================================================

test net-capacitance {own capacitance and every coupling capacitor, the substrate none} -body {
    rcstudy::netCapacitance [caseText resistance_small.ext]
} -result {A 260.0 Y 375.0 a_10_20# 425.0 VGND 0.0}

test net-garbled {a node capacitance that is no number fails} -body {
    rcstudy::netCapacitance [caseText resistance_garbled.ext]
} -returnCodes error -result {node Y: '3x0' is not a number}

test spread-nodes {each net's capacitance over its resistor nodes, in extresist's shares} -body {
    lassign [rcstudy::spread [caseText resistance_small.ext] [caseText resistance_small.res.ext]] ext res
    lsearch -all -inline -glob [split $res \n] rnode*
} -result {{rnode "a_10_20.t0" 0 318.75 10 20 0} {rnode "a_10_20.n0" 0 106.25 12 20 0} {rnode "Y" 0 187.5 10 0 0} {rnode "Y.t1" 0 187.5 14 0 0} {rnode "VGND.n0" 0 0 1 1 0}}

test spread-ext {coupling capacitors go and only nets without resistor nodes keep a capacitance} -body {
    lassign [rcstudy::spread [caseText resistance_small.ext] [caseText resistance_small.res.ext]] ext res
    lsearch -all -inline -regexp [split $ext \n] {^(node|cap) }
} -result {{node "A" 100 260 0 0 li} {node "Y" 100 0 10 0 li} {node "a_10_20#" 100 0 10 20 li}}

test spread-unknown {a resistor node of no net fails} -body {
    rcstudy::spread [caseText resistance_small.ext] [caseText resistance_unknown.res.ext]
} -returnCodes error -result {resistor node b_1_2.t1 belongs to no net of the extraction}

# ================================================================
# Command
# ================================================================

test usage {the study takes the kit build's layout, DEF and netlist} -body {
    exec [info nameofexecutable] [file join $root study resistance.tcl] only_one
} -returnCodes error -result {resistance: usage: resistance.tcl KIT_GDS KIT_DEF KIT_NETLIST}

test missing-layout {a missing kit layout stops the study before anything runs} -body {
    resistance::study [case no_such.gds] [case no_such.def] [case no_such.spice] test
} -returnCodes error -match glob -result {kit build layout */no_such.gds is missing}

cleanupTests
