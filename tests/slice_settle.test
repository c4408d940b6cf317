# ----------------------------------------------------------------
# slice_settle.test   parser of the slice settling bench
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root $::env(HUSTL_ROOT)
source [file join $root benches slice_settle.tcl]
set cases [file join $root tests cases]
set twoRows {{slice 1 {}} {slice 2 {}}}

proc measured {name} {
    set table [settle::readTable [file join $::cases $name] {Q0 Q1}]
    lmap entry [settle::settling $table $::twoRows 1.6 1.0] {
        list [format %.3f [lindex $entry 0]] {*}[lrange $entry 1 end]
    }
}

# ----------------------------------------------------------------
# Settling of each node
# ----------------------------------------------------------------
test settle-first-row {the slowest settling is found in the first row and the last node} -body {
    set entries [measured settle_first.txt]
    list $entries [settle::slowest $entries]
} -result {{{0.400 slice 1 Q0} {0.500 slice 1 Q1} {0.200 slice 2 Q0} {0.000 slice 2 Q1}} {0.500 slice 1 Q1}}

test settle-last-row {the slowest settling is found in the last row and the first node} -body {
    set entries [measured settle_last.txt]
    list $entries [settle::slowest $entries]
} -result {{{0.200 slice 1 Q0} {0.173 slice 1 Q1} {0.700 slice 2 Q0} {0.300 slice 2 Q1}} {0.700 slice 2 Q0}}

test settle-slowest-orders {the slowest of two unequal settlings is picked in either order} -body {
    list [settle::slowest {{0.31 slice 3 Q4} {0.42 word 2 Q7}}] [settle::slowest {{0.42 word 2 Q7} {0.31 slice 3 Q4}}]
} -result {{0.42 word 2 Q7} {0.42 word 2 Q7}}

test settle-slowest-empty {no settling at all fails} -body {
    settle::slowest {}
} -returnCodes error -result {no settling was measured}

test settle-slowest-garbled {a settling that is not a time fails} -body {
    settle::slowest {{0.31 slice 3 Q4} {0.4x word 2 Q7}}
} -returnCodes error -result {settling '0.4x' of word 2 Q7 is not a time}

test settle-garbled {a level that is not a number fails} -body {
    measured settle_garbled.txt
} -returnCodes error -match glob -result {*settle_garbled.txt line 9: '1.6000000oe-01' is not a number}

test settle-no-column {a table without a node's column fails} -body {
    measured settle_no_column.txt
} -returnCodes error -match glob -result {*settle_no_column.txt: no column for Q1 (v(xs.q1))}

test settle-short {a waveform that ends before the last row fails} -body {
    measured settle_short.txt
} -returnCodes error -result {row slice 2: the waveform ends before the row does}

test settle-off-rail {a node that ends a row off both rails fails} -body {
    measured settle_off_rail.txt
} -returnCodes error -result {row slice 2: Q0 ends at 0.800 V, off both rails}

test settle-no-table {a table that is not there fails} -body {
    measured settle_absent.txt
} -returnCodes error -match glob -result {*can't be read*}

# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------
test settle-ports {a subcircuit without a slice port fails} -body {
    settle::instance [file join $cases settle_ports.spice]
} -returnCodes error -match glob -result {*settle_ports.spice: hustl_slice lacks the port S0_0}

test settle-no-subcircuit {a netlist without hustl_slice fails} -body {
    settle::instance [file join $cases select_tinv.spice]
} -returnCodes error -match glob -result {*select_tinv.spice has no subcircuit hustl_slice}

test settle-no-netlist {a missing netlist fails before ngspice runs} -body {
    settle::run [file join $cases settle_absent.spice] [file join $root build tests settle] ss test
} -returnCodes error -match glob -result {netlist * is missing}

test settle-rows {the bench runs every row of both lists, the word rows with bit 0's data} -body {
    set rows [settle::rows]
    list [llength [lsearch -all -index 0 $rows slice]] [llength [lsearch -all -index 0 $rows word]] \
        [regexp {(^| )B[0-9]+_} [join [lmap row $rows {lindex $row 2}]]]
} -result {44 14 0}

test settle-sources {each input moves over one ramp at the start of its row} -body {
    set lines [settle::sources {{slice 1 "? GATE_N0=1"} {slice 2 "GATE_N0=0 CDB=1"}} 1.6]
    list [lsearch -inline $lines {vGATE_N0 *}] [lsearch -inline $lines {vCDB *}] [lsearch -inline $lines {vMF *}]
} -result {{vGATE_N0 GATE_N0 0 pwl(0.0000n 0 0.1000n 1.6 2.5000n 1.6 2.6000n 0)} {vCDB CDB 0 pwl(0.0000n 0 2.5000n 0 2.6000n 1.6)} {vMF MF 0 0}}

cleanupTests
