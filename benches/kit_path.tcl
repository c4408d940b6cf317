#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# kit_path.tcl   fo5 path of the kit build from its cells
# ----------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] slicedeck.tcl]

namespace eval kitpath {
    variable root      $slicedeck::root
    variable windowNs  2.0
    variable tailNs    0.1
    variable senses    {rise fall}
    variable tolerance 0.10

    # path nets; every kit instance with a pin on one is in the deck
    variable pathNets  {Q4 n7 m7 tn7 d7 Q7}

    # nets with their extracted capacitance to ground
    variable loadedNets {GATE_N4 Q4 n7 m7 tn7 d7 Q7 n5 n6}

    # Static levels of the other nets during the slice bench's fo5 event.
    # old is the level of Q4 before the event. S5_0 and S6_0 are high
    # because e5 and e6 are closed on CDB with their select left on Q4,
    # so g5_0 and g6_0 drive n5 and n6 from Q4. n3 and n4 are held, as
    # their own gang inputs hold them in the slice.
    variable levels {
        S7_0 hi  TB7 hi  S5_0 hi  S6_0 hi
        T7 lo  GATE_N7 lo
        S3_2 lo  S4_1 lo  S4_4 lo  S5_3 lo  S6_3 lo
        S7_1 lo  S7_2 lo  S7_3 lo  S7_4 lo
        CDB old  Q5 old  Q6 old  DN old  n3 old  n4 old
    }

    # GATE_N4 through two inv_1 from an ideal step, l4's D from a ramp
    variable drivenNets {GATE_N4 d4}
}

# ================================================================
# Net capacitance of the flat extraction
# ================================================================
# A SPICE value with an optional scale factor (F).
proc kitpath::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$} $text - number scale]} {
        error "'$text' is not a capacitance"
    }
    set factor [expr {$scale eq "" ? 1.0 : [dict get $scales [string tolower $scale]]}]
    return [expr {$number * $factor}]
}

# Sum of every capacitor of the kit module on each net (F). A capacitor
# between two nets counts on both, to ground. Node names are compared
# without case, as SPICE does.
proc kitpath::capacitance {netlist nets {module ""}} {
    if {$module eq ""} {
        set module $hustl::kit::module
    }
    set text [string map {"\r" ""} [hustl::readFile $netlist netlist]]
    regsub -all {\n\+} $text { } text
    set sums {}
    set counts {}
    foreach net $nets {
        dict set sums [string tolower $net] 0.0
        dict set counts [string tolower $net] 0
    }
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $module]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $head]} continue
        if {[llength $words] != 4 || [catch {farads [lindex $words 3]} value]} {
            error "$netlist: unreadable capacitor '$line'"
        }
        set ends [lsort -unique [list [string tolower [lindex $words 1]] [string tolower [lindex $words 2]]]]
        foreach end $ends {
            if {[dict exists $sums $end]} {
                dict set sums $end [expr {[dict get $sums $end] + $value}]
                dict incr counts $end
            }
        }
    }
    if {$found == 0} {
        error "$netlist has no subcircuit $module"
    }
    set result {}
    foreach net $nets {
        if {[dict get $counts [string tolower $net]] == 0} {
            error "$netlist puts no capacitor on net $net"
        }
        dict set result $net [dict get $sums [string tolower $net]]
    }
    return $result
}

# ================================================================
# Instances and nodes
# ================================================================
# Kit instances with a pin on the path, in the structural order.
proc kitpath::instances {} {
    variable pathNets
    set found {}
    foreach {name cell pins} [hustl::kit::instances] {
        foreach net [dict values $pins] {
            if {$net in $pathNets} {
                lappend found $name $cell $pins
                break
            }
        }
    }
    return $found
}

# Deck node of a net in one sense; static nets go to the hi and lo
# sources.
proc kitpath::node {sense net} {
    variable pathNets
    variable loadedNets
    variable drivenNets
    variable levels
    if {$sense ni {rise fall}} {
        error "sense '$sense' is not rise or fall"
    }
    if {$net in $pathNets || $net in $loadedNets || $net in $drivenNets} {
        return ${sense}_[string tolower $net]
    }
    if {![dict exists $levels $net]} {
        error "net $net has no place in the path deck"
    }
    set level [dict get $levels $net]
    if {$level eq "old"} {
        set level [expr {$sense eq "rise" ? "lo" : "hi"}]
    }
    return $level
}

# Make target of a file under the project.
proc kitpath::target {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Netlist of each cell from a folder, checked for its subcircuit, and
# the cell's pin order.
proc kitpath::cells {folder names} {
    set found {}
    foreach cell $names {
        set path [file join $folder $cell.spice]
        if {![file exists $path]} {
            error "cell netlist $path is missing (make [target $path])"
        }
        set order [dict get [hustl::subcircuitPorts $path [list $cell]] $cell]
        dict set found $cell [dict create path $path pins $order]
    }
    return $found
}

# Instance line of a cell with a node on each pin; the supplies go to
# vpwr and ground.
proc kitpath::cellLine {name cell nodes cells} {
    set supplies {VPWR vpwr VPB vpwr VGND 0 VNB 0}
    set line x$name
    foreach pin [dict get $cells $cell pins] {
        if {[dict exists $nodes $pin]} {
            append line " " [dict get $nodes $pin]
        } elseif {[dict exists $supplies $pin]} {
            append line " " [dict get $supplies $pin]
        } else {
            error "$cell has a pin $pin that instance $name does not connect"
        }
    }
    return "$line $cell"
}

proc kitpath::instanceLine {name cell pins cells sense} {
    set nodes [dict map {pin net} $pins {node $sense $net}]
    return [cellLine ${sense}_$name $cell $nodes $cells]
}

# ================================================================
# Deck
# ================================================================
# One sense: l4 opens on the old level, closes, its D moves to the new
# level and at the event GATE_N4 falls.
proc kitpath::caseLines {sense cells loads vdd} {
    set driver $slicedeck::driver
    set old [expr {$sense eq "rise" ? 0 : 1}]
    set gate [slicedeck::wave 0 $slicedeck::closeNs 1 $slicedeck::eventNs 0]
    set data [slicedeck::wave $old $slicedeck::tagNs [expr {!$old}]]
    set gateNode [node $sense GATE_N4]
    set lines [list "" "* $sense of Q4 and Q7"]

    # stimulus
    lappend lines "v${gateNode}_s ${gateNode}_s 0 pwl([slicedeck::points $gate $vdd $slicedeck::edgeNs])" \
        [cellLine ${gateNode}_a $driver [dict create A ${gateNode}_s Y ${gateNode}_i] $cells] \
        [cellLine ${gateNode}_b $driver [dict create A ${gateNode}_i Y $gateNode] $cells] \
        "v[node $sense d4] [node $sense d4] 0 pwl([slicedeck::points $data $vdd $slicedeck::rampNs])"

    # path cells and their loads
    foreach {name cell pins} [instances] {
        lappend lines [instanceLine $name $cell $pins $cells $sense]
    }

    # extracted capacitance and the output port's load
    dict for {net value} $loads {
        lappend lines "c${sense}_[string tolower $net] [node $sense $net] 0 [slicedeck::number $value]"
    }
    lappend lines "c${sense}_port_q7 [node $sense Q7] 0 [slicedeck::number $slicedeck::load]"
    return $lines
}

proc kitpath::control {vdd} {
    variable senses
    variable windowNs
    set middle [slicedeck::number [expr {$vdd / 2.0}]]
    set low [slicedeck::number [expr {$vdd * 0.2}]]
    set high [slicedeck::number [expr {$vdd * 0.8}]]
    set event [expr {$slicedeck::eventNs * 1e-9}]
    set from [slicedeck::number [expr {$event - 0.1e-9}]]
    set end [slicedeck::number [expr {$event + $windowNs * 1e-9}]]
    set lines {}
    foreach sense $senses {
        set gate v([node $sense GATE_N4])
        foreach net {Q4 Q7} {
            set probe v([node $sense $net])
            set name [string tolower $net]_$sense
            lappend lines {*}[slicedeck::measure $name \
                "trig $gate val=$middle fall=1 td=$from targ $probe val=$middle $sense=1 td=$from"]
            lappend lines {*}[slicedeck::measure ${name}_start "find $probe at=$from"]
            lappend lines {*}[slicedeck::measure ${name}_end "find $probe at=$end"]
        }
        lappend lines {*}[slicedeck::measure gate_fall_$sense \
            "trig $gate val=$high fall=1 td=$from targ $gate val=$low fall=1 td=$from"]
    }
    return $lines
}

proc kitpath::valueNames {} {
    variable senses
    set names {}
    foreach sense $senses {
        foreach net {q4 q7} {
            lappend names ${net}_$sense ${net}_${sense}_start ${net}_${sense}_end
        }
        lappend names gate_fall_$sense
    }
    return $names
}

proc kitpath::deck {setup cells loads vdd} {
    variable senses
    variable windowNs
    variable tailNs
    set includes [lmap cell [dict keys $cells] {
        string cat ".include \"" [file normalize [dict get $cells $cell path]] "\""
    }]
    set lines [list "* kit path deck: Q4 to Q7 of the kit build from its extracted cells" \
                   {*}$setup {*}$includes \
                   "vvpwr vpwr 0 [slicedeck::number $vdd]" "vhi hi 0 [slicedeck::number $vdd]" "vlo lo 0 0" \
                   ".option method=gear"]
    foreach sense $senses {
        lappend lines {*}[caseLines $sense $cells $loads $vdd]
    }
    set stop [expr {($slicedeck::eventNs + $windowNs + $tailNs) * 1e-9}]
    lappend lines "" ".control" \
        "tran [slicedeck::number $slicedeck::printStep] [slicedeck::number $stop] 0 [slicedeck::number $slicedeck::maxStep]" \
        {*}[control $vdd] "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ================================================================
# Figures
# ================================================================
# Q4 and Q7 must start at the old level and end at the new one, each
# within 10 percent of VDD, so that no delay is read off a latch that
# was not set or a path that did not move.
proc kitpath::figures {values vdd} {
    variable senses
    set figures {}
    foreach sense $senses {
        set new [expr {$sense eq "rise" ? $vdd : 0.0}]
        foreach net {q4 q7} {
            foreach point {start end} want [list [expr {$vdd - $new}] $new] {
                set level [dict get $values ${net}_${sense}_$point]
                if {abs($level - $want) > 0.1 * $vdd} {
                    error "$sense case: [string toupper $net] is at [format %.3f $level] V at the $point,\
                           not at [format %.2f $want] V"
                }
            }
            dict set figures ${net}_${sense}_ps [expr {[dict get $values ${net}_$sense] * 1e12}]
        }
        dict set figures gate_n4_fall_${sense}_ps [expr {[dict get $values gate_fall_$sense] * 1e12}]
    }
    return $figures
}

# Figures at one corner outside signoff: the flat extraction of the kit
# build for the net capacitance, the cells from a folder.
proc kitpath::run {corner netlist cellFolder folder} {
    variable loadedNets
    set conditions [slicedeck::localRun $corner]
    set vdd [dict get $conditions vdd]
    set names [lsort -unique [concat [lmap {- cell -} [instances] {set cell}] $slicedeck::driver]]
    set cells [cells $cellFolder $names]
    set loads [wiring [capacitance $netlist $loadedNets] $cells]
    set log [slicedeck::simulate [deck [dict get $conditions setup] $cells $loads $vdd] $folder kit_path]
    set figures [figures [slicedeck::values $log [valueNames]] $vdd]
    return [dict create figures $figures loads $loads]
}

# The flat extraction holds each cell's own capacitance on its pins,
# and so do the cell netlists in the deck, so each cell's share is
# taken off its net to leave the wiring alone.
proc kitpath::ownCapacitance {cells cell pin} {
    set path [dict get $cells $cell path]
    set total 0.0
    set text [string map {"\r" ""} [hustl::readFile $path "cell netlist"]]
    if {![regexp -nocase "\\.subckt\\s+$cell\\s" $text]} {
        error "$path has no subcircuit $cell"
    }
    if {[catch {capacitance $path [list $pin] $cell} found]} {
        if {[string match "*puts no capacitor*" $found]} {
            return 0.0
        }
        error $found
    }
    return [dict get $found $pin]
}

proc kitpath::wiring {loads cells} {
    foreach {name cell pins} [instances] {
        dict for {pin net} $pins {
            if {![dict exists $loads $net]} continue
            dict set loads $net [expr {[dict get $loads $net] - [ownCapacitance $cells $cell $pin]}]
        }
    }
    dict for {net value} $loads {
        if {$value < 0} {
            error "net $net: the cells' own capacitance exceeds the extracted [format %.3g $value] F"
        }
    }
    return $loads
}

proc kitpath::local {corner netlist folder} {
    variable root
    return [run $corner $netlist [file join $root build extracted] $folder]
}

# ================================================================
# The slice bench's figures
# ================================================================
# The four arrivals that the slice bench prints (ps).
proc kitpath::readBench {path} {
    if {![file exists $path]} {
        error "slice bench figures $path are missing (make [target $path])"
    }
    return [hustl::kit::benchFigures $path {q4_rise_ps q4_fall_ps fo5_rise_ps fo5_fall_ps}]
}

# Share by which a figure departs from the bench's.
proc kitpath::deviation {figure bench} {
    foreach value [list $figure $bench] {
        if {![string is double -strict $value] || $value <= 0} {
            error "'$value' is not a positive time"
        }
    }
    return [expr {($figure - $bench) / $bench}]
}

proc kitpath::within {figure bench} {
    variable tolerance
    return [expr {abs([deviation $figure $bench]) <= $tolerance}]
}

# Rows of deck figure, bench figure, both in ps, deviation and whether
# it is within the tolerance.
proc kitpath::compare {figures bench} {
    set rows {}
    foreach {mine theirs} {q4_rise_ps q4_rise_ps q4_fall_ps q4_fall_ps q7_rise_ps fo5_rise_ps q7_fall_ps fo5_fall_ps} {
        set figure [dict get $figures $mine]
        set reference [dict get $bench $theirs]
        lappend rows [list $mine $figure $theirs $reference [deviation $figure $reference] [within $figure $reference]]
    }
    return $rows
}

# ================================================================
# Report
# ================================================================
proc kitpath::report {result bench} {
    set figures [dict get $result figures]
    set lines {}
    lappend lines "wiring capacitance of each net, the cells' own taken off (fF):"
    dict for {net value} [dict get $result loads] {
        lappend lines [format "  %-8s %8.4f" $net [expr {$value * 1e15}]]
    }
    foreach sense {rise fall} {
        lappend lines [format "GATE_N4 fall at l4, 80 to 20 percent, %s case: %.2f ps" \
                           $sense [dict get $figures gate_n4_fall_${sense}_ps]]
    }
    foreach name {q4_rise_ps q4_fall_ps q7_rise_ps q7_fall_ps} {
        lappend lines [format "%s = %.3f" $name [dict get $figures $name]]
    }
    if {$bench ne ""} {
        lappend lines "against the slice bench:"
        foreach row [compare $figures $bench] {
            lassign $row mine figure theirs reference share ok
            lappend lines [format "  %-11s %9.2f   %-11s %9.2f   %+6.1f %%   %s" \
                               $mine $figure $theirs $reference [expr {$share * 100}] [expr {$ok ? "within" : "outside"}]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: kit_path.tcl deck CORNER NETLIST FOLDER | kit_path.tcl compare CORNER NETLIST FOLDER BENCH"
    if {[catch {
        switch -- [lindex $argv 0] {
            deck {
                if {[llength $argv] != 4} {
                    error $usage
                }
                puts [kitpath::report [kitpath::local {*}[lrange $argv 1 3]] ""]
            }
            compare {
                if {[llength $argv] != 5} {
                    error $usage
                }
                set bench [kitpath::readBench [lindex $argv 4]]
                set result [kitpath::local {*}[lrange $argv 1 3]]
                puts [kitpath::report $result $bench]
                foreach row [kitpath::compare [dict get $result figures] $bench] {
                    if {![lindex $row end]} {
                        error "[lindex $row 0] is outside [expr {round($kitpath::tolerance * 100)}] percent of the bench"
                    }
                }
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "kit path deck: $message"
        exit 1
    }
}
