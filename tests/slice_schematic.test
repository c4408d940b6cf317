# ----------------------------------------------------------------
# slice_schematic.test   slice description, schematics and netlists
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set root $::env(HUSTL_ROOT)
set cases [file join $root tests cases]
set vectors [dict create \
    default  [hustl::widths::read [file join $root widths default.tcl]] \
    distinct [hustl::widths::read [file join $cases widths_distinct.tcl]]]

# ================================================================
# Netlist reader
# ================================================================

# Subcircuits of a SPICE netlist: name -> {ports LIST lines LIST}, with
# continuation lines joined and comments dropped.
proc readSubcircuits {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing to continue"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    set subcircuits [dict create]
    set current ""
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        switch -nocase -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $words 1] opens inside $current"
                }
                set current [lindex $words 1]
                if {[dict exists $subcircuits $current]} {
                    error "subcircuit $current is given twice"
                }
                dict set subcircuits $current [dict create ports [lrange $words 2 end] lines {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends with no subcircuit open"
                }
                set current ""
            }
            default {
                if {$current eq ""} {
                    error "line outside any subcircuit: $line"
                }
                dict with subcircuits $current {
                    lappend lines $words
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current is not closed"
    }
    return $subcircuits
}

# Transistors of a cell, counted down through every subcircuit.
proc deviceCount {subcircuits cell} {
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell"
    }
    set count 0
    foreach words [dict get $subcircuits $cell lines] {
        if {[regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $words 5]]} {
            incr count
        } elseif {[string match -nocase x* [lindex $words 0]]} {
            incr count [deviceCount $subcircuits [lindex $words end]]
        } else {
            error "unknown element in $cell: $words"
        }
    }
    return $count
}

# Instances of a cell: name -> {cell CELL pins {PIN NET ...}}. A
# transistor is listed under its model with no pins.
proc instances {subcircuits cell} {
    set found [dict create]
    foreach words [dict get $subcircuits $cell lines] {
        set name [lindex $words 0]
        if {[regexp {^sky130_fd_pr__[np]fet_01v8$} [lindex $words 5]]} {
            dict set found $name [dict create cell [lindex $words 5] pins {}]
            continue
        }
        set child [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {![dict exists $subcircuits $child]} {
            error "$name: no subcircuit $child"
        }
        set ports [dict get $subcircuits $child ports]
        if {[llength $nets] != [llength $ports]} {
            error "$name has [llength $nets] nets for the [llength $ports] ports of $child"
        }
        set pins {}
        foreach port $ports net $nets {
            lappend pins $port $net
        }
        dict set found $name [dict create cell $child pins $pins]
    }
    return $found
}

proc readCase {name} {
    readSubcircuits [hustl::readFile [file join $::cases $name] "case"]
}

test reader-good {a small two-level netlist reads, with its continuation lines} -body {
    set subcircuits [readCase slice_reader_good.spice]
    list [dict get $subcircuits top ports] [deviceCount $subcircuits top] \
        [dict get [instances $subcircuits top] x2 pins]
} -result {{A Y VPWR VGND} 5 {A mid Y Y VPWR VPWR VGND VGND}}

test reader-unclosed {a subcircuit with no .ends fails} -body {
    readCase slice_reader_unclosed.spice
} -returnCodes error -result {subcircuit pair is not closed}

test reader-undefined {an instance of a subcircuit that is not there fails} -body {
    deviceCount [readCase slice_reader_undefined.spice] top
} -returnCodes error -result {no subcircuit missing}

test reader-nets {an instance with one net too few fails} -body {
    instances [readCase slice_reader_nets.spice] top
} -returnCodes error -result {x1 has 3 nets for the 4 ports of inv}

test reader-unknown {an element that is neither a transistor nor an instance fails} -body {
    deviceCount [readCase slice_reader_unknown.spice] top
} -returnCodes error -match glob -result {unknown element in top: R1 *}

test reader-missing {a netlist file that is not there fails} -body {
    readCase slice_reader_absent.spice
} -returnCodes error -match glob -result {*can't be read*}

# ================================================================
# Slice description
# ================================================================
proc legalAt {changes} {
    set state [dict create]
    foreach port [hustl::slice::controlPorts] {
        dict set state $port 0
    }
    foreach element [hustl::slice::elementList] {
        set count [llength [hustl::slice::inputs $element]]
        dict set state [hustl::slice::select $element 0] 1
        for {set input 1} {$input < $count} {incr input} {
            dict set state [hustl::slice::selectBar $element $input] 1
        }
        dict set state TB$element 1
        dict set state GATE_N$element 1
    }
    hustl::vectors::isLegal [hustl::slice::legal] [dict merge $state $changes]
}

test slice-port-counts {92 slice ports and 104 word ports, none twice} -body {
    set ports [hustl::slice::ports]
    set word [hustl::slice::wordPorts]
    list [llength $ports] [llength [lsort -unique $ports]] [llength $word] [llength [lsort -unique $word]]
} -result {92 92 104 104}

test slice-legal-names {the legal expression names control ports only} -body {
    set names [lsort -unique [regexp -all -inline {[A-Za-z_]\w*} [hustl::slice::legal]]]
    list [llength $names] [lmap name $names {if {$name in [hustl::slice::controlPorts]} continue; set name}]
} -result {84 {}}

test slice-legal-one {one select of each element and one latch open is legal} -body {
    legalAt {GATE_N3 0}
} -result 1

test slice-legal-closed {every latch closed is legal} -body {
    legalAt {}
} -result 1

test slice-legal-two-open {two latches open is not legal} -body {
    legalAt {GATE_N3 0 GATE_N4 0}
} -result 0

test slice-legal-two-selects {two selects of one element high is not legal} -body {
    legalAt {S4_2 1 SB4_2 0}
} -result 0

test slice-legal-no-select {no select of an element high is not legal} -body {
    legalAt {S6_0 0 SB6_0 1}
} -result 0

test slice-legal-equal-pair {a select equal to its complement is not legal} -body {
    legalAt {SB5_0 1}
} -result 0

test slice-legal-tag-pair {a tag select equal to its complement is not legal} -body {
    legalAt {T2 1}
} -result 0

test slice-mux-unknown {element 8 is not in the slice} -body {
    hustl::slice::mux 8
} -returnCodes error -result {the slice has no element 8}

test slice-mux-not-integer {an element given as 4.0 is not element 4} -body {
    hustl::slice::mux 4.0
} -returnCodes error -result {the slice has no element 4.0}

test slice-inputs-unknown {element 8 has no inputs} -body {
    hustl::slice::inputs 8
} -returnCodes error -result {the slice has no element 8}

test slice-zone-unknown {element 8 has no zone} -body {
    hustl::slice::zone 8
} -returnCodes error -result {the slice has no element 8}

# ================================================================
# Generator
# ================================================================
set sliceFiles {hustl_slice.sch hustl_slice.sym hustl_slice_x3.sch hustl_slice_x3.sym}

test slice-generator {xschem/slice.tcl writes the committed slice files again, byte for byte} -setup {
    set folder [makeDirectory slice_generated]
} -body {
    exec tclsh [file join $root xschem slice.tcl] $folder
    set differ {}
    foreach name $sliceFiles {
        set made [hustl::readFile [file join $folder $name] generated]
        set committed [hustl::readFile [file join $root xschem $name] committed]
        if {$made ne $committed} {
            lappend differ $name
        }
    }
    list [lsort [lmap path [glob -directory $folder *] {file tail $path}]] $differ
} -cleanup {
    removeDirectory slice_generated
} -result [list [lsort $sliceFiles] {}]

test slice-generator-usage {the generator takes one folder at most} -body {
    list [catch {exec tclsh [file join $root xschem slice.tcl] one two} message] $message
} -result {1 {usage: tclsh xschem/slice.tcl ?FOLDER?}}

test slice-symbol-order {the symbols hold their pins in port order} -body {
    lmap cell {hustl_slice hustl_slice_x3} {
        set text [hustl::readFile [file join $root xschem $cell.sym] symbol]
        lmap {- pin} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=} $text] {set pin}
    }
} -result [list [hustl::slice::ports] [hustl::slice::wordPorts]]

# ================================================================
# Netlists
# ================================================================
set netlistFolder [makeDirectory slice_netlist]
set netlists [dict create]

# Netlisted once for each vector and read back.
proc netlistOf {vector cell} {
    if {![dict exists $::netlists $vector $cell]} {
        set folder [file join $::netlistFolder $vector]
        set path [hustl::netlist::schematic $cell [dict get $::vectors $vector] $folder]
        dict set ::netlists $vector $cell [readSubcircuits [hustl::readFile $path netlist]]
    }
    return [dict get $::netlists $vector $cell]
}

# The nets each instance of the slice must have, from the slice table.
proc expectedSlice {} {
    set expected [dict create]
    foreach element [hustl::slice::elementList] {
        set pins [dict create Y m$element VPWR VPWR VGND VGND]
        set input 0
        foreach net [hustl::slice::inputs $element] {
            dict set pins D$input $net
            dict set pins S$input [hustl::slice::select $element $input]
            dict set pins SB$input [hustl::slice::selectBar $element $input]
            incr input
        }
        dict set expected xm$element [dict create cell [hustl::slice::mux $element] pins $pins]
        dict set expected xt$element [dict create cell hustl_tagmux \
            pins [dict create D0 m$element D1 CDB T T$element TB TB$element Y d$element VPWR VPWR VGND VGND]]
        dict set expected xl$element [dict create cell hustl_latch \
            pins [dict create D d$element GATE_N GATE_N$element Q Q$element VPWR VPWR VGND VGND]]
    }
    return $expected
}

# Instances that differ from the expected ones, pin by pin.
proc wiringErrors {found expected} {
    set errors {}
    foreach name [lsort -unique [concat [dict keys $found] [dict keys $expected]]] {
        if {![dict exists $found $name]} {
            lappend errors "$name missing"
            continue
        }
        if {![dict exists $expected $name]} {
            lappend errors "$name not expected"
            continue
        }
        if {[dict get $found $name cell] ne [dict get $expected $name cell]} {
            lappend errors "$name is [dict get $found $name cell]"
        }
        set pins [dict get $found $name pins]
        set want [dict get $expected $name pins]
        foreach pin [lsort -unique [concat [dict keys $pins] [dict keys $want]]] {
            set got [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "none"}]
            set net [expr {[dict exists $want $pin] ? [dict get $want $pin] : "none"}]
            if {$got ne $net} {
                lappend errors "$name.$pin on $got, not $net"
            }
        }
    }
    return $errors
}

test slice-wiring-check {the wiring comparison reports a swapped net and a missing instance} -body {
    set expected [expectedSlice]
    set found $expected
    dict set found xm4 pins D1 Q5
    dict unset found xl6
    wiringErrors $found $expected
} -result {{xl6 missing} {xm4.D1 on Q5, not Q4}}

# Gang cells of the slice and the width entries of their own copies.
set gangCopies {hustl_mux3 mux3 hustl_mux4 mux4 hustl_mux5 mux5 hustl_tagmux tagmux}
set gangDevices {tinv {XMNA mna XMNS mns XMPA mpa XMPSB mpsb} ginv {XMN mno XMP mpo}}

# Devices whose width is not the vector's entry for their own cell.
proc widthErrors {subcircuits vector} {
    set widths [dict get $::vectors $vector]
    set expected [dict create]
    foreach {cell prefix} $::gangCopies {
        foreach {unit devices} $::gangDevices {
            foreach {device entry} $devices {
                dict set expected ${cell}_$unit $device ${prefix}_$entry
            }
        }
    }
    foreach device {XMNE XMPE XMND XMNC XMPD XMPC XMNK XMPK XMNH XMNF XMPH XMPF XMNQ XMPQ} {
        dict set expected hustl_latch $device latch_[string tolower [string range $device 1 end]]
    }
    set errors {}
    dict for {cell devices} $expected {
        if {![dict exists $subcircuits $cell]} {
            lappend errors "$cell missing"
            continue
        }
        set seen {}
        foreach words [dict get $subcircuits $cell lines] {
            set device [lindex $words 0]
            if {![dict exists $devices $device]} {
                lappend errors "$cell: $device not expected"
                continue
            }
            lappend seen $device
            set width [lindex [lsearch -inline -glob $words W=*] 0]
            set entry [dict get $devices $device]
            if {$width ne "W=[dict get $widths $entry]"} {
                lappend errors "$cell: $device has $width, not $entry"
            }
        }
        if {[lsort $seen] ne [lsort [dict keys $devices]]} {
            lappend errors "$cell: devices $seen"
        }
    }
    foreach cell {hustl_tinv hustl_ginv} {
        if {[dict exists $subcircuits $cell]} {
            lappend errors "$cell used"
        }
    }
    return $errors
}

test slice-width-check {the width comparison reports a width from another gang} -body {
    set subcircuits [netlistOf distinct hustl_slice]
    set lines [dict get $subcircuits hustl_mux4_tinv lines]
    set index [lsearch -index 0 $lines XMNA]
    lset lines $index [lmap word [lindex $lines $index] {expr {[string match W=* $word] ? "W=0.67" : $word}}]
    dict set subcircuits hustl_mux4_tinv lines $lines
    widthErrors $subcircuits distinct
} -result {{hustl_mux4_tinv: XMNA has W=0.67, not mux4_mna}}

foreach vector {default distinct} {
    test slice-ports-$vector "the hustl_slice netlist at the $vector vector has the slice ports in order" -body {
        dict get [netlistOf $vector hustl_slice] hustl_slice ports
    } -result [hustl::slice::ports]

    test slice-word-ports-$vector "the hustl_slice_x3 netlist at the $vector vector has the word ports in order" -body {
        dict get [netlistOf $vector hustl_slice_x3] hustl_slice_x3 ports
    } -result [hustl::slice::wordPorts]

    test slice-devices-$vector "328 and 984 transistors at the $vector vector" -body {
        list [deviceCount [netlistOf $vector hustl_slice] hustl_slice] \
            [deviceCount [netlistOf $vector hustl_slice_x3] hustl_slice_x3]
    } -result {328 984}

    test slice-wiring-$vector "every element of hustl_slice is wired as the slice table says, at the $vector vector" -body {
        wiringErrors [instances [netlistOf $vector hustl_slice] hustl_slice] [expectedSlice]
    } -result {}

    test slice-internal-$vector "Q1 to Q5 are nets inside the slice, and Q4 feeds five multiplexers, at the $vector vector" -body {
        set found [instances [netlistOf $vector hustl_slice] hustl_slice]
        set fanout 0
        dict for {name instance} $found {
            if {[string match xm* $name]} {
                incr fanout [llength [lsearch -all -exact [dict values [dict get $instance pins]] Q4]]
            }
        }
        set ports [dict get [netlistOf $vector hustl_slice] hustl_slice ports]
        list [lmap net {Q1 Q2 Q3 Q4 Q5} {expr {$net in $ports}}] $fanout
    } -result {{0 0 0 0 0} 5}

    test slice-word-wiring-$vector "each bit of hustl_slice_x3 shares the controls and has its own data, at the $vector vector" -body {
        set expected [dict create]
        for {set bit 0} {$bit < 3} {incr bit} {
            set pins {}
            foreach port [hustl::slice::ports] {
                if {$port in [hustl::slice::controlPorts] || $port in {VPWR VGND}} {
                    lappend pins $port $port
                } else {
                    lappend pins $port [hustl::slice::bitPort $bit $port]
                }
            }
            dict set expected xb$bit [dict create cell hustl_slice pins $pins]
        }
        wiringErrors [instances [netlistOf $vector hustl_slice_x3] hustl_slice_x3] $expected
    } -result {}

    test slice-widths-$vector "each gang copy and the latch carry their own widths, at the $vector vector" -body {
        list [widthErrors [netlistOf $vector hustl_slice] $vector] \
            [widthErrors [netlistOf $vector hustl_slice_x3] $vector]
    } -result {{} {}}
}

# ================================================================
# Bad schematics
# ================================================================
test slice-netlist-missing {a cell with no schematic fails, naming the file} -body {
    hustl::netlist::schematic hustl_slice_x4 [dict get $vectors default] [file join $netlistFolder missing]
} -returnCodes error -match glob -result {cell hustl_slice_x4 has no schematic */xschem/hustl_slice_x4.sch}

# The command runs from a copy of the project whose slice schematic is
# spoiled, so the committed one is never touched.
proc spoiled {name text} {
    set copy [makeDirectory slice_spoiled_$name]
    foreach part {bin tcl xschem widths} {
        file copy [file join $::root $part] $copy
    }
    set handle [open [file join $copy xschem hustl_slice.sch] w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec tclsh [file join $copy bin hustl] netlist -out [file join $copy out] hustl_slice 2>@1} message]
    set written [file exists [file join $copy out hustl_slice.spice]]
    removeDirectory slice_spoiled_$name
    return [list $status $written $message]
}

set committedSlice [hustl::readFile [file join $root xschem hustl_slice.sch] schematic]

test slice-netlist-cut {a schematic cut off in the middle of a line fails} -body {
    spoiled cut [string range $committedSlice 0 [expr {[string length $committedSlice] / 2}]]
} -match glob -result {1 0 {hustl netlist: xschem failed on hustl_slice: *}}

test slice-netlist-no-ports {a schematic that has lost its port pins fails, naming them} -body {
    spoiled ports [join [lsearch -all -inline -not -regexp [split $committedSlice \n] {^C \{(i|o|io)pin\.sym\}}] \n]
} -match glob -result {1 0 {*symbol pin: S0_0 not in schematic*}}

test slice-netlist-unknown-cell {a schematic that names a cell with no symbol fails, naming it} -body {
    spoiled symbol [string map {hustl_mux4.sym hustl_mux9.sym} $committedSlice]
} -match glob -result {1 0 {*Symbol not found: hustl_mux9.sym*}}

removeDirectory slice_netlist
cleanupTests
