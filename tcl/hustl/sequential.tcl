# ----------------------------------------------------------------
# sequential.tcl   latch characterisation: delay grid and bisections
# ----------------------------------------------------------------
namespace eval hustl::sequential {
    # constraint grid (ns): GATE_N and D transitions
    variable constraintTransitions {0.01 0.12 1.5}

    # searches: bisection steps, loads (pF) and settling (ns)
    variable steps        12
    variable slowNs       1.0
    variable lightLoad    0.0005
    variable heavyLoad    0.016
    variable searchSettle 0.6
    variable searchStep   0.02

    # A hold search writes its value at 0.05 ns; from here on Q must stand
    # within half its swing of it (ns).
    variable holdFrom     0.55
    variable checkPoint   {1 1}

    # grid runs (ns): the latch is closed and D moved before edge 1
    variable fastRamp     [expr {0.01 / 0.6}]
    variable closeAt      0.02
    variable dataAt       0.25
    variable firstEdge    0.5

    # Leakage states are held this long before the current is read (ns),
    # because floating stack nodes settle through leakage alone.
    variable leakageNs    1e5
}

# ----------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------

# Searches run side by side: searches maps a name to its bracket
# {failing passing}, and probe is called with a dict of trial values and
# answers a dict of 1 (the latch stored the new value) or 0. Both ends
# are tried first, and a bracket that does not hold a pass and a fail
# ends the run. Each step halves every bracket; the value returned is the
# last trial that passed, so it never lies on the failing side of a step.
proc hustl::sequential::bisect {searches steps probe} {
    if {![string is integer -strict $steps] || $steps < 1} {
        error "bisection needs a whole count of steps, got '$steps'"
    }
    set brackets [dict create]
    dict for {name bracket} $searches {
        if {[llength $bracket] != 2 || ![string is double -strict [lindex $bracket 0]] ||
            ![string is double -strict [lindex $bracket 1]] || [lindex $bracket 0] == [lindex $bracket 1]} {
            error "search $name: bracket '$bracket' is not two different numbers"
        }
        dict set brackets $name $bracket
    }

    # both ends
    foreach end {0 1} want {0 1} label {failing passing} {
        set trials [dict map {name bracket} $brackets {lindex $bracket $end}]
        set results [outcomes $probe $trials]
        dict for {name result} $results {
            if {$result != $want} {
                lassign [dict get $brackets $name] fail pass
                error "search $name: bracket $fail to $pass holds no boundary, its $label end [expr {$want ? "fails" : "passes"}]"
            }
        }
    }

    for {set step 1} {$step <= $steps} {incr step} {
        set trials [dict map {name bracket} $brackets {
            expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}
        }]
        set results [outcomes $probe $trials]
        dict for {name result} $results {
            set trial [dict get $trials $name]
            if {$result} {
                dict set brackets $name [list [lindex [dict get $brackets $name] 0] $trial]
            } else {
                dict set brackets $name [list $trial [lindex [dict get $brackets $name] 1]]
            }
        }
    }
    return [dict map {name bracket} $brackets {lindex $bracket 1}]
}

# One call of the probe; every trial must come back as 0 or 1.
proc hustl::sequential::outcomes {probe trials} {
    set results [{*}$probe $trials]
    if {[catch {dict size $results}]} {
        error "search probe answered '$results', not a dict"
    }
    dict for {name -} $trials {
        if {![dict exists $results $name]} {
            error "search probe gave no result for $name"
        }
        set result [dict get $results $name]
        if {$result ni {0 1}} {
            error "search probe gave '$result' for $name, not 0 or 1"
        }
    }
    return [dict filter $results script {name -} {dict exists $trials $name}]
}

# The pulse that writes both values: the larger of the two widths.
proc hustl::sequential::pulseWidth {byValue} {
    lassign [hustl::characterise::greatest $byValue] - width
    return $width
}

# ----------------------------------------------------------------
# Waveforms (ns and V)
# ----------------------------------------------------------------
proc hustl::sequential::pwl {points} {
    set values {}
    foreach {time level} $points {
        lappend values [hustl::characterise::number [expr {$time * 1e-9}]] \
            [hustl::characterise::number $level]
    }
    return $values
}

# A pin that moves at t1 and returns at t2, each with the given ramp.
proc hustl::sequential::twoEdges {from to ramp t1 t2 stop} {
    return [list 0 $from $t1 $from [expr {$t1 + $ramp}] $to $t2 $to [expr {$t2 + $ramp}] $from $stop $from]
}

# A pin held at one level, then moved once with a fast ramp.
proc hustl::sequential::oneMove {from to at stop} {
    variable fastRamp
    return [list 0 $from $at $from [expr {$at + $fastRamp}] $to $stop $to]
}

# A low pulse from vdd whose 50 percent crossings are width apart,
# cut off at 0 V. A pulse shorter than its ramp is a triangle, and a
# negative width one that stays above half the supply.
proc hustl::sequential::lowPulse {vdd ramp fall width} {
    set rise [expr {$fall + $width}]
    set middle [expr {($fall + $rise) / 2.0}]
    set first [expr {min($fall + $ramp / 2.0, $middle - 1e-6)}]
    set second [expr {max($rise - $ramp / 2.0, $middle + 1e-6)}]
    set low [expr {max(0.0, $vdd / 2.0 - $vdd / $ramp * ($first - $fall))}]
    set high [expr {max(0.0, $vdd / 2.0 + $vdd / $ramp * ($second - $rise))}]
    return [list [expr {$fall - $ramp / 2.0}] $vdd $first $low $second $high [expr {$rise + $ramp / 2.0}] $vdd]
}

# ----------------------------------------------------------------
# Searches
# ----------------------------------------------------------------

# Every constraint search of a corner: setup and hold of each D edge at
# each point of the constraint grid, the pulse that writes each value at
# each GATE_N transition, and at tt the setup and pulse of the check point
# once more with the heavy load on Q.
proc hustl::sequential::searches {corner} {
    variable constraintTransitions
    variable checkPoint
    variable lightLoad
    variable heavyLoad
    set list {}
    foreach related $constraintTransitions i [hustl::characterise::range [llength $constraintTransitions]] {
        foreach constrained $constraintTransitions j [hustl::characterise::range [llength $constraintTransitions]] {
            foreach kind {setup hold} {
                foreach direction {rise fall} {
                    lappend list [dict create name [string index $kind 0][string index $direction 0]_$i$j \
                                      kind $kind direction $direction related $related \
                                      constrained $constrained load $lightLoad point [list $i $j]]
                }
            }
        }
        foreach value {1 0} {
            lappend list [dict create name w${value}_$i kind pulse value $value related $related \
                              constrained 0 load $lightLoad point [list $i]]
        }
    }
    lassign $checkPoint i j
    set related [lindex $constraintTransitions $i]
    set constrained [lindex $constraintTransitions $j]
    if {$corner ne "tt"} {
        return $list
    }
    foreach direction {rise fall} {
        lappend list [dict create name s[string index $direction 0]_heavy kind setup direction $direction \
                          related $related constrained $constrained load $heavyLoad point heavy]
    }
    foreach value {1 0} {
        lappend list [dict create name w${value}_heavy kind pulse value $value related $related \
                          constrained 0 load $heavyLoad point heavy]
    }
    return $list
}

# The value a search writes or keeps: setup writes the level D rises or
# falls to, hold keeps the level D leaves. A hold search passes only while
# Q stands within half its swing of the kept value, as a held output must.
proc hustl::sequential::newValue {search} {
    switch -- [dict get $search kind] {
        setup   { return [expr {[dict get $search direction] eq "rise"}] }
        hold    { return [expr {[dict get $search direction] eq "fall"}] }
        default { return [dict get $search value] }
    }
}

# Bracket {failing passing} and the times of one search (ns).
proc hustl::sequential::searchTimes {search} {
    variable searchSettle
    variable fastRamp
    set gateRamp [expr {[dict get $search related] / 0.6}]
    set dataRamp [expr {[dict get $search constrained] / 0.6}]
    switch -- [dict get $search kind] {
        setup {
            set fail [expr {-(($gateRamp + $dataRamp) / 4.0 + 0.3)}]
            set pass [expr {($gateRamp + $dataRamp) / 4.0 + 0.8}]
            set edge [expr {0.2 + $pass + $dataRamp / 2.0}]
            set stop [expr {$edge - $fail + $dataRamp / 2.0 + $searchSettle}]
        }
        hold {
            set fail [expr {-(($gateRamp + $dataRamp) / 4.0 + 0.3)}]
            set pass [expr {($gateRamp + $dataRamp) / 4.0 + 0.8}]
            set edge [expr {0.6 + $fastRamp + $dataRamp / 2.0 - $fail}]
            set stop [expr {$edge + $pass + $dataRamp / 2.0 + $searchSettle}]
        }
        pulse {
            set fail [expr {-$gateRamp}]
            set pass [expr {1.0 + $gateRamp / 2.0}]
            set edge [expr {0.4 + $gateRamp / 2.0}]
            set stop [expr {$edge + $pass + $gateRamp / 2.0 + $searchSettle}]
        }
    }
    return [dict create fail $fail pass $pass edge $edge stop $stop gateRamp $gateRamp dataRamp $dataRamp]
}

# D and GATE_N of a search at a trial value.
proc hustl::sequential::searchWaves {search trial vdd stop} {
    variable closeAt
    variable fastRamp
    set times [searchTimes $search]
    dict with times {}
    set new [expr {[newValue $search] * $vdd}]
    set old [expr {$vdd - $new}]
    switch -- [dict get $search kind] {
        setup {
            set d [list 0 $old [expr {$edge - $trial - $dataRamp / 2.0}] $old \
                       [expr {$edge - $trial + $dataRamp / 2.0}] $new $stop $new]
            set gate [list 0 0 [expr {$edge - $gateRamp / 2.0}] 0 [expr {$edge + $gateRamp / 2.0}] $vdd $stop $vdd]
        }
        hold {
            set d [list 0 $old 0.05 $old [expr {0.05 + $fastRamp}] $new \
                       [expr {$edge + $trial - $dataRamp / 2.0}] $new \
                       [expr {$edge + $trial + $dataRamp / 2.0}] $old $stop $old]
            set gate [list 0 0 [expr {$edge - $gateRamp / 2.0}] 0 [expr {$edge + $gateRamp / 2.0}] $vdd $stop $vdd]
        }
        pulse {
            set d [oneMove $old $new 0.1 $stop]
            set gate [concat [list 0 0 $closeAt 0 [expr {$closeAt + $fastRamp}] $vdd] \
                          [lowPulse $vdd $gateRamp $edge $trial] [list $stop $vdd]]
        }
    }
    return [dict create d $d gate $gate]
}

# ----------------------------------------------------------------
# Grid instances
# ----------------------------------------------------------------

# Instances of the delay and energy grid, with the level of Q before
# edge 1, before edge 2 and at the end:
#   transparent  GATE_N low, D moves and returns (D to Q)
#   open1 open0  closed on the other value, GATE_N falls (edge 1) and
#                rises again (edge 2)
#   held         closed on 0, D moves and returns
#   clock        D low, GATE_N rises (edge 1) and falls (edge 2)
proc hustl::sequential::gridInstances {} {
    return {
        transparent {levels {0 1 0}}
        open1       {levels {0 1 1} value 1}
        open0       {levels {1 0 0} value 0}
        held        {levels {0 0 0}}
        clock       {levels {0 0 0}}
    }
}

proc hustl::sequential::gridWaves {role vdd ramp t1 t2 stop} {
    variable closeAt
    variable dataAt
    switch -- $role {
        transparent {
            return [dict create d [twoEdges 0 $vdd $ramp $t1 $t2 $stop] gate [list 0 0 $stop 0]]
        }
        open1 - open0 {
            set new [expr {$role eq "open1" ? $vdd : 0}]
            set old [expr {$vdd - $new}]
            set gate [concat [lrange [oneMove 0 $vdd $closeAt $stop] 0 5] \
                          [lrange [twoEdges $vdd 0 $ramp $t1 $t2 $stop] 2 end]]
            return [dict create d [oneMove $old $new $dataAt $stop] gate $gate]
        }
        held {
            return [dict create d [twoEdges 0 $vdd $ramp $t1 $t2 $stop] gate [oneMove 0 $vdd $closeAt $stop]]
        }
        clock {
            return [dict create d [list 0 0 $stop 0] gate [twoEdges 0 $vdd $ramp $t1 $t2 $stop]]
        }
    }
}

proc hustl::sequential::gridTiming {transition load} {
    variable firstEdge
    set ramp [expr {$transition / 0.6}]
    set window [expr {$ramp + $hustl::characterise::settleNs + $hustl::characterise::settleNsPerPf * $load}]
    set t1 $firstEdge
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set step [expr {min(max($window / $hustl::characterise::stepsPerWindow, $hustl::characterise::stepMinNs),
                        $hustl::characterise::stepMaxNs)}]
    set lead [expr {min($window / 50.0, 0.05)}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 stop $stop step $step lead $lead]
}

# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------

# Leakage states: D, GATE_N and the level Q is set towards.
proc hustl::sequential::leakageStates {} {
    return {{1 0 1} {0 0 0} {0 1 0} {1 1 0} {0 1 1} {1 1 1}}
}

proc hustl::sequential::when {d gate q} {
    return [join [list [expr {$d ? "D" : "!D"}] [expr {$gate ? "GATE_N" : "!GATE_N"}] \
                      [expr {$q ? "Q" : "!Q"}]] &]
}

# Nodes of an instance in the cell's port order.
proc hustl::sequential::instanceLine {cell name} {
    set nodes {}
    foreach port [hustl::cells::get $cell ports] {
        switch -- $port {
            VPWR - VPB { lappend nodes ${name}_vpwr }
            VGND - VNB { lappend nodes 0 }
            default    { lappend nodes ${name}_[string tolower $port] }
        }
    }
    return "x$name [join $nodes] $cell"
}

proc hustl::sequential::deck {cell corner netlist instances} {
    variable lightLoad
    set conditions [hustl::characterise::corner $corner]
    set vdd [dict get $conditions voltage]
    set models [file join [hustl::characterise::pdk] sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $cell at $corner, latch characterisation testbench written by hustl::sequential" \
                   ".lib \"$models\" [dict get $conditions process]" \
                   ".include \"[file normalize $netlist]\"" \
                   ".temp [dict get $conditions temperature]" \
                   ".option reltol=1e-4" ""]
    foreach name $instances {
        lappend lines [instanceLine $cell $name]
        lappend lines "v${name}_vpwr ${name}_vpwr 0 $vdd"
        foreach pin {d gate_n} {
            lappend lines "v${name}_$pin ${name}_$pin 0 pwl(0 0 1 0)"
        }
        lappend lines "c$name ${name}_q 0 [hustl::characterise::number [expr {$lightLoad * 1e-12}]]"
    }

    lappend lines ".end"
    return [join $lines \n]
}

# Commands that set a pin's waveform and an output load.
proc hustl::sequential::waves {name waves} {
    set lines {}
    foreach {pin key} {d d gate_n gate} {
        lappend lines "alter @v${name}_$pin\[pwl\] = \[ [pwl [dict get $waves $key]] \]"
    }
    return $lines
}

# ----------------------------------------------------------------
# Session
# ----------------------------------------------------------------

# Values of one run's measurements, by key.
proc hustl::sequential::run {sessionVar commands names context} {
    upvar 1 $sessionVar session
    set text [hustl::session::talk session $commands]
    return [hustl::characterise::parse $text $names $context]
}

proc hustl::sequential::measureLine {namesVar key text line} {
    upvar 1 $namesVar names
    dict set names $key [dict create run 0 text $text]
    return [list "meas tran $key $line" "echo \"@hustl $key \$&$key\""]
}

# Leakage (W) of each state, read at the end of transients in which the
# grid instances are written with Q's level while GATE_N is low and then
# take the state. A held state is reached this way without knowing the
# cell's inner nodes. These transients integrate by Gear's method, because
# the trapezoidal rule leaves a ringing supply current tens of times the
# leakage, and the current must agree with its value at a tenth of the time.
proc hustl::sequential::leakage {sessionVar vdd context} {
    upvar 1 $sessionVar session
    variable leakageNs
    set ns hustl::characterise::ns
    set roles [dict keys [gridInstances]]
    set states [leakageStates]
    set leakage [dict create]
    set key 0
    for {set first 0} {$first < [llength $states]} {incr first [llength $roles]} {
        set commands {}
        set names [dict create]
        set measured {}
        foreach state [lrange $states $first [expr {$first + [llength $roles] - 1}]] role $roles {
            if {$state eq ""} continue
            lassign $state d gate q
            set waves [dict create \
                d    [list 0 [expr {$q * $vdd}] 0.2 [expr {$q * $vdd}] 0.22 [expr {$d * $vdd}] $leakageNs [expr {$d * $vdd}]] \
                gate [list 0 0 0.1 0 0.12 [expr {$gate * $vdd}] $leakageNs [expr {$gate * $vdd}]]]
            lappend commands {*}[waves $role $waves]
            set current m0_[incr key]
            lappend measures($first) {*}[measureLine names $current "leakage current at [when {*}$state]" \
                                             "find i(v${role}_vpwr) at=[$ns $leakageNs]"]
            set early m0_[incr key]
            lappend measures($first) {*}[measureLine names $early "leakage current at [when {*}$state], a tenth of the way" \
                                             "find i(v${role}_vpwr) at=[$ns [expr {$leakageNs / 10.0}]]"]
            set level m0_[incr key]
            lappend measures($first) {*}[measureLine names $level "level of Q at [when {*}$state]" \
                                             "find v(${role}_q) at=[$ns $leakageNs]"]
            lappend measured $state $current $early $level
        }
        lappend commands "option method=gear" "tran [$ns [expr {$leakageNs / 100.0}]] [$ns $leakageNs]" \
            {*}$measures($first) "option method=trap"
        set values [run session $commands $names "$context, leakage"]
        foreach {state current early level} $measured {
            set level [dict get $values $level]
            if {abs($level - [lindex $state 2] * $vdd) > 0.1 * $vdd} {
                error "$context: Q is at $level V in the leakage state [when {*}$state]"
            }
            set current [dict get $values $current]
            set early [dict get $values $early]
            if {abs($current - $early) > max(0.05 * abs($current), 1e-12)} {
                error "$context: leakage at [when {*}$state] has not settled ($early A, then $current A)"
            }
            dict set leakage [when {*}$state] [expr {-$current * $vdd}]
        }
    }
    return $leakage
}

# Commands and measurements of one grid point, to share a transient
# with a search step.
proc hustl::sequential::gridPlan {vdd i j} {
    set transition [lindex $hustl::characterise::transitions $i]
    set load [lindex $hustl::characterise::loads $j]
    set times [gridTiming $transition $load]
    dict with times {}
    set capacitanceRun [expr {[list $i $j] eq $hustl::characterise::capacitancePoint}]
    set half [expr {$vdd / 2.0}]
    set ns hustl::characterise::ns

    set commands {}
    dict for {role info} [gridInstances] {
        lappend commands "alter c$role [hustl::characterise::number [expr {$load * 1e-12}]]"
        lappend commands {*}[waves $role [gridWaves $role $vdd $ramp $t1 $t2 $stop]]
    }

    set measures {}
    set names [dict create]
    set keys [dict create]
    set count 0
    set where "at transition $transition ns, load $load pF"
    dict for {role info} [gridInstances] {
        set q v(${role}_q)
        foreach mark {0 1 2} at [list [expr {$t1 - $lead}] [expr {$t2 - $lead}] $stop] {
            set key m1_[incr count]
            lappend measures {*}[measureLine names $key "Q of $role $where before mark $mark" "find $q at=[$ns $at]"]
            dict set keys $role level$mark $key
        }
        if {$role in {transparent open1 open0} || $j == 0} {
            foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
                set key m1_[incr count]
                lappend measures {*}[measureLine names $key "supply charge of $role $where, edge $edge" \
                                         "integ i(v${role}_vpwr) from=[$ns $from] to=[$ns $to]"]
                dict set keys $role supply$edge $key
            }
        }
        set pin [dict get {transparent d open1 gate_n open0 gate_n held d clock gate_n} $role]
        if {$capacitanceRun && $role in {transparent held clock}} {
            foreach edge {1 2} from [list $t1 $t2] to [list $t2 $stop] {
                set key m1_[incr count]
                lappend measures {*}[measureLine names $key "charge into $pin of $role $where, edge $edge" \
                                         "integ i(v${role}_$pin) from=[$ns $from] to=[$ns $to]"]
                dict set keys $role charge$edge $key
            }
        }
        set edges [dict get {transparent {1 2} open1 1 open0 1 held {} clock {}} $role]
        foreach edge $edges {
            set from [lindex [list $t1 $t2] $edge-1]
            set levels [dict get $info levels]
            set before [lindex $levels $edge-1]
            set after [lindex $levels $edge]
            set direction [expr {$after > $before ? "rise" : "fall"}]
            set inputDirection [expr {$role eq "transparent" && $edge == 1 ? "rise" : "fall"}]
            lassign [expr {$direction eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
            set key m1_[incr count]
            lappend measures {*}[measureLine names $key "delay of $role $where, edge $edge" \
                "trig v(${role}_$pin) val=$half td=[$ns $from] $inputDirection=1 targ $q val=$half td=[$ns $from] $direction=1"]
            dict set keys $role delay$edge $key
            set key m1_[incr count]
            lappend measures {*}[measureLine names $key "transition of $role $where, edge $edge" \
                "trig $q val=[expr {$first * $vdd}] td=[$ns $from] $direction=1 targ $q val=[expr {$second * $vdd}] td=[$ns $from] $direction=1"]
            dict set keys $role transition$edge $key
        }
    }
    return [dict create commands $commands measures $measures names $names keys $keys times $times \
                stop [dict get $times stop] step [dict get $times step] where $where]
}

# One measured value; a missing or garbled one fails, naming it.
proc hustl::sequential::value {values key what} {
    if {![dict exists $values $key]} {
        error "no value for $what"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "garbled value '$value' for $what"
    }
    return $value
}

# Figures of one grid point from its measured values, each output level
# settled where it should be.
proc hustl::sequential::gridResult {plan values vdd context} {
    set keys [dict get $plan keys]
    set where [dict get $plan where]
    set result [dict create times [dict get $plan times]]
    dict for {role info} [gridInstances] {
        foreach mark {0 1 2} level [dict get $info levels] {
            set value [value $values [dict get $keys $role level$mark] "$context: Q of $role $where before mark $mark"]
            if {abs($value - $level * $vdd) > $hustl::characterise::settled * $vdd} {
                error "$context: Q of $role $where is at $value V before mark $mark, not at $level"
            }
            dict set result $role level$mark $value
        }
        dict for {quantity key} [dict get $keys $role] {
            if {[string match level* $quantity]} continue
            dict set result $role $quantity [value $values $key "$context: $quantity of $role $where"]
        }
    }
    return $result
}

# A trial passes when Q ends within 10 percent of the swing from the new
# value and, where its extreme is given, never crosses half the swing.
proc hustl::sequential::judge {new vdd end {extreme ""}} {
    set pass [expr {abs($end - $new * $vdd) <= 0.1 * $vdd}]
    if {$extreme ne ""} {
        set pass [expr {$pass && ($extreme - $vdd / 2.0) * ($new - 0.5) > 0}]
    }
    return $pass
}

# One transient that carries a search step and the next grid point, as
# far as either is left; returns the search results. The grid figures are
# kept in the job.
proc hustl::sequential::step {trials} {
    variable job
    variable searchStep
    variable holdFrom
    set vdd [dict get $job vdd]
    set context [dict get $job context]
    set ns hustl::characterise::ns
    set commands {}
    set measures {}
    set names [dict create]
    set stop 0
    set step $searchStep

    # search trials
    set keys [dict create]
    if {[dict size $trials]} {
        set searches [dict get $job searches]
        dict for {name trial} $trials {
            set stop [expr {max($stop, [dict get [searchTimes [dict get $searches $name]] stop])}]
        }
        set index 0
        dict for {name trial} $trials {
            set search [dict get $searches $name]
            lappend commands "alter c$name [hustl::characterise::number [expr {[dict get $search load] * 1e-12}]]"
            lappend commands {*}[waves $name [searchWaves $search $trial $vdd $stop]]
            set key m2_[incr index]
            lappend measures {*}[measureLine names $key "Q of $name at its start" \
                                     "find v(${name}_q) at=[$ns 0.01]"]
            dict set keys $name start $key
            set key m2_[incr index]
            lappend measures {*}[measureLine names $key "Q of $name at the end" \
                                     "find v(${name}_q) at=[$ns [expr {$stop - 0.001}]]"]
            dict set keys $name end $key
            if {[dict get $search kind] eq "hold"} {
                set extreme [expr {[newValue $search] ? "min" : "max"}]
                set key m2_[incr index]
                lappend measures {*}[measureLine names $key "$extreme of Q of $name while it holds" \
                    "$extreme v(${name}_q) from=[$ns $holdFrom] to=[$ns [expr {$stop - 0.001}]]"]
                dict set keys $name extreme $key
            }
        }
    }

    # next grid point
    set plan ""
    if {[llength [dict get $job queue]]} {
        set point [lindex [dict get $job queue] 0]
        dict set job queue [lrange [dict get $job queue] 1 end]
        set plan [gridPlan $vdd {*}$point]
        lappend commands {*}[dict get $plan commands]
        lappend measures {*}[dict get $plan measures]
        set names [dict merge $names [dict get $plan names]]
        set stop [expr {max($stop, [dict get $plan stop])}]
        set step [expr {min($step, [dict get $plan step])}]
    }

    lappend commands "tran [$ns $step] [$ns [expr {$stop + 4 * $step}]] 0 [$ns $step]" {*}$measures
    set session [dict get $job session]
    set values [run session $commands $names $context]
    dict set job session $session
    if {$plan ne ""} {
        dict set job runs $point [gridResult $plan $values $vdd $context]
    }

    set results [dict create]
    dict for {name trial} $trials {
        set new [newValue [dict get $job searches $name]]
        set start [value $values [dict get $keys $name start] "$context: Q of $name at its start"]
        if {abs($start - (1 - $new) * $vdd) > 0.1 * $vdd} {
            error "$context: $name does not start from the old value (Q at $start V)"
        }
        set end [value $values [dict get $keys $name end] "$context: Q of $name at the end"]
        set extreme ""
        if {[dict exists $keys $name extreme]} {
            set extreme [value $values [dict get $keys $name extreme] "$context: Q of $name while it holds"]
        }
        dict set results $name [judge $new $vdd $end $extreme]
    }
    return $results
}

# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------

# Energy (pJ) drawn from VPWR by one edge of a grid run, less leakage and
# the load's charge where VPWR charges it.
proc hustl::sequential::energy {run role edge vdd load leakage} {
    set times [dict get $run times]
    set marks [list [dict get $times t1] [dict get $times t2] [dict get $times stop]]
    set span [expr {([lindex $marks $edge] - [lindex $marks $edge-1]) * 1e-9}]
    set joules [expr {-$vdd * [dict get $run $role supply$edge] - $leakage * $span}]
    set before [dict get $run $role level[expr {$edge - 1}]]
    set after [dict get $run $role level$edge]
    if {$after > $before + $vdd / 2.0} {
        set joules [expr {$joules - $load * 1e-12 * $vdd * ($after - $before)}]
    }
    return [expr {$joules * 1e12}]
}

# Tables of a quantity over the grid, from a role and edge.
proc hustl::sequential::grid {runs role quantity {scale 1e9}} {
    set count [llength $hustl::characterise::transitions]
    set width [llength $hustl::characterise::loads]
    return [lmap i [hustl::characterise::range $count] {
        lmap j [hustl::characterise::range $width] {
            expr {[dict get $runs [list $i $j] $role $quantity] * $scale}
        }
    }]
}

proc hustl::sequential::cell {cell corner netlist folder} {
    variable steps
    variable slowNs
    variable constraintTransitions
    variable checkPoint
    set context "$cell at $corner"
    set conditions [hustl::characterise::corner $corner]
    set vdd [dict get $conditions voltage]
    set transitions $hustl::characterise::transitions
    set loads $hustl::characterise::loads

    set searches [dict create]
    foreach search [searches $corner] {
        dict set searches [dict get $search name] $search
    }
    set queue {}
    foreach i [hustl::characterise::range [llength $transitions]] {
        foreach j [hustl::characterise::range [llength $loads]] {
            lappend queue [list $i $j]
        }
    }
    variable job [dict create vdd $vdd context $context searches $searches queue $queue runs {}]

    # Three sessions, the grid's and two of searches, because every
    # instance of a deck is simulated over the whole of every transient.
    # Searches with a 1.5 ns edge run about four times as long as the rest.
    set groups [dict create grid [dict keys [gridInstances]] fast {} slow {}]
    dict for {name search} $searches {
        set group [expr {max([dict get $search related], [dict get $search constrained]) > $slowNs ? "slow" : "fast"}]
        dict lappend groups $group $name
    }
    set found [dict create]
    dict for {phase instances} $groups {
        set session [hustl::session::start [deck $cell $corner $netlist $instances] \
                         [file join $folder $phase] $cell]
        dict set job session $session
        if {[catch {
            if {$phase eq "grid"} {
                set leakage [leakage session $vdd $context]
                dict set job session $session
                while {[llength [dict get $job queue]]} {
                    step {}
                }
                set runs [dict get $job runs]
            } else {
                set brackets [dict create]
                foreach name $instances {
                    set times [searchTimes [dict get $searches $name]]
                    dict set brackets $name [list [dict get $times fail] [dict get $times pass]]
                }
                set found [dict merge $found [bisect $brackets $steps hustl::sequential::step]]
            }
        } message options]} {
            set session [dict get $job session]
            catch {hustl::session::stop session}
            return -options $options "$context: $message"
        }
        set session [dict get $job session]
        hustl::session::stop session
    }

    # leakage (nW) and its mean power (W) for the energy figures
    set leakageNw [dict map {when watts} $leakage {expr {$watts * 1e9}}]
    set leakageMean [expr {[tcl::mathop::+ {*}[dict values $leakage]] / double([dict size $leakage])}]

    # timing
    set timing [list \
        [dict create pin D type combinational sense positive_unate \
             cell_rise [grid $runs transparent delay1] rise_transition [grid $runs transparent transition1] \
             cell_fall [grid $runs transparent delay2] fall_transition [grid $runs transparent transition2]] \
        [dict create pin GATE_N type falling_edge sense non_unate \
             cell_rise [grid $runs open1 delay1] rise_transition [grid $runs open1 transition1] \
             cell_fall [grid $runs open0 delay1] fall_transition [grid $runs open0 transition1]]]

    # energy
    set energies [dict create]
    dict for {point run} $runs {
        lassign $point i j
        set load [lindex $loads $j]
        foreach {key role edge} {d_rise transparent 1 d_fall transparent 2 gate_rise open1 1 gate_fall open0 1
                                 held_rise held 1 held_fall held 2 clock_rise clock 1 clock_fall clock 2} {
            if {[dict exists $run $role supply$edge]} {
                dict set energies $key $i $j [energy $run $role $edge $vdd $load $leakageMean]
            }
        }
    }
    set count [llength $transitions]
    set width [llength $loads]
    set table {{key} {
        upvar 1 energies energies count count width width
        lmap i [hustl::characterise::range $count] {
            lmap j [hustl::characterise::range $width] {dict get $energies $key $i $j}
        }
    }}
    set row {{key} {
        upvar 1 energies energies count count
        lmap i [hustl::characterise::range $count] {dict get $energies $key $i 0}
    }}
    set power [list \
        [dict create pin D when "" rise_power [apply $table d_rise] fall_power [apply $table d_fall]] \
        [dict create pin GATE_N when "" rise_power [apply $table gate_rise] fall_power [apply $table gate_fall]]]
    set inputPower [list \
        [dict create pin D when GATE_N rise_power [apply $row held_rise] fall_power [apply $row held_fall]] \
        [dict create pin GATE_N when "" rise_power [apply $row clock_rise] fall_power [apply $row clock_fall]]]

    # pin capacitance (pF), the greatest over the instances where the pin moves
    lassign $hustl::characterise::capacitancePoint ci cj
    set run [dict get $runs [list $ci $cj]]
    set capacitance [dict create]
    foreach {pin roles} {D {transparent held} GATE_N {clock}} {
        foreach edge {1 2} direction {rise fall} {
            set sign [expr {$direction eq "rise" ? -1 : 1}]
            set pairs {}
            foreach role $roles {
                lappend pairs $role [expr {$sign * [dict get $run $role charge$edge] / $vdd * 1e12}]
            }
            lassign [hustl::characterise::greatest $pairs] - value
            dict set capacitance $pin ${direction}_capacitance $value
        }
    }

    # constraints and pulse widths (ns)
    set range [hustl::characterise::range [llength $constraintTransitions]]
    set constraints [dict create transitions $constraintTransitions]
    foreach kind {setup hold} {
        foreach direction {rise fall} {
            dict set constraints ${kind}_rising ${direction}_constraint [lmap i $range {
                lmap j $range {dict get $found [string index $kind 0][string index $direction 0]_$i$j}
            }]
        }
    }
    set widths [dict create]
    foreach value {1 0} {
        dict set widths $value [lmap i $range {dict get $found w${value}_$i}]
    }
    set table [lmap i $range {
        pulseWidth [list 1 [dict get $found w1_$i] 0 [dict get $found w0_$i]]
    }]
    set pulse [dict create transitions $constraintTransitions widths $widths table $table \
                   min_pulse_width_low [tcl::mathfunc::max {*}$table]]
    lassign $checkPoint i j
    set loadCheck {}
    if {[dict exists $found sr_heavy]} {
        set loadCheck [dict create transition [lindex $constraintTransitions $i] \
                           light $hustl::sequential::lightLoad heavy $hustl::sequential::heavyLoad \
                           setup_light [list [dict get $found sr_$i$j] [dict get $found sf_$i$j]] \
                           setup_heavy [list [dict get $found sr_heavy] [dict get $found sf_heavy]] \
                           pulse_light [lindex $table $i] \
                           pulse_heavy [pulseWidth [list 1 [dict get $found w1_heavy] 0 [dict get $found w0_heavy]]]]
    }

    set figures [dict create \
                cell              $cell \
                corner            $corner \
                kind              latch \
                process           [dict get $conditions process] \
                voltage           $vdd \
                temperature       [dict get $conditions temperature] \
                netlist           [hustl::characterise::relative $netlist] \
                transitions       $transitions \
                loads             $loads \
                capacitance_point [list [lindex $transitions $ci] [lindex $loads $cj]] \
                capacitance       $capacitance \
                leakage           $leakageNw \
                timing            $timing \
                power             $power \
                input_power       $inputPower \
                constraints       $constraints \
                pulse             $pulse \
                load_check        $loadCheck]
    return [hustl::characterise::write $figures [file join $folder $cell.char]]
}
