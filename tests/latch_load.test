# ----------------------------------------------------------------
# latch_load.test   heavy-load setup and pulse, simulated again
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root $::env(HUSTL_ROOT)
source [file join $root benches latch_load.tcl]
set char [file join $root build char tt hustl_latch hustl_latch.char]
set netlist [file join $root build extracted hustl_latch.spice]
set folder [file join $root build char tests latch_load]
file delete -force $folder

# The built figures with the heavy-load part changed by a script.
proc changed {name script} {
    set figures [loadcheck::readDict $::char]
    set check [dict get $figures load_check]
    set check [apply [list check "$script; return \$check"] $check]
    dict set figures load_check $check
    set path [file join $::folder $name.char]
    file mkdir $::folder
    set handle [open $path w]
    puts $handle $figures
    close $handle
    return $path
}

test load-built {the built heavy-load setup and pulse work 5 percent long and fail 30 percent short} -body {
    lassign [loadcheck::run $char $netlist [file join $folder built]] failures report
    set failures
} -result 0

test load-doubled {a setup twice the real one is caught} -body {
    set path [changed doubled {dict set check setup_heavy [lmap value [dict get $check setup_heavy] {expr {2 * $value}}]}]
    lindex [loadcheck::run $path $netlist [file join $folder doubled]] 0
} -result 2

test load-swapped {setups with the D edges swapped are caught} -body {
    set path [changed swapped {dict set check setup_heavy [lreverse [dict get $check setup_heavy]]}]
    expr {[lindex [loadcheck::run $path $netlist [file join $folder swapped]] 0] > 0}
} -result 1

test load-missing {figures without the heavy-load part fail} -body {
    set path [changed missing {dict unset check setup_heavy}]
    loadcheck::run $path $netlist [file join $folder missing]
} -returnCodes error -match glob -result {*has no heavy-load setup and pulse}

test load-garbled {a garbled heavy-load figure fails} -body {
    set path [changed garbled {dict set check pulse_heavy 0.19x}]
    loadcheck::run $path $netlist [file join $folder garbled]
} -returnCodes error -match glob -result {*heavy-load figure '0.19x' is not a positive number}

test load-no-netlist {a missing netlist fails} -body {
    loadcheck::run $char [file join $folder none.spice] [file join $folder none]
} -returnCodes error -match glob -result {netlist * is missing}

cleanupTests
