# ----------------------------------------------------------------
# widths.test   width vector parser
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
proc vector {name} {
    hustl::widths::read [file join $::cases widths_$name.tcl]
}

test widths-devices {every schematic device is listed once} -body {
    lsort [hustl::widths::devices]
} -result {ginv_mn ginv_mp latch_mnc latch_mnd latch_mne latch_mnf latch_mnh latch_mnk latch_mnq\
    latch_mpc latch_mpd latch_mpe latch_mpf latch_mph latch_mpk latch_mpq tinv_mna tinv_mns tinv_mpa tinv_mpsb}

test widths-default {the default vector reads} -body {
    dict size [hustl::widths::read [hustl::path widths default.tcl]]
} -result 20

# ----------------------------------------------------------------
# Limits
# ----------------------------------------------------------------
test widths-0.415 {just under the minimum is rejected, naming the device} -body {
    vector 0415
} -returnCodes error -match glob -result {*device tinv_mna: width 0.415 um is under the minimum of 0.42 um*}

test widths-0.42 {the minimum is accepted} -body {
    dict get [vector 0420] tinv_mna
} -result 0.42

test widths-0.4225 {off the 0.005 um grid is rejected} -body {
    vector 04225
} -returnCodes error -match glob -result {*device tinv_mpa: width 0.4225 um is off the 0.005 um grid*}

test widths-0.425 {one grid step above the minimum is accepted} -body {
    hustl::widths::check tinv_mna 0.425
} -result 0.425

test widths-0.4249 {just off the grid near a grid point is rejected} -body {
    hustl::widths::check tinv_mna 0.4249
} -returnCodes error -match glob -result {*off the 0.005 um grid*}

# ----------------------------------------------------------------
# Bad files
# ----------------------------------------------------------------
test widths-missing {a missing device is named} -body {
    vector missing
} -returnCodes error -match glob -result {*device ginv_mp is missing*}

test widths-unknown {an unknown device is named} -body {
    vector unknown
} -returnCodes error -match glob -result {*device latch_mn is unknown*}

test widths-garbled {an unbalanced brace is garbled} -body {
    vector garbled
} -returnCodes error -match glob -result {*garbled*}

test widths-odd {a width with no device is garbled} -body {
    vector odd
} -returnCodes error -match glob -result {*garbled*}

test widths-twice {a device given twice is rejected} -body {
    vector twice
} -returnCodes error -match glob -result {*device tinv_mna is given twice*}

test widths-text {a width that is not a number names the device} -body {
    vector text
} -returnCodes error -match glob -result {*device tinv_mns: width 'wide' is not a number*}

test widths-no-file {a file that is not there fails} -body {
    hustl::widths::read [file join $::cases widths_absent.tcl]
} -returnCodes error -match glob -result {*can't be read*}

# ----------------------------------------------------------------
# Netlist substitution
# ----------------------------------------------------------------
test netlist-substitute {each W=<device> takes its width} -body {
    hustl::netlist::substitute "XM1 a b c d nfet W=tinv_mna nf=1\nXM2 a b c d pfet W=ginv_mp" \
        {tinv_mna 0.45 ginv_mp 0.85}
} -result "XM1 a b c d nfet W=0.45 nf=1\nXM2 a b c d pfet W=0.85"

test netlist-unknown {a device with no width fails} -body {
    hustl::netlist::substitute "XM1 a b c d nfet W=tinv_mnx nf=1" {tinv_mna 0.45}
} -returnCodes error -match glob -result {*tinv_mnx has no width*}

test netlist-latch {xschem netlists the latch with each device at its own width} -setup {
    set folder [makeDirectory netlist]
} -body {
    set path [hustl::netlist::schematic hustl_latch [vector distinct] $folder]
    set handle [open $path]
    set text [read $handle]
    close $handle
    lmap line [lsort [regexp -all -inline -line {^XM\S+ .* W=\S+} $text]] {
        list [lindex $line 0] [lindex [regexp -inline {W=\S+} $line] 0]
    }
} -cleanup {
    removeDirectory netlist
} -result {{XMNC W=0.48} {XMND W=0.47} {XMNE W=0.43} {XMNF W=0.49} {XMNH W=0.46} {XMNK W=0.44} {XMNQ W=0.62}\
    {XMPC W=0.53} {XMPD W=0.52} {XMPE W=0.51} {XMPF W=0.57} {XMPH W=0.56} {XMPK W=0.54} {XMPQ W=0.90}}

test netlist-xschem {xschem netlists the tinv with every width substituted} -setup {
    set folder [makeDirectory netlist]
} -body {
    set path [hustl::netlist::schematic hustl_tinv [vector distinct] $folder]
    set handle [open $path]
    set text [read $handle]
    close $handle
    lsort [regexp -all -inline {W=\S+} $text]
} -cleanup {
    removeDirectory netlist
} -result {W=0.45 W=0.60 W=0.70 W=0.95}

cleanupTests
