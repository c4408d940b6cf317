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

    # stimulus and measurement settings
    variable startNs     0.1
    variable settleNs    0.4
    variable settleNsPf  300.0
    variable pullOhm     50e3
    variable capPoint    {2 0}
    variable settledPart 0.02
    variable stepsPerRamp 40
    variable stepMinNs   0.0005
    variable stepMaxNs   0.01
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

# ----------------------------------------------------------------
# Plan: testbench instances, runs and measurements
# ----------------------------------------------------------------

# Instances of the testbench. Every moving instance sees two edges in a
# run: the move (edge 1) and its return (edge 2).
#   combinational  delay, transition and energy of both edges
#   enable         output starts at the other rail, edge 1 enables
#   disable        50 kohm to the rail opposite the driven level, edge 2 disables
#   quiet          input toggles while the output holds, energy only
#   ycap           three-state output driven by a source while off
#   leakage        one per legal state, operating point only
proc hustl::characterise::instances {cell} {
    set list {}
    set count 0
    foreach move [hustl::cells::moves $cell] {
        set kind [dict get $move kind]
        set after [dict get $move after]
        switch -- $kind {
            combinational - quiet {
                lappend list [dict create name u[incr count] role $kind move $move]
            }
            three_state {
                lappend list [dict create name u[incr count] role enable move $move \
                                  ic [expr {1 - $after}]]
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
    foreach state [hustl::cells::states $cell] {
        lappend list [dict create name u[incr count] role leakage state $state]
    }
    return $list
}

proc hustl::characterise::number {value} {
    return [format %.6e $value]
}

# Time points of one run, in ns.
proc hustl::characterise::timing {transition load} {
    variable startNs
    variable settleNs
    variable settleNsPf
    variable stepsPerRamp
    variable stepMinNs
    variable stepMaxNs
    set ramp [expr {$transition / 0.6}]
    set window [expr {$ramp + $settleNs + $settleNsPf * $load}]
    set t1 $startNs
    set t2 [expr {$t1 + $window}]
    set stop [expr {$t2 + $window}]
    set step [expr {min(max($ramp / $stepsPerRamp, $stepMinNs), $stepMaxNs)}]
    return [dict create ramp $ramp t1 $t1 t2 $t2 stop $stop step $step]
}

# Build the deck and the list of measurements.
proc hustl::characterise::plan {cell corner netlist} {
    variable transitions
    variable loads
    variable capPoint
    variable pullOhm

    set conditions [corner $corner]
    set vdd [dict get $conditions voltage]
    set half [expr {$vdd / 2.0}]
    set low  [expr {$vdd * 0.2}]
    set high [expr {$vdd * 0.8}]
    set ports [hustl::cells::get $cell ports]
    set inputs [hustl::cells::get $cell inputs]
    set output [hustl::cells::get $cell output]
    set instances [instances $cell]

    set names [dict create]
    set lookup [dict create]
    set control {}

    # netlist
    set models [file join [pdk] sky130A libs.tech combined sky130.lib.spice]
    set deck [list "* $cell at $corner, characterisation testbench written by hustl::characterise" \
                  ".lib \"$models\" [dict get $conditions process]" \
                  ".include \"[file normalize $netlist]\"" \
                  ".temp [dict get $conditions temperature]" \
                  ".option reltol=1e-4" {}]
    set initial {}
    foreach instance $instances {
        set name [dict get $instance name]
        set role [dict get $instance role]
        set nodes {}
        foreach port $ports {
            switch -- $port {
                VPWR    { lappend nodes ${name}_vpwr }
                VGND    { lappend nodes 0 }
                default { lappend nodes ${name}_[string tolower $port] }
            }
        }
        lappend deck "* $name: $role [description $instance]"
        lappend deck "x$name [join $nodes] $cell"
        lappend deck "v${name}_vpwr ${name}_vpwr 0 $vdd"
        set state [expr {[dict exists $instance move] ? [dict get $instance move from] \
                             : [dict get $instance state]}]
        dict for {pin value} $state {
            lappend deck "v${name}_[string tolower $pin] ${name}_[string tolower $pin] 0 [expr {$value * $vdd}]"
        }
        set y ${name}_[string tolower $output]
        if {$role eq "ycap"} {
            lappend deck "v${y} $y 0 0"
        } else {
            lappend deck "c$name $y 0 [lindex $loads 0]p"
        }
        if {[dict exists $instance pull]} {
            set rail [expr {[dict get $instance pull] ? "${name}_vpwr" : "0"}]
            lappend deck "r$name $y $rail $pullOhm"
        }
        if {[dict exists $instance ic]} {
            lappend initial "v($y)=[expr {[dict get $instance ic] * $vdd}]"
        }
    }
    if {[llength $initial]} {
        lappend deck ".ic [join $initial]"
    }

    # leakage at the operating point
    lappend control op
    foreach instance $instances {
        if {[dict get $instance role] ne "leakage"} continue
        set name [dict get $instance name]
        set key [measure names lookup 0 $name current 0 "leakage current of $name ([hustl::cells::label [dict get $instance state]])"]
        lappend control "let $key = i(v${name}_vpwr)"
    }
    lappend control {*}[report $names 0]

    # one transient a grid point
    set run 0
    foreach transition $transitions i [range [llength $transitions]] {
        foreach load $loads j [range [llength $loads]] {
            incr run
            set times [timing $transition $load]
            dict with times {}
            set where "at transition $transition ns, load $load pF"
            set capRun [expr {[list $i $j] eq $capPoint}]
            lappend control "* run $run: transition $transition ns, load $load pF"
            foreach instance $instances {
                set name [dict get $instance name]
                set role [dict get $instance role]
                if {$role in {leakage}} continue
                if {$role ne "ycap"} {
                    lappend control "alter c$name [number [expr {$load * 1e-12}]]"
                }
                if {$role eq "ycap"} {
                    set y ${name}_[string tolower $output]
                    lappend control "alter @v${y}\[pulse\] = \[ [pulse 0 $vdd $times] \]"
                    continue
                }
                set move [dict get $instance move]
                foreach pin [dict get $move group] {
                    set from [expr {[dict get $move from $pin] * $vdd}]
                    set to [expr {[dict get $move to $pin] * $vdd}]
                    lappend control "alter @v${name}_[string tolower $pin]\[pulse\] = \[ [pulse $from $to $times] \]"
                }
            }
            lappend control "tran [number [expr {$step * 1e-9}]] [number [expr {($stop + $step * 4) * 1e-9}]] 0 [number [expr {$step * 1e-9}]]"
            set marks [dict create 0 [expr {$t1 * 1e-9}] 1 [expr {$t2 * 1e-9}] 2 [expr {$stop * 1e-9}]]
            set first [llength $control]
            foreach instance $instances {
                set name [dict get $instance name]
                set role [dict get $instance role]
                if {$role eq "leakage"} continue
                set y v(${name}_[string tolower $output])
                set supply i(v${name}_vpwr)
                if {$role eq "ycap"} {
                    if {!$capRun} continue
                    foreach edge {1 2} {
                        set key [measure names lookup $run $name charge$edge [string tolower $output] \
                                     "charge into $output of $name, edge $edge, $where"]
                        lappend control "meas tran $key integ i(v${name}_[string tolower $output]) from=[number [dict get $marks [expr {$edge - 1}]]] to=[number [dict get $marks $edge]]"
                    }
                    continue
                }
                set move [dict get $instance move]
                set lead [lindex [dict get $move group] 0]
                set leadNode v(${name}_[string tolower $lead])
                set text "$name ($role, [description $instance])"
                if {$role eq "quiet" && $j != 0} continue

                # settled currents and output levels at the marks
                foreach mark {0 1 2} {
                    set key [measure names lookup $run $name current $mark "supply current of $text at mark $mark, $where"]
                    lappend control "meas tran $key find $supply at=[number [dict get $marks $mark]]"
                    if {$mark > 0 && $role ne "quiet"} {
                        set key [measure names lookup $run $name level $mark "output level of $text at mark $mark, $where"]
                        lappend control "meas tran $key find $y at=[number [dict get $marks $mark]]"
                    }
                }

                # supply charge of each edge
                if {$role ne "disable"} {
                    foreach edge {1 2} {
                        set key [measure names lookup $run $name energy $edge "supply charge of $text, edge $edge, $where"]
                        lappend control "meas tran $key integ $supply from=[number [dict get $marks [expr {$edge - 1}]]] to=[number [dict get $marks $edge]]"
                    }
                }

                # input charge at the capacitance point
                if {$capRun && $role ne "disable"} {
                    foreach pin [dict get $move group] {
                        foreach edge {1 2} {
                            set key [measure names lookup $run $name charge$edge [string tolower $pin] \
                                         "charge into $pin of $text, edge $edge, $where"]
                            lappend control "meas tran $key integ i(v${name}_[string tolower $pin]) from=[number [dict get $marks [expr {$edge - 1}]]] to=[number [dict get $marks $edge]]"
                        }
                    }
                }

                # delays and transitions
                set edges [dict create combinational {1 2} enable {1} disable {2} quiet {}]
                foreach edge [dict get $edges $role] {
                    set begin [number [dict get $marks [expr {$edge - 1}]]]
                    lassign [edgeStates $move $edge] from to
                    set pinDirection [hustl::cells::direction [dict get $from $lead] [dict get $to $lead]]
                    set out0 [hustl::cells::output $cell $from]
                    set out1 [hustl::cells::output $cell $to]
                    if {$role eq "disable"} {
                        set key [measure names lookup $run $name delay $edge "disable delay of $text, $where"]
                        set mark [measure names lookup $run $name before $edge "output before the disabling edge of $text, $where"]
                        set sign [expr {$out0 ? "-" : "+"}]
                        set outDirection [expr {$out0 ? "fall" : "rise"}]
                        lappend control "meas tran $mark find $y at=$begin"
                        lappend control "let ${mark}_target = $mark $sign [expr {0.1 * $vdd}]"
                        lappend control "meas tran $key trig $leadNode val=$half td=$begin $pinDirection=1 targ $y val=\$&${mark}_target td=$begin $outDirection=1"
                        continue
                    }
                    set level [expr {$out0 eq "z" ? 1 - $out1 : $out0}]
                    set outDirection [hustl::cells::direction $level $out1]
                    set key [measure names lookup $run $name delay $edge "delay of $text, edge $edge, $where"]
                    lappend control "meas tran $key trig $leadNode val=$half td=$begin $pinDirection=1 targ $y val=$half td=$begin $outDirection=1"
                    set key [measure names lookup $run $name transition $edge "transition of $text, edge $edge, $where"]
                    lassign [expr {$outDirection eq "rise" ? [list $low $high] : [list $high $low]}] from20 to80
                    lappend control "meas tran $key trig $y val=$from20 td=$begin $outDirection=1 targ $y val=$to80 td=$begin $outDirection=1"
                }
            }
            lappend control {*}[report $names $run]
        }
    }

    set text [join [concat $deck [list {} .control] $control [list quit .endc .end]] \n]
    return [dict create deck $text names $names lookup $lookup instances $instances]
}

proc hustl::characterise::range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

proc hustl::characterise::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Start and end state of an edge of a move.
proc hustl::characterise::edgeStates {move edge} {
    if {$edge == 1} {
        return [list [dict get $move from] [dict get $move to]]
    }
    return [list [dict get $move to] [dict get $move from]]
}

proc hustl::characterise::description {instance} {
    if {[dict exists $instance move]} {
        set move [dict get $instance move]
        set text "[join [dict get $move group] /] from [hustl::cells::label [dict get $move from]]"
        if {[dict exists $instance pull]} {
            append text ", pulled to [expr {[dict get $instance pull] ? {VPWR} : {VGND}}]"
        }
        return $text
    }
    return [hustl::cells::label [dict get $instance state]]
}

# Pulse source values for a level change at t1 and back at t2.
proc hustl::characterise::pulse {from to times} {
    dict with times {}
    set width [expr {$t2 - $t1 - $ramp}]
    set values [list $from $to [expr {$t1 * 1e-9}] [expr {$ramp * 1e-9}] [expr {$ramp * 1e-9}] \
                    [expr {$width * 1e-9}] [expr {4 * $stop * 1e-9}]]
    return [join [lmap value $values {number $value}]]
}

# Register one measurement; its key names it in the deck and the output.
proc hustl::characterise::measure {namesVar lookupVar run instance quantity edge text} {
    upvar 1 $namesVar names $lookupVar lookup
    set key m${run}_[expr {[dict size $names] + 1}]
    dict set names $key [dict create run $run text $text]
    dict set lookup [list $run $instance $quantity $edge] $key
    return $key
}

proc hustl::characterise::report {names run} {
    set lines {}
    dict for {key info} $names {
        if {[dict get $info run] == $run} {
            lappend lines "echo \"hustl $key \$&$key\""
        }
    }
    return $lines
}

# ----------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------

# Values of every expected measurement from ngspice's output. Any error
# line, failed measurement, unknown or garbled value line fails.
proc hustl::characterise::parse {text names context} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^error\b|\mfailed!|simulation\(s\) aborted|^\s*fatal} $line]} {
            set blame ""
            foreach key [regexp -all -inline {\mm\d+_\d+\M} $line] {
                if {[dict exists $names $key]} {
                    set blame ": [dict get $names $key text]"
                    break
                }
            }
            error "$context: ngspice error$blame: $line"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {![string match "hustl *" $line]} continue
        if {![regexp {^hustl (\S+) ?(.*)$} $line - key value]} {
            error "$context: unparsed ngspice line '$line'"
        }
        if {![dict exists $names $key]} {
            error "$context: unknown measurement in line '$line'"
        }
        set value [string trim $value]
        if {$value eq ""} {
            error "$context: measurement missing: [dict get $names $key text]"
        }
        if {![string is double -strict $value]} {
            error "$context: garbled value '$value' for [dict get $names $key text]"
        }
        if {[dict exists $values $key]} {
            error "$context: measurement given twice: [dict get $names $key text]"
        }
        dict set values $key $value
    }
    dict for {key info} $names {
        if {![dict exists $values $key]} {
            error "$context: measurement missing from ngspice output: [dict get $info text]"
        }
    }
    return $values
}

proc hustl::characterise::simulate {deck folder cell} {
    file mkdir $folder
    set folder [file normalize $folder]
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa"
    puts $handle "set num_threads=1"
    close $handle
    set path [file join $folder $cell.cir]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $folder $cell.log]
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set status [catch {exec ngspice -b $cell.cir >& $log} message]
    cd $here
    unset ::env(SPICE_USERINIT_DIR)
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        set last [lindex [split [string trim $text] \n] end]
        error "ngspice failed ($message): $last"
    }
    return $text
}

# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------
proc hustl::characterise::figures {cell corner plan values netlist} {
    variable transitions
    variable loads
    variable capPoint
    variable settledPart

    set conditions [corner $corner]
    set vdd [dict get $conditions voltage]
    set lookup [dict get $plan lookup]
    set context "$cell at $corner"
    set get [list apply {{values lookup run instance quantity edge} {
        return [dict get $values [dict get $lookup [list $run $instance $quantity $edge]]]
    }} $values $lookup]

    # leakage
    set leakage {}
    foreach instance [dict get $plan instances] {
        if {[dict get $instance role] ne "leakage"} continue
        set current [{*}$get 0 [dict get $instance name] current 0]
        lappend leakage [hustl::cells::when [dict get $instance state]] [expr {-$current * $vdd * 1e9}]
    }

    set delays [dict create]
    set energies [dict create]
    set capacitance [dict create]
    set quiet [dict create]
    foreach transition $transitions i [range [llength $transitions]] {
        foreach load $loads j [range [llength $loads]] {
            set run [expr {1 + $i * [llength $loads] + $j}]
            set times [timing $transition $load]
            set where "transition $transition ns, load $load pF"
            foreach instance [dict get $plan instances] {
                set name [dict get $instance name]
                set role [dict get $instance role]
                if {$role eq "leakage"} continue
                if {$role eq "ycap"} {
                    if {[list $i $j] ne $capPoint} continue
                    set output [hustl::cells::get $cell output]
                    set label [hustl::cells::label [dict get $instance state]]
                    foreach edge {1 2} direction {rise fall} {
                        set charge [{*}$get $run $name charge$edge [string tolower $output]]
                        set sign [expr {$direction eq "rise" ? -1 : 1}]
                        dict lappend capacitance [list $output $direction] $label [expr {$sign * $charge / $vdd * 1e12}]
                    }
                    continue
                }
                if {$role eq "quiet" && $j != 0} continue
                set move [dict get $instance move]
                set lead [lindex [dict get $move group] 0]
                set label [hustl::cells::label [dict get $move side]]

                # output settled before each new edge
                foreach mark {1 2} edge {1 2} {
                    if {$role eq "quiet" || ($role ne "combinational" && $mark == 2)} continue
                    lassign [edgeStates $move $edge] from to
                    set level [hustl::cells::output $cell $to]
                    set measured [{*}$get $run $name level $mark]
                    if {$role eq "disable"} {
                        if {($measured - $vdd / 2.0) * ($level - 0.5) <= 0} {
                            error "$context: output of $name is not driven to $level before the disabling edge ($measured V), $where"
                        }
                    } elseif {abs($measured - $level * $vdd) > $settledPart * $vdd} {
                        error "$context: output of $name has not settled to $level after edge $edge ($measured V), $where"
                    }
                }

                # energy of each edge, less leakage and the load's charge
                set marks [list [dict get $times t1] [dict get $times t2] [dict get $times stop]]
                set edgeEnergy [dict create]
                if {$role ne "disable"} {
                    foreach edge {1 2} {
                        set charge [{*}$get $run $name energy $edge]
                        set before [{*}$get $run $name current [expr {$edge - 1}]]
                        set after [{*}$get $run $name current $edge]
                        set span [expr {([lindex $marks $edge] - [lindex $marks [expr {$edge - 1}]]) * 1e-9}]
                        set energy [expr {-$vdd * ($charge - ($before + $after) / 2.0 * $span) * 1e12}]
                        lassign [edgeStates $move $edge] from to
                        set out0 [hustl::cells::output $cell $from]
                        set out1 [hustl::cells::output $cell $to]
                        if {$role eq "enable" && $edge == 1} {
                            set out0 [expr {1 - $out1}]
                        }
                        if {$out0 eq "0" && $out1 eq "1"} {
                            set energy [expr {$energy - $load * $vdd * $vdd}]
                        }
                        dict set edgeEnergy $edge $energy
                    }
                }

                # input capacitance
                if {[list $i $j] eq $capPoint && $role ne "disable"} {
                    foreach pin [dict get $move group] {
                        foreach edge {1 2} {
                            lassign [edgeStates $move $edge] from to
                            set direction [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                            set charge [{*}$get $run $name charge$edge [string tolower $pin]]
                            set sign [expr {$direction eq "rise" ? -1 : 1}]
                            dict lappend capacitance [list $pin $direction] "$name $label" [expr {$sign * $charge / $vdd * 1e12}]
                        }
                    }
                }

                switch -- $role {
                    quiet {
                        foreach pin [dict get $move group] {
                            foreach edge {1 2} {
                                lassign [edgeStates $move $edge] from to
                                set direction [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                                dict set quiet [list $pin [hustl::cells::when [dict get $move side]]] ${direction}_power $i [dict get $edgeEnergy $edge]
                            }
                        }
                    }
                    combinational {
                        foreach edge {1 2} {
                            lassign [edgeStates $move $edge] from to
                            set outDirection [hustl::cells::direction [hustl::cells::output $cell $from] [hustl::cells::output $cell $to]]
                            foreach pin [dict get $move group] {
                                set sense [expr {[hustl::cells::direction [dict get $from $pin] [dict get $to $pin]] eq $outDirection ? "positive_unate" : "negative_unate"}]
                                set arc [list $pin combinational]
                                dict set delays $arc $outDirection $label $i $j \
                                    [list [expr {[{*}$get $run $name delay $edge] * 1e9}] \
                                         [expr {[{*}$get $run $name transition $edge] * 1e9}] \
                                         [dict get $edgeEnergy $edge] $sense]
                            }
                        }
                    }
                    enable {
                        set level [dict get $move after]
                        set outDirection [expr {$level ? "rise" : "fall"}]
                        foreach pin [dict get $move group] {
                            lassign [edgeStates $move 1] from to
                            set pinDirection [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                            set sense [expr {$pinDirection eq "rise" ? "positive_unate" : "negative_unate"}]
                            dict set delays [list $pin three_state_enable] $outDirection $label $i $j \
                                [list [expr {[{*}$get $run $name delay 1] * 1e9}] \
                                     [expr {[{*}$get $run $name transition 1] * 1e9}] \
                                     [dict get $edgeEnergy 1] $sense]

                            # enabling and disabling energy by side state
                            set group [list $pin [hustl::cells::when [dict get $move side]]]
                            dict set energies $group $outDirection $i $j [dict get $edgeEnergy 1]
                            set other [expr {$level ? "fall" : "rise"}]
                            dict set energies $group $other $i $j [dict get $edgeEnergy 2]
                        }
                    }
                    disable {
                        set level [dict get $move after]
                        set outDirection [expr {$level ? "fall" : "rise"}]
                        foreach pin [dict get $move group] {
                            lassign [edgeStates $move 2] from to
                            set pinDirection [hustl::cells::direction [dict get $from $pin] [dict get $to $pin]]
                            set sense [expr {$pinDirection eq "rise" ? "positive_unate" : "negative_unate"}]
                            dict set delays [list $pin three_state_disable] $outDirection $label $i $j \
                                [list [expr {[{*}$get $run $name delay 2] * 1e9}] {} {} $sense]
                        }
                    }
                }
            }
        }
    }

    # arcs: slowest side state at each grid point
    set timing {}
    set power {}
    set count [llength $transitions]
    set width [llength $loads]
    foreach arc [lsort -index 0 [dict keys $delays]] {
        lassign $arc pin type
        set tables [dict create]
        set senses {}
        set picks [dict create]
        foreach direction {rise fall} {
            if {![dict exists $delays $arc $direction]} continue
            set byState [dict get $delays $arc $direction]
            set delay {}
            set slew {}
            set energy {}
            set picked {}
            foreach i [range $count] {
                set delayRow {}
                set slewRow {}
                set energyRow {}
                set pickRow {}
                foreach j [range $width] {
                    set pairs {}
                    dict for {state grid} $byState {
                        lappend pairs $state [lindex [dict get $grid $i $j] 0]
                    }
                    lassign [slowest $pairs] state value
                    lassign [dict get $byState $state $i $j] - transition edgeEnergy sense
                    lappend delayRow $value
                    lappend slewRow $transition
                    lappend energyRow $edgeEnergy
                    lappend pickRow $state
                    if {$sense ni $senses} {
                        lappend senses $sense
                    }
                }
                lappend delay $delayRow
                lappend slew $slewRow
                lappend energy $energyRow
                lappend picked $pickRow
            }
            dict set tables cell_$direction $delay
            if {$type ne "three_state_disable"} {
                dict set tables ${direction}_transition $slew
            }
            if {$type eq "combinational"} {
                dict set tables ${direction}_power $energy
            }
            dict set picks cell_$direction $picked
        }
        set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
        set entry [dict create pin $pin type $type sense $sense]
        foreach table {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $tables $table]} {
                dict set entry $table [dict get $tables $table]
            }
        }
        dict set entry states $picks
        lappend timing $entry
        if {$type eq "combinational"} {
            set group [dict create pin $pin when ""]
            foreach table {rise_power fall_power} {
                if {[dict exists $tables $table]} {
                    dict set group $table [dict get $tables $table]
                }
            }
            lappend power $group
        }
    }
    foreach group [lsort -index 0 [dict keys $energies]] {
        lassign $group pin when
        set entry [dict create pin $pin when $when]
        foreach direction {rise fall} {
            set grid [dict get $energies $group $direction]
            dict set entry ${direction}_power [lmap i [range $count] {
                lmap j [range $width] {dict get $grid $i $j}
            }]
        }
        lappend power $entry
    }
    set inputPower {}
    dict for {group tables} $quiet {
        lassign $group pin when
        set entry [dict create pin $pin when $when]
        foreach direction {rise fall} {
            dict set entry ${direction}_power [lmap i [range $count] {
                dict get $tables ${direction}_power $i
            }]
        }
        lappend inputPower $entry
    }

    # capacitance: the greatest over the states where the pin moves
    set pins [dict create]
    foreach key [lsort [dict keys $capacitance]] {
        lassign $key pin direction
        lassign [greatest [dict get $capacitance $key]] - value
        dict set pins $pin ${direction}_capacitance $value
    }

    return [dict create \
                cell        $cell \
                corner      $corner \
                process     [dict get $conditions process] \
                voltage     $vdd \
                temperature [dict get $conditions temperature] \
                netlist     [relative $netlist] \
                transitions $transitions \
                loads       $loads \
                capacitance $pins \
                leakage     $leakage \
                timing      $timing \
                power       $power \
                input_power $inputPower]
}

proc hustl::characterise::relative {path} {
    set path [file normalize $path]
    set root [file normalize [hustl::root]]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return [file tail $path]
}

# Subcircuit line of the netlist must carry the cell's ports in order.
proc hustl::characterise::checkNetlist {cell netlist} {
    if {[catch {open $netlist} handle]} {
        error "netlist $netlist can't be read: $handle"
    }
    set text [read $handle]
    close $handle
    set ports [hustl::cells::get $cell ports]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text - found]} {
        error "netlist $netlist has no subcircuit $cell"
    }
    if {[string toupper [join $found]] ne [string toupper [join $ports]]} {
        error "netlist $netlist: ports of $cell are '[join $found]', expected '[join $ports]'"
    }
}

# ----------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------
proc hustl::characterise::cell {cell corner netlist folder} {
    set context "$cell at $corner"
    corner $corner
    hustl::cells::get $cell
    checkNetlist $cell $netlist
    set plan [plan $cell $corner $netlist]
    if {[catch {simulate [dict get $plan deck] $folder $cell} text]} {
        error "$context: $text"
    }
    set values [parse $text [dict get $plan names] $context]
    set figures [figures $cell $corner $plan $values $netlist]
    set path [file join $folder $cell.char]
    set handle [open $path w]
    dict for {key value} $figures {
        puts $handle [list $key $value]
    }
    close $handle
    return $path
}
