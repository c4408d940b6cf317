#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# slice.tcl   writes the hustl_slice and hustl_slice_x3 schematics
# ----------------------------------------------------------------
# tclsh xschem/slice.tcl           both cells, here
# tclsh xschem/slice.tcl FOLDER    both cells, into FOLDER

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require hustl

proc stamp {cell} {
    return "T {$cell   written by xschem/slice.tcl} -400 -340 0 0 0.3 0.3 {}\n"
}

# ----------------------------------------------------------------
# Symbol pins
# ----------------------------------------------------------------

# Pins of a symbol in its own order, each with the centre of its box.
proc symbolPins {text what} {
    set pins {}
    foreach {- x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\w+\}$} $text] {
        if {[dict exists $pins $name]} {
            error "$what has pin $name twice"
        }
        dict set pins $name [list [format %g [expr {($x1 + $x2) / 2.0}]] [format %g [expr {($y1 + $y2) / 2.0}]]]
    }
    if {[dict size $pins] == 0} {
        error "$what has no pins"
    }
    return $pins
}

proc cellPins {cell} {
    global here
    set path [file join $here $cell.sym]
    if {![file exists $path]} {
        error "symbol $path is missing"
    }
    return [symbolPins [hustl::readFile $path symbol] $path]
}

# ----------------------------------------------------------------
# Instances
# ----------------------------------------------------------------

# One instance and a lab_pin on each of its pins. Every pin must have a
# net and every net a pin, so a symbol that gains or loses a pin stops
# the generator instead of leaving a pin open.
proc instance {cell name x y pins nets} {
    global labelIndex
    foreach net [dict keys $nets] {
        if {![dict exists $pins $net]} {
            error "$cell has no pin $net for $name"
        }
    }
    set lines [list "C {$cell.sym} $x $y 0 0 {name=$name}"]
    dict for {pin offset} $pins {
        if {![dict exists $nets $pin]} {
            error "pin $pin of $name ($cell) has no net"
        }
        lassign $offset dx dy
        set flip [expr {$dx > 0 ? "0 1" : "0 0"}]
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] $flip {name=l[incr labelIndex] sig_type=std_logic lab=[dict get $nets $pin]}"
    }
    return $lines
}

proc portPins {ports x y} {
    set lines {}
    set index 0
    foreach port $ports {
        set kind [dict get {input ipin output opin inout iopin} [hustl::slice::direction $port]]
        lappend lines "C {$kind.sym} $x $y 0 0 {name=p[incr index] lab=$port}"
        incr y 20
    }
    return $lines
}

proc header {} {
    return [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
}

# ----------------------------------------------------------------
# Slice
# ----------------------------------------------------------------
proc element {element x} {
    set cell [hustl::slice::mux $element]
    set inputs [hustl::slice::inputs $element]
    set nets [dict create Y m$element VPWR VPWR VGND VGND]
    for {set input 0} {$input < [llength $inputs]} {incr input} {
        dict set nets D$input [lindex $inputs $input]
        dict set nets S$input [hustl::slice::select $element $input]
        dict set nets SB$input [hustl::slice::selectBar $element $input]
    }
    set lines [instance $cell xm$element $x 0 [cellPins $cell] $nets]

    set nets [dict create D0 m$element D1 CDB T T$element TB TB$element Y d$element VPWR VPWR VGND VGND]
    lappend lines {*}[instance hustl_tagmux xt$element [expr {$x + 300}] 0 [cellPins hustl_tagmux] $nets]

    set nets [dict create D d$element GATE_N GATE_N$element Q Q$element VPWR VPWR VGND VGND]
    lappend lines {*}[instance hustl_latch xl$element [expr {$x + 600}] 0 [cellPins hustl_latch] $nets]
    return $lines
}

proc slice {} {
    global labelIndex
    set labelIndex 0
    set lines [header]
    lappend lines "T {hustl_slice   eight stack elements, e0 to e7 from the left} -400 -380 0 0 0.4 0.4 {}"
    foreach element [hustl::slice::elementList] {
        lappend lines {*}[element $element [expr {$element * 900}]]
    }
    lappend lines {*}[portPins [hustl::slice::ports] -400 300]
    return "[join $lines \n]\n[stamp hustl_slice]"
}

# ----------------------------------------------------------------
# Word of three bits
# ----------------------------------------------------------------
# The mirroring of bit 1 belongs to the layout; the schematic only
# shares the control nets and gives each bit its own data nets.
proc word {slicePins} {
    global labelIndex
    set labelIndex 0
    set lines [header]
    lappend lines "T {hustl_slice_x3   three slices on shared control columns, bit 0 on the left} -400 -380 0 0 0.4 0.4 {}"
    set controls [hustl::slice::controlPorts]
    for {set bit 0} {$bit < $hustl::slice::bits} {incr bit} {
        set nets {}
        foreach pin [dict keys $slicePins] {
            if {$pin in $controls || $pin in {VPWR VGND}} {
                dict set nets $pin $pin
            } else {
                dict set nets $pin [hustl::slice::bitPort $bit $pin]
            }
        }
        lappend lines {*}[instance hustl_slice xb$bit [expr {$bit * 600}] 0 $slicePins $nets]
    }
    set top [expr {-20 * [llength [hustl::slice::wordPorts]] / 2}]
    lappend lines {*}[portPins [hustl::slice::wordPorts] -600 $top]
    return "[join $lines \n]\n[stamp hustl_slice_x3]"
}

# ----------------------------------------------------------------
# Symbol
# ----------------------------------------------------------------
proc symbolPin {pin direction y} {
    if {$direction eq "output"} {
        return [list "L 4 60 $y 80 $y {}" "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$pin dir=out}" \
                    "T {$pin} 55 [expr {$y - 7}] 0 1 0.2 0.2 {}"]
    }
    set dir [expr {$direction eq "input" ? "in" : "inout"}]
    return [list "L 4 -80 $y -60 $y {}" "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pin dir=$dir}" \
                "T {$pin} -55 [expr {$y - 7}] 0 0 0.2 0.2 {}"]
}

# Inputs and supplies down the left, outputs down the right. The pins
# are written in port order because xschem takes the .subckt port order
# from the symbol.
proc symbol {cell ports} {
    set left [llength [lsearch -all -not -exact [lmap port $ports {hustl::slice::direction $port}] output]]
    set height [expr {20 * ($left + 1)}]
    set top [expr {-$height / 2}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2\n* $cell.sym   written by xschem/slice.tcl\n}" "G {}" \
                   "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
                   "V {}" "S {}" "E {}"]
    lappend lines "L 4 -60 $top 60 $top {}" "L 4 -60 [expr {-$top}] 60 [expr {-$top}] {}" \
        "L 4 -60 $top -60 [expr {-$top}] {}" "L 4 60 $top 60 [expr {-$top}] {}"
    set leftY [expr {$top + 20}]
    set rightY [expr {$top + 20}]
    foreach port $ports {
        set direction [hustl::slice::direction $port]
        if {$direction eq "output"} {
            lappend lines {*}[symbolPin $port $direction $rightY]
            incr rightY 20
        } else {
            lappend lines {*}[symbolPin $port $direction $leftY]
            incr leftY 20
        }
    }
    lappend lines "T {@symname} -50 [expr {$top - 25}] 0 0 0.3 0.3 {}" "T {@name} -50 [expr {-$top + 5}] 0 0 0.3 0.3 {}"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------
# Main
# ----------------------------------------------------------------
if {[llength $argv] > 1} {
    puts stderr "usage: tclsh xschem/slice.tcl ?FOLDER?"
    exit 1
}
set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]

if {[catch {
    set sliceSymbol [symbol hustl_slice [hustl::slice::ports]]
    set files [dict create \
        hustl_slice.sch    [slice] \
        hustl_slice.sym    $sliceSymbol \
        hustl_slice_x3.sch [word [symbolPins $sliceSymbol hustl_slice.sym]] \
        hustl_slice_x3.sym [symbol hustl_slice_x3 [hustl::slice::wordPorts]]]
} message]} {
    puts stderr "slice.tcl: $message"
    exit 1
}
file mkdir $folder
dict for {name text} $files {
    hustl::writeFile [file join $folder $name] $text
}
