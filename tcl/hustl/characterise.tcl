# ----------------------------------------------------------------
# characterise.tcl   ngspice characterisation of one cell and corner
# ----------------------------------------------------------------
namespace eval hustl::characterise {
    variable corners {
        tt {process tt voltage 1.80 temperature 25  name tt_025C_1v80}
        ss {process ss voltage 1.60 temperature 100 name ss_100C_1v60}
        ff {process ff voltage 1.95 temperature -40 name ff_n40C_1v95}
    }

    # index grid (ns, pF)
    variable transitions {0.01 0.035 0.12 0.42 1.5}
    variable loads       {0.0005 0.0016 0.005 0.016 0.05}

    # stimulus (ns, ns/pF, ohm)
    variable startNs        0.1
    variable settleNs       0.4
    variable settleNsPerPf  300.0
    variable pullOhm        50e3
    variable stepsPerWindow 400
    variable stepMinNs      0.001
    variable stepMaxNs      0.05

    # capacitance point (grid indices) and settling bound (share of VDD)
    variable capacitancePoint {2 0}
    variable settled          0.02
}

# ----------------------------------------------------------------
# Corners and picks
# ----------------------------------------------------------------
proc hustl::characterise::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner $name (known: [join [dict keys $corners] {, }])"
    }
    return [dict get $corners $name]
}

# Greatest value of a list of state and value pairs; the first wins a tie.
proc hustl::characterise::greatest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        error "expected pairs of state and value, got '$pairs'"
    }
    set best {}
    foreach {state value} $pairs {
        if {![string is double -strict $value]} {
            error "state $state: value '$value' is not a number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $state $value]
        }
    }
    return $best
}

# Slowest side state of an arc: its state and delay.
proc hustl::characterise::slowest {pairs} {
    return [greatest $pairs]
}

proc hustl::characterise::range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

proc hustl::characterise::number {value} {
    return [format %.6e $value]
}

proc hustl::characterise::relative {path} {
    set path [file normalize $path]
    set root [file normalize [hustl::root]]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

# ----------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------

# Instances of the testbench. Each moving instance sees two edges in a
# run, the move (edge 1) and its return (edge 2).
#   combinational  delay, transition and energy of both edges
#   enable         output starts at the other rail, edge 1 enables
#   disable        50 kohm to the rail opposite the driven level, edge 2 disables
#   quiet          inputs toggle while the output holds, energy only
#   ycap           three-state output driven by a source while off
proc hustl::characterise::instances {cell} {
    set list {}
    set count 0
    foreach move [hustl::cells::moves $cell] {
        set after [dict get $move after]
        switch -- [dict get $move kind] {
            combinational - quiet {
                lappend list [dict create name u[incr count] role [dict get $move kind] move $move]
            }
            three_state {
                lappend list [dict create name u[incr count] role enable move $move \
                                  start [expr {1 - $after}]]
                lappend list [dict create name u[incr count] role disable move $move \
                                  pull [expr {1 - $after}]]
            }
        }
    }
    if {[hustl::cells::get $cell three_state] ne ""} {
        foreach state [hustl::cells::states $cell] {
            if {[hustl::cells::output $cell $state] eq "z"} {
                lappend list [dict create name u[incr count] role ycap state $state]
            }
        }
    }
    return $list
}

# Input states before and after an edge of a move.
proc hustl::characterise::edgeStates {move edge} {
    if {$edge == 1} {
        return [list [dict get $move from] [dict get $move to]]
    }
    return [list [dict get $move to] [dict get $move from]]
}

# Output levels before and after an edge; an enabled output starts at
# the other rail.
proc hustl::characterise::edgeLevels {cell instance edge} {
    lassign [edgeStates [dict get $instance move] $edge] from to
    set before [hustl::cells::output $cell $from]
    set after [hustl::cells::output $cell $to]
    if {$before eq "z" && $after ne "z"} {
        set before [expr {1 - $after}]
    }
    return [list $before $after]
}

proc hustl::characterise::describe {instance} {
    if {![dict exists $instance move]} {
        return "[dict get $instance name] ([dict get $instance role], [hustl::cells::label [dict get $instance state]])"
    }
    set move [dict get $instance move]
    set text "[dict get $instance name] ([dict get $instance role], [join [dict get $move group] /]"
    append text " from [hustl::cells::label [dict get $move from]]"
    if {[dict exists $instance pull]} {
        append text ", 50 kohm to [expr {[dict get $instance pull] ? {VPWR} : {VGND}}]"
    }
    return "$text)"
}

# Time points of one run (ns). Each edge has a window of its ramp and
# the settling after it.
proc hustl::characterise::timing {transition load} {
    variable startNs
    variable settleNs
    variable settleNsPerPf
    variable stepsPerWindow
    variable stepMinNs
    variable stepMaxNs
    set ramp [expr {$transition / 0.6}]
    set window [expr {$ramp + $settleNs + $settleNsPerPf * $load}]
    set t1 $startNs
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set step [expr {min(max($window / $stepsPerWindow, $stepMinNs), $stepMaxNs)}]
    set lead [expr {min($window / 50.0, $startNs / 2.0)}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 stop $stop step $step lead $lead]
}

# Pulse source values: the level changes at t1 and returns at t2.
proc hustl::characterise::pulse {from to times} {
    dict with times {}
    set values [list $from $to [expr {$t1 * 1e-9}] [expr {$ramp * 1e-9}] [expr {$ramp * 1e-9}] \
                    [expr {($t2 - $t1 - $ramp) * 1e-9}] [expr {4 * $stop * 1e-9}]]
    return [join [lmap value $values {number $value}]]
}

# Register one measurement; its key names it in the deck and in the output.
proc hustl::characterise::measure {planVar run subject quantity edge text} {
    upvar 1 $planVar plan
    set key m${run}_[expr {[dict size [dict get $plan names]] + 1}]
    dict set plan names $key [dict create run $run text $text]
    dict set plan lookup [list $run $subject $quantity $edge] $key
    return $key
}

proc hustl::characterise::echo {plan run} {
    set lines {}
    dict for {key info} [dict get $plan names] {
        if {[dict get $info run] == $run} {
            lappend lines "echo \"@hustl $key \$&$key\""
        }
    }
    return $lines
}

proc hustl::characterise::node {instance pin} {
    return [dict get $instance name]_[string tolower $pin]
}

# ----------------------------------------------------------------
# Deck
# ----------------------------------------------------------------
proc hustl::characterise::plan {cell corner netlist} {
    variable transitions
    variable loads
    variable pullOhm

    set conditions [corner $corner]
    set vdd [dict get $conditions voltage]
    set ports [hustl::cells::get $cell ports]
    set output [hustl::cells::get $cell output]
    set instances [instances $cell]
    set plan [dict create names {} lookup {} instances $instances]

    # circuit
    set models [file join [pdk] sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $cell at $corner, characterisation testbench written by hustl::characterise" \
                   ".lib \"$models\" [dict get $conditions process]" \
                   ".include \"[file normalize $netlist]\"" \
                   ".temp [dict get $conditions temperature]"]

    # With reltol at a tenth of the default and the step limits above,
    # delays of hustl_tinv at tt and ss came within 1 percent or 2 ps of
    # a run with ten times finer steps.
    lappend lines ".option reltol=1e-4" ""
    set initial {}
    foreach instance $instances {
        set name [dict get $instance name]
        set nodes {}
        foreach port $ports {
            switch -- $port {
                VPWR - VPB { lappend nodes ${name}_vpwr }
                VGND - VNB { lappend nodes 0 }
                default    { lappend nodes [node $instance $port] }
            }
        }
        set y [node $instance $output]
        lappend lines "* [describe $instance]"
        lappend lines "x$name [join $nodes] $cell"
        lappend lines "v${name}_vpwr ${name}_vpwr 0 $vdd"
        set state [expr {[dict exists $instance move] ? [dict get $instance move from] : [dict get $instance state]}]
        dict for {pin value} $state {
            lappend lines "v[node $instance $pin] [node $instance $pin] 0 [expr {$value * $vdd}]"
        }
        if {[dict get $instance role] eq "ycap"} {
            lappend lines "v$y $y 0 0"
        } else {
            lappend lines "c$name $y 0 [number [expr {[lindex $loads 0] * 1e-12}]]"
        }
        if {[dict exists $instance pull]} {
            lappend lines "r$name $y [expr {[dict get $instance pull] ? "${name}_vpwr" : 0}] $pullOhm"
        }
        if {[dict exists $instance start]} {
            lappend initial "v($y)=[expr {[dict get $instance start] * $vdd}]"
        }
    }
    if {[llength $initial]} {
        lappend lines ".ic [join $initial]"
    }
    lappend lines "" .control

    # leakage: operating points of the first instance set to each state
    set probe [lindex $instances 0]
    foreach state [hustl::cells::states $cell] {
        dict for {pin value} $state {
            lappend lines "alter v[node $probe $pin] dc = [expr {$value * $vdd}]"
        }
        set key [measure plan 0 [hustl::cells::label $state] leakage 0 \
                     "leakage current at [hustl::cells::label $state]"]
        lappend lines op "let $key = i(v[dict get $probe name]_vpwr)" "echo \"@hustl $key \$&$key\""
    }
    dict for {pin value} [dict get $probe move from] {
        lappend lines "alter v[node $probe $pin] dc = [expr {$value * $vdd}]"
    }

    # one transient a grid point
    set run 0
    foreach transition $transitions i [range [llength $transitions]] {
        foreach load $loads j [range [llength $loads]] {
            incr run
            lappend lines "* run $run: transition $transition ns, load $load pF"
            lappend lines {*}[runLines plan $cell $vdd $run $i $j]
            lappend lines {*}[echo $plan $run]
        }
    }
    lappend lines quit .endc .end
    dict set plan deck [join $lines \n]
    return $plan
}

proc hustl::characterise::runLines {planVar cell vdd run i j} {
    upvar 1 $planVar plan
    variable transitions
    variable loads
    variable capacitancePoint

    set transition [lindex $transitions $i]
    set load [lindex $loads $j]
    set times [timing $transition $load]
    set where "at transition $transition ns, load $load pF"
    set output [hustl::cells::get $cell output]
    set capacitanceRun [expr {[list $i $j] eq $capacitancePoint}]
    set half [expr {$vdd / 2.0}]
    set marks [list [dict get $times t1] [dict get $times t2] [dict get $times stop]]
    set lead [dict get $times lead]

    # stimulus
    set lines {}
    foreach instance [dict get $plan instances] {
        set name [dict get $instance name]
        if {[dict get $instance role] eq "ycap"} {
            lappend lines "alter @v[node $instance $output]\[pulse\] = \[ [pulse 0 $vdd $times] \]"
            continue
        }
        lappend lines "alter c$name [number [expr {$load * 1e-12}]]"
        set move [dict get $instance move]
        foreach pin [dict get $move group] {
            set from [expr {[dict get $move from $pin] * $vdd}]
            set to [expr {[dict get $move to $pin] * $vdd}]
            lappend lines "alter @v[node $instance $pin]\[pulse\] = \[ [pulse $from $to $times] \]"
        }
    }
    set step [expr {[dict get $times step] * 1e-9}]
    lappend lines "tran [number $step] [number [expr {[dict get $times stop] * 1e-9 + 4 * $step}]] 0 [number $step]"

    # measurements
    foreach instance [dict get $plan instances] {
        set name [dict get $instance name]
        set role [dict get $instance role]
        set text "[describe $instance] $where"

        # charge into the pins at the capacitance point
        if {$capacitanceRun && $role ni {disable}} {
            set pins [expr {$role eq "ycap" ? [list $output] : [dict get $instance move group]}]
            foreach pin $pins {
                foreach edge {1 2} {
                    set key [measure plan $run $name charge$edge $pin "charge into $pin of $text, edge $edge"]
                    lappend lines "meas tran $key integ i(v[node $instance $pin]) from=[ns [lindex $marks $edge-1]] to=[ns [lindex $marks $edge]]"
                }
            }
        }
        if {$role eq "ycap" || ($role eq "quiet" && $j != 0)} continue

        # Output levels are sampled just before each edge, because at the
        # edge itself ngspice interpolates into the ramp.
        set y v([node $instance $output])
        set levels [dict get {combinational {0 1 2} enable {0 1} disable {1} quiet {}} $role]
        set levelKeys [dict create]
        foreach mark $levels {
            set at [expr {$mark < 2 ? [lindex $marks $mark] - $lead : [lindex $marks $mark]}]
            set key [measure plan $run $name level $mark "output of $text before mark $mark"]
            lappend lines "meas tran $key find $y at=[ns $at]"
            dict set levelKeys $mark $key
        }

        # supply charge of each edge
        if {$role ne "disable"} {
            foreach edge {1 2} {
                set key [measure plan $run $name charge$edge VPWR "supply charge of $text, edge $edge"]
                lappend lines "meas tran $key integ i(v${name}_vpwr) from=[ns [lindex $marks $edge-1]] to=[ns [lindex $marks $edge]]"
            }
        }

        # delays and transitions
        set move [dict get $instance move]
        set related [lindex [dict get $move group] 0]
        set edges [dict get {combinational {1 2} enable {1} disable {2} quiet {}} $role]
        foreach edge $edges {
            set begin [ns [lindex $marks $edge-1]]
            lassign [edgeStates $move $edge] from to
            set pinDirection [hustl::cells::direction [dict get $from $related] [dict get $to $related]]
            set trigger "trig v([node $instance $related]) val=$half td=$begin $pinDirection=1"
            lassign [edgeLevels $cell $instance $edge] before after
            if {$role eq "disable"} {
                set key [measure plan $run $name delay $edge "disable delay of $text"]
                set level [dict get $levelKeys 1]
                set direction [expr {$before ? "fall" : "rise"}]
                set offset [expr {($before ? -0.1 : 0.1) * $vdd}]
                lappend lines "let ${level}_target = $level + $offset"
                lappend lines "meas tran $key $trigger targ $y val=\$&${level}_target td=$begin $direction=1"
                continue
            }
            set direction [hustl::cells::direction $before $after]
            lassign [expr {$direction eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first second
            set key [measure plan $run $name delay $edge "delay of $text, edge $edge"]
            lappend lines "meas tran $key $trigger targ $y val=$half td=$begin $direction=1"
            set key [measure plan $run $name transition $edge "transition of $text, edge $edge"]
            lappend lines "meas tran $key trig $y val=[expr {$first * $vdd}] td=$begin $direction=1\
                               targ $y val=[expr {$second * $vdd}] td=$begin $direction=1"
        }
    }
    return $lines
}

proc hustl::characterise::ns {value} {
    return [number [expr {$value * 1e-9}]]
}

proc hustl::characterise::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "device models $models not found"
    }
    return $::env(PDK_ROOT)
}

# ----------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------

# Values of every expected measurement in ngspice's output. An error
# line, a failed measurement, and an unknown, repeated, empty or garbled
# value line each fail.
proc hustl::characterise::parse {text names context} {
    foreach line [split $text \n] {
        if {![regexp -nocase {\merror\M|\mfailed!|\maborted\M|\mfatal\M} $line]} continue
        set blame ""
        foreach key [regexp -all -inline {\mm\d+_\d+\M} $line] {
            if {[dict exists $names $key]} {
                set blame " in [dict get $names $key text]"
                break
            }
        }
        error "$context: ngspice error$blame: [string trim $line]"
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "@hustl*" $line]} continue
        if {![regexp {^@hustl (m\d+_\d+) ?(.*)$} $line - key value]} {
            error "$context: unparsed ngspice line '$line'"
        }
        if {![dict exists $names $key]} {
            error "$context: unknown measurement $key in ngspice output"
        }
        set what [dict get $names $key text]
        set value [string trim $value]
        if {$value eq ""} {
            error "$context: no value for $what"
        }
        if {![string is double -strict $value]} {
            error "$context: garbled value '$value' for $what"
        }
        if {[dict exists $values $key]} {
            error "$context: two values for $what"
        }
        dict set values $key $value
    }
    dict for {key info} $names {
        if {![dict exists $values $key]} {
            error "$context: missing from ngspice output: [dict get $info text]"
        }
    }
    return $values
}

proc hustl::characterise::simulate {deck folder cell} {
    file mkdir $folder
    set folder [file normalize $folder]
    hustl::writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    hustl::writeFile [file join $folder $cell.cir] "$deck\n"

    # ngspice reads .spiceinit from its working folder
    set log [file join $folder $cell.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $cell.cir >& $log} message options]
    cd $here
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit status [lindex $code 2]"
        }
        error "ngspice failed ($message), see $log"
    }
    return [hustl::readFile $log "ngspice log"]
}

# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------
proc hustl::characterise::value {plan values args} {
    set key [dict get $plan lookup $args]
    if {![dict exists $values $key]} {
        error "no value for measurement $key ($args)"
    }
    return [dict get $values $key]
}

proc hustl::characterise::measured {plan args} {
    return [dict exists [dict get $plan lookup] $args]
}

proc hustl::characterise::figures {cell corner plan values netlist} {
    variable transitions
    variable loads
    variable capacitancePoint

    set conditions [corner $corner]
    set vdd [dict get $conditions voltage]

    # leakage (W) of every legal state
    set leakage [dict create]
    set power [dict create]
    foreach state [hustl::cells::states $cell] {
        set watts [expr {-[value $plan $values 0 [hustl::cells::label $state] leakage 0] * $vdd}]
        dict set power [hustl::cells::label $state] $watts
        dict set leakage [hustl::cells::when $state] [expr {$watts * 1e9}]
    }

    set arcs [dict create]
    set groups [dict create]
    set quiet [dict create]
    set charges [dict create]
    foreach transition $transitions i [range [llength $transitions]] {
        foreach load $loads j [range [llength $loads]] {
            set run [expr {1 + $i * [llength $loads] + $j}]
            set times [timing $transition $load]
            set point [list $i $j]
            foreach instance [dict get $plan instances] {
                set context "$cell at $corner, [describe $instance] at transition $transition ns, load $load pF"
                set entry [instanceFigures $cell $instance $plan $values $run $times $vdd $load $power $context]
                if {$point eq $capacitancePoint} {
                    dict for {key value} [dict get $entry charges] {
                        dict lappend charges $key [dict get $instance name] $value
                    }
                }
                foreach arc [dict get $entry arcs] {
                    lassign $arc pin type direction label figure
                    dict set arcs [list $pin $type] $direction $label $i $j $figure
                }
                foreach group [dict get $entry groups] {
                    lassign $group pin when direction energy
                    dict set groups [list $pin $when] $direction $i $j $energy
                }
                foreach group [dict get $entry quiet] {
                    lassign $group pin when direction energy
                    dict set quiet [list $pin $when] $direction $i $energy
                }
            }
        }
    }

    # pin capacitance: the greatest over the instances where the pin moves
    set capacitance [dict create]
    foreach key [lsort [dict keys $charges]] {
        lassign $key pin direction
        lassign [greatest [dict get $charges $key]] - value
        dict set capacitance $pin ${direction}_capacitance $value
    }

    set count [llength $transitions]
    set width [llength $loads]
    set timing {}
    set internal {}
    foreach arc [lsort [dict keys $arcs]] {
        lassign $arc pin type
        lassign [pickArc [dict get $arcs $arc] $count $width] tables picks senses
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set entry [dict create pin $pin type $type sense $sense]
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            if {[dict exists $tables $table] && !($type eq "three_state_disable" && [string match *_transition $table])} {
                dict set entry $table [dict get $tables $table]
            }
        }
        dict set entry states $picks
        lappend timing $entry
    }
    foreach key [lsort [dict keys $groups]] {
        lassign $key pin when
        set group [dict create pin $pin when $when]
        foreach direction {rise fall} {
            dict set group ${direction}_power [lmap i [range $count] {
                lmap j [range $width] {dict get $groups $key $direction $i $j}
            }]
        }
        lappend internal $group
    }
    set inputPower {}
    foreach key [lsort [dict keys $quiet]] {
        lassign $key pin when
        set group [dict create pin $pin when $when]
        foreach direction {rise fall} {
            dict set group ${direction}_power [lmap i [range $count] {dict get $quiet $key $direction $i}]
        }
        lappend inputPower $group
    }

    lassign $capacitancePoint i j
    return [dict create \
                cell              $cell \
                corner            $corner \
                process           [dict get $conditions process] \
                voltage           $vdd \
                temperature       [dict get $conditions temperature] \
                netlist           [relative $netlist] \
                transitions       $transitions \
                loads             $loads \
                capacitance_point [list [lindex $transitions $i] [lindex $loads $j]] \
                capacitance       $capacitance \
                leakage           $leakage \
                timing            $timing \
                power             $internal \
                input_power       $inputPower]
}

# Figures of one instance at one grid point:
#   arcs     {pin type direction side {delay transition sense}}
#   groups   {pin when direction energy} of moves that change the output
#   quiet    {pin when direction energy} of inputs that move alone
#   charges  {pin direction} -> capacitance (pF)
proc hustl::characterise::instanceFigures {cell instance plan values run times vdd load power context} {
    variable settled
    set name [dict get $instance name]
    set role [dict get $instance role]
    set output [hustl::cells::get $cell output]
    set result [dict create arcs {} groups {} quiet {} charges {}]

    # charge over swing
    foreach edge {1 2} direction {rise fall} {
        if {$role eq "ycap"} {
            set pins [list $output]
        } elseif {$role ne "disable"} {
            set pins [dict get $instance move group]
        } else {
            set pins {}
        }
        foreach pin $pins {
            if {![measured $plan $run $name charge$edge $pin]} continue
            if {$role ne "ycap"} {
                lassign [edgeStates [dict get $instance move] $edge] from to
                set direction [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
            }
            set sign [expr {$direction eq "rise" ? -1 : 1}]
            set charge [value $plan $values $run $name charge$edge $pin]
            dict set result charges [list $pin $direction] [expr {$sign * $charge / $vdd * 1e12}]
        }
    }
    if {$role eq "ycap" || ($role eq "quiet" && ![measured $plan $run $name charge1 VPWR])} {
        return $result
    }

    # settled before each new edge
    set move [dict get $instance move]
    set marks [list [dict get $times t1] [dict get $times t2] [dict get $times stop]]
    foreach edge {1 2} {
        if {$role eq "quiet" || ($role ne "combinational" && $edge == 2)} continue
        lassign [edgeLevels $cell $instance $edge] before after
        set level [value $plan $values $run $name level $edge]
        if {$role eq "disable"} {
            if {($level - $vdd / 2.0) * ($after - 0.5) <= 0} {
                error "$context: output is not driven to $after before the disabling edge ($level V)"
            }
        } elseif {abs($level - $after * $vdd) > $settled * $vdd} {
            error "$context: output has not settled to $after after edge $edge ($level V)"
        }
    }

    # energy drawn from VPWR by each edge, less leakage and the load's charge
    set energy [dict create]
    if {$role ne "disable"} {
        foreach edge {1 2} {
            lassign [edgeStates $move $edge] from to
            set span [expr {([lindex $marks $edge] - [lindex $marks $edge-1]) * 1e-9}]
            set leak [expr {([dict get $power [hustl::cells::label $from]] +
                             [dict get $power [hustl::cells::label $to]]) / 2.0 * $span}]
            set joules [expr {-$vdd * [value $plan $values $run $name charge$edge VPWR] - $leak}]
            lassign [edgeLevels $cell $instance $edge] before after
            if {$before eq "0" && $after eq "1"} {
                set swing [expr {[value $plan $values $run $name level $edge] - [value $plan $values $run $name level [expr {$edge - 1}]]}]
                set joules [expr {$joules - $load * 1e-12 * $vdd * $swing}]
            }
            dict set energy $edge [expr {$joules * 1e12}]
        }
    }

    set side [hustl::cells::label [dict get $move side]]
    set when [hustl::cells::when [dict get $move side]]
    foreach pin [dict get $move group] {
        switch -- $role {
            quiet {
                foreach edge {1 2} {
                    lassign [edgeStates $move $edge] from to
                    set direction [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                    dict lappend result quiet [list $pin $when $direction [dict get $energy $edge]]
                }
            }
            combinational {
                foreach edge {1 2} {
                    lassign [edgeStates $move $edge] from to
                    lassign [edgeLevels $cell $instance $edge] before after
                    set direction [hustl::cells::direction $before $after]
                    set pinDirection [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                    set sense [expr {$pinDirection eq $direction ? "positive_unate" : "negative_unate"}]
                    set figure [list [expr {[value $plan $values $run $name delay $edge] * 1e9}] \
                                    [expr {[value $plan $values $run $name transition $edge] * 1e9}] $sense]
                    dict lappend result arcs [list $pin combinational $direction $side $figure]
                    dict lappend result groups [list $pin $when $direction [dict get $energy $edge]]
                }
            }
            enable - disable {
                set edge [expr {$role eq "enable" ? 1 : 2}]
                lassign [edgeStates $move $edge] from to
                lassign [edgeLevels $cell $instance $edge] before after
                set pinDirection [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                set sense [expr {$pinDirection eq "rise" ? "positive_unate" : "negative_unate"}]
                if {$role eq "enable"} {
                    set direction [expr {$after ? "rise" : "fall"}]
                    set figure [list [expr {[value $plan $values $run $name delay 1] * 1e9}] \
                                    [expr {[value $plan $values $run $name transition 1] * 1e9}] $sense]
                    dict lappend result arcs [list $pin three_state_enable $direction $side $figure]

                    # The disabling edge counts as rise from 0 and as fall from 1.
                    set other [expr {$after ? "fall" : "rise"}]
                    dict lappend result groups [list $pin $when $direction [dict get $energy 1]]
                    dict lappend result groups [list $pin $when $other [dict get $energy 2]]
                } else {
                    set direction [expr {$before ? "fall" : "rise"}]
                    set figure [list [expr {[value $plan $values $run $name delay 2] * 1e9}] {} $sense]
                    dict lappend result arcs [list $pin three_state_disable $direction $side $figure]
                }
            }
        }
    }
    return $result
}

# Tables of one arc: at each grid point the slowest side state gives the
# delay, and its transition goes with it.
proc hustl::characterise::pickArc {byDirection count width} {
    set tables [dict create]
    set picks [dict create]
    set senses {}
    foreach direction {rise fall} {
        if {![dict exists $byDirection $direction]} continue
        set byState [dict get $byDirection $direction]
        set delay {}
        set transition {}
        set picked {}
        foreach i [range $count] {
            set rows [dict create delay {} transition {} picked {}]
            foreach j [range $width] {
                set pairs {}
                dict for {state grid} $byState {
                    lappend pairs $state [lindex [dict get $grid $i $j] 0]
                }
                lassign [slowest $pairs] state value
                lassign [dict get $byState $state $i $j] - slew sense
                dict lappend rows delay $value
                dict lappend rows transition $slew
                dict lappend rows picked $state
                if {$sense ni $senses} {
                    lappend senses $sense
                }
            }
            lappend delay [dict get $rows delay]
            lappend transition [dict get $rows transition]
            lappend picked [dict get $rows picked]
        }
        dict set tables cell_$direction $delay
        dict set tables ${direction}_transition $transition
        dict set picks cell_$direction $picked
    }
    return [list $tables $picks $senses]
}

# ----------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------

# The netlist's subcircuit must carry the cell's ports in order.
proc hustl::characterise::checkNetlist {cell netlist} {
    set text [hustl::readFile $netlist netlist]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text - found]} {
        error "netlist $netlist has no subcircuit $cell"
    }
    set ports [hustl::cells::get $cell ports]
    if {[string toupper [join $found]] ne [string toupper [join $ports]]} {
        error "netlist $netlist: ports of $cell are '[join $found]', expected '[join $ports]'"
    }
}

proc hustl::characterise::write {figures path} {
    set lines {}
    dict for {key value} $figures {
        lappend lines [list $key $value]
    }
    return [hustl::writeFile $path "[join $lines \n]\n"]
}

proc hustl::characterise::cell {cell corner netlist folder} {
    set context "$cell at $corner"
    corner $corner
    hustl::cells::get $cell
    checkNetlist $cell $netlist
    switch -- [hustl::cells::get $cell kind] {
        latch { return [hustl::sequential::cell $cell $corner $netlist $folder] }
        gang  { return [hustl::gang::cell $cell $corner $netlist $folder] }
    }
    set plan [plan $cell $corner $netlist]
    if {[catch {simulate [dict get $plan deck] $folder $cell} text]} {
        error "$context: $text"
    }
    set values [parse $text [dict get $plan names] $context]
    set figures [figures $cell $corner $plan $values $netlist]
    return [write $figures [file join $folder $cell.char]]
}
