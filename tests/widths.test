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

# The default vector with its pitch line replaced by the lines given,
# written to the test's temporary folder as widths_NAME.tcl and read.
set pitchLines {
    pitch_10      {{pitch      10}}
    pitch_12      {{pitch      12}}
    pitch_9       {{pitch      9}}
    pitch_13      {{pitch      13}}
    pitch_missing {}
    pitch_twice   {{pitch      10} {pitch      10}}
    pitch_ten     {{pitch      ten}}
    pitch_10_5    {{pitch      10.5}}
    pitch_010     {{pitch      010}}
}
proc pitchVector {name} {
    set text [hustl::readFile [file join $::env(HUSTL_ROOT) widths default.tcl] "width vector"]
    if {[regsub -line {^pitch\s.*$} $text [join [dict get $::pitchLines $name] \n] text] != 1} {
        error "widths/default.tcl has no pitch line to replace"
    }
    hustl::widths::read [makeFile $text widths_$name.tcl]
}

test widths-devices {every schematic device is listed once} -body {
    lsort [hustl::widths::devices]
} -result {ginv_mn ginv_mp latch_mnc latch_mnd latch_mne latch_mnf latch_mnh latch_mnk latch_mnq\
    latch_mpc latch_mpd latch_mpe latch_mpf latch_mph latch_mpk latch_mpq\
    mux3_mna mux3_mno mux3_mns mux3_mpa mux3_mpo mux3_mpsb mux4_mna mux4_mno mux4_mns mux4_mpa mux4_mpo mux4_mpsb\
    mux5_mna mux5_mno mux5_mns mux5_mpa mux5_mpo mux5_mpsb\
    tagmux_mna tagmux_mno tagmux_mns tagmux_mpa tagmux_mpo tagmux_mpsb tinv_mna tinv_mns tinv_mpa tinv_mpsb}

test widths-default {the default vector reads, every device and the pitch of 10 tracks} -body {
    set vector [hustl::widths::read [hustl::path widths default.tcl]]
    list [dict size [dict remove $vector pitch]] [dict get $vector pitch]
} -result {44 10}

test widths-distinct {every device of the distinct vector has a width of its own} -body {
    set widths [dict values [dict remove [vector distinct] pitch]]
    expr {[llength $widths] == [llength [lsort -unique -real $widths]]}
} -result 1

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
# Pitch
# ----------------------------------------------------------------
test widths-pitch-10 {the least pitch is accepted} -body {
    dict get [pitchVector pitch_10] pitch
} -result 10

test widths-pitch-12 {the greatest pitch is accepted} -body {
    dict get [pitchVector pitch_12] pitch
} -result 12

test widths-pitch-9 {one track under the least pitch is refused} -body {
    pitchVector pitch_9
} -returnCodes error -match glob -result {*entry pitch: 9 tracks is under 10, where the slice*five met3 lanes do not fit*}

test widths-pitch-13 {one track over the greatest pitch is refused} -body {
    pitchVector pitch_13
} -returnCodes error -match glob -result {*entry pitch: 13 tracks is over 12*}

test widths-pitch-missing {a vector with no pitch entry is refused} -body {
    pitchVector pitch_missing
} -returnCodes error -match glob -result {*widths_pitch_missing.tcl: entry pitch is missing*}

test widths-pitch-twice {a pitch given twice is refused} -body {
    pitchVector pitch_twice
} -returnCodes error -match glob -result {*widths_pitch_twice.tcl: entry pitch is given twice}

test widths-pitch-text {a pitch in words is refused} -body {
    pitchVector pitch_ten
} -returnCodes error -match glob -result {*entry pitch: 'ten' is not a whole number of met1 tracks}

test widths-pitch-fraction {a pitch between two whole tracks is refused} -body {
    pitchVector pitch_10_5
} -returnCodes error -match glob -result {*entry pitch: '10.5' is not a whole number of met1 tracks}

# Tcl 8.6 reads 010 as octal 8 and 012 as 10, so a leading zero is refused
# rather than converted.
test widths-pitch-leading-zero {a pitch with a leading zero is refused} -body {
    pitchVector pitch_010
} -returnCodes error -match glob -result {*entry pitch: '010' is not a whole number of met1 tracks}

test widths-height {the height is 0.34 um a track} -body {
    list [hustl::widths::height [pitchVector pitch_10]] [hustl::widths::height [pitchVector pitch_12]]
} -result {3.4 4.08}

test widths-height-no-pitch {a vector with no pitch has no height} -body {
    hustl::widths::height [dict remove [pitchVector pitch_10] pitch]
} -returnCodes error -result {the width vector has no pitch entry}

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

# ----------------------------------------------------------------
# Gang schematics
# ----------------------------------------------------------------

# Each gang carries its own tri-state and output inverter subcircuits,
# so the gang's own widths reach its netlist (R21): a gang drawn from
# the hustl_tinv symbol would carry the tinv widths instead.
foreach {cell prefix count} {hustl_mux3 mux3 3 hustl_mux4 mux4 4 hustl_mux5 mux5 5 hustl_tagmux tagmux 2} {
    test netlist-$cell "xschem netlists $cell with its own subcircuits at its own widths" -setup {
        set folder [makeDirectory netlist]
    } -body {
        set vector [vector distinct]
        set path [hustl::netlist::schematic $cell $vector $folder]
        set handle [open $path]
        set text [read $handle]
        close $handle
        set found {}
        foreach {unit devices} [list tinv {MNA mna MNS mns MPA mpa MPSB mpsb} ginv {MN mno MP mpo}] {
            regexp "\\.subckt ${cell}_$unit .*?\\.ends" $text body
            foreach {device entry} $devices {
                regexp -line "^X$device .* W=(\\S+)" $body - width
                lappend found [expr {$width == [dict get $vector ${prefix}_$entry]}]
            }
        }
        list [lsort -unique $found] [regexp -all -line "^x\\d+ .* ${cell}_tinv$" $text] \
            [regexp -all -line "^xo gang Y VPWR VGND ${cell}_ginv$" $text] [regexp {hustl_tinv|hustl_ginv} $text]
    } -cleanup {
        removeDirectory netlist
    } -result [list 1 $count 1 0]
}

test netlist-gang-ports {gang netlists take the ports in the order of the cell} -setup {
    set folder [makeDirectory netlist]
} -body {
    set lines {}
    foreach cell {hustl_mux4 hustl_tagmux} {
        set handle [open [hustl::netlist::schematic $cell [vector distinct] $folder]]
        regexp -line "^\\.subckt $cell .*$" [read $handle] line
        close $handle
        lappend lines $line
    }
    set lines
} -cleanup {
    removeDirectory netlist
} -result {{.subckt hustl_mux4 D0 D1 D2 D3 S0 S1 S2 S3 SB0 SB1 SB2 SB3 Y VPWR VGND} {.subckt hustl_tagmux D0 D1 T TB Y VPWR VGND}}

test netlist-tagmux-selects {the tag MUX2 enables D0 by TB and D1 by T} -setup {
    set folder [makeDirectory netlist]
} -body {
    set handle [open [hustl::netlist::schematic hustl_tagmux [vector distinct] $folder]]
    set text [read $handle]
    close $handle
    regexp -all -inline -line {^x[01] .*$} $text
} -cleanup {
    removeDirectory netlist
} -result {{x0 D0 TB T gang VPWR VGND hustl_tagmux_tinv} {x1 D1 T TB gang VPWR VGND hustl_tagmux_tinv}}

test gang-generator {xschem/gang.tcl writes the committed gang schematics again} -setup {
    set folder [makeDirectory generated]
} -body {
    set differ {}
    foreach {cell prefix count} {hustl_mux3 mux3 3 hustl_mux4 mux4 4 hustl_mux5 mux5 5 hustl_tagmux tagmux 2} {
        exec tclsh [hustl::path xschem gang.tcl] $folder $cell $prefix $count
    }
    foreach path [lsort [glob -directory $folder *]] {
        set name [file tail $path]
        set handle [open $path]
        set made [read $handle]
        close $handle
        set handle [open [hustl::path xschem $name]]
        set committed [read $handle]
        close $handle
        if {$made ne $committed} {
            lappend differ $name
        }
    }
    list [llength [glob -directory $folder *]] $differ
} -cleanup {
    removeDirectory generated
} -result {24 {}}

test gang-generator-count {the generator refuses a gang outside 2 to 8 inputs} -setup {
    set folder [makeDirectory generated]
} -body {
    list [catch {exec tclsh [hustl::path xschem gang.tcl] $folder gang9 mux5 9} message] $message
} -cleanup {
    removeDirectory generated
} -result {1 {gang.tcl: a gang has 2 to 8 inputs, not '9'}}

cleanupTests
