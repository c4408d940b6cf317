#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# select_arc.tcl   one multiplexer select arc against its Liberty
# ----------------------------------------------------------------
namespace eval selectarc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells    {hustl_mux3 3 hustl_mux4 4 hustl_mux5 5}
    variable select   0
    variable relative 0.05
    variable absolute 2e-12

    # stimulus (s, s/F)
    variable start          0.1e-9
    variable settle         0.4e-9
    variable settlePerFarad 3e5
    variable step           2e-12
    variable settled        0.1
}
source [file join $selectarc::root benches tinv_disable.tcl]
source [file join $selectarc::root benches select.tcl]

# ================================================================
# Liberty
# ================================================================

# Literals of a when of the known form: the data pin of the selected
# input high and every other data pin low, as a dict from pin to 0 or 1.
# Anything else returns "".
proc selectarc::knownWhen {when count select} {
    set literals [dict create]
    foreach literal [split [string map {" " ""} $when] &] {
        if {![regexp {^(!?)D(\d+)$} $literal - negation index]
                || $index >= $count || [dict exists $literals $index]} {
            return ""
        }
        dict set literals $index [expr {$negation eq "" ? 1 : 0}]
    }
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $literals $index] || [dict get $literals $index] != ($index == $select)} {
            return ""
        }
    }
    return $literals
}

# The select arc of Sj at the third transition and third load, in
# seconds and farads.
proc selectarc::libertyArc {library cell count select} {
    set related S$select
    set cellGroup [crosscheck::one [crosscheck::groups $library cell $cell] "cell $cell"]
    set pinGroup [crosscheck::one [crosscheck::groups $cellGroup pin Y] "pin Y of $cell"]
    set arcs {}
    set whens {}
    foreach timing [crosscheck::groups $pinGroup timing] {
        if {[catch {crosscheck::attribute $timing related_pin} pins] || $pins ne $related} continue
        if {[catch {crosscheck::attribute $timing when} when]} {
            set when ""
        }
        lappend whens "\"$when\""
        if {[knownWhen $when $count $select] ne ""} {
            lappend arcs $timing
        }
    }
    if {[llength $arcs] == 0} {
        if {[llength $whens] == 0} {
            error "Liberty: $cell/Y has no timing group related to $related"
        }
        error "Liberty: no $related arc of $cell/Y is in a form this check knows\
               (when D$select high and every other D low); when found: [join $whens {, }]"
    }
    set timing [crosscheck::one $arcs "$related timing group of $cell/Y with D$select high and every other D low"]
    if {[crosscheck::attribute $timing timing_sense] ne "positive_unate"} {
        error "Liberty: the $related arc of $cell/Y is [crosscheck::attribute $timing timing_sense],\
               a form this check does not know"
    }
    if {![catch {crosscheck::attribute $timing timing_type} type] && $type ne "combinational"} {
        error "Liberty: the $related arc of $cell/Y is of timing_type $type, a form this check does not know"
    }

    set time [crosscheck::timeUnit $library]
    set capacitance [crosscheck::capacitanceUnit $library]
    set arc [dict create voltage [crosscheck::attribute $library nom_voltage] \
                 temperature [crosscheck::attribute $library nom_temperature]]
    foreach name {cell_rise cell_fall} {
        set data [crosscheck::table $library $timing $name]
        set transition [expr {[lindex [dict get $data index_1] 2] * $time}]
        set load [expr {[lindex [dict get $data index_2] 2] * $capacitance}]
        if {[dict exists $arc transition]
                && ($transition != [dict get $arc transition] || $load != [dict get $arc load])} {
            error "Liberty: cell_rise and cell_fall of the $related arc of $cell have different grids"
        }
        dict set arc transition $transition
        dict set arc load $load
        dict set arc $name [expr {[lindex [dict get $data values] 2 2] * $time}]
    }
    return $arc
}

# ================================================================
# Deck
# ================================================================

proc selectarc::number {value} {
    return [format %.6g $value]
}

# Every old input is moved to the selected one (Y rises) and back
# (Y falls), with the four pins on one ramp.
proc selectarc::moves {count select} {
    set moves {}
    for {set other 0} {$other < $count} {incr other} {
        if {$other == $select} continue
        lappend moves rise $other fall $other
    }
    return $moves
}

proc selectarc::deck {netlists corner transition load} {
    variable select
    variable start
    variable settle
    variable settlePerFarad
    variable step
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "models $models are missing"
    }
    set vdd [dict get $corner vdd]
    set middle [number [expr {$vdd / 2.0}]]
    set end [expr {$start + $transition / 0.6}]
    set stop [expr {$end + $settle + $settlePerFarad * $load}]
    set begin [number $start]
    set finish [number $end]
    set rise "pwl(0 0 $begin 0 $finish $vdd)"
    set fall "pwl(0 $vdd $begin $vdd $finish 0)"

    set lines [list "* select arcs of [join [dict keys $netlists] {, }], [dict get $corner process] corner" \
                   ".lib \"$models\" [dict get $corner process]" ".temp [dict get $corner temp]"]
    dict for {cell netlist} $netlists {
        lappend lines ".include \"[file normalize $netlist]\""
    }
    lappend lines "" "vhi hi 0 $vdd" "vlo lo 0 0"
    set control {}
    dict for {cell netlist} $netlists {
        set count [gang $cell]
        set ports [select::netlistPorts $netlist $cell $cell]
        foreach {edge other} [moves $count $select] {
            set name [string range $cell [string length hustl_] end]_${edge}_$other
            set selected [expr {$edge eq "rise" ? $select : $other}]
            set leaving [expr {$edge eq "rise" ? $other : $select}]
            lappend lines "" "* $cell, S$leaving to S$selected"
            set nets {}
            foreach port $ports {
                switch -- $port {
                    VGND { lappend nets 0 ; continue }
                    VPWR { lappend nets vpwr_$name ; continue }
                    Y    { lappend nets y_$name ; continue }
                }
                regexp {^(D|S|SB)(\d+)$} $port - kind index
                if {$kind eq "D"} {
                    lappend nets [expr {$index == $select ? "hi" : "lo"}]
                } elseif {$index == $selected} {
                    lappend nets [string tolower $port]_$name
                    lappend lines "v[string tolower $port]_$name [string tolower $port]_$name 0\
                                   [expr {$kind eq "S" ? $rise : $fall}]"
                } elseif {$index == $leaving} {
                    lappend nets [string tolower $port]_$name
                    lappend lines "v[string tolower $port]_$name [string tolower $port]_$name 0\
                                   [expr {$kind eq "S" ? $fall : $rise}]"
                } else {
                    lappend nets [expr {$kind eq "S" ? "lo" : "hi"}]
                }
            }
            lappend lines "x$name $nets $cell" "c$name y_$name 0 [number $load]" \
                "vvpwr_$name vpwr_$name 0 $vdd"
            lappend control \
                "meas tran delay_$name trig v(s${select}_$name) val=$middle $edge=1 targ v(y_$name) val=$middle $edge=last" \
                "meas tran level_$name find v(y_$name) at=[number [expr {$stop - 10e-12}]]" \
                "echo @arc $cell $edge $other \$&delay_$name \$&level_$name"
        }
    }
    lappend lines "" ".control" "tran [number $step] [number $stop] 0 [number $step]" {*}$control \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc selectarc::gang {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown multiplexer $cell (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell]
}

# ================================================================
# Run and read back
# ================================================================

# Delay and final Y of every move, by cell, edge and old input.
proc selectarc::results {log cells} {
    variable select
    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M|\mfailed\M|\maborted\M|\mfatal\M} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set results [dict create]
    foreach line [split $log \n] {
        if {![string match @arc* $line]} continue
        if {![regexp {^@arc (\S+) (rise|fall) (\d+) (\S+) (\S+)\s*$} $line - cell edge other delay level]
                || ![string is double -strict $delay] || ![string is double -strict $level]} {
            error "ngspice line \"$line\" is not understood"
        }
        if {[dict exists $results $cell $edge $other]} {
            error "ngspice gave the $edge move of $cell from input $other twice"
        }
        dict set results $cell $edge $other [list $delay $level]
    }
    foreach cell $cells {
        foreach {edge other} [moves [gang $cell] $select] {
            if {![dict exists $results $cell $edge $other]} {
                error "ngspice gave no $edge delay of $cell from input $other"
            }
        }
    }
    return $results
}

proc selectarc::simulate {netlists corner transition load folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set text [deck $netlists $corner $transition $load]
    file mkdir $folder
    select::writeText [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    select::writeText [file join $folder select_arc.sp] $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b select_arc.sp 2>@1} log]
    cd $here
    select::writeText [file join $folder select_arc.log] $log\n
    if {$failed} {
        error "ngspice failed in $folder, see select_arc.log"
    }
    return [results $log [dict keys $netlists]]
}

# Slowest move of one cell and edge: {input delay}. Y must end at the
# new data.
proc selectarc::slowest {moves edge vdd} {
    variable settled
    set target [expr {$edge eq "rise" ? $vdd : 0.0}]
    set pairs {}
    dict for {other figures} $moves {
        lassign $figures delay level
        if {abs($level - $target) > $settled * $vdd} {
            error "the $edge move from input $other leaves Y at $level V"
        }
        lappend pairs $other $delay
    }
    return [select::worst $pairs]
}

# ================================================================
# Comparison
# ================================================================

# The Liberty figure lies within 5 percent or 2 ps of the simulation.
proc selectarc::compare {simulated liberty} {
    variable relative
    variable absolute
    foreach value [list $simulated $liberty] {
        if {![string is double -strict $value]} {
            error "delay \"$value\" is not a number"
        }
    }
    if {$simulated <= 0} {
        error "simulated delay $simulated is not positive"
    }
    return [expr {abs($liberty - $simulated) <= max($relative * $simulated, $absolute)}]
}

# Rise and fall lie further apart than the tolerance, so a table with
# its edges swapped fails the comparison.
proc selectarc::distinct {rise fall} {
    variable relative
    variable absolute
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "delay \"$value\" is not a positive number"
        }
    }
    return [expr {abs($rise - $fall) > max($relative * min($rise, $fall), $absolute)}]
}

# Report of one cell: simulated against Liberty for both edges.
proc selectarc::judge {arc moves vdd} {
    set report [dict create transition [dict get $arc transition] load [dict get $arc load]]
    foreach edge {rise fall} {
        lassign [slowest [dict get $moves $edge] $edge $vdd] other simulated
        set table [dict get $arc cell_$edge]
        dict set report $edge [list $simulated $table [compare $simulated $table] $other]
    }
    dict set report distinct [distinct [lindex [dict get $report rise] 0] [lindex [dict get $report fall] 0]]
    return $report
}

proc selectarc::check {netlists liberty folder} {
    variable select
    set library [crosscheck::readLiberty $liberty]
    set corner {process tt vdd 1.8 temp 25}
    set arcs [dict create]
    dict for {cell netlist} $netlists {
        set arc [libertyArc $library $cell [gang $cell] $select]
        if {abs([dict get $arc voltage] - [dict get $corner vdd]) > 1e-6
                || abs([dict get $arc temperature] - [dict get $corner temp]) > 1e-6} {
            error "Liberty $liberty is not at [dict get $corner vdd] V and [dict get $corner temp] C"
        }
        foreach key {transition load} {
            if {[dict size $arcs] && [dict get $arc $key] != [dict get [lindex [dict values $arcs] 0] $key]} {
                error "Liberty: the select arcs of the multiplexers lie on different grids"
            }
        }
        dict set arcs $cell $arc
    }
    set first [lindex [dict values $arcs] 0]
    set results [simulate $netlists $corner [dict get $first transition] [dict get $first load] $folder]
    set report [dict create]
    dict for {cell arc} $arcs {
        dict set report $cell [judge $arc [dict get $results $cell] [dict get $corner vdd]]
    }
    return $report
}

# ================================================================
# Command line
# ================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create \
        -netlists [file join $selectarc::root build extracted] \
        -liberty  [file join $selectarc::root lib hustl__tt_025C_1v80.lib] \
        -out      [file join $selectarc::root build select_arc]]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr "usage: select_arc.tcl ?-netlists DIR? ?-liberty FILE? ?-out DIR?"
            exit 2
        }
        dict set options $key $value
    }
    set netlists [dict create]
    foreach cell [dict keys $selectarc::cells] {
        dict set netlists $cell [file join [dict get $options -netlists] $cell.spice]
    }
    if {[catch {selectarc::check $netlists [dict get $options -liberty] [dict get $options -out]} report]} {
        puts stderr "select_arc: $report"
        exit 1
    }
    set status 0
    dict for {cell figures} $report {
        puts [format "%s S%d at %.4g ns, %.4g fF" $cell $selectarc::select \
                  [expr {[dict get $figures transition] * 1e9}] [expr {[dict get $figures load] * 1e15}]]
        foreach edge {rise fall} {
            lassign [dict get $figures $edge] simulated table ok other
            puts [format "  cell_%s   ngspice %8.2f ps (from input %d)   Liberty %8.2f ps   %s" $edge \
                      [expr {$simulated * 1e12}] $other [expr {$table * 1e12}] [expr {$ok ? "agrees" : "DIFFERS"}]]
            if {!$ok} {
                set status 1
            }
        }
        if {![dict get $figures distinct]} {
            puts "  rise and fall lie within the tolerance of each other, so a swapped table would pass"
            set status 1
        }
    }
    exit $status
}
