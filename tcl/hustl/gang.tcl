# ----------------------------------------------------------------
# gang.tcl   gang characterisation: side-state picks and select moves
# ----------------------------------------------------------------
namespace eval hustl::gang {
    # side states are ranked at this grid point (indices)
    variable pickPoint {2 2}

    # Runs settle for a third as long as those of the other cells, with
    # half the steps, which halves their cost. The
    # step is also held to a hundredth of the settling time, because a
    # slow input ramp would leave too few points on a fast output edge.
    # The output must still settle within 2 percent of VDD. On the
    # extracted hustl_mux3 at tt, delays came within 0.2 percent and
    # transitions within 1.2 percent or 2.6 ps of a run with ten times
    # finer steps.
    variable settleNsPerPf  100.0
    variable stepsPerWindow 200
    variable stepsPerSettle 100

    # Instances of a deck. A transient of 16 instances took 1.8 times as
    # long for each as one of four, so a grid point takes several runs.
    variable slots 5

    variable runs 0
}

# ----------------------------------------------------------------
# States and moves
# ----------------------------------------------------------------

# Input state with one leg selected and the data pins as given (a dict);
# data pins not given are low.
proc hustl::gang::state {cell chosen data} {
    set state [dict create]
    foreach pin [hustl::cells::get $cell inputs] {
        dict set state $pin 0
    }
    foreach leg [hustl::cells::get $cell legs] index [hustl::characterise::range [llength [hustl::cells::get $cell legs]]] {
        lassign $leg - select complement
        dict set state $select [expr {$index == $chosen}]
        dict set state $complement [expr {$index != $chosen}]
    }
    dict for {pin value} $data {
        dict set state $pin $value
    }
    return $state
}

proc hustl::gang::leg {cell index} {
    return [lindex [hustl::cells::get $cell legs] $index]
}

# Data pins of the legs other than those given, each at one level.
proc hustl::gang::others {cell skip level} {
    set data [dict create]
    foreach leg [hustl::cells::get $cell legs] index [hustl::characterise::range [llength [hustl::cells::get $cell legs]]] {
        if {$index ni $skip} {
            dict set data [lindex $leg 0] $level
        }
    }
    return $data
}

# A move is one edge from a held state. Every edge starts from an
# operating point, because the floating nodes of an off leg keep the
# charge of an earlier edge, and select delays then differ by several
# percent from those of a state that has been held.
proc hustl::gang::move {role leg pin from to direction} {
    return [dict create role $role leg $leg pin $pin from $from to $to direction $direction]
}

# Data arc of leg k: Dk moves with its leg selected, and Y with it.
proc hustl::gang::dataMove {cell k side direction} {
    set pin [lindex [leg $cell $k] 0]
    set high [expr {$direction eq "rise"}]
    set from [state $cell $k [dict merge $side [list $pin [expr {1 - $high}]]]]
    set to [state $cell $k [dict merge $side [list $pin $high]]]
    return [move data $k $pin $from $to $direction]
}

# Select arc of leg j, a four-pin move with Dj high and Dk low: Y rises
# as leg j is selected from leg k, and falls as leg j is left for leg k.
proc hustl::gang::selectMove {cell j k side direction} {
    set data [dict merge $side [list [lindex [leg $cell $k] 0] 0 [lindex [leg $cell $j] 0] 1]]
    set pin [lindex [leg $cell $j] 1]
    if {$direction eq "rise"} {
        set result [move select $j $pin [state $cell $k $data] [state $cell $j $data] rise]
    } else {
        set result [move select $j $pin [state $cell $j $data] [state $cell $k $data] fall]
    }
    return [dict set result old $k]
}

# Dk of a deselected leg moves while the next leg holds Y high. With the
# shared node low, the node between Dk's p-channel pair sits low after a
# hold, and Dk falling draws its charge, which is the larger energy.
proc hustl::gang::quietMove {cell k direction} {
    set count [llength [hustl::cells::get $cell legs]]
    set pin [lindex [leg $cell $k] 0]
    set chosen [expr {($k + 1) % $count}]
    set driver [lindex [leg $cell $chosen] 0]
    set high [expr {$direction eq "rise"}]
    return [move quiet $k $pin [state $cell $chosen [list $driver 1 $pin [expr {1 - $high}]]] \
                [state $cell $chosen [list $driver 1 $pin $high]] $direction]
}

# Pins that a move changes, in input order.
proc hustl::gang::moving {move} {
    set pins {}
    dict for {pin value} [dict get $move from] {
        if {[dict get $move to $pin] != $value} {
            lappend pins $pin
        }
    }
    return $pins
}

# Name of a move for reports and .char files.
proc hustl::gang::name {cell move} {
    set direction [dict get $move direction]
    switch -- [dict get $move role] {
        data   { set text "[dict get $move pin] $direction" }
        select {
            set old [lindex [leg $cell [dict get $move old]] 1]
            set text "[dict get $move pin] $direction [expr {$direction eq "rise" ? "from" : "to"}] $old"
        }
        quiet  { return "[dict get $move pin] $direction quiet" }
    }
    if {[dict exists $move side] && [dict get $move side] ne ""} {
        append text ", other data [dict get $move side]"
    }
    return $text
}

# Candidates of every arc in both directions: each data arc with the
# other data pins all low or all high, and each select arc to and from
# every other leg, with the remaining data pins low as its when states.
proc hustl::gang::candidates {cell} {
    set count [llength [hustl::cells::get $cell legs]]
    set list {}
    foreach k [hustl::characterise::range $count] {
        foreach level {low high} {
            foreach direction {rise fall} {
                set move [dataMove $cell $k [others $cell $k [expr {$level eq "high"}]] $direction]
                lappend list [dict set move side $level]
            }
        }
    }
    foreach j [hustl::characterise::range $count] {
        foreach k [hustl::characterise::range $count] {
            if {$k == $j} continue
            foreach direction {rise fall} {
                lappend list [selectMove $cell $j $k [others $cell [list $j $k] 0] $direction]
            }
        }
    }
    return [lmap move $list {dict set move name [name $cell $move]}]
}

# Quiet moves at a grid point: the loads index says which leg moves, so
# that every data pin is moved at every transition. Y holds, so the load
# does not matter to them.
proc hustl::gang::quietAt {cell point} {
    set count [llength [hustl::cells::get $cell legs]]
    set k [expr {[lindex $point 1] % $count}]
    return [lmap direction {rise fall} {
        set move [quietMove $cell $k $direction]
        dict set move name [name $cell $move]
    }]
}

# ----------------------------------------------------------------
# Picks
# ----------------------------------------------------------------

# Delays of each arc's candidates at the pick point: pin, then
# direction, then {name DELAY ...}.
proc hustl::gang::byArc {candidates figures} {
    set byArc [dict create]
    foreach move $candidates {
        set name [dict get $move name]
        if {![dict exists $figures $name]} {
            error "no figures for $name at the pick point"
        }
        dict lappend byArc [list [dict get $move pin] [dict get $move direction]] $name [dict get $figures $name delay]
    }
    set nested [dict create]
    dict for {key list} $byArc {
        dict set nested {*}$key $list
    }
    return $nested
}

# The move of each arc's rising and of its falling table: the slowest
# candidate of that direction at the pick point. Returns the picks and
# the moves they name.
proc hustl::gang::choose {candidates byArc} {
    set picks [dict create]
    set chosen [dict create]
    dict for {pin byDirection} $byArc {
        foreach direction {rise fall} {
            if {![dict exists $byDirection $direction]} {
                error "the arc from $pin has no $direction candidate"
            }
            set name [lindex [hustl::characterise::greatest [dict get $byDirection $direction]] 0]
            dict set picks $pin $direction $name
            foreach move $candidates {
                if {[dict get $move name] eq $name} {
                    dict set chosen $name $move
                }
            }
        }
    }
    return [list $picks [dict values $chosen]]
}

# ----------------------------------------------------------------
# Deck and runs
# ----------------------------------------------------------------

# Times of one run (ns): the edge at t1 and the settling after it, with
# the gang's own settling and steps.
proc hustl::gang::timing {transition load} {
    variable settleNsPerPf
    variable stepsPerWindow
    variable stepsPerSettle
    set ramp [expr {$transition / 0.6}]
    set window [expr {$ramp + $hustl::characterise::settleNs + $settleNsPerPf * $load}]
    set t1 $hustl::characterise::startNs
    set stop [expr {$t1 + $window}]
    set settle [expr {$hustl::characterise::settleNs + $settleNsPerPf * $load}]
    set step [expr {min($window / $stepsPerWindow, $settle / $stepsPerSettle)}]
    set step [expr {min(max($step, $hustl::characterise::stepMinNs), $hustl::characterise::stepMaxNs)}]
    set lead [expr {min($window / 50.0, $t1 / 2.0)}]
    return [dict create ramp $ramp t1 $t1 stop $stop step $step lead $lead]
}

# Source values of a pin that moves once, at t1.
proc hustl::gang::pulse {from to times} {
    dict with times {}
    set values [list $from $to [expr {$t1 * 1e-9}] [expr {$ramp * 1e-9}] [expr {$ramp * 1e-9}] \
                    [expr {4 * $stop * 1e-9}] [expr {8 * $stop * 1e-9}]]
    return [join [lmap value $values {hustl::characterise::number $value}]]
}

proc hustl::gang::node {slot pin} {
    return g${slot}_[string tolower $pin]
}

# Instances of the deck: every input of every slot has its own source, so
# that any slot can take any move in any run.
proc hustl::gang::deck {cell corner netlist slots} {
    set conditions [hustl::characterise::corner $corner]
    set vdd [dict get $conditions voltage]
    set models [file join [hustl::characterise::pdk] sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $cell at $corner, gang characterisation testbench written by hustl::gang" \
                   ".lib \"$models\" [dict get $conditions process]" \
                   ".include \"[file normalize $netlist]\"" \
                   ".temp [dict get $conditions temperature]" \
                   ".option reltol=1e-4" ""]
    set idle [lindex [hustl::cells::states $cell] 0]
    foreach slot [hustl::characterise::range $slots] {
        set nodes {}
        foreach port [hustl::cells::get $cell ports] {
            switch -- $port {
                VPWR    { lappend nodes [node $slot vpwr] }
                VGND    { lappend nodes 0 }
                default { lappend nodes [node $slot $port] }
            }
        }
        lappend lines "xg$slot [join $nodes] $cell"
        lappend lines "v[node $slot vpwr] [node $slot vpwr] 0 $vdd"
        dict for {pin value} $idle {
            lappend lines "v[node $slot $pin] [node $slot $pin] 0 [expr {$value * $vdd}]"
        }
        lappend lines "cg$slot [node $slot Y] 0 [hustl::characterise::number [expr {[lindex $hustl::characterise::loads 0] * 1e-12}]]"
    }
    lappend lines .end
    return [join $lines \n]
}

proc hustl::gang::measureLine {namesVar key text line} {
    upvar 1 $namesVar names
    dict set names $key [dict create run 0 text $text]
    return [list "meas tran $key $line" "echo \"@hustl $key \$&$key\""]
}

# Commands and measurements of one transient: each move in its slot at
# one grid point, and idle slots held at a legal state.
proc hustl::gang::runPlan {cell vdd point moves slots run} {
    lassign $point i j
    set transition [lindex $hustl::characterise::transitions $i]
    set load [lindex $hustl::characterise::loads $j]
    set times [timing $transition $load]
    lassign $hustl::characterise::capacitancePoint ci cj
    set half [expr {$vdd / 2.0}]
    set ns hustl::characterise::ns
    set begin [$ns [dict get $times t1]]
    set end [$ns [dict get $times stop]]
    set y [hustl::cells::get $cell output]
    set where "at transition $transition ns, load $load pF"
    set idle [lindex [hustl::cells::states $cell] 0]

    set commands {}
    set measures {}
    set names [dict create]
    set keys [dict create]
    set count 0
    foreach slot [hustl::characterise::range $slots] {
        set move [lindex $moves $slot]
        lappend commands "alter cg$slot [hustl::characterise::number [expr {$load * 1e-12}]]"
        set from [expr {$move eq "" ? $idle : [dict get $move from]}]
        set to [expr {$move eq "" ? $idle : [dict get $move to]}]
        dict for {pin value} $from {
            set values [pulse [expr {$value * $vdd}] [expr {[dict get $to $pin] * $vdd}] $times]
            lappend commands "alter @v[node $slot $pin]\[pulse\] = \[ $values \]"
        }
        if {$move eq ""} continue

        set text "[dict get $move name] $where"
        set output v([node $slot $y])
        set key m${run}_[incr count]
        lappend measures {*}[measureLine names $key "output of $text before the edge" \
                                 "find $output at=[$ns [expr {[dict get $times t1] - [dict get $times lead]}]]"]
        dict set keys $slot before $key
        set key m${run}_[incr count]
        lappend measures {*}[measureLine names $key "output of $text at the end" "find $output at=$end"]
        dict set keys $slot after $key
        set key m${run}_[incr count]
        lappend measures {*}[measureLine names $key "supply charge of $text" \
                                 "integ i(v[node $slot vpwr]) from=$begin to=$end"]
        dict set keys $slot charge $key

        # Pin charges at the capacitance point; a quiet move gives its
        # pin's at whichever load it runs.
        if {$i == $ci && ($j == $cj || [dict get $move role] eq "quiet")} {
            foreach pin [moving $move] {
                set key m${run}_[incr count]
                lappend measures {*}[measureLine names $key "charge into $pin of $text" \
                                         "integ i(v[node $slot $pin]) from=$begin to=$end"]
                dict set keys $slot pins $pin $key
            }
        }
        if {[dict get $move role] eq "quiet"} continue

        set pin [dict get $move pin]
        set pinDirection [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
        set direction [dict get $move direction]
        lassign [expr {$direction eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
        set key m${run}_[incr count]
        lappend measures {*}[measureLine names $key "delay of $text" \
            "trig v([node $slot $pin]) val=$half td=$begin $pinDirection=1 targ $output val=$half td=$begin $direction=1"]
        dict set keys $slot delay $key
        set key m${run}_[incr count]
        lappend measures {*}[measureLine names $key "transition of $text" \
            "trig $output val=[expr {$first * $vdd}] td=$begin $direction=1 targ $output val=[expr {$second * $vdd}] td=$begin $direction=1"]
        dict set keys $slot transition $key
    }

    # Earlier runs are dropped, or each transient gets slower.
    set step [dict get $times step]
    lappend commands "tran [$ns $step] [$ns [expr {[dict get $times stop] + 4 * $step}]] 0 [$ns $step]" \
        {*}$measures "destroy all"
    return [dict create commands $commands names $names keys $keys times $times load $load where $where]
}

proc hustl::gang::value {values key what} {
    if {![dict exists $values $key]} {
        error "no value for $what"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "garbled value '$value' for $what"
    }
    return $value
}

# Figures of each move of a run from its measured values: the output
# settled where the function puts it before the edge and at the end,
# delay and transition (ns), energy less leakage and the load's charge
# (pJ), and pin charges (pC).
proc hustl::gang::runResults {cell vdd plan moves values power context} {
    set times [dict get $plan times]
    set span [expr {([dict get $times stop] - [dict get $times t1]) * 1e-9}]
    set load [dict get $plan load]
    set results {}
    foreach move $moves slot [hustl::characterise::range [llength $moves]] {
        set keys [dict get $plan keys $slot]
        set text "$context, [dict get $move name] [dict get $plan where]"
        set from [dict get $move from]
        set to [dict get $move to]
        set levels {}
        foreach mark {before after} state [list $from $to] {
            set level [value $values [dict get $keys $mark] "$text: output $mark the edge"]
            set expected [hustl::cells::output $cell $state]
            if {abs($level - $expected * $vdd) > $hustl::characterise::settled * $vdd} {
                error "$text: output is at $level V $mark the edge, not settled to $expected"
            }
            lappend levels $level
        }
        set leak [expr {([dict get $power [hustl::cells::label $from]] +
                         [dict get $power [hustl::cells::label $to]]) / 2.0 * $span}]
        set joules [expr {-$vdd * [value $values [dict get $keys charge] "$text: supply charge"] - $leak}]
        if {[hustl::cells::output $cell $to] > [hustl::cells::output $cell $from]} {
            set joules [expr {$joules - $load * 1e-12 * $vdd * ([lindex $levels 1] - [lindex $levels 0])}]
        }
        set result [dict create direction [dict get $move direction] energy [expr {$joules * 1e12}] \
                        levels $levels charges {}]
        if {[dict get $move role] ne "quiet"} {
            dict set result delay [expr {[value $values [dict get $keys delay] "$text: delay"] * 1e9}]
            dict set result transition [expr {[value $values [dict get $keys transition] "$text: transition"] * 1e9}]
        }
        if {[dict exists $keys pins]} {
            dict for {pin key} [dict get $keys pins] {
                dict set result charges $pin [expr {[value $values $key "$text: charge into $pin"] * 1e12}]
            }
        }
        lappend results $result
    }
    return $results
}

# Every move at one grid point, a slot each, in as many runs as it takes.
proc hustl::gang::runPoint {sessionVar cell vdd slots point moves power context} {
    upvar 1 $sessionVar session
    variable runs
    set results {}
    for {set first 0} {$first < [llength $moves]} {incr first $slots} {
        set batch [lrange $moves $first [expr {$first + $slots - 1}]]
        set plan [runPlan $cell $vdd $point $batch $slots [incr runs]]
        set text [hustl::session::talk session [dict get $plan commands]]
        set values [hustl::characterise::parse $text [dict get $plan names] $context]
        lappend results {*}[runResults $cell $vdd $plan $batch $values $power $context]
    }
    return $results
}

# Leakage (W) of every legal state, from operating points in which each
# slot takes a different state.
proc hustl::gang::leakage {sessionVar cell vdd slots context} {
    upvar 1 $sessionVar session
    set states [hustl::cells::states $cell]
    set power [dict create]
    set count 0
    for {set first 0} {$first < [llength $states]} {incr first $slots} {
        set commands {}
        set names [dict create]
        set read {}
        set measured {}
        foreach state [lrange $states $first [expr {$first + $slots - 1}]] slot [hustl::characterise::range $slots] {
            if {$state eq ""} continue
            dict for {pin value} $state {
                lappend commands "alter v[node $slot $pin] dc = [expr {$value * $vdd}]"
            }
            set key m0_[incr count]
            dict set names $key [dict create run 0 text "leakage current at [hustl::cells::label $state]"]
            lappend read "let $key = i(v[node $slot vpwr])" "echo \"@hustl $key \$&$key\""
            lappend measured $state $key
        }
        lappend commands op {*}$read
        set values [hustl::characterise::parse [hustl::session::talk session $commands] $names "$context, leakage"]
        foreach {state key} $measured {
            dict set power [hustl::cells::label $state] [expr {-[dict get $values $key] * $vdd}]
        }
    }
    return $power
}

# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------

# Liberty condition of a leg selected: the select and complement pins of
# every leg, in input order.
proc hustl::gang::selectWhen {cell k} {
    set selects {}
    foreach leg [hustl::cells::get $cell legs] {
        lappend selects {*}[lrange $leg 1 2]
    }
    set pins {}
    foreach pin [hustl::cells::get $cell inputs] {
        if {$pin in $selects} {
            lappend pins $pin
        }
    }
    return [hustl::cells::when [state $cell $k {}] $pins]
}

# Liberty condition of a select arc: its leg's data high and every
# other data pin low, in input order.
proc hustl::gang::dataWhen {cell k} {
    set data [others $cell $k 0]
    dict set data [lindex [leg $cell $k] 0] 1
    set pins {}
    foreach pin [hustl::cells::get $cell inputs] {
        if {[dict exists $data $pin]} {
            lappend pins $pin
        }
    }
    return [hustl::cells::when $data $pins]
}

# Condition of the arc from a pin: a data pin's leg selected, or a
# select pin's data high and the others low.
proc hustl::gang::arcWhen {cell pin} {
    foreach leg [hustl::cells::get $cell legs] k [hustl::characterise::range [llength [hustl::cells::get $cell legs]]] {
        switch -- $pin [lindex $leg 0] {
            return [selectWhen $cell $k]
        } [lindex $leg 1] {
            return [dataWhen $cell $k]
        }
    }
    error "$cell has no arc from $pin"
}

# Tables over the grid of one figure of a move.
proc hustl::gang::grid {results name key} {
    set count [llength $hustl::characterise::transitions]
    set width [llength $hustl::characterise::loads]
    return [lmap i [hustl::characterise::range $count] {
        lmap j [hustl::characterise::range $width] {
            set point [list $i $j]
            if {![dict exists $results $point $name $key]} {
                error "no $key of $name at grid point $point"
            }
            dict get $results $point $name $key
        }
    }]
}

# Arcs, their energy and the input energy of the data pins, from the
# results of every move at every grid point (grid point, then move name)
# and the picks of each arc (pin, then direction, then move name).
proc hustl::gang::tables {cell results picks} {
    set legs [hustl::cells::get $cell legs]
    set timing {}
    set power {}
    foreach leg $legs k [hustl::characterise::range [llength $legs]] {
        foreach pin [lrange $leg 0 1] {
            if {![dict exists $picks $pin]} {
                error "no pick for the arc from $pin"
            }
            set rise [dict get $picks $pin rise]
            set fall [dict get $picks $pin fall]
            set when [arcWhen $cell $pin]
            lappend timing [dict create pin $pin type combinational sense positive_unate when $when \
                                cell_rise       [grid $results $rise delay] \
                                rise_transition [grid $results $rise transition] \
                                cell_fall       [grid $results $fall delay] \
                                fall_transition [grid $results $fall transition] \
                                states          [dict create cell_rise $rise cell_fall $fall]]
            lappend power [dict create pin $pin when $when \
                               rise_power [grid $results $rise energy] \
                               fall_power [grid $results $fall energy]]
        }
    }

    # A data pin's quiet moves run at the load index of its leg.
    set inputPower {}
    foreach leg $legs k [hustl::characterise::range [llength $legs]] {
        lassign $leg data select complement
        set group [dict create pin $data when "!$select&$complement"]
        foreach direction {rise fall} {
            set name [name $cell [quietMove $cell $k $direction]]
            dict set group ${direction}_power [lmap i [hustl::characterise::range [llength $hustl::characterise::transitions]] {
                set point [list $i $k]
                if {![dict exists $results $point $name energy]} {
                    error "no energy of $name at grid point $point"
                }
                dict get $results $point $name energy
            }]
        }
        lappend inputPower $group
    }
    return [list $timing $power $inputPower]
}

# Pin capacitance (pF): charge over swing at the capacitance transition,
# the greatest over the moves in which the pin moves.
proc hustl::gang::capacitance {cell results vdd} {
    lassign $hustl::characterise::capacitancePoint ci
    set charges [dict create]
    dict for {point byMove} $results {
        if {[lindex $point 0] != $ci} continue
        dict for {name figures} $byMove {
            set move [dict get $figures move]
            dict for {pin charge} [dict get $figures charges] {
                set direction [hustl::cells::direction [dict get $move from $pin] [dict get $move to $pin]]
                set sign [expr {$direction eq "rise" ? -1 : 1}]
                dict lappend charges [list $pin $direction] "$name at $point" [expr {$sign * $charge / $vdd}]
            }
        }
    }
    set capacitance [dict create]
    foreach pin [hustl::cells::get $cell inputs] {
        foreach direction {rise fall} {
            if {![dict exists $charges [list $pin $direction]]} {
                error "no move gives the $direction capacitance of $pin"
            }
            lassign [hustl::characterise::greatest [dict get $charges [list $pin $direction]]] - value
            dict set capacitance $pin ${direction}_capacitance $value
        }
    }
    return $capacitance
}

# ----------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------

# Leakage, then every candidate at the pick point, then the chosen moves
# at every other grid point, in one ngspice session. Returns the leakage
# power by state label, the figures by grid point and move name, the
# delays of the candidates and the picks.
proc hustl::gang::simulate {cell corner netlist folder slots} {
    variable pickPoint
    set context "$cell at $corner"
    set vdd [dict get [hustl::characterise::corner $corner] voltage]
    set session [hustl::session::start [deck $cell $corner $netlist $slots] $folder $cell]
    if {[catch {
        set power [leakage session $cell $vdd $slots $context]

        set candidates [candidates $cell]
        set moves [concat $candidates [quietAt $cell $pickPoint]]
        set results [dict create]
        foreach move $moves figures [runPoint session $cell $vdd $slots $pickPoint $moves $power $context] {
            dict set results $pickPoint [dict get $move name] [dict set figures move $move]
        }
        set byArc [byArc $candidates [dict get $results $pickPoint]]
        lassign [choose $candidates $byArc] picks chosen

        foreach i [hustl::characterise::range [llength $hustl::characterise::transitions]] {
            foreach j [hustl::characterise::range [llength $hustl::characterise::loads]] {
                set point [list $i $j]
                if {$point eq $pickPoint} continue
                set moves [concat $chosen [quietAt $cell $point]]
                foreach move $moves figures [runPoint session $cell $vdd $slots $point $moves $power $context] {
                    dict set results $point [dict get $move name] [dict set figures move $move]
                }
            }
        }
    } message options]} {
        catch {hustl::session::stop session}
        return -options $options "$context: $message"
    }
    hustl::session::stop session
    return [list $power $results $byArc $picks]
}

# Figures of a .char file from the simulated ones.
proc hustl::gang::figures {cell corner netlist power results byArc picks cost} {
    variable pickPoint
    set conditions [hustl::characterise::corner $corner]
    set vdd [dict get $conditions voltage]
    lassign [tables $cell $results $picks] timing internal inputPower
    set leakage [dict create]
    foreach state [hustl::cells::states $cell] {
        set label [hustl::cells::label $state]
        if {![dict exists $power $label]} {
            error "$cell at $corner: no leakage at $label"
        }
        dict set leakage [hustl::cells::when $state] [expr {[dict get $power $label] * 1e9}]
    }
    set transitions $hustl::characterise::transitions
    set loads $hustl::characterise::loads
    lassign $hustl::characterise::capacitancePoint ci cj
    lassign $pickPoint pi pj
    return [dict create \
                cell              $cell \
                corner            $corner \
                kind              gang \
                process           [dict get $conditions process] \
                voltage           $vdd \
                temperature       [dict get $conditions temperature] \
                netlist           [hustl::characterise::relative $netlist] \
                transitions       $transitions \
                loads             $loads \
                capacitance_point [list [lindex $transitions $ci] [lindex $loads $cj]] \
                capacitance       [capacitance $cell $results $vdd] \
                leakage           $leakage \
                timing            $timing \
                power             $internal \
                input_power       $inputPower \
                pick_point        [list [lindex $transitions $pi] [lindex $loads $pj]] \
                picks             [dict create delays $byArc moves $picks] \
                cost              $cost]
}

proc hustl::gang::cell {cell corner netlist folder} {
    variable runs
    variable slots
    set legs [hustl::cells::get $cell legs]
    if {[llength $legs] > [llength $hustl::characterise::loads]} {
        error "$cell: [llength $legs] legs, but the quiet moves need a load for each"
    }
    set started [clock milliseconds]
    set before $runs
    lassign [simulate $cell $corner $netlist $folder $slots] power results byArc picks
    set cost [dict create slots $slots transients [expr {$runs - $before}] \
                  seconds [expr {([clock milliseconds] - $started) / 1000.0}]]
    set figures [figures $cell $corner $netlist $power $results $byArc $picks $cost]
    return [hustl::characterise::write $figures [file join $folder $cell.char]]
}
