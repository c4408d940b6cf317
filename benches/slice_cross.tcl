#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# slice_cross.tcl   hand energy and Liberty fo5 of the slice
# ----------------------------------------------------------------
namespace eval slicecross {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # tt model card, first bin of sky130_fd_pr__nfet_01v8 and
    # __pfet_01v8 (F/m2, F/m): oxide from toxe, overlap, zero-bias
    # junction bottom, sidewall and gate-edge sidewall
    variable devices {
        sky130_fd_pr__nfet_01v8 {oxide 8.3249e-3 overlap 2.449068e-10 bottom 1.339749e-3 side 3.673542e-11 edge 2.382328e-10}
        sky130_fd_pr__pfet_01v8 {oxide 8.1633e-3 overlap 5.248925e-11 bottom 7.380194e-4 side 9.888892e-11 edge 2.391550e-10}
    }

    # nets of the e7 select move: the select pins driven up, and the
    # data nets that move one way in each case
    variable risingPins {S7_1 SB7_0}
    variable dataNets   {xm7_gang m7 xt7_gang d7}
    variable portLoad   2e-15
}
lappend auto_path [file join $slicecross::root tcl]
package require hustl

# ================================================================
# Netlist
# ================================================================
# Devices and capacitors of the first subcircuit of a flat netlist.
# Devices are {NAME DRAIN GATE SOURCE BODY MODEL PARAMETERS}.
proc slicecross::readNetlist {path} {
    variable devices
    set text [string map {"\r" ""} [hustl::readFile $path netlist]]
    regsub -all {\n\+} $text { } text
    set inside 0
    set found [dict create devices {} capacitors {} ports {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$inside} {
                error "$path line $number: a subcircuit inside a subcircuit, not a flat netlist"
            }
            set inside 1
            dict set found ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} continue
        switch -glob -- $head {
            x* {
                set parameters {}
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word - key value] || ![string is double -strict $value]} {
                        error "$path line $number: unreadable parameter '$word'"
                    }
                    dict set parameters [string tolower $key] $value
                }
                set model [lindex $words 5]
                if {![dict exists $devices $model]} {
                    error "$path line $number: device model '$model' is not one this calculation knows"
                }
                foreach key {w l ad pd as ps} {
                    if {![dict exists $parameters $key]} {
                        error "$path line $number: device [lindex $words 0] has no $key"
                    }
                }
                dict lappend found devices [list {*}[lrange $words 0 5] $parameters]
            }
            c* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "$path line $number: unreadable capacitor '$line'"
                }
                dict lappend found capacitors [lrange $words 1 3]
            }
            default {
                error "$path line $number: unknown element '$line'"
            }
        }
    }
    if {[llength [dict get $found devices]] == 0} {
        error "$path holds no device"
    }
    return $found
}

# Capacitance of a net (F): the extracted capacitors on it to any
# other net, the gates on it (channel and both overlaps) and the
# diffusions on it (bottom, sidewall and gate edge at zero bias).
proc slicecross::netCapacitance {netlist net} {
    variable devices
    set wire [wiring $netlist $net]
    set gate 0.0
    set junction 0.0
    set seen 0
    foreach device [dict get $netlist devices] {
        lassign $device - drain gateNet source - model parameters
        set card [dict get $devices $model]
        set width [expr {[dict get $parameters w] * 1e-6}]
        set length [expr {[dict get $parameters l] * 1e-6}]
        if {[string equal -nocase $gateNet $net]} {
            set gate [expr {$gate + $width * ($length * [dict get $card oxide] + 2 * [dict get $card overlap])}]
            incr seen
        }
        foreach terminal [list $drain $source] area {ad as} perimeter {pd ps} {
            if {[string equal -nocase $terminal $net]} {
                set junction [expr {$junction + [dict get $parameters $area] * 1e-12 * [dict get $card bottom]
                                    + [dict get $parameters $perimeter] * 1e-6 * [dict get $card side]
                                    + $width * [dict get $card edge]}]
                incr seen
            }
        }
    }
    if {$seen == 0} {
        error "net $net touches no device"
    }
    return [dict create wire $wire gate $gate junction $junction total [expr {$wire + $gate + $junction}]]
}

# ================================================================
# Select energy from C times VDD squared
# ================================================================
# Energy (J) of the e7 select move averaged over both senses: each
# rising select pin takes C * VDD^2 from its driver in both, and each
# data net rises in one sense of the two, so it draws C * VDD^2 / 2 on
# average. Short-circuit current and the partial swings of the stack
# nodes are left out.
proc slicecross::handEnergy {netlistPath vdd} {
    variable risingPins
    variable dataNets
    set netlist [readNetlist $netlistPath]
    set nets {}
    set energy 0.0
    foreach net $risingPins {
        set capacitance [dict get [netCapacitance $netlist $net] total]
        dict set nets $net [list $capacitance 1.0]
        set energy [expr {$energy + $capacitance * $vdd * $vdd}]
    }
    foreach net $dataNets {
        set capacitance [dict get [netCapacitance $netlist $net] total]
        dict set nets $net [list $capacitance 0.5]
        set energy [expr {$energy + 0.5 * $capacitance * $vdd * $vdd}]
    }
    return [dict create energy $energy nets $nets]
}

# ================================================================
# fo5 from the Liberty
# ================================================================
# Extracted capacitors (F) on a net, to any other net. On a cell's pin
# net in the cell's own netlist, it is the part of the slice's net that
# the cell's Liberty already holds.
proc slicecross::wiring {netlist net} {
    set wire 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b value
        if {[string equal -nocase $a $net] || [string equal -nocase $b $net]} {
            set wire [expr {$wire + $value}]
        }
    }
    return $wire
}

# Cells and pins that a slice net drives: {CELL PIN} for every input of
# a multiplexer, tag MUX2 or latch on it.
proc slicecross::receivers {net} {
    set found {}
    foreach element [hustl::slice::elementList] {
        set index [lsearch -exact [hustl::slice::inputs $element] $net]
        if {$index >= 0} {
            lappend found [list [hustl::slice::mux $element] D$index]
        }
        if {$net eq "m$element"} {
            lappend found {hustl_tagmux D0}
        }
        if {$net eq "d$element"} {
            lappend found {hustl_latch D}
        }
    }
    return $found
}

# Load (F) on a slice net driven by a cell's output pin: the slice's
# wiring less what the cells' own netlists hold, the receivers' Liberty
# capacitance, and the bench's port load on Q0, Q6 and Q7.
proc slicecross::load {slice cells liberties net driver} {
    variable portLoad
    set wire [wiring $slice $net]
    lassign $driver cell pin
    set wire [expr {$wire - [wiring [dict get $cells $cell] $pin]}]
    set pins 0.0
    foreach receiver [receivers $net] {
        lassign $receiver cell pin
        set wire [expr {$wire - [wiring [dict get $cells $cell] $pin]}]
        set library [dict get $liberties $cell]
        set capacitance [hustl::compare::libertyNumber [hustl::compare::libertyPin $library $pin] capacitance \
                             "$cell pin $pin"]
        set pins [expr {$pins + $capacitance * 1e-12}]
    }
    if {$wire < 0} {
        error "net $net: the cells' own wiring exceeds the slice's"
    }
    set port [expr {$net in {Q0 Q6 Q7} ? $portLoad : 0.0}]
    return [expr {$wire + $pins + $port}]
}

# One stage: the delay and output transition (ns) of an arc at an input
# transition (ns) and a load (F).
proc slicecross::stage {library output related attributes edge transition load} {
    set what "[dict get $library cell] $related to $output"
    set arc [hustl::compare::libertyFind [hustl::compare::libertyPin $library $output] timing {} \
                 [concat [list related_pin $related] $attributes] $what]
    set point [dict create input_net_transition $transition total_output_net_capacitance [expr {$load * 1e12}]]
    set delay [hustl::compare::at [hustl::compare::libertyTable $library $arc cell_$edge $what] $point $what]
    set slope [hustl::compare::at [hustl::compare::libertyTable $library $arc ${edge}_transition $what] $point $what]
    return [list $delay $slope]
}

# Cells' netlists and Liberty groups of the slice.
proc slicecross::library {libertyPath slicePath cellFolder} {
    set cells {}
    set liberties {}
    foreach cell {hustl_latch hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
        dict set cells $cell [readNetlist [file join $cellFolder $cell.spice]]
        dict set liberties $cell [hustl::compare::kitLiberty $libertyPath $cell]
    }
    return [dict create slice [readNetlist $slicePath] cells $cells liberties $liberties]
}

# Arrival (ps) at the net of each stage of a path, one edge throughout,
# from an input transition (ns); a stage is {CELL OUTPUT RELATED
# ATTRIBUTES NET}. Also gives each net's load (fF) and the last
# transition (ns).
proc slicecross::path {library stages edge transition} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is not rise or fall"
    }
    set total 0.0
    set arrivals {}
    foreach entry $stages {
        lassign $entry cell output related attributes net
        set load [load [dict get $library slice] [dict get $library cells] [dict get $library liberties] \
                      $net [list $cell $output]]
        lassign [stage [dict get $library liberties $cell] $output $related $attributes $edge $transition $load] \
            delay transition
        set total [expr {$total + $delay}]
        dict set arrivals $net [expr {$total * 1e3}]
        dict set arrivals ${net}_load_ff [expr {$load * 1e15}]
    }
    dict set arrivals transition $transition
    return $arrivals
}

proc slicecross::selected {count select} {
    set terms {}
    for {set input 0} {$input < $count} {incr input} {
        lappend terms [expr {$input == $select ? "S$input" : "!S$input"}]
    }
    for {set input 0} {$input < $count} {incr input} {
        lappend terms [expr {$input == $select ? "!SB$input" : "SB$input"}]
    }
    return [join $terms &]
}

# fo5 (ps) of one edge of Q7 as the sum of its four stages, and the
# arrival at Q4: latch e4 from GATE_N4 falling at the given transition
# (ns, 20 to 80 percent), the multiplexer and tag MUX2 of e7 from their
# input 0, and latch e7 from D.
proc slicecross::libertyFo5 {libertyPath slicePath cellFolder gateTransition edge} {
    if {$edge ni {rise fall}} {
        error "edge '$edge' is not rise or fall"
    }
    set stages [list \
        {hustl_latch Q GATE_N {timing_type falling_edge} Q4} \
        [list hustl_mux5 Y D0 [list when [selected 5 0]] m7] \
        {hustl_tagmux Y D0 {when !T&TB} d7} \
        {hustl_latch Q D {timing_type combinational} Q7}]
    return [path [library $libertyPath $slicePath $cellFolder] $stages $edge $gateTransition]
}

# ================================================================
# Pulse window from the Liberty
# ================================================================
# The latch's min_pulse_width of GATE_N (ps) at a transition (ns).
proc slicecross::libertyPulse {libertyPath transition} {
    set liberty [hustl::compare::kitLiberty $libertyPath hustl_latch]
    return [expr {[hustl::compare::libertyValue $liberty {pulse GATE_N fall_constraint} \
                       [dict create related_pin_transition $transition]] * 1e3}]
}

# The push's race at one edge of the data: Q0 from GATE_N0 falling, e1's
# multiplexer from its input 0 and its tag MUX2 reach d1, and latch e1
# stores d1 if it arrives a setup time before GATE_N1 rises. Returns
# the pulse (ps) from which data moves two places, with no skew.
proc slicecross::libertyRace {libertyPath slicePath cellFolder gateTransition edge} {
    set library [library $libertyPath $slicePath $cellFolder]
    set stages [list \
        {hustl_latch Q GATE_N {timing_type falling_edge} Q0} \
        [list hustl_mux3 Y D0 [list when [selected 3 0]] m1] \
        {hustl_tagmux Y D0 {when !T&TB} d1}]
    set arrivals [path $library $stages $edge $gateTransition]
    set liberty [dict get $library liberties hustl_latch]
    set setup [hustl::compare::libertyValue $liberty [list constraint D GATE_N setup_rising ${edge}_constraint] \
                   [dict create related_pin_transition $gateTransition \
                        constrained_pin_transition [dict get $arrivals transition]]]
    return [expr {[dict get $arrivals d1] + $setup * 1e3}]
}
