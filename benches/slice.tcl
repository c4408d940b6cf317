#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# slice.tcl   slice bench: fo5 cascade, select energy, area
# ----------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] slicedeck.tcl]

namespace eval slicebench {
    variable root       $slicedeck::root
    variable windowNs   2.0
    variable settleNs   3.0
    variable leakNs     0.2
    variable tailNs     0.1
    variable senses     {rise fall}
    variable energyPins {S7_0 SB7_0 S7_1 SB7_1}
    variable cell       hustl_slice
}

# ================================================================
# Cases
# ================================================================
# fo5: e4 holds the first level and Q3 the other, from MF through the
# open tidal zone; e7 stays open on Q4. At the event GATE_N4 falls and
# Q7 follows Q4 through the fan-out-5 lane.
proc slicebench::fo5Case {sense} {
    set first [expr {$sense eq "rise" ? 0 : 1}]
    set plan [dict create cdb $first mf [expr {!$first}] dn $first open {7} \
                  sources {0 mf 1 0 2 0 3 0 4 cdb 5 cdb 6 cdb 7 0} final {4 {0 0} 7 {0 0}}]
    set waves [slicedeck::state $plan]
    return [slicedeck::move $waves GATE_N4 $slicedeck::eventNs 0]
}

# Select energy: e7 holds Q4, its tag MUX2 passes the multiplexer, and
# its select moves from Q4 to Q5, which hold opposite levels (Q4 from MF
# through the open tidal zone, Q5 from CDB). Nothing moves between the
# close and the event. In the rise case Q5 is high, so the multiplexer
# output rises.
proc slicebench::energyCase {sense} {
    set first [expr {$sense eq "rise" ? 0 : 1}]
    set plan [dict create cdb [expr {!$first}] mf $first dn $first open {} \
                  sources {0 mf 1 0 2 0 3 0 4 0 5 cdb 6 cdb 7 0} final {}]
    set waves [slicedeck::state $plan]
    return [slicedeck::selectMove $waves 7 0 1 $slicedeck::eventNs]
}

# The parts of the bench: fo5 and energy; the extraction agreement
# check runs the fo5 part alone.
proc slicebench::cases {{parts {fo5 energy}}} {
    variable senses
    set cases {}
    foreach part $parts {
        foreach sense $senses {
            lappend cases ${part}_$sense [${part}Case $sense]
        }
    }
    return $cases
}

# ================================================================
# Measures
# ================================================================
# The energy window is 2 ns, and Q7 is read 3 ns after the event,
# because the kit build's cascade takes over 2 ns at ss.
proc slicebench::control {build vdd {parts {fo5 energy}}} {
    variable senses
    variable windowNs
    variable settleNs
    variable leakNs
    variable energyPins
    set middle [slicedeck::number [expr {$vdd / 2.0}]]
    set low [slicedeck::number [expr {$vdd * 0.2}]]
    set high [slicedeck::number [expr {$vdd * 0.8}]]
    set event [expr {$slicedeck::eventNs * 1e-9}]
    set from [slicedeck::number [expr {$event - 0.1e-9}]]
    set begin [slicedeck::number $event]
    set end [slicedeck::number [expr {$event + $windowNs * 1e-9}]]
    set settled [slicedeck::number [expr {$event + $settleNs * 1e-9}]]
    set leakFrom [slicedeck::number [expr {$event - $leakNs * 1e-9}]]
    set lines {}
    foreach sense $senses {
        set gate [slicedeck::probe $build fo5_$sense GATE_N4]
        set q7 [slicedeck::probe $build fo5_$sense Q7]
        lappend lines {*}[slicedeck::measure fo5_$sense \
            "trig $gate val=$middle fall=1 td=$from targ $q7 val=$middle $sense=1 td=$from"]
        set q4 [slicedeck::probe $build fo5_$sense Q4]
        lappend lines {*}[slicedeck::measure q4_$sense \
            "trig $gate val=$middle fall=1 td=$from targ $q4 val=$middle $sense=1 td=$from"]
        lappend lines {*}[slicedeck::measure gate_fall_$sense \
            "trig $gate val=$high fall=1 td=$from targ $gate val=$low fall=1 td=$from"]
        lappend lines {*}[slicedeck::measure q7_end_$sense "find $q7 at=$settled"]
        if {"energy" ni $parts} continue

        set instance energy_$sense
        set supply v[slicedeck::net $instance vpwr]
        lappend lines {*}[slicedeck::measure supply_$sense "integ i($supply) from=$begin to=$end"]
        lappend lines {*}[slicedeck::measure leak_$sense "avg i($supply) from=$leakFrom to=$begin"]
        foreach pin $energyPins {
            set source v[slicedeck::net $instance $pin]
            lappend lines {*}[slicedeck::measure pin_${pin}_$sense "integ i($source) from=$begin to=$end"]
        }
        lappend lines {*}[slicedeck::measure m7_start_$sense \
            "find [slicedeck::probe $build $instance m7] at=$from"]
        lappend lines {*}[slicedeck::measure m7_end_$sense \
            "find [slicedeck::probe $build $instance m7] at=$end"]
    }
    return $lines
}

proc slicebench::valueNames {{parts {fo5 energy}}} {
    variable senses
    variable energyPins
    set names {}
    foreach sense $senses {
        lappend names fo5_$sense q4_$sense gate_fall_$sense q7_end_$sense
        if {"energy" ni $parts} continue
        lappend names supply_$sense leak_$sense m7_start_$sense m7_end_$sense
        foreach pin $energyPins {
            lappend names pin_${pin}_$sense
        }
    }
    return $names
}

# ================================================================
# Figures
# ================================================================
# Energy of one case (J): charge drawn from VPWR, and the charge that
# each select pin takes while it is driven up, both times VDD, less the
# leakage over the window. A source's current is positive into its
# plus node, so a supply that delivers reads negative. A falling pin
# returns charge to its driver's ground and draws nothing.
proc slicebench::energy {values sense vdd} {
    variable windowNs
    variable energyPins
    set drawn [expr {-[dict get $values supply_$sense]}]
    set leak [expr {-[dict get $values leak_$sense] * $windowNs * 1e-9}]
    set pins 0.0
    foreach pin $energyPins {
        set taken [expr {-[dict get $values pin_${pin}_$sense]}]
        if {$taken > 0} {
            set pins [expr {$pins + $taken}]
        }
    }
    return [dict create energy [expr {$vdd * ($drawn + $pins - $leak)}] \
                supply [expr {$vdd * $drawn}] pins [expr {$vdd * $pins}] leak [expr {$vdd * $leak}]]
}

# Worse of the two edges: the greater delay, the first on a tie.
proc slicebench::worse {pairs} {
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value] || $value <= 0} {
            error "delay $name '$value' is not a positive time"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    if {$best eq ""} {
        error "no delay was measured"
    }
    return $best
}

# Every case must end where it should, so that a delay or an energy is
# never read off a move that did not happen.
proc slicebench::checkEnds {values vdd {parts {fo5 energy}}} {
    foreach sense {rise fall} {
        set want [expr {$sense eq "rise" ? $vdd : 0.0}]
        set q7 [dict get $values q7_end_$sense]
        if {abs($q7 - $want) > 0.1 * $vdd} {
            error "fo5 $sense: Q7 ends at [format %.3f $q7] V, not at [format %.2f $want] V"
        }
        if {"energy" ni $parts} continue
        set start [dict get $values m7_start_$sense]
        set end [dict get $values m7_end_$sense]
        if {abs($end - $want) > 0.1 * $vdd || abs($start - ($vdd - $want)) > 0.1 * $vdd} {
            error "energy $sense: m7 moves from [format %.3f $start] V to [format %.3f $end] V"
        }
    }
}

proc slicebench::figures {values vdd {parts {fo5 energy}}} {
    variable senses
    checkEnds $values $vdd $parts
    set figures {}
    set pairs {}
    foreach sense $senses {
        set delay [expr {[dict get $values fo5_$sense] * 1e12}]
        dict set figures fo5_${sense}_ps $delay
        dict set figures q4_${sense}_ps [expr {[dict get $values q4_$sense] * 1e12}]
        lappend pairs $sense $delay
        dict set figures gate_n4_fall_ps [expr {[dict get $values gate_fall_$sense] * 1e12}]
    }
    lassign [worse $pairs] edge delay
    dict set figures fo5_cascade_ps $delay
    dict set figures fo5_edge $edge
    if {"energy" ni $parts} {
        return $figures
    }
    set total 0.0
    foreach sense $senses {
        set parts [energy $values $sense $vdd]
        dict for {part value} $parts {
            dict set figures ${part}_${sense}_fj [expr {$value * 1e15}]
        }
        set total [expr {$total + [dict get $parts energy]}]
    }
    dict set figures energy_select_fj [expr {$total / [llength $senses] * 1e15}]
    return $figures
}

# ================================================================
# Area
# ================================================================
# Bounding box of the top cell of a GDS (um2), read by KLayout.
proc slicebench::area {gds cell} {
    if {![file exists $gds]} {
        error "layout $gds is missing"
    }
    set script [file join $slicedeck::root benches gds_bbox.py]
    if {[catch {exec python3 $script $gds $cell} output]} {
        error "bounding box of $cell in $gds: $output"
    }
    if {![regexp {^bbox (\S+) (\S+) (\S+) (\S+)$} [string trim $output] - x0 y0 x1 y1]
        || ![string is double -strict $x0] || ![string is double -strict $y1]} {
        error "bounding box of $cell in $gds: unreadable '$output'"
    }
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# ================================================================
# Run
# ================================================================
proc slicebench::run {build driverPath setup vdd folder {parts {fo5 energy}}} {
    variable windowNs
    variable settleNs
    variable tailNs
    set stop [expr {$slicedeck::eventNs + max($windowNs, $settleNs) + $tailNs}]
    set text [slicedeck::deck "* slice bench: fo5 cascade and select energy" $setup $build $driverPath \
                  [cases $parts] [control $build $vdd $parts] $stop $vdd]
    set log [slicedeck::simulate $text $folder slice]
    return [figures [slicedeck::values $log [valueNames $parts]] $vdd $parts]
}

proc slicebench::report {figures area} {
    set lines {}
    foreach sense {rise fall} {
        lappend lines [format "fo5 Q7 %-4s %8.2f ps   select energy, m7 %-4s %8.3f fJ (VPWR %.3f, select pins %.3f, leakage %.4f)" \
                           $sense [dict get $figures fo5_${sense}_ps] $sense [dict get $figures energy_${sense}_fj] \
                           [dict get $figures supply_${sense}_fj] [dict get $figures pins_${sense}_fj] \
                           [dict get $figures leak_${sense}_fj]]
    }
    lappend lines "GATE_N4 fall at its pin, 80 to 20 percent: [format %.2f [dict get $figures gate_n4_fall_ps]] ps" \
        "worse fo5 edge: Q7 [dict get $figures fo5_edge]"
    foreach name {q4_rise_ps q4_fall_ps fo5_rise_ps fo5_fall_ps energy_rise_fj energy_fall_fj} {
        lappend lines [format "%s = %.3f" $name [dict get $figures $name]]
    }
    lappend lines [format "fo5_cascade_ps = %.3f" [dict get $figures fo5_cascade_ps]] \
        [format "energy_select_fj = %.3f" [dict get $figures energy_select_fj]] \
        [format "area_um2 = %.4f" $area]
    return [join $lines \n]
}

# The slice against the kit build's bound at the same corner.
proc slicebench::againstKit {figures area corner} {
    variable root
    set row [dict get [hustl::kit::readBound [file join $root kit bound.csv]] $corner]
    return [list \
        [format "fo5_over_kit = %.4f" [expr {[dict get $figures fo5_cascade_ps] / [dict get $row fo5_cascade_ps]}]] \
        [format "energy_over_kit = %.4f" [expr {[dict get $figures energy_select_fj] / [dict get $row energy_select_fj]}]] \
        [format "area_saved_pct = %.3f" [hustl::kit::areaSaved $area [dict get $row area_um2]]]]
}

# One corner under signoff, on the netlist that signoff gives.
proc slicebench::bench {} {
    set run [slicedeck::signoffRun]
    lassign [measure [dict get $run netlist] [dict get $run setup] [dict get $run vdd] [dict get $run folder]] figures area
    return [join [list [report $figures $area] {*}[againstKit $figures $area [slicedeck::environment SIGNOFF_CORNER]]] \n]
}

# One corner outside signoff, on a given netlist.
proc slicebench::local {corner netlist folder} {
    set run [slicedeck::localRun $corner]
    return [measure $netlist [dict get $run setup] [dict get $run vdd] $folder]
}

# The kit build at one corner outside signoff: its flat extraction, and
# the core area of its routed DEF in place of a bounding box.
proc slicebench::kit {corner netlist def folder} {
    set run [slicedeck::localRun $corner]
    set area [hustl::kit::coreArea $def]
    set figures [run [slicedeck::kitBuild $netlist] [slicedeck::projectDriver] \
                     [dict get $run setup] [dict get $run vdd] $folder]
    return [list $figures $area]
}

# The fo5 part alone on a hustl_slice netlist at one corner: the
# extraction agreement check, whose netlist names no multiplexer output.
proc slicebench::fo5 {corner netlist folder} {
    set run [slicedeck::localRun $corner]
    return [run [slicedeck::hustlBuild $netlist] [slicedeck::projectDriver] \
                [dict get $run setup] [dict get $run vdd] $folder fo5]
}

proc slicebench::measure {netlist setup vdd folder} {
    variable root
    variable cell
    set build [slicedeck::hustlBuild $netlist]
    set area [area [file join $root build gds $cell.gds] $cell]
    return [list [run $build [slicedeck::projectDriver] $setup $vdd $folder] $area]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: slice.tcl bench | slice.tcl local|fo5 CORNER NETLIST FOLDER | slice.tcl kit CORNER NETLIST DEF FOLDER"
    if {[catch {
        switch -- [lindex $argv 0] {
            bench {
                if {[llength $argv] != 1} {
                    error $usage
                }
                puts [slicebench::bench]
            }
            local {
                if {[llength $argv] != 4} {
                    error $usage
                }
                lassign [slicebench::local {*}[lrange $argv 1 end]] figures area
                puts [slicebench::report $figures $area]
                puts [join [slicebench::againstKit $figures $area [lindex $argv 1]] \n]
            }
            fo5 {
                if {[llength $argv] != 4} {
                    error $usage
                }
                set figures [slicebench::fo5 {*}[lrange $argv 1 end]]
                foreach name {q4_rise_ps q4_fall_ps fo5_rise_ps fo5_fall_ps fo5_cascade_ps} {
                    puts [format "%s = %.3f" $name [dict get $figures $name]]
                }
            }
            kit {
                if {[llength $argv] != 5} {
                    error $usage
                }
                puts [slicebench::report {*}[slicebench::kit {*}[lrange $argv 1 end]]]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "slice bench: $message"
        exit 1
    }
}
