# ----------------------------------------------------------------
# vectors.tcl   signoff vectors, legal and step_ns of the cells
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

# ================================================================
# Slice cells
# ================================================================
# The margin covers signoff's own input edges, which its help does not
# state, up to twice as slow as the bench's ramps.
namespace eval hustl::vectors {
    variable settleFile   [file join benches slice_settle.txt]
    variable settleMargin 1.25
    variable settleGridNs 0.1
    variable sliceCells   {hustl_slice hustl_slice_x3}
}

proc hustl::vectors::sliceCell {cell} {
    variable sliceCells
    if {$cell ni $sliceCells} {
        error "cell $cell is not a slice cell (known: [join $sliceCells {, }])"
    }
}

# Bits of a cell and the name of a data port in one of them.
proc hustl::vectors::bits {cell} {
    sliceCell $cell
    if {$cell eq "hustl_slice"} {
        return {0}
    }
    set bits {}
    for {set bit 0} {$bit < $hustl::slice::bits} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

proc hustl::vectors::dataPin {cell bit port} {
    if {$cell eq "hustl_slice"} {
        return $port
    }
    return [hustl::slice::bitPort $bit $port]
}

proc hustl::vectors::sliceInputs {cell} {
    sliceCell $cell
    set ports [expr {$cell eq "hustl_slice" ? [hustl::slice::ports] : [hustl::slice::wordPorts]}]
    return [lmap port $ports {
        if {[hustl::slice::direction $port] ne "input"} continue
        set port
    }]
}

# The select or tag-select levels that make an element read a source: an
# input of its multiplexer, or CDB through its tag MUX2.
proc hustl::vectors::sourceLevels {element source} {
    set inputs [hustl::slice::inputs $element]
    if {$source eq "CDB"} {
        return [dict create T$element 1 TB$element 0]
    }
    set index [lsearch -exact $inputs $source]
    if {$index < 0} {
        error "element $element has no input $source (inputs: [join $inputs {, }])"
    }
    set levels [dict create T$element 0 TB$element 1]
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        dict set levels [hustl::slice::select $element $k] [expr {$k == $index}]
        dict set levels [hustl::slice::selectBar $element $k] [expr {$k != $index}]
    }
    return $levels
}

# The source an element reads at the given levels.
proc hustl::vectors::sourceOf {element levels} {
    if {[dict get $levels T$element]} {
        return CDB
    }
    set inputs [hustl::slice::inputs $element]
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        if {[dict get $levels [hustl::slice::select $element $k]]} {
            return [lindex $inputs $k]
        }
    }
    error "element $element has no select high"
}

# ----------------------------------------------------------------
# Plans
# ----------------------------------------------------------------
# A plan is a list of writes {FLAG ELEMENT SOURCE VALUE MOVES}. FLAG is
# ? for an unjudged write, VALUE the level of the data port that the
# write reads (one level a bit), and MOVES holds {ELEMENT SOURCE} select
# changes of closed elements, made in the row where the write opens. A
# first step {= {} {} {} MOVES} sets the start of row 1.

# hustl_slice. The unjudged writes leave 0 1 0 1 0 1 0 1 in e0 to e7,
# so that every step of the push and the pop changes its element. Two
# steps of one operation cannot share a row, because the latch that
# closes reads the one that opens. Each pair is therefore split by
# another write, which is an unused select of e0 or e7, half of the swap
# of e6 and e7 through CDB, or a read that carries a popped level out to
# a port. Writes of one element are kept three writes apart where the
# order allows, so that the second one's select needs no row of its own.
proc hustl::vectors::slicePlan {} {
    return {
        {? 1 CDB 1 {}}
        {? 3 CDB 1 {}}
        {? 0 MF  0 {}}
        {? 7 DN  1 {}}
        {? 2 CDB 0 {}}
        {? 4 CDB 0 {}}
        {? 5 Q7  {} {}}
        {? 6 Q4  {} {}}

        {"" 7 Q6  {} {}}
        {"" 0 Q0  {} {}}
        {"" 6 Q5  {} {}}
        {"" 7 Q7  {} {}}
        {"" 5 Q4  {} {}}
        {"" 6 Q7  {} {}}
        {"" 4 Q3  {} {}}
        {"" 7 CDB 1 {}}
        {"" 3 Q2  {} {}}
        {"" 6 Q4  {} {}}
        {"" 2 Q1  {} {}}
        {"" 7 Q5  {} {}}
        {"" 1 Q0  {} {}}
        {"" 0 MF  1 {}}

        {"" 0 Q1  {} {}}
        {"" 1 Q2  {} {}}
        {"" 0 Q1  {} {}}
        {"" 2 Q3  {} {}}
        {"" 1 Q2  {} {}}
        {"" 3 Q4  {} {}}
        {"" 0 Q1  {} {}}
        {"" 4 Q5  {} {}}
        {"" 2 Q3  {} {}}
        {"" 5 Q6  {} {}}
        {"" 1 Q2  {} {}}
        {"" 6 Q7  {} {}}
        {"" 0 Q1  {} {}}
        {"" 7 DN  1 {}}
        {"" 6 Q5  {} {}}
        {"" 7 Q4  {} {}}
    }
}

# hustl_slice_x3. Every element walks through all of its selects in
# rows where its latch is neither open nor closing, so that every control
# column moves. The bits take different levels at CDB, DN and MF. CDB
# enters e1 and is copied up to e6, so that all eight writes of each bit
# show at its ports once e7 takes DN, the first judged write, because Q6
# or Q7 is unknown before it. Signoff wants two known levels at every
# output, so the writes after it give each bit's Q0, Q6 and Q7 the other
# level.
proc hustl::vectors::wordPlan {} {
    return {
        {= {} {} {} {{0 MF} {1 Q0} {2 Q2} {2 CDB} {3 Q3} {3 CDB} {4 Q4} {4 CDB}
                     {5 Q5} {5 CDB} {6 Q4} {6 CDB} {7 Q4} {7 CDB}}}
        {? 0 MF  {0 1 1} {{2 Q3} {3 Q4} {4 Q5} {5 Q6} {6 Q6} {7 Q5}}}
        {? 1 CDB {1 0 1} {{4 Q6} {5 Q7} {6 Q7} {7 Q6}}}
        {? 2 Q1  {}      {{4 Q7} {7 Q7} {0 Q0}}}
        {? 3 Q2  {}      {{0 Q1} {1 Q1}}}
        {? 4 Q3  {}      {{0 CDB} {1 Q2}}}
        {? 5 Q4  {}      {}}
        {? 6 Q5  {}      {}}
        {"" 7 DN {1 1 0} {}}
        {"" 0 MF {1 0 0} {}}
        {"" 6 CDB {0 1 0} {}}
        {"" 6 CDB {1 0 1} {}}
        {"" 7 DN {0 0 1} {}}
    }
}

# ----------------------------------------------------------------
# Rows of a plan
# ----------------------------------------------------------------
proc hustl::vectors::planStep {step} {
    if {[llength $step] != 5} {
        error "plan step '$step' is not {FLAG ELEMENT SOURCE VALUE MOVES}"
    }
    return $step
}

# Row 1 sets every input. Each element starts on the first source that
# the plan gives it, every GATE_N is high and every data port takes its
# first level. A write's selects move in the row before its latch opens,
# or in a row of their own when that latch is open or closing there, so
# that every latch opens on settled data and no row is slowed by a
# select. A latch that opens on moving selects also passes the old input
# for a moment, which a latch reading its own output would then hold.
# Data moves a row ahead too when no latch that reads it is open or
# closing there. The previous latch closes in the row where the next one
# opens, unless it reads that latch or a data port that moves, and then
# it closes alone.
proc hustl::vectors::pack {cell plan} {
    set inputs [sliceInputs $cell]
    set bits [bits $cell]
    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
    }

    # row 1
    set first [dict create]
    set firstSelect [dict create]
    set start {}
    if {[lindex $plan 0 0] eq "="} {
        set start [lindex $plan 0 4]
        set plan [lrange $plan 1 end]
    }
    foreach step $plan {
        lassign [planStep $step] - element source value moves
        foreach {moved movedSource} [concat [list $element $source] {*}$moves] {
            if {![dict exists $first $moved]} {
                dict set first $moved $movedSource
            }
            if {$movedSource ne "CDB" && ![dict exists $firstSelect $moved]} {
                dict set firstSelect $moved $movedSource
            }
        }
        if {$source in {CDB DN MF}} {
            foreach bit $bits level $value {
                set pin [dataPin $cell $bit $source]
                if {![dict exists $first $pin]} {
                    dict set first $pin $level
                }
            }
        }
    }
    foreach element [hustl::slice::elementList] {
        set select [lindex [hustl::slice::inputs $element] 0]
        if {[dict exists $firstSelect $element]} {
            set select [dict get $firstSelect $element]
        }
        set levels [dict merge $levels [sourceLevels $element $select]]
        if {[dict exists $first $element] && [dict get $first $element] eq "CDB"} {
            set levels [dict merge $levels [sourceLevels $element CDB]]
        }
        dict set levels GATE_N$element 1
    }
    foreach {element source} [concat {*}$start] {
        set levels [dict merge $levels [sourceLevels $element $source]]
    }
    foreach bit $bits {
        foreach port {CDB DN MF} {
            set pin [dataPin $cell $bit $port]
            if {[dict exists $first $pin]} {
                dict set levels $pin [dict get $first $pin]
            }
        }
    }

    # each row is {FLAG CHANGES OPEN CLOSING}: the latch open after the
    # row and the one it closes, each as {ELEMENT SOURCE} or empty
    set rows [list [list ? $levels {} {}]]
    set open {}
    foreach step $plan {
        lassign $step flag element source value moves
        set selects [changed $levels [sourceLevels $element $source]]
        set walk [dict create]
        foreach {moved movedSource} [concat {*}$moves] {
            set walk [dict merge $walk [sourceLevels $moved $movedSource]]
        }
        set data {}
        if {$source in {CDB DN MF}} {
            if {[llength $value] != [llength $bits]} {
                error "plan step '$step' needs one level for each of [llength $bits] bits"
            }
            foreach bit $bits level $value {
                lappend data {*}[changed $levels [dict create [dataPin $cell $bit $source] $level]]
            }
        }
        lassign $open openElement openSource

        # the open latch closes first when it reads this one or its port
        set ports [lsort -unique [lmap {pin level} $data {regsub {^B\d+_} $pin {}}]]
        if {$openElement ne "" && ($openElement == $element || $openSource eq "Q$element"
                                   || $openSource in $ports)} {
            lappend rows [list $openFlag [dict create GATE_N$openElement 1] {} $open]
            dict set levels GATE_N$openElement 1
            set open {}
            lassign {} openElement openSource
        }

        # selects and data one row ahead; row 1 stays as the plan starts
        lassign [lindex $rows end] - lastChanges lastOpen lastClosing
        if {[llength $rows] == 1} {
            set busy [hustl::slice::elementList]
            set reading {CDB DN MF}
        } else {
            set busy [concat [lindex $lastOpen 0] [lindex $lastClosing 0]]
            set reading [concat [lindex $lastOpen 1] [lindex $lastClosing 1]]
        }
        set ahead {}
        set later {}
        foreach {pin level} $selects {
            if {[pinElement $pin] in $busy} {
                lappend later $pin $level
            } else {
                lappend ahead $pin $level
            }
        }
        foreach {pin level} $data {
            if {[regsub {^B\d+_} $pin {}] in $reading} {
                lappend later $pin $level
            } else {
                lappend ahead $pin $level
            }
        }
        if {[llength $ahead]} {
            lset rows end 1 [dict merge $lastChanges $ahead]
            set levels [dict merge $levels $ahead]
        }
        set alone [dict create]
        foreach {pin level} $later {
            if {[pinElement $pin] eq $element} {
                dict set alone $pin $level
            }
        }
        if {[dict size $alone]} {
            lappend rows [list $flag $alone $open {}]
            set levels [dict merge $levels $alone]
            set later [dict remove $later {*}[dict keys $alone]]
        }

        set changes [dict merge [dict create {*}[changed $levels $walk]] [dict create {*}$later GATE_N$element 0]]
        if {$openElement ne ""} {
            dict set changes GATE_N$openElement 1
        }
        lappend rows [list $flag $changes [list $element $source] $open]
        set levels [dict merge $levels $changes]
        set open [list $element $source]
        set openFlag $flag
    }
    return [lmap row $rows {rowText $inputs [lindex $row 1] [lindex $row 0]}]
}

# Pins of a wanted set of levels that differ from the present ones.
proc hustl::vectors::changed {levels wanted} {
    set pins {}
    dict for {pin level} $wanted {
        if {[dict get $levels $pin] != $level} {
            lappend pins $pin $level
        }
    }
    return $pins
}

proc hustl::vectors::pinElement {pin} {
    if {[regexp {^(?:S|SB)(\d+)_\d+$} $pin - element] || [regexp {^(?:T|TB)(\d+)$} $pin - element]} {
        return $element
    }
    return ""
}

proc hustl::vectors::rowText {inputs changes flag} {
    set settings {}
    foreach pin $inputs {
        if {[dict exists $changes $pin]} {
            lappend settings "$pin=[dict get $changes $pin]"
        }
    }
    return [string trim "$flag [join $settings]"]
}

# ----------------------------------------------------------------
# Check of a slice list
# ----------------------------------------------------------------
# Replays rows on the element table, apart from the plan that wrote them.
# Inputs start at 0 and every latch is unknown (x). A write is the level
# that an open latch takes in a row where it opens or its data moves.
# Each write carries the writes that its level came through, so that a
# write is seen when a later port level holds it. Returns a dict of the
# replay: rows, judged rows, writes (each a dict) and the outputs of every
# judged row.
proc hustl::vectors::replay {cell rows} {
    set inputs [sliceInputs $cell]
    set bits [bits $cell]
    set legal [hustl::slice::legal]
    set elements [hustl::slice::elementList]
    set levels [dict create]
    foreach pin $inputs {
        dict set levels $pin 0
    }
    foreach bit $bits {
        foreach element $elements {
            set value($bit,$element) x
            set origin($bit,$element) ""
            set carried($bit,$element) {}
        }
    }
    set writes {}
    set outputs {}
    set prefix {}
    set seen [dict create]
    set judged 0
    set number 0
    foreach row $rows {
        incr number
        set where "$cell row $number"
        set tokens [lsearch -all -inline -not [split [string trim $row]] ""]
        set free [expr {[lindex $tokens 0] eq "?"}]
        if {$free} {
            set tokens [lrange $tokens 1 end]
            if {$judged} {
                error "$where: an unjudged row after a judged one"
            }
        } elseif {$number == 1} {
            error "$where: the first row must be '?' and set every input"
        } else {
            incr judged
        }

        set before $levels
        set named {}
        foreach token $tokens {
            if {![regexp {^([A-Za-z_]\w*)=([01])$} $token - pin level]} {
                error "$where: '$token' is not PIN=0 or PIN=1"
            }
            if {$pin ni $inputs} {
                error "$where: $cell has no input $pin"
            }
            if {$pin in $named} {
                error "$where: $pin is set twice"
            }
            lappend named $pin
            dict set levels $pin $level
        }
        set changed [lmap pin $inputs {
            if {[dict get $before $pin] == [dict get $levels $pin]} continue
            set pin
        }]
        if {[llength $changed] == 0} {
            error "$where: the row moves nothing"
        }

        # latch enables
        set opening {}
        set closing {}
        set open {}
        foreach element $elements {
            set gate GATE_N$element
            if {[dict get $levels $gate] == 0} {
                lappend open $element
            }
            if {$gate in $changed} {
                if {[dict get $levels $gate]} {
                    lappend closing $element
                } else {
                    lappend opening $element
                }
            }
        }
        if {[llength $opening] > 1} {
            error "$where: opens [join [lmap element $opening {string cat GATE_N $element}] { and }] in one row"
        }
        if {[llength $open] > 1} {
            error "$where: leaves [join [lmap element $open {string cat GATE_N $element}] { and }] low together"
        }
        if {![isLegal $legal $levels]} {
            error "$where: the inputs are not legal"
        }
        if {$number == 1 && [llength $open]} {
            error "$where: the first row must leave every GATE_N high"
        }

        # a closing latch must see its data stand still; row 1 closes
        # latches that hold nothing yet
        foreach element [expr {$number == 1 ? {} : $closing}] {
            foreach pin [concat [hustl::slice::controls $element] T$element TB$element] {
                if {$pin in $changed} {
                    error "$where: e$element closes while $pin moves"
                }
            }
            set source [sourceOf $element $levels]
            if {$source in {CDB DN MF}} {
                foreach bit $bits {
                    set pin [dataPin $cell $bit $source]
                    if {$pin in $changed} {
                        error "$where: e$element closes while $pin, which it reads, moves"
                    }
                }
            } elseif {[string range $source 1 end] in $opening} {
                error "$where: e$element closes while e[string range $source 1 end], which it reads, opens"
            }
        }

        # the open latch takes its data
        if {[llength $open]} {
            set element [lindex $open 0]
            set source [sourceOf $element $levels]
            set fresh [expr {$element in $opening}]
            foreach pin [concat [hustl::slice::controls $element] T$element TB$element] {
                if {$pin in $changed} {
                    set fresh 1
                }
            }
            if {$source in {CDB DN MF}} {
                foreach bit $bits {
                    if {[dataPin $cell $bit $source] in $changed} {
                        set fresh 1
                    }
                }
            }
            if {$fresh && $element ni $opening && $source eq "Q$element"} {
                error "$where: e$element is open on its own output while its select moves"
            }
            if {$fresh && $source eq "Q$element"} {
                foreach pin [concat [hustl::slice::controls $element] T$element TB$element] {
                    if {$pin in $changed} {
                        error "$where: e$element opens on its own output while $pin moves"
                    }
                }
            }
            if {$fresh} {
                foreach bit $bits {
                    set id [llength $writes]
                    set others {}
                    foreach input [hustl::slice::inputs $element] {
                        if {$input ne $source} {
                            lappend others [sourceValue $cell $bit $input $levels value]
                        }
                    }
                    set snapshot [dict create]
                    foreach other $elements {
                        dict set snapshot $other [list $value($bit,$other) $origin($bit,$other)]
                    }
                    set level [sourceValue $cell $bit $source $levels value]
                    set write [dict create id $id row $number bit $bit element $element source $source \
                                   value $level old $value($bit,$element) judged [expr {!$free}] \
                                   others $others before $snapshot]
                    if {[string index $source 0] eq "Q"} {
                        set from [string range $source 1 end]
                        set origin($bit,$element) $origin($bit,$from)
                        set carried($bit,$element) [lsort -unique -integer [concat $id $carried($bit,$from)]]
                    } else {
                        set origin($bit,$element) $id
                        set carried($bit,$element) [list $id]
                    }
                    set value($bit,$element) $level
                    lappend writes $write
                }
            }
        }

        # ports of a judged row
        if {!$free} {
            set levelsOut {}
            foreach bit $bits {
                foreach element {0 6 7} {
                    if {$value($bit,$element) eq "x"} {
                        error "$where: [dataPin $cell $bit Q$element] is unknown in a judged row"
                    }
                    lappend levelsOut $value($bit,$element)
                    foreach id $carried($bit,$element) {
                        dict set seen $id 1
                    }
                }
            }
            lappend outputs [list $number $levelsOut]
        } else {
            set prefix [lmap bit $bits {lmap element $elements {set value($bit,$element)}}]
        }
    }
    return [dict create rows [llength $rows] judged $judged writes $writes seen $seen outputs $outputs \
                prefix $prefix]
}

proc hustl::vectors::sourceValue {cell bit source levels valueVar} {
    upvar 1 $valueVar value
    if {$source in {CDB DN MF}} {
        return [dict get $levels [dataPin $cell $bit $source]]
    }
    return $value($bit,[string range $source 1 end])
}

# ----------------------------------------------------------------
# Rules of the slice lists
# ----------------------------------------------------------------
# hustl_slice. The unjudged rows give every element a known level. Every
# judged write changes its element and is seen at a port, and a write of
# an element's own output must differ from another of its inputs instead.
# The list holds a push, a pop and a swap, and writes every select of one
# element of each zone.
proc hustl::vectors::checkSlice {rows} {
    set cell hustl_slice
    set replay [replay $cell $rows]
    set prefix [lindex [dict get $replay prefix] 0]
    if {[llength $prefix] == 0 || "x" in $prefix} {
        error "$cell: the unjudged rows leave an element unknown ([join $prefix { }])"
    }
    set writes [lmap write [dict get $replay writes] {
        if {![dict get $write judged]} continue
        set write
    }]
    if {[llength $writes] == 0} {
        error "$cell: no judged write"
    }
    foreach write $writes {
        dict with write {}
        set what "$cell row $row: e$element from $source"
        if {![dict exists [dict get $replay seen] $id]} {
            error "$what is never seen at Q0, Q6 or Q7"
        }
        if {$source eq "Q$element"} {
            if {[llength [lsearch -all -exact -not $others $value]] == 0} {
                error "$what holds its level while every other input has it too"
            }
        } elseif {$old eq $value} {
            error "$what leaves the element at $value"
        }
    }

    set push [operation $writes {{7 Q6} {6 Q5} {5 Q4} {4 Q3} {3 Q2} {2 Q1} {1 Q0} {0 MF}}]
    if {[llength $push] == 0} {
        error "$cell: no push from e7 down to e0"
    }
    set pop [operation $writes {{0 Q1} {1 Q2} {2 Q3} {3 Q4} {4 Q5} {5 Q6} {6 Q7} {7 DN}}]
    if {[llength $pop] == 0} {
        error "$cell: no pop from e0 up to e7"
    }
    set swap [swap $writes 6 7]
    if {[llength $swap] == 0} {
        error "$cell: no swap of e6 and e7 through CDB"
    }

    set full [fullElements $writes]
    foreach zone {tidal hot} {
        if {[llength [lmap element $full {expr {[hustl::slice::zone $element] eq $zone ? $element : [continue]}}]] == 0} {
            error "$cell: no $zone element has every select written"
        }
    }
    return [dict create rows [dict get $replay rows] judged [dict get $replay judged] writes [llength $writes] \
                push $push pop $pop swap $swap full $full]
}

# Elements written from every input of their multiplexer.
proc hustl::vectors::fullElements {writes} {
    set used [dict create]
    foreach write $writes {
        dict set used [dict get $write element] [dict get $write source] 1
    }
    set full {}
    foreach element [hustl::slice::elementList] {
        set missing [lmap input [hustl::slice::inputs $element] {
            if {[dict exists $used $element $input]} continue
            set input
        }]
        if {[llength $missing] == 0} {
            lappend full $element
        }
    }
    return $full
}

# Rows of the writes that make an operation: each step {ELEMENT SOURCE}
# in order, each writing the level that its source held when the first
# step was made (the last step reads a data port). Empty if there is none.
proc hustl::vectors::operation {writes steps} {
    lassign [lindex $steps 0] firstElement firstSource
    set count [llength $writes]
    for {set start 0} {$start < $count} {incr start} {
        set write [lindex $writes $start]
        if {[dict get $write element] != $firstElement || [dict get $write source] ne $firstSource} continue
        set snapshot [dict get $write before]
        set found {}
        set next $start
        foreach step $steps {
            lassign $step element source
            set match ""
            for {} {$next < $count} {incr next} {
                set candidate [lindex $writes $next]
                if {[dict get $candidate element] == $element && [dict get $candidate source] eq $source} {
                    set match $candidate
                    incr next
                    break
                }
            }
            if {$match eq ""} break
            if {[string index $source 0] eq "Q"} {
                set from [dict get $snapshot [string range $source 1 end]]
                set now [dict get $match before [string range $source 1 end]]
                if {$now ne $from} break
            }
            lappend found [dict get $match row]
        }
        if {[llength $found] == [llength $steps]} {
            return $found
        }
    }
    return {}
}

# Rows of a swap of two elements that hold different levels: one takes
# the other's output, and the other then takes the first one's old level
# from CDB, with no write to either between.
proc hustl::vectors::swap {writes one other} {
    set count [llength $writes]
    for {set index 0} {$index < $count - 1} {incr index} {
        set first [lindex $writes $index]
        foreach {taker giver} [list $one $other $other $one] {
            if {[dict get $first element] != $taker || [dict get $first source] ne "Q$giver"} continue
            lassign [dict get $first before $taker] takerLevel
            lassign [dict get $first before $giver] giverLevel
            if {$takerLevel eq $giverLevel} continue
            for {set next [expr {$index + 1}]} {$next < $count} {incr next} {
                set second [lindex $writes $next]
                if {[dict get $second element] ni [list $one $other]} continue
                if {[dict get $second element] == $giver && [dict get $second source] eq "CDB"
                    && [dict get $second value] eq $takerLevel} {
                    return [list [dict get $first row] [dict get $second row]]
                }
                break
            }
        }
    }
    return {}
}

# hustl_slice_x3. Every control column moves after row 1, every write is
# seen at a port of its bit, every bit reads CDB, DN and MF, and every two
# bits differ at some judged row.
proc hustl::vectors::checkWord {rows} {
    set cell hustl_slice_x3
    set replay [replay $cell $rows]
    set reads [dict create]
    foreach write [dict get $replay writes] {
        dict with write {}
        if {![dict exists [dict get $replay seen] $id]} {
            error "$cell row $row: e$element of bit $bit from $source is never seen at a port"
        }
        dict set reads $bit $source 1
    }
    foreach bit [bits $cell] {
        foreach port {CDB DN MF} {
            if {![dict exists $reads $bit $port]} {
                error "$cell: bit $bit never reads [dataPin $cell $bit $port]"
            }
        }
    }
    set moved [dict create]
    set levels [dict create]
    foreach pin [sliceInputs $cell] {
        dict set levels $pin 0
    }
    foreach row [lrange $rows 0 end] index [lsearch -all [lrange $rows 0 end] *] {
        foreach token [split [string trimleft $row "? "]] {
            if {$token eq ""} continue
            lassign [split $token =] pin level
            if {$index > 0 && [dict get $levels $pin] != $level} {
                dict set moved $pin 1
            }
            dict set levels $pin $level
        }
    }
    foreach pin [hustl::slice::controlPorts] {
        if {![dict exists $moved $pin]} {
            error "$cell: $pin never moves after row 1"
        }
    }
    set bits [bits $cell]
    foreach one $bits {
        foreach other [lrange $bits [expr {$one + 1}] end] {
            set differ 0
            foreach output [dict get $replay outputs] {
                set levelsOut [lindex $output 1]
                if {[lrange $levelsOut [expr {3 * $one}] [expr {3 * $one + 2}]]
                    ne [lrange $levelsOut [expr {3 * $other}] [expr {3 * $other + 2}]]} {
                    set differ 1
                }
            }
            if {!$differ} {
                error "$cell: bits $one and $other show the same levels at every judged row"
            }
        }
    }
    return [dict create rows [dict get $replay rows] judged [dict get $replay judged] \
                writes [llength [dict get $replay writes]]]
}

# ----------------------------------------------------------------
# Step of the slice cells
# ----------------------------------------------------------------
# The figures that benches/slice_settle.tcl writes, as a dict.
proc hustl::vectors::readSettle {path} {
    set figures [dict create]
    set number 0
    foreach line [split [hustl::readFile $path "settling file"] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set rest [string trim [regsub {^\S+} $line {}]]
        dict set figures [lindex [split $line] 0] $rest
    }
    foreach key {netlist corner settle_ns node row} {
        if {![dict exists $figures $key] || [dict get $figures $key] eq ""} {
            error "$path: no $key"
        }
    }
    set settle [dict get $figures settle_ns]
    if {![string is double -strict $settle] || $settle <= 0} {
        error "$path: settle_ns '$settle' is not a time"
    }
    return $figures
}

# The settling times the margin, rounded up to the grid.
proc hustl::vectors::sliceStep {settle} {
    variable settleMargin
    variable settleGridNs
    set steps [expr {int(ceil($settleMargin * $settle / $settleGridNs - 1e-9))}]
    return [format %.1f [expr {max(1, $steps) * $settleGridNs}]]
}

proc hustl::vectors::sliceRows {cell} {
    sliceCell $cell
    if {$cell eq "hustl_slice"} {
        set rows [pack $cell [slicePlan]]
        checkSlice $rows
    } else {
        set rows [pack $cell [wordPlan]]
        checkWord $rows
    }
    return $rows
}

proc hustl::vectors::sliceToml {cell {stepNs ""} {path ""}} {
    variable settleFile
    variable settleMargin
    set rows [sliceRows $cell]
    if {$stepNs eq ""} {
        if {$path eq ""} {
            set path $settleFile
        }
        set full [expr {[file pathtype $path] eq "relative" ? [hustl::path $path] : $path}]
        if {![file exists $full]} {
            error "no measured settling in $path: run tclsh benches/slice_settle.tcl NETLIST FOLDER -out $path"
        }
        set figures [readSettle $full]
        set stepNs [sliceStep [dict get $figures settle_ns]]
        set source [format "%s times the slowest settling in %s (%.3f ns, %s after %s row %s, %s on %s)" \
                        $settleMargin $path [dict get $figures settle_ns] [dict get $figures node] \
                        {*}[dict get $figures row] [dict get $figures corner] [dict get $figures netlist]]
    } else {
        if {![string is double -strict $stepNs] || $stepNs <= 0} {
            error "step '$stepNs' is not a time in ns"
        }
        set source "a step given on the command line"
    }
    set lines [list "# written by hustl vectors: step_ns is $source" \
                   "# legal is the latch part of hustl::slice::legal, and every row meets the whole of it" \
                   {[[cell]]} \
                   "name    = \"$cell\""]
    if {$cell eq "hustl_slice_x3"} {
        lappend lines {joined  = ["VPWR", "VGND"]}
    }
    lappend lines "legal   = \"[hustl::slice::latchLegal]\"" \
                   "step_ns = $stepNs" \
                   "vectors = \["
    foreach row $rows {
        lappend lines "    \"$row\","
    }
    lappend lines "\]"
    return [join $lines \n]
}
