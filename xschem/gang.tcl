#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# gang.tcl   writes the gang schematics and their own subcircuits
# ----------------------------------------------------------------
# tclsh xschem/gang.tcl                      the library gangs, here
# tclsh xschem/gang.tcl FOLDER CELL PREFIX G  one gang of G inputs

set here [file dirname [file normalize [info script]]]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    fconfigure $handle -translation lf
    puts -nonewline $handle $text
    close $handle
}

proc stamp {cell} {
    return "T {$cell   written by xschem/gang.tcl} -200 -300 0 0 0.3 0.3 {}\n"
}

# ----------------------------------------------------------------
# Own copies of the tri-state and output inverters
# ----------------------------------------------------------------
proc copies {folder cell prefix} {
    global here
    set map [list W=tinv_ W=${prefix}_ W=ginv_mn\n W=${prefix}_mno\n W=ginv_mp\n W=${prefix}_mpo\n]
    foreach unit {tinv ginv} {
        set text [string map $map [slurp [file join $here hustl_$unit.sch]]]
        regsub {T \{hustl_\w+ } $text "T \{${cell}_$unit " text
        spill [file join $folder ${cell}_$unit.sch] "$text[stamp ${cell}_$unit]"
        set symbol [slurp [file join $here hustl_$unit.sym]]
        regsub {^v \{([^\n]*)\}} $symbol "v \{\\1\n* ${cell}_$unit.sym   copied by xschem/gang.tcl from hustl_$unit.sym\n\}" symbol
        spill [file join $folder ${cell}_$unit.sym] $symbol
    }
}

# ----------------------------------------------------------------
# Gang
# ----------------------------------------------------------------

# Pins of the tinv and ginv symbols, as offsets from the symbol origin.
set tinvPins {A {-80 -40} S {-80 -20} SB {-80 0} Y {80 0} VPWR {-80 20} VGND {-80 40}}
set ginvPins {A {-80 -20} Y {80 -20} VPWR {-80 0} VGND {-80 20}}

proc labels {x y pins nets} {
    global labelIndex
    set lines {}
    foreach {pin offset} $pins {
        lassign $offset dx dy
        set flip [expr {$dx > 0 ? "0 1" : "0 0"}]
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] $flip {name=l[incr labelIndex] sig_type=std_logic lab=[dict get $nets $pin]}"
    }
    return [join $lines \n]
}

# Input k of a multiplexer takes Dk, Sk and SBk; the tag MUX2 takes D0
# while TB is high and D1 while T is high.
proc inputNets {cell count index} {
    if {$cell eq "hustl_tagmux"} {
        return [lindex {{A D0 S TB SB T} {A D1 S T SB TB}} $index]
    }
    return [list A D$index S S$index SB SB$index]
}

proc ports {cell count} {
    if {$cell eq "hustl_tagmux"} {
        return {D0 D1 T TB}
    }
    set inputs {}
    foreach kind {D S SB} {
        for {set index 0} {$index < $count} {incr index} {
            lappend inputs $kind$index
        }
    }
    return $inputs
}

proc gang {folder cell prefix count} {
    global tinvPins ginvPins labelIndex
    set labelIndex 0
    copies $folder $cell $prefix

    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {$cell   gang of $count tri-state inverters on node gang} -200 -340 0 0 0.4 0.4 {}"
    for {set index 0} {$index < $count} {incr index} {
        set y [expr {$index * 160}]
        lappend lines "C {${cell}_tinv.sym} 0 $y 0 0 {name=x$index}"
        set nets [concat [inputNets $cell $count $index] {Y gang VPWR VPWR VGND VGND}]
        lappend lines [labels 0 $y $tinvPins $nets]
    }
    lappend lines "C {${cell}_ginv.sym} 300 0 0 0 {name=xo}"
    lappend lines [labels 300 0 $ginvPins {A gang Y Y VPWR VPWR VGND VGND}]

    set pin 0
    set y -260
    foreach name [ports $cell $count] {
        lappend lines "C {ipin.sym} -300 $y 0 0 {name=p[incr pin] lab=$name}"
        incr y 20
    }
    lappend lines "C {opin.sym} 500 -260 0 0 {name=p[incr pin] lab=Y}"
    lappend lines "C {iopin.sym} 500 -240 0 0 {name=p[incr pin] lab=VPWR}"
    lappend lines "C {iopin.sym} 500 -220 0 0 {name=p[incr pin] lab=VGND}"
    spill [file join $folder $cell.sch] "[join $lines \n]\n[stamp $cell]"
    spill [file join $folder $cell.sym] [symbol $cell [concat [ports $cell $count] Y VPWR VGND]]
}

proc symbolPin {pin direction y} {
    if {$direction eq "out"} {
        return [list "L 4 60 $y 80 $y {}" "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$pin dir=out}" \
                    "T {$pin} 40 [expr {$y - 7}] 0 0 0.2 0.2 {}"]
    }
    return [list "L 4 -80 $y -60 $y {}" "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pin dir=$direction}" \
                "T {$pin} -55 [expr {$y - 7}] 0 0 0.2 0.2 {}"]
}

# A box with the inputs on the left and Y on the right.
proc symbol {cell pins} {
    set inputs [lrange $pins 0 end-3]
    set height [expr {20 * ([llength $inputs] + 2) + 20}]
    set top [expr {-$height / 2}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2\n* $cell.sym   written by xschem/gang.tcl\n}" "G {}" \
                   "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
                   "V {}" "S {}" "E {}"]
    lappend lines "L 4 -60 $top 60 $top {}" "L 4 -60 [expr {-$top}] 60 [expr {-$top}] {}" \
        "L 4 -60 $top -60 [expr {-$top}] {}" "L 4 60 $top 60 [expr {-$top}] {}"
    # xschem takes the port order of the netlist from this pin order
    set y [expr {$top + 20}]
    foreach pin $inputs {
        lappend lines {*}[symbolPin $pin in $y]
        incr y 20
    }
    lappend lines {*}[symbolPin Y out [expr {$top + 20}]]
    foreach pin {VPWR VGND} {
        lappend lines {*}[symbolPin $pin inout $y]
        incr y 20
    }
    lappend lines "T {@symname} -50 [expr {$top - 25}] 0 0 0.3 0.3 {}" "T {@name} -50 [expr {-$top + 5}] 0 0 0.3 0.3 {}"
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------
# Main
# ----------------------------------------------------------------
if {[llength $argv] == 0} {
    foreach {cell prefix count} {hustl_mux3 mux3 3 hustl_mux4 mux4 4 hustl_mux5 mux5 5 hustl_tagmux tagmux 2} {
        gang $here $cell $prefix $count
    }
} elseif {[llength $argv] == 4} {
    lassign $argv folder cell prefix count
    if {![string is integer -strict $count] || $count < 2 || $count > 8} {
        puts stderr "gang.tcl: a gang has 2 to 8 inputs, not '$count'"
        exit 1
    }
    file mkdir $folder
    gang $folder $cell $prefix $count
} else {
    puts stderr "usage: tclsh xschem/gang.tcl ?FOLDER CELL PREFIX COUNT?"
    exit 1
}
