# ----------------------------------------------------------------
# vectors.tcl   signoff vectors, legal and step_ns of the gangs
# ----------------------------------------------------------------
namespace eval hustl::vectors {
    variable stepMinimumNs 1.0
    variable stepGrainNs   0.5
}

# ----------------------------------------------------------------
# Legs of a gang
# ----------------------------------------------------------------

# One leg an input: its data pin, and the pins that are high and low
# while it is selected.
proc hustl::vectors::legs {cell} {
    if {$cell eq "hustl_tagmux"} {
        return {{D0 TB T} {D1 T TB}}
    }
    if {![regexp {^hustl_mux([2-8])$} $cell - count]} {
        error "cell $cell is no gang"
    }
    set legs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend legs [list D$index S$index SB$index]
    }
    return $legs
}

# Pins and levels that select one leg.
proc hustl::vectors::selecting {legs chosen} {
    set levels [dict create]
    foreach leg $legs {
        lassign $leg - high low
        if {$leg ne [lindex $legs $chosen]} {
            lassign [list $low $high] high low
        }
        dict set levels $high 1
        dict set levels $low 0
    }
    return $levels
}

proc hustl::vectors::legal {cell} {
    set legs [legs $cell]
    if {$cell eq "hustl_tagmux"} {
        return "T ^ TB"
    }
    set pairs [lmap leg $legs {format "(%s ^ %s)" [lindex $leg 1] [lindex $leg 2]}]
    set selects [lmap leg $legs {lindex $leg 1}]
    set terms {}
    foreach chosen $selects {
        lappend terms "([join [lmap pin $selects {expr {$pin eq $chosen ? $pin : "!$pin"}}] { & }])"
    }
    return "[join $pairs { & }] & ([join $terms { | }])"
}

# ----------------------------------------------------------------
# Walk
# ----------------------------------------------------------------

# Rows that move every ordered select change with each pair of old and
# new data, and move every data input while it is selected. A row is a
# list of pin and level; the first one sets every pin and is not judged.
# Data pins of inputs that are not selected move in rows of their own,
# so that no select change also moves data.
proc hustl::vectors::walk {cell} {
    set legs [legs $cell]
    set count [llength $legs]
    set wanted [dict create]
    for {set from 0} {$from < $count} {incr from} {
        for {set to 0} {$to < $count} {incr to} {
            if {$from == $to} continue
            foreach old {0 1} {
                foreach new {0 1} {
                    dict set wanted [list $from $to $old $new] 1
                }
            }
        }
    }
    set untoggled [range $count]
    set data [lrepeat $count 0]
    set selected 0

    set first [selecting $legs 0]
    foreach leg $legs {
        dict set first [lindex $leg 0] 0
    }
    set rows [list [list ? {*}$first]]

    # each pass makes one row; the bound only stops a walk that stalls
    for {set pass 0} {$pass < 100 * $count * $count && ([dict size $wanted] > 0 || [llength $untoggled] > 0)} {incr pass} {
        set next [nextLeg $wanted $selected $data $count]
        if {$next ne ""} {
            dict unset wanted [list $selected $next [lindex $data $selected] [lindex $data $next]]
            set moving [moved $legs $next $selected]
            set selected $next
            lappend rows $moving
            continue
        }

        # set the data of the other inputs for moves still wanted from here
        set changes {}
        for {set to 0} {$to < $count} {incr to} {
            if {$to == $selected} continue
            set old [lindex $data $selected]
            foreach new [list [lindex $data $to] [expr {1 - [lindex $data $to]}]] {
                if {[dict exists $wanted [list $selected $to $old $new]]} {
                    if {$new != [lindex $data $to]} {
                        lset data $to $new
                        lappend changes [lindex $legs $to 0] $new
                    }
                    break
                }
            }
        }
        if {[llength $changes] > 0} {
            lappend rows $changes
            continue
        }

        # move the selected input's data, which Y follows
        if {$selected in $untoggled || [wantedFrom $wanted $selected [expr {1 - [lindex $data $selected]}]]} {
            lset data $selected [expr {1 - [lindex $data $selected]}]
            set untoggled [lsearch -all -inline -not $untoggled $selected]
            lappend rows [list [lindex $legs $selected 0] [lindex $data $selected]]
            continue
        }

        # nothing is left from here: go where a move is wanted
        set target ""
        foreach key [dict keys $wanted] {
            set target [lindex $key 0]
            break
        }
        if {$target eq ""} {
            set target [lindex $untoggled 0]
        }
        dict unset wanted [list $selected $target [lindex $data $selected] [lindex $data $target]]
        set moving [moved $legs $target $selected]
        set selected $target
        lappend rows $moving
    }
    if {[dict size $wanted] > 0 || [llength $untoggled] > 0} {
        error "$cell: the walk stalled with [dict size $wanted] select changes left"
    }
    return $rows
}

# The select pins that change from one selected leg to another.
proc hustl::vectors::moved {legs to from} {
    set before [selecting $legs $from]
    set row {}
    dict for {pin level} [selecting $legs $to] {
        if {[dict get $before $pin] != $level} {
            lappend row $pin $level
        }
    }
    return $row
}

proc hustl::vectors::range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

# The first input that a wanted move from the selected one reaches with
# the data as they stand.
proc hustl::vectors::nextLeg {wanted selected data count} {
    for {set to 0} {$to < $count} {incr to} {
        if {$to != $selected && [dict exists $wanted [list $selected $to [lindex $data $selected] [lindex $data $to]]]} {
            return $to
        }
    }
    return ""
}

proc hustl::vectors::wantedFrom {wanted selected old} {
    foreach key [dict keys $wanted] {
        lassign $key from - level
        if {$from == $selected && $level == $old} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------
# Check
# ----------------------------------------------------------------

# Play the rows and return what they miss: every ordered select change
# with each data pair, every data input moved while selected, and legal
# states after every row. Empty when the walk is complete.
proc hustl::vectors::missing {cell rows} {
    set legs [legs $cell]
    set count [llength $legs]
    set state [dict create]
    set seen [dict create]
    set toggled [dict create]
    set illegal {}
    set previous ""
    set index 0
    foreach row $rows {
        incr index
        if {[lindex $row 0] eq "?"} {
            set row [lrange $row 1 end]
        }
        if {[llength $row] % 2 != 0} {
            error "row $index is garbled: $row"
        }
        set before $state
        foreach {pin level} $row {
            if {$level ni {0 1}} {
                error "row $index: pin $pin takes '$level', not 0 or 1"
            }
            dict set state $pin $level
        }
        set chosen [chosen $legs $state]
        if {$chosen eq ""} {
            lappend illegal $index
            set previous ""
            continue
        }
        set data [lindex $legs $chosen 0]
        if {$previous ne "" && $previous != $chosen} {
            set oldData [lindex $legs $previous 0]
            set moved [lmap {pin -} $row {set pin}]
            if {$data ni $moved && $oldData ni $moved} {
                dict set seen [list $previous $chosen [dict get $before $oldData] [dict get $before $data]] 1
            }
        } elseif {$previous ne "" && [dict exists $before $data] && [dict get $before $data] != [dict get $state $data]} {
            dict set toggled $chosen 1
        }
        set previous $chosen
    }

    set missed {}
    if {[llength $illegal] > 0} {
        lappend missed "illegal after rows [join $illegal {, }]"
    }
    for {set from 0} {$from < $count} {incr from} {
        for {set to 0} {$to < $count} {incr to} {
            if {$from == $to} continue
            foreach old {0 1} {
                foreach new {0 1} {
                    if {![dict exists $seen [list $from $to $old $new]]} {
                        lappend missed "select [lindex $legs $from 0] to [lindex $legs $to 0] with data $old to $new"
                    }
                }
            }
        }
    }
    for {set leg 0} {$leg < $count} {incr leg} {
        if {![dict exists $toggled $leg]} {
            lappend missed "[lindex $legs $leg 0] never moves while selected"
        }
    }
    return $missed
}

# The one leg selected by a state, or "" when the state is illegal.
proc hustl::vectors::chosen {legs state} {
    set found {}
    set index 0
    foreach leg $legs {
        lassign $leg - high low
        if {![dict exists $state $high] || ![dict exists $state $low]} {
            return ""
        }
        if {[dict get $state $high] == 1 && [dict get $state $low] == 0} {
            lappend found $index
        }
        incr index
    }
    foreach leg $legs {
        lassign $leg - high low
        if {[dict get $state $high] == [dict get $state $low]} {
            return ""
        }
    }
    return [expr {[llength $found] == 1 ? [lindex $found 0] : ""}]
}

# ----------------------------------------------------------------
# Step from the slow Liberty
# ----------------------------------------------------------------

# The longest settling of the cell at ss: the largest delay plus its
# output transition over the cell's arcs, at the first input transition
# and the last load, twice over and rounded up to the grain.
proc hustl::vectors::step {liberty cell} {
    variable stepMinimumNs
    variable stepGrainNs
    set text [hustl::readFile $liberty Liberty]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "$liberty has no cell $cell"
    }
    set next [string first "\n    cell (" $text [expr {$start + 1}]]
    set body [string range $text $start [expr {$next < 0 ? "end" : $next}]]
    set longest 0
    set tables 0
    set found [dict create]
    foreach {- kind values} [regexp -all -inline {(cell_rise|cell_fall|rise_transition|fall_transition) \("[^"]*"\) \{[^\}]*?values \(([^\)]*)\)} $body] {
        set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {string trim $row \"}]
        if {[llength $rows] == 0} {
            error "$cell: a $kind table of $liberty has no values"
        }
        set value [lindex [::split [lindex $rows 0] ,] end]
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$cell: a $kind table of $liberty holds '$value', not a number"
        }
        dict lappend found $kind $value
        incr tables
    }
    if {$tables == 0} {
        error "$cell: $liberty has no delay table"
    }
    foreach {delay transition} {cell_rise rise_transition cell_fall fall_transition} {
        if {![dict exists $found $delay] || ![dict exists $found $transition]} continue
        foreach time [dict get $found $delay] slew [dict get $found $transition] {
            set longest [expr {max($longest, $time + $slew)}]
        }
    }
    if {$longest <= 0} {
        error "$cell: $liberty gives no settling time"
    }
    set step [expr {ceil(2 * $longest / $stepGrainNs - 1e-9) * $stepGrainNs}]
    return [expr {max($step, $stepMinimumNs)}]
}

# ----------------------------------------------------------------
# TOML
# ----------------------------------------------------------------
proc hustl::vectors::row {row} {
    set words {}
    if {[lindex $row 0] eq "?"} {
        lappend words ?
        set row [lrange $row 1 end]
    }
    foreach {pin level} $row {
        lappend words $pin=$level
    }
    return [join $words " "]
}

proc hustl::vectors::toml {cell liberty} {
    set rows [walk $cell]
    set missed [missing $cell $rows]
    if {[llength $missed] > 0} {
        error "$cell: the walk misses [join $missed {; }]"
    }
    set lines [list "\[\[cell\]\]" "name    = \"$cell\"" "legal   = \"[legal $cell]\""]
    lappend lines "step_ns = [format %g [step $liberty $cell]]"
    lappend lines "vectors = \["
    foreach row $rows {
        lappend lines "    \"[row $row]\","
    }
    lappend lines "\]"
    return [join $lines \n]
}
