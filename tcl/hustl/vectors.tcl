# ----------------------------------------------------------------
# vectors.tcl   signoff vectors, legal and step_ns of the gangs
# ----------------------------------------------------------------
namespace eval hustl::vectors {
    variable liberty [file join lib hustl__ss_100C_1v60.lib]
    variable gridNs  0.5
}

# The input pins and legs {data select complement} of a gang, from its
# description in cells.tcl.
proc hustl::vectors::gang {cell} {
    set gangs {}
    foreach name [hustl::cells::names] {
        if {[hustl::cells::get $name kind] eq "gang"} {
            lappend gangs $name
        }
    }
    if {$cell ni $gangs} {
        error "cell $cell is not a gang (known: [join $gangs {, }])"
    }
    return [list [hustl::cells::get $cell inputs] [hustl::cells::get $cell legs]]
}

proc hustl::vectors::inputs {cell} {
    return [lindex [gang $cell] 1]
}

proc hustl::vectors::pins {cell} {
    return [lindex [gang $cell] 0]
}

# One select pair high with every complement its inverse, in signoff's syntax.
proc hustl::vectors::legal {cell} {
    if {$cell eq "hustl_tagmux"} {
        inputs $cell
        return "T ^ TB"
    }
    set pairs {}
    set selects {}
    foreach input [inputs $cell] {
        lassign $input - select complement
        lappend pairs "($select ^ $complement)"
        lappend selects $select
    }
    set terms {}
    foreach high $selects {
        lappend terms "([join [lmap select $selects {expr {$select eq $high ? $select : "!$select"}}] { & }])"
    }
    return "[join $pairs { & }] & ([join $terms { | }])"
}

# ----------------------------------------------------------------
# Walk
# ----------------------------------------------------------------
# An Euler trail over arcs {from to}, from start; every arc is used once.
proc hustl::vectors::euler {arcs start} {
    set next [dict create]
    foreach arc [lsort -integer -index 1 [lsort -integer -index 0 $arcs]] {
        dict lappend next [lindex $arc 0] [lindex $arc 1]
    }
    set stack [list $start]
    set trail {}
    while {[llength $stack]} {
        set node [lindex $stack end]
        if {[dict exists $next $node] && [llength [dict get $next $node]]} {
            set rest [lassign [dict get $next $node] to]
            dict set next $node $rest
            lappend stack $to
        } else {
            set stack [lrange $stack 0 end-1]
            lappend trail $node
        }
    }
    if {[llength $trail] != [llength $arcs] + 1} {
        error "no Euler trail from $start over [llength $arcs] arcs"
    }
    return [lreverse $trail]
}

# Steps of the walk over inputs 0 to count-1, each {move K J} or
# {data INPUT LEVEL ...}. All data low, then each input alone high in
# turn, then all high; every ordered select change is made once at each
# of the four levels of its old and new data:
#   all low:        every change except the chain 0 to 1 to ... to count-1
#   input x alone:  x to each other input and back (x high, the other low)
#   between inputs: x goes low while selected, then the chain step x to x+1
#   all high:       every change
# Every data input rises while selected, and every one but the last
# falls too.
proc hustl::vectors::walk {count} {
    set last [expr {$count - 1}]
    set low {}
    set every {}
    for {set k 0} {$k < $count} {incr k} {
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $k} continue
            lappend every [list $k $j]
            if {$j != $k + 1} {
                lappend low [list $k $j]
            }
        }
    }
    set steps {}

    # all low
    set trail [euler $low $last]
    foreach from [lrange $trail 0 end-1] to [lrange $trail 1 end] {
        lappend steps [list move $from $to]
    }

    # each input alone high
    for {set x 0} {$x < $count} {incr x} {
        lappend steps [list data $x 1]
        for {set m 0} {$m < $count} {incr m} {
            if {$m != $x} {
                lappend steps [list move $x $m] [list move $m $x]
            }
        }
        if {$x < $last} {
            lappend steps [list data $x 0] [list move $x [expr {$x + 1}]]
        }
    }

    # all high
    set data {}
    for {set k 0} {$k < $last} {incr k} {
        lappend data $k 1
    }
    lappend steps [list data {*}$data]
    set trail [euler $every $last]
    foreach from [lrange $trail 0 end-1] to [lrange $trail 1 end] {
        lappend steps [list move $from $to]
    }
    return $steps
}

# Pin settings of a step, in port order.
proc hustl::vectors::settings {cell levels} {
    set row {}
    foreach pin [pins $cell] {
        if {[dict exists $levels $pin]} {
            lappend row "$pin=[dict get $levels $pin]"
        }
    }
    return [join $row " "]
}

# Steps that show each select arc and data arc first from the state of
# the characteriser's tables, with the stack nodes of the new input set by
# its own data: its data low before it rises, so that the p-channel node
# is charged, and high before it falls, so that the n-channel node is
# drained. Without this, signoff's replay from the steps before finds the
# node charged by an earlier select and a move 5 to 8 percent faster than
# the table. For input j, with k the next input, the steps are: k
# selected with all data low, Dj high, k to j (Sj rising, Y rising), Dj
# low and high again (the data arc), Dk high and low, j to k (Sj falling,
# Y falling). They start and end with the last input selected and all data
# low, where the walk starts.
proc hustl::vectors::arcSteps {count} {
    set last [expr {$count - 1}]
    set selected $last
    set data [lrepeat $count 0]
    set steps {}
    for {set j 0} {$j < $count} {incr j} {
        set k [expr {($j + 1) % $count}]
        if {$selected != $k} {
            lappend steps [list move $selected $k]
            set selected $k
        }
        set clear {}
        for {set index 0} {$index < $count} {incr index} {
            if {[lindex $data $index]} {
                lappend clear $index 0
                lset data $index 0
            }
        }
        if {[llength $clear]} {
            lappend steps [list data {*}$clear]
        }
        lappend steps [list data $j 1] [list move $k $j] [list data $j 0] [list data $j 1] \
            [list data $k 1] [list data $k 0] [list move $j $k]
        lset data $j 1
        set selected $k
    }
    lappend steps [list data {*}[concat {*}[lmap index [lsearch -all $data 1] {list $index 0}]]]
    if {$selected != $last} {
        lappend steps [list move $selected $last]
    }
    return $steps
}

# Rows of a gang: the arc steps, and with full the walk of every select
# change after them.
proc hustl::vectors::rows {cell {full 1}} {
    set inputs [inputs $cell]
    set last [expr {[llength $inputs] - 1}]
    set levels [dict create]
    set k 0
    foreach input $inputs {
        lassign $input - select complement
        dict set levels $select [expr {$k == $last}]
        dict set levels $complement [expr {$k != $last}]
        incr k
    }
    set rows [list "? [settings $cell $levels]"]
    set steps [arcSteps [llength $inputs]]
    if {$full} {
        lappend steps {*}[walk [llength $inputs]]
    }
    foreach step $steps {
        set levels [dict create]
        switch -- [lindex $step 0] {
            move {
                lassign $step - old new
                lassign [lindex $inputs $old] - select complement
                dict set levels $select 0
                dict set levels $complement 1
                lassign [lindex $inputs $new] - select complement
                dict set levels $select 1
                dict set levels $complement 0
            }
            data {
                foreach {k level} [lrange $step 1 end] {
                    dict set levels [lindex $inputs $k 0] $level
                }
            }
        }
        lappend rows [settings $cell $levels]
    }
    return $rows
}

# ----------------------------------------------------------------
# Check of a walk
# ----------------------------------------------------------------
proc hustl::vectors::isLegal {expression levels} {
    regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $expression {$state(\1)} script
    array set state $levels
    if {[catch {expr $script} value]} {
        error "legal '$expression' can't be evaluated: $value"
    }
    return [expr {$value ? 1 : 0}]
}

# Replays rows from all inputs low and returns the counts of rows, select
# changes and data rows. Every row must leave a legal state, a row moves
# either selects or data, a select row moves exactly the old and the new
# pair, and the walk must hold every ordered select change at each level
# of the old and new data and move every data input while it is selected.
proc hustl::vectors::check {cell rows {full 1}} {
    set inputs [inputs $cell]
    set count [llength $inputs]
    set pins [pins $cell]
    set legal [legal $cell]
    set state [dict create]
    foreach pin $pins {
        dict set state $pin 0
    }
    set changes [dict create]
    set arcs [dict create]
    set moved [dict create]
    set selected ""
    set selectRows 0
    set dataRows 0
    set number 0
    foreach row $rows {
        incr number
        set where "$cell row $number ($row)"
        set tokens [split [string trim $row]]
        set free [expr {[lindex $tokens 0] eq "?"}]
        if {$free} {
            if {$number != 1} {
                error "$where: only the first row may be unjudged"
            }
            set tokens [lrange $tokens 1 end]
        } elseif {$number == 1} {
            error "$where: the first row must be '?' and set a legal state"
        }
        set before $state
        set changed {}
        foreach token $tokens {
            if {$token eq ""} continue
            if {![regexp {^([A-Za-z_]\w*)=([01])$} $token - pin level]} {
                error "$where: '$token' is not PIN=0 or PIN=1"
            }
            if {$pin ni $pins} {
                error "$where: $cell has no input $pin"
            }
            if {[dict get $before $pin] != $level} {
                lappend changed $pin
            }
            dict set state $pin $level
        }
        if {![isLegal $legal $state]} {
            error "$where: the inputs are not legal ($legal)"
        }
        set now ""
        for {set k 0} {$k < $count} {incr k} {
            if {[dict get $state [lindex $inputs $k 1]]} {
                set now $k
            }
        }
        if {$free} {
            set selected $now
            continue
        }
        if {[llength $changed] == 0} {
            error "$where: the row moves nothing"
        }
        set movedData {}
        foreach pin $changed {
            if {$pin in [lmap input $inputs {lindex $input 0}]} {
                lappend movedData $pin
            }
        }
        if {$now == $selected} {
            if {[llength $movedData] != [llength $changed]} {
                error "$where: selects move but the selected input stays"
            }
            incr dataRows
            set pin [lindex $inputs $selected 0]
            if {$pin in $movedData} {
                dict set moved $pin 1
            }
            continue
        }
        if {[llength $movedData]} {
            error "$where: a select change moves data too"
        }
        set pair [lsort -unique [concat [lrange [lindex $inputs $selected] 1 2] [lrange [lindex $inputs $now] 1 2]]]
        if {[lsort $changed] ne $pair} {
            error "$where: a select change must move [join $pair {, }] together"
        }
        incr selectRows
        set old [dict get $state [lindex $inputs $selected 0]]
        set new [dict get $state [lindex $inputs $now 0]]
        dict set changes [list $selected $now $old $new] 1
        set others 0
        for {set k 0} {$k < $count} {incr k} {
            if {$k != $selected && $k != $now} {
                incr others [dict get $state [lindex $inputs $k 0]]
            }
        }
        if {$others == 0 && $old == 0 && $new == 1} {
            dict set arcs [list $now rise] 1
        }
        if {$others == 0 && $old == 1 && $new == 0} {
            dict set arcs [list $selected fall] 1
        }
        set selected $now
    }

    # a short list shows each select arc under its when, with the other
    # data low
    if {!$full} {
        for {set k 0} {$k < $count} {incr k} {
            foreach direction {rise fall} {
                if {![dict exists $arcs [list $k $direction]]} {
                    error "$cell: no select change shows the $direction arc of [lindex $inputs $k 1] with only [lindex $inputs $k 0] high"
                }
            }
        }
        foreach input $inputs {
            if {![dict exists $moved [lindex $input 0]]} {
                error "$cell: [lindex $input 0] is never moved while selected"
            }
        }
        return [dict create rows [llength $rows] select $selectRows data $dataRows]
    }

    for {set k 0} {$k < $count} {incr k} {
        for {set j 0} {$j < $count} {incr j} {
            if {$j == $k} continue
            foreach old {0 1} {
                foreach new {0 1} {
                    if {![dict exists $changes [list $k $j $old $new]]} {
                        set from [lindex $inputs $k 0]
                        set to [lindex $inputs $j 0]
                        error "$cell: the select change from $from to $to with $from=$old $to=$new is missing"
                    }
                }
            }
        }
    }
    foreach input $inputs {
        if {![dict exists $moved [lindex $input 0]]} {
            error "$cell: [lindex $input 0] is never moved while selected"
        }
    }
    return [dict create rows [llength $rows] select $selectRows data $dataRows]
}

# ----------------------------------------------------------------
# Settling time from the Liberty
# ----------------------------------------------------------------
# A table's value at the smallest input transition and the largest load.
proc hustl::vectors::corner {table templates what} {
    lassign $table - name arguments body
    set template [lindex $arguments 0]
    set values [hustl::liberty::select $body complex values]
    if {[llength $values] != 1} {
        error "$what: $name has no values"
    }
    if {[catch {hustl::liberty::numbers [lindex $values 0]} rows]} {
        error "$what: values of $name: $rows"
    }
    if {$template eq "scalar"} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "$what: scalar $name holds more than one value"
        }
        return [lindex $rows 0 0]
    }
    if {![dict exists $templates $template]} {
        error "$what: template '$template' of $name is not in the library"
    }
    set position {}
    foreach number {1 2} {
        set variable [dict get $templates $template variable_$number]
        if {$variable eq ""} {
            set index {0}
        } else {
            set index [hustl::liberty::select $body complex index_$number]
            if {[llength $index] == 0} {
                set index [dict get $templates $template index_$number]
            }
            if {[llength $index] == 0} {
                error "$what: $name has no index_$number"
            }
            if {[catch {lindex [hustl::liberty::numbers [lindex $index 0]] 0} index]} {
                error "$what: index_$number of $name: $index"
            }
        }
        set length($number) [llength $index]
        switch -- $variable {
            "" {
                lappend position 0
            }
            input_net_transition {
                lappend position [lsearch -exact -real $index [tcl::mathfunc::min {*}$index]]
            }
            total_output_net_capacitance {
                lappend position [lsearch -exact -real $index [tcl::mathfunc::max {*}$index]]
            }
            default {
                error "$what: $name is indexed by $variable"
            }
        }
    }
    if {$length(2) == 1 && [llength $rows] == 1 && $length(1) > 1} {
        set rows [lmap value [lindex $rows 0] {list $value}]
    }
    if {[llength $rows] != $length(1) || [lsort -unique [lmap row $rows {llength $row}]] != $length(2)} {
        error "$what: $name is not $length(1) by $length(2) values"
    }
    return [lindex $rows {*}$position]
}

# The slowest settling (delay plus transition) over every arc of a cell,
# as {ns arc}. A disable arc ends at high impedance, so it has no
# transition to add, and constraints are no arcs.
proc hustl::vectors::settling {cell path} {
    set library [lindex [hustl::liberty::select [hustl::liberty::parse \
        [hustl::readFile $path Liberty]] group library] 0 3]
    if {$library eq ""} {
        error "$path: no library group"
    }
    set unit [string map {" " ""} [hustl::liberty::attribute $library time_unit]]
    if {$unit ne "1ns"} {
        error "$path: time_unit is '$unit', expected 1ns"
    }
    set templates [dict create]
    foreach group [hustl::liberty::select $library group lu_table_template] {
        set body [lindex $group 3]
        set entry [dict create]
        foreach number {1 2} {
            dict set entry variable_$number [hustl::liberty::attribute $body variable_$number]
            dict set entry index_$number [hustl::liberty::select $body complex index_$number]
        }
        dict set templates [lindex $group 2 0] $entry
    }
    set cells [hustl::liberty::select $library group cell $cell]
    if {[llength $cells] == 0} {
        error "$path: no cell $cell"
    } elseif {[llength $cells] > 1} {
        error "$path: cell $cell is given [llength $cells] times"
    }

    set slowest ""
    foreach pin [hustl::liberty::select [lindex $cells 0 3] group pin] {
        set output [lindex $pin 2 0]
        foreach timing [hustl::liberty::select [lindex $pin 3] group timing] {
            set body [lindex $timing 3]
            set related [hustl::liberty::attribute $body related_pin]
            set type [hustl::liberty::attribute $body timing_type]
            set what "$path: $cell, arc $related to $output"
            set edges 0
            foreach edge {rise fall} {
                set delays [hustl::liberty::select $body group cell_$edge]
                set transitions [hustl::liberty::select $body group ${edge}_transition]
                if {[llength $delays] == 0} continue
                if {[llength $delays] > 1 || [llength $transitions] > 1} {
                    error "$what: cell_$edge or ${edge}_transition is given twice"
                }
                set settle [corner [lindex $delays 0] $templates $what]
                if {[llength $transitions]} {
                    set settle [expr {$settle + [corner [lindex $transitions 0] $templates $what]}]
                } elseif {$type ne "three_state_disable"} {
                    error "$what: cell_$edge has no ${edge}_transition table"
                }
                if {$slowest eq "" || $settle > [lindex $slowest 0]} {
                    set slowest [list $settle "$related to $output $edge"]
                }
                incr edges
            }
            set constraints [concat [hustl::liberty::select $body group rise_constraint] \
                                 [hustl::liberty::select $body group fall_constraint]]
            if {$edges == 0 && [llength $constraints] == 0} {
                error "$what: no cell_rise or cell_fall table"
            }
        }
    }
    if {$slowest eq ""} {
        error "$path: $cell has no timing arc"
    }
    return $slowest
}

# Twice the slowest settling, rounded up to the grid.
proc hustl::vectors::step {settle} {
    variable gridNs
    set steps [expr {int(ceil(2.0 * $settle / $gridNs - 1e-9))}]
    return [format %.1f [expr {max(1, $steps) * $gridNs}]]
}

# ----------------------------------------------------------------
# TOML block
# ----------------------------------------------------------------
proc hustl::vectors::toml {cell {stepNs ""} {path ""} {full 0}} {
    variable liberty
    if {$path eq ""} {
        set path $liberty
    }
    set rows [rows $cell $full]
    check $cell $rows $full
    if {$stepNs eq ""} {
        set full [expr {[file pathtype $path] eq "relative" ? [hustl::path $path] : $path}]
        lassign [settling $cell $full] settle arc
        set stepNs [step $settle]
        set source "twice the slowest settling in $path ($arc, [format %.4g $settle] ns)"
    } else {
        if {![string is double -strict $stepNs] || $stepNs <= 0} {
            error "step '$stepNs' is not a time in ns"
        }
        set source "a step given on the command line"
    }
    set lines [list "# written by hustl vectors: step_ns is $source" \
                   {[[cell]]} \
                   "name    = \"$cell\"" \
                   "legal   = \"[legal $cell]\"" \
                   "step_ns = $stepNs" \
                   "vectors = \["]
    foreach row $rows {
        lappend lines "    \"$row\","
    }
    lappend lines "\]"
    return [join $lines \n]
}
