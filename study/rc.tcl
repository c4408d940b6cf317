# ----------------------------------------------------------------
# rc.tcl   netlists and extraction files of the resistance study
# ----------------------------------------------------------------
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require hustl

namespace eval rcstudy {
    variable units {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
}

proc rcstudy::readText {path what} {
    return [string map {"\r" ""} [hustl::readFile $path $what]]
}

# ================================================================
# SPICE netlists
# ================================================================
# Lines of a netlist with the continuation lines joined to the line
# that they continue.
proc rcstudy::logicalLines {text} {
    regsub -all {\n\+} $text { } text
    return [split $text \n]
}

# Devices in netlist order: {name terminals model parameters}.
proc rcstudy::devices {text what} {
    set devices {}
    foreach line [logicalLines $text] {
        if {![regexp -nocase {^\s*x} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        set first [lsearch -glob $tokens *=*]
        if {$first < 0} {
            set first [llength $tokens]
        }
        if {$first < 3} {
            error "$what: unreadable device '[string trim $line]'"
        }
        lappend devices [list [lindex $tokens 0] [lrange $tokens 1 $first-2] \
                             [lindex $tokens $first-1] [lrange $tokens $first end]]
    }
    return $devices
}

# Nets of our extraction that carry the given names, in any case, in
# a reference netlist of the same layout. signoff extract writes the devices in
# Magic's order, so the names carry over device by device; a device
# whose model or sizes differ stops the transfer.
proc rcstudy::carryNames {ours reference names} {
    set ourDevices [devices $ours "our netlist"]
    set referenceDevices [devices $reference "reference netlist"]
    if {[llength $ourDevices] != [llength $referenceDevices]} {
        error "the reference has [llength $referenceDevices] devices and our extraction [llength $ourDevices]"
    }
    set wantedNames {}
    foreach name $names {
        dict set wantedNames [string tolower $name] $name
    }
    set found {}
    foreach our $ourDevices theirs $referenceDevices {
        lassign $our name ourNodes ourModel ourParameters
        lassign $theirs - theirNodes theirModel theirParameters
        if {$ourModel ne $theirModel || $ourParameters ne $theirParameters
            || [llength $ourNodes] != [llength $theirNodes]} {
            error "device $name differs from the reference ($ourModel $ourParameters against $theirModel $theirParameters)"
        }
        foreach node $ourNodes theirNode $theirNodes {
            if {![dict exists $wantedNames [string tolower $theirNode]]} continue
            set wanted [dict get $wantedNames [string tolower $theirNode]]
            if {[dict exists $found $wanted] && [dict get $found $wanted] ne $node} {
                error "$wanted is on two nets of our extraction, [dict get $found $wanted] and $node"
            }
            dict set found $wanted $node
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no device of the reference touches $name"
        }
    }
    set seen {}
    dict for {name node} $found {
        if {[dict exists $seen $node]} {
            error "$name and [dict get $seen $node] are one net of our extraction ($node)"
        }
        dict set seen $node $name
    }
    return $found
}

# A SPICE value in farads, with or without a scale suffix.
proc rcstudy::farads {value} {
    variable units
    set text [string tolower $value]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma])$} $text - number unit]
        && [string is double -strict $number]} {
        return [expr {$number * [dict get $units $unit]}]
    }
    error "capacitance '$value' is not a number"
}

# Sum of every capacitor of a netlist (F).
proc rcstudy::capacitance {text what} {
    set total 0.0
    set count 0
    foreach line [logicalLines $text] {
        if {![regexp -nocase {^\s*c} $line]} continue
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 4} {
            error "$what: unreadable capacitor '[string trim $line]'"
        }
        if {[catch {farads [lindex $tokens 3]} value]} {
            error "$what: $value in '[string trim $line]'"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "$what has no capacitor"
    }
    return $total
}

# Every capacitor between two nets becomes the same capacitance from
# each of them to ground; capacitors to ground stay.
proc rcstudy::groundCoupling {text ground} {
    set lines {}
    foreach line [logicalLines $text] {
        if {![regexp -nocase {^\s*c} $line]} {
            lappend lines $line
            continue
        }
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] != 4} {
            error "unreadable capacitor '[string trim $line]'"
        }
        lassign $tokens name first second value
        farads $value
        if {$first in [list $ground 0] || $second in [list $ground 0]} {
            lappend lines $line
            continue
        }
        lappend lines "${name}_a $first $ground $value" "${name}_b $second $ground $value"
    }
    return [join $lines \n]
}

# Whether a node of that name is in a netlist, in any case.
proc rcstudy::hasNode {text node} {
    set node [string tolower $node]
    foreach line [logicalLines $text] {
        if {![regexp -nocase {^\s*[xrc]} $line]} continue
        foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string tolower $token] eq $node} {
                return 1
            }
        }
    }
    return 0
}

# ================================================================
# Magic extraction files
# ================================================================
proc rcstudy::unquote {token} {
    return [string trim $token \"]
}

proc rcstudy::number {token what} {
    if {![string is double -strict $token]} {
        error "$what: '$token' is not a number"
    }
    return $token
}

# Capacitance of every net of a .ext file (aF): its own to substrate
# and every coupling capacitor on it, in full.
proc rcstudy::netCapacitance {ext} {
    set substrate ""
    set nets {}
    foreach line [split $ext \n] {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            substrate {
                set substrate [unquote [lindex $tokens 1]]
            }
            node {
                if {[llength $tokens] < 7} {
                    error "unreadable node line '$line'"
                }
                set name [unquote [lindex $tokens 1]]
                dict set nets $name [expr {[dict exists $nets $name] ? [dict get $nets $name] : 0.0}]
                dict set nets $name [expr {[dict get $nets $name] + [number [lindex $tokens 3] "node $name"]}]
            }
        }
    }
    foreach line [split $ext \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "cap"} continue
        if {[llength $tokens] != 4} {
            error "unreadable cap line '$line'"
        }
        set value [number [lindex $tokens 3] "cap line '$line'"]
        foreach token [lrange $tokens 1 2] {
            set name [unquote $token]
            if {$name eq $substrate} continue
            if {![dict exists $nets $name]} {
                error "cap line '$line' names $name, which is no node"
            }
            dict set nets $name [expr {[dict get $nets $name] + $value}]
        }
    }
    if {[dict size $nets] == 0} {
        error "the extraction has no node"
    }
    if {$substrate ne ""} {
        dict set nets $substrate 0.0
    }
    return $nets
}

# Net of a resistor node: its name less the .t<n> or .n<n> that
# extresist adds; Magic's generated names lose their '#' there.
proc rcstudy::netOf {rnode nets} {
    regsub {\.[tn][0-9]+$} $rnode {} base
    foreach name [list $base $base#] {
        if {[dict exists $nets $name]} {
            return $name
        }
    }
    error "resistor node $rnode belongs to no net of the extraction"
}

# The .ext and .res.ext texts with every net's capacitance to ground
# spread over its resistor nodes, in the shares that extresist gave
# them, and no coupling capacitor left. A net without resistor nodes
# keeps the whole of it on its node. extresist computes node
# capacitances of its own and ext2spice writes them besides the
# ordinary ones, which doubled the capacitance of the slice.
proc rcstudy::spread {ext res} {
    set nets [netCapacitance $ext]
    set shares {}
    set lines [split $res \n]
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "rnode"} continue
        if {[llength $tokens] < 4} {
            error "unreadable rnode line '$line'"
        }
        set rnode [unquote [lindex $tokens 1]]
        set net [netOf $rnode $nets]
        set value [number [lindex $tokens 3] "rnode $rnode"]
        if {$value < 0} {
            set value 0.0
        }
        dict lappend shares $net [list $rnode $value]
    }

    set weights {}
    dict for {net list} $shares {
        set sum 0.0
        foreach pair $list {
            set sum [expr {$sum + [lindex $pair 1]}]
        }
        set count [llength $list]
        foreach pair $list {
            lassign $pair rnode value
            dict set weights $rnode [expr {$sum > 0 ? $value / $sum : 1.0 / $count}]
        }
    }

    set newRes {}
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] eq "rnode"} {
            set rnode [unquote [lindex $tokens 1]]
            set total [dict get $nets [netOf $rnode $nets]]
            lset tokens 3 [format %.6g [expr {$total * [dict get $weights $rnode]}]]
            set line [join $tokens]
        }
        lappend newRes $line
    }

    set newExt {}
    foreach line [split $ext \n] {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            cap {
                continue
            }
            node {
                set name [unquote [lindex $tokens 1]]
                set value [expr {[dict exists $shares $name] ? 0.0 : [dict get $nets $name]}]
                lset tokens 3 [format %.6g $value]
                set line [join $tokens]
            }
        }
        lappend newExt $line
    }
    return [list [join $newExt \n] [join $newRes \n]]
}
