#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# tinv_disable.tcl   hustl_tinv disable arc against its Liberty
# ----------------------------------------------------------------
namespace eval crosscheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pullOhms  50e3
    variable tolerance 0.10
}

# ================================================================
# Liberty reader
# ================================================================

proc crosscheck::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\r?\n} $text { } text
    set tokens {}
    set last 0
    foreach span [regexp -all -indices -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text] {
        lassign $span first end
        if {[string trim [string range $text $last [expr {$first - 1}]]] ne ""} {
            error "Liberty: unreadable text near \"[string range $text $last [expr {$last + 30}]]\""
        }
        lappend tokens [string range $text $first $end]
        set last [expr {$end + 1}]
    }
    if {[string trim [string range $text $last end]] ne ""} {
        error "Liberty: unreadable text near \"[string range $text $last [expr {$last + 30}]]\""
    }
    return $tokens
}

proc crosscheck::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# Statements become {group TYPE ARGS CHILDREN}, {attr NAME VALUE}
# or {complex NAME ARGS}.
proc crosscheck::statements {tokens indexVar closing} {
    upvar 1 $indexVar index
    set nodes {}
    set count [llength $tokens]
    while {1} {
        if {$index >= $count} {
            if {$closing} {
                error "Liberty: file ends inside a group"
            }
            return $nodes
        }
        set name [lindex $tokens $index]
        if {$name eq "\}"} {
            if {!$closing} {
                error "Liberty: unmatched \}"
            }
            incr index
            return $nodes
        }
        if {$name eq ";"} {
            incr index
            continue
        }
        if {[string match {[(){}:,]} $name]} {
            error "Liberty: unexpected \"$name\""
        }
        incr index
        set next [lindex $tokens $index]
        if {$next eq ":"} {
            incr index
            set value [lindex $tokens $index]
            if {$index >= $count || [string match {[(){}:;,]} $value]} {
                error "Liberty: attribute $name has no value"
            }
            incr index
            lappend nodes [list attr $name [unquote $value]]
        } elseif {$next eq "("} {
            incr index
            set arguments {}
            while {1} {
                if {$index >= $count} {
                    error "Liberty: file ends inside the arguments of $name"
                }
                set token [lindex $tokens $index]
                incr index
                if {$token eq ")"} break
                if {$token eq ","} continue
                if {[string match {[(){}:;]} $token]} {
                    error "Liberty: unexpected \"$token\" in the arguments of $name"
                }
                lappend arguments [unquote $token]
            }
            if {[lindex $tokens $index] eq "\{"} {
                incr index
                lappend nodes [list group $name $arguments [statements $tokens index 1]]
            } else {
                lappend nodes [list complex $name $arguments]
            }
        } else {
            error "Liberty: statement $name is neither an attribute nor a group"
        }
    }
}

proc crosscheck::parse {text} {
    set index 0
    set top [statements [tokens $text] index 0]
    if {[llength $top] != 1 || [lindex $top 0 0] ne "group" || [lindex $top 0 1] ne "library"} {
        error "Liberty: expected exactly one library group"
    }
    return [lindex $top 0]
}

proc crosscheck::readLiberty {path} {
    if {![file exists $path]} {
        error "Liberty $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text]
}

proc crosscheck::groups {node type {argument *}} {
    set found {}
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $type
                && [string match $argument [lindex $child 2 0]]} {
            lappend found $child
        }
    }
    return $found
}

proc crosscheck::attribute {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "attr" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    error "Liberty: [lindex $node 1] [lindex $node 2] has no $name"
}

proc crosscheck::complexArguments {node name} {
    foreach child [lindex $node 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    return {}
}

proc crosscheck::one {found what} {
    if {[llength $found] != 1} {
        error "Liberty: expected exactly one $what, found [llength $found]"
    }
    return [lindex $found 0]
}

proc crosscheck::numbers {arguments what} {
    set values {}
    foreach argument $arguments {
        foreach word [split [string map {, " "} $argument]] {
            if {$word eq ""} continue
            if {![string is double -strict $word]} {
                error "Liberty: $what holds \"$word\", which is no number"
            }
            lappend values [expr {double($word)}]
        }
    }
    return $values
}

# ================================================================
# Units and the disable tables
# ================================================================

proc crosscheck::timeUnit {library} {
    set text [attribute $library time_unit]
    set scale {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12}
    if {![regexp {^(1|10|100)(s|ms|us|ns|ps)$} $text - count unit]} {
        error "Liberty: time_unit \"$text\" is not understood"
    }
    return [expr {$count * [dict get $scale $unit]}]
}

proc crosscheck::capacitanceUnit {library} {
    set arguments [complexArguments $library capacitive_load_unit]
    set scale {pf 1e-12 ff 1e-15}
    if {[llength $arguments] != 2 || ![string is double -strict [lindex $arguments 0]]
            || ![dict exists $scale [string tolower [lindex $arguments 1]]]} {
        error "Liberty: capacitive_load_unit \"$arguments\" is not understood"
    }
    return [expr {[lindex $arguments 0] * [dict get $scale [string tolower [lindex $arguments 1]]]}]
}

proc crosscheck::table {library timing name} {
    set table [one [groups $timing $name] "$name table"]
    set template [lindex $table 2 0]
    set form [one [groups $library lu_table_template $template] "template $template"]
    foreach variable {variable_1 variable_2} expected {input_net_transition total_output_net_capacitance} {
        if {[attribute $form $variable] ne $expected} {
            error "Liberty: template $template has $variable [attribute $form $variable], expected $expected"
        }
    }
    foreach axis {index_1 index_2} {
        set arguments [complexArguments $table $axis]
        if {![llength $arguments]} {
            set arguments [complexArguments $form $axis]
        }
        set values [numbers $arguments "$name $axis"]
        if {[llength $values] < 3} {
            error "Liberty: $name $axis has [llength $values] points, at least 3 are needed"
        }
        dict set result $axis $values
    }
    set rows {}
    foreach argument [complexArguments $table values] {
        set row [numbers [list $argument] "$name values"]
        if {[llength $row] != [llength [dict get $result index_2]]} {
            error "Liberty: a row of $name has [llength $row] values for [llength [dict get $result index_2]] loads"
        }
        lappend rows $row
    }
    if {[llength $rows] != [llength [dict get $result index_1]]} {
        error "Liberty: $name has [llength $rows] rows for [llength [dict get $result index_1]] transitions"
    }
    dict set result values $rows
    return $result
}

# The middle grid point (third of each index) of the three_state_disable
# arc from S to Y, in seconds and farads.
proc crosscheck::libertyPoint {library {cell hustl_tinv} {pin Y} {related S}} {
    set cellGroup [one [groups $library cell $cell] "cell $cell"]
    set pinGroup [one [groups $cellGroup pin $pin] "pin $pin of $cell"]
    set arcs {}
    foreach timing [groups $pinGroup timing] {
        if {[catch {attribute $timing related_pin} pins] || $pins ne $related} continue
        if {[catch {attribute $timing timing_type} type] || $type ne "three_state_disable"} continue
        lappend arcs $timing
    }
    set timing [one $arcs "three_state_disable timing group of $cell/$pin related to $related"]
    set time [timeUnit $library]
    set capacitance [capacitanceUnit $library]
    set point [dict create voltage [attribute $library nom_voltage] \
                   temperature [attribute $library nom_temperature]]
    foreach name {cell_rise cell_fall} {
        set data [table $library $timing $name]
        if {[dict exists $point transition]} {
            if {[lindex [dict get $data index_1] 2] * $time != [dict get $point transition]
                    || [lindex [dict get $data index_2] 2] * $capacitance != [dict get $point load]} {
                error "Liberty: cell_rise and cell_fall of the disable arc have different grids"
            }
        }
        dict set point transition [expr {[lindex [dict get $data index_1] 2] * $time}]
        dict set point load [expr {[lindex [dict get $data index_2] 2] * $capacitance}]
        dict set point $name [expr {[lindex [dict get $data values] 2 2] * $time}]
    }
    return $point
}

# ================================================================
# Deck
# ================================================================

proc crosscheck::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $text - ports]} {
        error "netlist $netlist has no subcircuit $cell"
    }
    set ports [regexp -all -inline {\S+} $ports]
    foreach port {A S SB Y VPWR VGND} {
        if {$port ni $ports} {
            error "subcircuit $cell in $netlist has no port $port"
        }
    }
    return $ports
}

# Each point gets a pair of cells on its own S and SB ramp: the rise
# copy holds Y low against a pull-up, the fall copy holds Y high
# against a pull-down.
proc crosscheck::deck {netlist corner points} {
    variable pullOhms
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "models $models are missing"
    }
    set ports [ports $netlist hustl_tinv]
    set vdd [dict get $corner vdd]
    set start 1e-10
    set threshold [format %.6g [expr {0.1 * $vdd}]]
    set middle [format %.6g [expr {$vdd / 2.0}]]

    set lines [list \
        "hustl_tinv three_state_disable S to Y, [dict get $corner process] corner" \
        ".lib $models [dict get $corner process]" \
        ".include [file normalize $netlist]" \
        ".temp [dict get $corner temp]" \
        "" \
        "vpwr vpwr 0 $vdd" \
        "vhigh ahigh 0 $vdd" \
        "vlow alow 0 0"]
    set stop 0
    set control {}
    foreach point $points {
        lassign $point name transition load
        set end [format %.6g [expr {$start + $transition / 0.6}]]
        set tail [expr {$end + 0.3 * $pullOhms * ($load + 20e-15) + 300e-12}]
        set stop [expr {max($stop, $tail)}]
        lappend lines "" "* point $name" \
            "vs_$name s_$name 0 pwl(0 $vdd $start $vdd $end 0)" \
            "vsb_$name sb_$name 0 pwl(0 0 $start 0 $end $vdd)"
        foreach edge {rise fall} a {ahigh alow} rail {vpwr 0} {
            set nodes [dict create A $a S s_$name SB sb_$name Y y${edge}_$name VPWR vpwr VGND 0]
            set pins {}
            foreach port $ports {
                if {![dict exists $nodes $port]} {
                    error "subcircuit hustl_tinv has an unexpected port $port"
                }
                lappend pins [dict get $nodes $port]
            }
            lappend lines "x${edge}_$name $pins hustl_tinv" \
                "c${edge}_$name y${edge}_$name 0 [format %.6g $load]" \
                "r${edge}_$name y${edge}_$name $rail $pullOhms"
            set sign [expr {$edge eq "rise" ? "+" : "-"}]
            lappend control \
                "meas tran level_${edge}_$name find v(y${edge}_$name) at=$start" \
                "let edge_${edge}_$name = level_${edge}_$name $sign $threshold" \
                "meas tran delay_${edge}_$name trig v(s_$name) val=$middle fall=1 targ v(y${edge}_$name) val=\$&edge_${edge}_$name $edge=1" \
                "echo crosscheck $name $edge \$&delay_${edge}_$name \$&level_${edge}_$name"
        }
    }
    lappend lines "" ".control" "tran 0.1p [format %.6g $stop] 0 1p" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# ================================================================
# Run and read back
# ================================================================

# Each point and edge gives {delay level}, level being Y just before
# the edge. A delay may be negative on a slow ramp.
proc crosscheck::results {log points} {
    set delays {}
    foreach line [split $log \n] {
        if {![string match crosscheck* $line]} continue
        if {![regexp {^crosscheck\s+(\S+)\s+(rise|fall)\s+(\S+)\s+(\S+)\s*$} $line - name edge delay level]
                || ![string is double -strict $delay] || ![string is double -strict $level]} {
            error "ngspice log line \"$line\" is not understood"
        }
        dict set delays $name $edge [list $delay $level]
    }
    foreach point $points {
        set name [lindex $point 0]
        foreach edge {rise fall} {
            if {![dict exists $delays $name $edge]} {
                error "ngspice log has no $edge delay at point $name"
            }
        }
    }
    return $delays
}

proc crosscheck::simulate {netlist corner points folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set text [deck $netlist $corner $points]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    set handle [open [file join $folder tinv_disable.sp] w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b tinv_disable.sp 2>@1} log]
    cd $here
    set handle [open [file join $folder tinv_disable.log] w]
    puts $handle $log
    close $handle
    if {$failed} {
        error "ngspice failed in $folder, see tinv_disable.log"
    }
    return [results $log $points]
}

# ================================================================
# Comparison
# ================================================================

# Relative error of the Liberty figure against the simulation.
proc crosscheck::compare {simulated liberty {tolerance {}}} {
    if {$tolerance eq ""} {
        set tolerance $::crosscheck::tolerance
    }
    foreach value [list $simulated $liberty] {
        if {![string is double -strict $value]} {
            error "delay \"$value\" is not a number"
        }
    }
    if {$simulated == 0} {
        error "simulated delay is zero, so no relative error can be taken"
    }
    return [expr {abs($liberty - $simulated) <= $tolerance * abs($simulated)}]
}

# A table with its edges swapped passes both comparisons when the two
# edges lie within the tolerance of each other.
proc crosscheck::distinct {rise fall {tolerance {}}} {
    if {$tolerance eq ""} {
        set tolerance $::crosscheck::tolerance
    }
    foreach value [list $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "delay \"$value\" is not a positive number"
        }
    }
    return [expr {abs($rise - $fall) > $tolerance * min($rise, $fall)}]
}

proc crosscheck::check {netlist liberty folder} {
    set point [libertyPoint [readLiberty $liberty]]
    set corner {process tt vdd 1.8 temp 25}
    if {abs([dict get $point voltage] - [dict get $corner vdd]) > 1e-6
            || abs([dict get $point temperature] - [dict get $corner temp]) > 1e-6} {
        error "Liberty $liberty is not at [dict get $corner vdd] V and [dict get $corner temp] C"
    }
    set delays [simulate $netlist $corner \
                    [list [list middle [dict get $point transition] [dict get $point load]]] $folder]
    set report [dict create transition [dict get $point transition] load [dict get $point load]]
    foreach edge {rise fall} {
        set simulated [lindex [dict get $delays middle $edge] 0]
        set table [dict get $point cell_$edge]
        dict set report $edge [list $simulated $table [compare $simulated $table]]
    }
    dict set report distinct [distinct [lindex [dict get $report rise] 0] [lindex [dict get $report fall] 0]]
    return $report
}

# ================================================================
# Command line
# ================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create \
        -netlist [file join $crosscheck::root build extracted hustl_tinv.spice] \
        -liberty [file join $crosscheck::root lib hustl__tt_025C_1v80.lib] \
        -out     [file join $crosscheck::root build crosscheck run]]
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            puts stderr "usage: tinv_disable.tcl ?-netlist FILE? ?-liberty FILE? ?-out DIR?"
            exit 2
        }
        dict set options $key $value
    }
    if {[catch {crosscheck::check [dict get $options -netlist] [dict get $options -liberty] \
                    [dict get $options -out]} report]} {
        puts stderr "tinv_disable: $report"
        exit 1
    }
    puts [format "transition %.4g ns, load %.4g fF" \
              [expr {[dict get $report transition] * 1e9}] [expr {[dict get $report load] * 1e15}]]
    set status 0
    foreach edge {rise fall} {
        lassign [dict get $report $edge] simulated table ok
        puts [format "cell_%s   ngspice %8.2f ps   Liberty %8.2f ps   %s" $edge \
                  [expr {$simulated * 1e12}] [expr {$table * 1e12}] [expr {$ok ? "agrees" : "DIFFERS"}]]
        if {!$ok} {
            set status 1
        }
    }
    if {![dict get $report distinct]} {
        puts "rise and fall lie within the tolerance of each other, so a swapped table would pass"
        set status 1
    }
    exit $status
}
