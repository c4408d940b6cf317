#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# race.tcl   race bench and GATE_N pulse window of the slice
# ----------------------------------------------------------------
source [file join [file dirname [file normalize [info script]]] slicedeck.tcl]

namespace eval race {
    variable windowFile  [file join $slicedeck::root benches race_window.txt]
    variable settleNs    1.5
    variable tailNs      0.05
    variable senses      {0 1}
    variable correct     0.9
    variable guardPs     12.0
    variable skewGuardPs 5.0
    variable calibrateNs 0.3

    # operations: the elements pulsed, those late in turn, the nodes read
    variable operations {
        push {elements {0 1} receivers {1} reads {Q0 Q1}}
        swap {elements {6 7} receivers {6 7} reads {Q6 Q7}}
    }

    # window search: bisection steps
    variable searchSteps 6
}

# ================================================================
# Operations
# ================================================================
proc race::operation {name} {
    variable operations
    if {![dict exists $operations $name]} {
        error "unknown operation $name (known: [join [dict keys $operations] {, }])"
    }
    return [dict get $operations $name]
}

# State before the operation, for the level of the data that moves
# first. A push moves Q0 into e1 and MF into e0; Q1 holds the other
# level, from DN through e7, e4, e3 and e2. A swap exchanges Q6 and Q7,
# Q7 coming from DN.
proc race::plan {name level} {
    set other [expr {!$level}]
    switch -- $name {
        push {
            return [dict create cdb $level mf $other dn $other open {} \
                        sources {0 cdb 1 2 2 2 3 2 4 4 5 cdb 6 cdb 7 dn} final {0 {0 0} 1 {0 0}}]
        }
        swap {
            return [dict create cdb $level mf $level dn $other open {} \
                        sources {0 cdb 1 cdb 2 cdb 3 cdb 4 cdb 5 cdb 6 cdb 7 dn} final {6 {0 3} 7 {0 2}}]
        }
    }
    error "unknown operation $name"
}

# Levels the read nodes must end at.
proc race::expected {name level} {
    set other [expr {!$level}]
    switch -- $name {
        push { return [dict create Q0 $other Q1 $level] }
        swap { return [dict create Q6 $other Q7 $level] }
    }
    error "unknown operation $name"
}

# ================================================================
# Pulses at the pins
# ================================================================
# Pin delays of the two-inverter GATE_N drivers: for each element,
# the fall and rise delay from the source step to the pin (ns).
# Returns the source times that put a pulse of the given width at the
# pin, falling at eventNs plus the first element's fall delay plus the
# element's lateness.
proc race::sourceTimes {delays element widthNs lateNs} {
    if {![dict exists $delays $element]} {
        error "no driver delay of GATE_N$element"
    }
    set reference [dict get $delays [lindex [lsort -integer [dict keys $delays]] 0] fall]
    set pinFall [expr {$slicedeck::eventNs + $reference + $lateNs}]
    set fall [expr {$pinFall - [dict get $delays $element fall]}]
    set rise [expr {$pinFall + $widthNs - [dict get $delays $element rise]}]
    if {$rise <= $fall} {
        error "a pulse of [format %.1f [expr {$widthNs * 1e3}]] ps at GATE_N$element is shorter than its driver makes"
    }
    return [list $fall $rise]
}

# Waves of one case: an operation at one data level, a pulse width and
# a skew (ns), and the element that is late by the skew ("" for none).
proc race::waves {name level widthNs skewNs late delays} {
    set op [operation $name]
    set waves [slicedeck::state [plan $name $level]]
    foreach element [dict get $op elements] {
        set lateness [expr {$element eq $late ? $skewNs : 0.0}]
        lassign [sourceTimes $delays $element $widthNs $lateness] fall rise
        set waves [slicedeck::move $waves GATE_N$element $fall 0]
        set waves [slicedeck::move $waves GATE_N$element $rise 1]
    }
    return $waves
}

# Cases of a run: {INSTANCE {OPERATION LEVEL WIDTH SKEW LATE}}, for
# kind short (no skew) or long (each receiver late in turn).
proc race::caseList {kind widthNs skewNs} {
    variable operations
    variable senses
    set cases {}
    dict for {name op} $operations {
        foreach level $senses {
            if {$kind eq "short"} {
                lappend cases ${name}_short_$level [list $name $level $widthNs 0.0 ""]
                continue
            }
            foreach receiver [dict get $op receivers] {
                lappend cases ${name}_long_${level}_late$receiver [list $name $level $widthNs $skewNs $receiver]
            }
        }
    }
    if {$kind ni {short long}} {
        error "unknown case kind $kind"
    }
    return $cases
}

# ================================================================
# Measures
# ================================================================
# Time (ns) at which every case has closed its latches and settled.
proc race::readTime {cases} {
    variable settleNs
    set last 0.0
    foreach {instance case} $cases {
        lassign $case - - widthNs skewNs
        set last [expr {max($last, $widthNs + $skewNs)}]
    }
    return [expr {$slicedeck::eventNs + $last + $settleNs}]
}

proc race::control {build cases vdd} {
    set middle [slicedeck::number [expr {$vdd / 2.0}]]
    set from [slicedeck::number [expr {($slicedeck::eventNs - 0.05) * 1e-9}]]
    set end [slicedeck::number [expr {[readTime $cases] * 1e-9}]]
    set lines {}
    foreach {instance case} $cases {
        lassign $case name level widthNs skewNs late
        set op [operation $name]
        foreach node [dict get $op reads] {
            lappend lines {*}[slicedeck::measure ${instance}_$node "find [slicedeck::probe $build $instance $node] at=$end"]
        }
        foreach element [dict get $op elements] {
            set pin [slicedeck::probe $build $instance GATE_N$element]
            lappend lines {*}[slicedeck::measure ${instance}_fall$element "when $pin=$middle fall=1 td=$from"]
            lappend lines {*}[slicedeck::measure ${instance}_rise$element "when $pin=$middle rise=1 td=$from"]
        }
    }
    return $lines
}

proc race::valueNames {cases} {
    set names {}
    foreach {instance case} $cases {
        set op [operation [lindex $case 0]]
        foreach node [dict get $op reads] {
            lappend names ${instance}_$node
        }
        foreach element [dict get $op elements] {
            lappend names ${instance}_fall$element ${instance}_rise$element
        }
    }
    return $names
}

# ================================================================
# Figures
# ================================================================
# How far a node ends toward the level it must hold, as a share of VDD.
proc race::share {voltage want vdd} {
    if {![string is double -strict $voltage]} {
        error "voltage '$voltage' is not a number"
    }
    set share [expr {$voltage / $vdd}]
    return [expr {$want ? $share : 1.0 - $share}]
}

# Least share of a case over its read nodes, and the width of each
# pulse and the skew found at the pins (ps).
proc race::caseResult {instance case values vdd} {
    lassign $case name level widthNs skewNs late
    set op [operation $name]
    set least ""
    dict for {node want} [expected $name $level] {
        set share [share [dict get $values ${instance}_$node] $want $vdd]
        if {$least eq "" || $share < $least} {
            set least $share
        }
    }
    set falls {}
    set widths {}
    foreach element [dict get $op elements] {
        set fall [dict get $values ${instance}_fall$element]
        lappend widths [expr {([dict get $values ${instance}_rise$element] - $fall) * 1e12}]
        dict set falls $element $fall
    }
    set skew 0.0
    if {$late ne ""} {
        set early [lsearch -inline -not [dict get $op elements] $late]
        set skew [expr {([dict get $falls $late] - [dict get $falls $early]) * 1e12}]
    }
    return [dict create share $least widths $widths skew $skew]
}

# A short case must have pulses no wider than the window's shortest at
# the pins, and a long case pulses no narrower than its longest and a
# skew no smaller than the stated one, or it did not test the window's
# end.
proc race::checkEnds {results window} {
    foreach {instance result} $results {
        if {[string match *_short_* $instance]} {
            set limit [dict get $window shortest_ps]
            foreach width [dict get $result widths] {
                if {$width > $limit} {
                    error "$instance: a GATE_N pulse is [format %.2f $width] ps wide at its pin, over the shortest $limit ps"
                }
            }
            continue
        }
        set limit [dict get $window longest_ps]
        foreach width [dict get $result widths] {
            if {$width < $limit} {
                error "$instance: a GATE_N pulse is [format %.2f $width] ps wide at its pin, under the longest $limit ps"
            }
        }
        set skew [dict get $window skew_ps]
        if {[dict get $result skew] < $skew} {
            error "$instance: the late GATE_N is [format %.2f [dict get $result skew]] ps late at its pin, under the skew $skew ps"
        }
    }
}

# Least of a list of {NAME VALUE}; the first of equal ones wins.
proc race::least {pairs} {
    set best {}
    foreach pair $pairs {
        lassign $pair name value
        if {![string is double -strict $value]} {
            error "$name: '$value' is not a number"
        }
        if {$best eq "" || $value < [lindex $best 1]} {
            set best $pair
        }
    }
    if {$best eq ""} {
        error "no case was measured"
    }
    return $best
}

# ================================================================
# Runs
# ================================================================
# Driver delays at the GATE_N pins of the pulsed elements, from one
# slice with a long pulse on each.
proc race::calibrate {build driverPath setup vdd folder} {
    variable operations
    variable calibrateNs
    set elements {}
    dict for {name op} $operations {
        lappend elements {*}[dict get $op elements]
    }
    set waves [slicedeck::state [plan push 0]]
    set rise [expr {$slicedeck::eventNs + $calibrateNs}]
    foreach element $elements {
        set waves [slicedeck::move $waves GATE_N$element $slicedeck::eventNs 0]
        set waves [slicedeck::move $waves GATE_N$element $rise 1]
    }
    set middle [slicedeck::number [expr {$vdd / 2.0}]]
    set from [slicedeck::number [expr {($slicedeck::eventNs - 0.05) * 1e-9}]]
    set control {}
    set names {}
    foreach element $elements {
        set pin [slicedeck::probe $build driver GATE_N$element]
        lappend control {*}[slicedeck::measure fall$element "when $pin=$middle fall=1 td=$from"] \
            {*}[slicedeck::measure rise$element "when $pin=$middle rise=1 td=$from"]
        lappend names fall$element rise$element
    }
    set stop [expr {$rise + 0.5}]
    set text [slicedeck::deck "* race bench: GATE_N driver delays" $setup $build $driverPath \
                  [list driver $waves] $control $stop $vdd]
    set values [slicedeck::values [slicedeck::simulate $text $folder calibrate] $names]
    set delays {}
    foreach element $elements {
        set fall [expr {[dict get $values fall$element] * 1e9 - $slicedeck::eventNs}]
        set riseDelay [expr {[dict get $values rise$element] * 1e9 - $rise}]
        if {$fall <= 0 || $riseDelay <= 0} {
            error "GATE_N$element: driver delays [format %.4f $fall] and [format %.4f $riseDelay] ns are not positive"
        }
        dict set delays $element [dict create fall $fall rise $riseDelay]
    }
    return $delays
}

# One deck of cases; returns {INSTANCE RESULT} for each case.
proc race::simulate {build driverPath setup vdd folder name cases delays} {
    variable tailNs
    set instances {}
    foreach {instance case} $cases {
        lappend instances $instance [waves {*}$case $delays]
    }
    set stop [expr {[readTime $cases] + $tailNs}]
    set text [slicedeck::deck "* race bench: $name" $setup $build $driverPath $instances \
                  [control $build $cases $vdd] $stop $vdd]
    set values [slicedeck::values [slicedeck::simulate $text $folder $name] [valueNames $cases]]
    set results {}
    foreach {instance case} $cases {
        lappend results $instance [caseResult $instance $case $values $vdd]
    }
    return $results
}

# ================================================================
# Window
# ================================================================
proc race::readWindow {path} {
    return [hustl::slice::readWindow $path]
}

# Bisection of a width (ps) between a failing and a passing bound, a
# fixed count of steps; passes is a command prefix taking the width.
# Returns the passing bound and the failing one.
proc race::bisect {passes failing passing steps} {
    if {![{*}$passes $passing]} {
        error "the search's passing bound [format %.1f $passing] ps fails"
    }
    if {[{*}$passes $failing]} {
        error "the search's failing bound [format %.1f $failing] ps passes"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($failing + $passing) / 2.0}]
        if {[{*}$passes $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
    }
    return [list $passing $failing]
}

# ================================================================
# Signoff bench
# ================================================================
proc race::figures {results} {
    set figures {}
    foreach {figure pattern} {push_write push_short_* swap_write swap_short_*
        push_single_move push_long_* swap_single_move swap_long_*} {
        set pairs {}
        foreach {instance result} $results {
            if {[string match $pattern $instance]} {
                lappend pairs [list $instance [dict get $result share]]
            }
        }
        lassign [least $pairs] instance share
        dict set figures $figure $share
        dict set figures ${figure}_at $instance
    }
    return $figures
}

proc race::report {results figures window} {
    set lines {}
    foreach {instance result} $results {
        lappend lines [format "%-22s share %6.3f  pins %s ps  skew %6.2f ps" $instance [dict get $result share] \
                           [join [lmap width [dict get $result widths] {format %.2f $width}] /] [dict get $result skew]]
    }
    lappend lines "window: [dict get $window shortest_ps] to [dict get $window longest_ps] ps, skew [dict get $window skew_ps] ps"
    foreach name {push_write swap_write push_single_move swap_single_move} {
        lappend lines "worst $name: [dict get $figures ${name}_at]"
    }
    foreach name {push_write swap_write push_single_move swap_single_move} {
        lappend lines [format "%s = %.4f" $name [dict get $figures $name]]
    }
    lappend lines [format "shortest_pulse_ps = %.1f" [dict get $window shortest_ps]] \
        [format "longest_pulse_ps = %.1f" [dict get $window longest_ps]] \
        [format "skew_ps = %.1f" [dict get $window skew_ps]]
    return [join $lines \n]
}

proc race::bench {} {
    variable windowFile
    set run [slicedeck::signoffRun]
    return [measure [slicedeck::hustlBuild [dict get $run netlist]] [slicedeck::projectDriver] \
                [dict get $run setup] [dict get $run vdd] [dict get $run folder] [readWindow $windowFile]]
}

# Both kinds of case at the window's ends, in one deck. The drivers'
# own skew is taken out by their measured delays, and the pulses and the
# skew are set a guard beyond the ends, because at the pin they still
# differ from their sources by a few picoseconds with the case's data
# moving beside them (up to 8 ps in width at ss and 2 ps in skew at tt).
proc race::measure {build driverPath setup vdd folder window} {
    variable guardPs
    variable skewGuardPs
    set delays [calibrate $build $driverPath $setup $vdd $folder]
    set shortest [expr {([dict get $window shortest_ps] - $guardPs) / 1e3}]
    set longest [expr {([dict get $window longest_ps] + $guardPs) / 1e3}]
    set skew [expr {([dict get $window skew_ps] + $skewGuardPs) / 1e3}]
    set cases [concat [caseList short $shortest 0.0] [caseList long $longest $skew]]
    set results [simulate $build $driverPath $setup $vdd $folder race $cases $delays]
    checkEnds $results $window
    return [report $results [figures $results] $window]
}

# ================================================================
# Outside signoff
# ================================================================
# Whether every case of a kind holds at a width (ps), at one corner.
proc race::holds {build driverPath setup vdd folder delays kind skewNs widthPs} {
    variable correct
    set name ${kind}_[format %.0f [expr {$widthPs * 10}]]
    set cases [caseList $kind [expr {$widthPs / 1e3}] $skewNs]
    set results [simulate $build $driverPath $setup $vdd $folder $name $cases $delays]
    set least [lindex [least [lmap {instance result} $results {list $instance [dict get $result share]}]] 1]
    puts stderr [format "race window: %s at %.2f ps, least share %.3f" $kind $widthPs $least]
    return [expr {$least >= $correct}]
}

# One end of the window at one corner: a bisection of a fixed count of
# steps between bounds that are run first. Returns the passing and the
# failing width (ps).
proc race::search {netlist folder corner kind skewPs failing passing} {
    variable searchSteps
    set build [slicedeck::hustlBuild $netlist]
    set driverPath [slicedeck::projectDriver]
    set run [slicedeck::localRun $corner]
    set setup [dict get $run setup]
    set vdd [dict get $run vdd]
    set delays [calibrate $build $driverPath $setup $vdd $folder]
    set holds [list race::holds $build $driverPath $setup $vdd $folder $delays $kind [expr {$skewPs / 1e3}]]
    return [bisect $holds $failing $passing $searchSteps]
}

# The window: the shortest pulse that writes at ss and the longest that
# moves data one place at ff with a receiver late by the skew, both
# searched at once in two processes. The stated ends keep a margin
# inside both.
proc race::window {netlist folder skewPs bounds marginPs command} {
    variable searchSteps
    set script [file normalize [info script]]
    set pipes {}
    foreach {corner kind} {ss short ff long} {
        lassign [dict get $bounds $kind] failing passing
        set arguments [list [info nameofexecutable] $script search $corner $kind $skewPs $failing $passing \
                           $netlist [file join $folder $corner]]
        dict set pipes $kind [open "|$arguments 2>@stderr" r]
    }
    set found {}
    dict for {kind pipe} $pipes {
        set output [read $pipe]
        if {[catch {close $pipe} message]} {
            error "the $kind search failed: $message"
        }
        if {![regexp {found (\S+) (\S+)} $output - passing failing]} {
            error "the $kind search gave no result: $output"
        }
        dict set found $kind [list $passing $failing]
    }
    set write [lindex [dict get $found short] 0]
    set single [lindex [dict get $found long] 0]
    set shortest [expr {ceil(($write + $marginPs) / 10.0) * 10}]
    set longest [expr {floor(($single - $marginPs) / 10.0) * 10}]
    set lines [list \
        "# race_window.txt: written by $command" \
        "# GATE_N pulse widths and skew at the slice's pins (50 percent crossings)," \
        "# each GATE_N driven by two sky130_fd_sc_hd__inv_1 from an ideal step," \
        "# on the extracted slice with 2 fF on Q0, Q6 and Q7." \
        "netlist        $netlist" \
        "steps          $searchSteps" \
        [format "write_ss_ps    %.1f" $write] \
        [format "fails_ss_ps    %.1f" [lindex [dict get $found short] 1]] \
        [format "single_ff_ps   %.1f" $single] \
        [format "double_ff_ps   %.1f" [lindex [dict get $found long] 1]] \
        [format "margin_ps      %.1f" $marginPs] \
        [format "shortest_ps    %.0f" $shortest] \
        [format "longest_ps     %.0f" $longest] \
        [format "skew_ps        %.0f" $skewPs]]
    if {$shortest >= $longest} {
        lappend lines "# the window is closed: no pulse both writes at ss and moves one place at ff"
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: race.tcl bench | race.tcl local CORNER NETLIST FOLDER |\
               race.tcl window ?-skew PS? ?-margin PS? ?-out PATH? NETLIST FOLDER"
    if {[catch {
        set arguments [lassign $argv mode]
        switch -- $mode {
            bench {
                if {[llength $arguments] != 0} {
                    error $usage
                }
                puts [race::bench]
            }
            local {
                if {[llength $arguments] != 3} {
                    error $usage
                }
                lassign $arguments corner netlist folder
                set run [slicedeck::localRun $corner]
                puts [race::measure [slicedeck::hustlBuild $netlist] [slicedeck::projectDriver] [dict get $run setup] \
                          [dict get $run vdd] $folder [race::readWindow $race::windowFile]]
            }
            search {
                if {[llength $arguments] != 7} {
                    error "usage: race.tcl search CORNER KIND SKEW FAILING PASSING NETLIST FOLDER"
                }
                lassign $arguments corner kind skew failing passing netlist folder
                puts "found [join [race::search $netlist $folder $corner $kind $skew $failing $passing]]"
            }
            window {
                set options [dict create -skew 20 -margin 20 -out "" -short {100 600} -long {900 150}]
                while {[string index [lindex $arguments 0] 0] eq "-"} {
                    set arguments [lassign $arguments key value]
                    if {![dict exists $options $key]} {
                        error "unknown option $key\n$usage"
                    }
                    dict set options $key $value
                }
                if {[llength $arguments] != 2} {
                    error $usage
                }
                lassign $arguments netlist folder
                foreach key {-skew -margin} {
                    if {![string is double -strict [dict get $options $key]] || [dict get $options $key] < 0} {
                        error "$key '[dict get $options $key]' is not a time in ps"
                    }
                }
                set bounds [dict create short [dict get $options -short] long [dict get $options -long]]
                set text [race::window $netlist $folder [dict get $options -skew] $bounds \
                              [dict get $options -margin] \
                              [join [lmap word [concat tclsh benches/race.tcl $argv] {
                                  expr {[string match "* *" $word] ? "\"$word\"" : $word}
                              }]]]
                if {[dict get $options -out] ne ""} {
                    hustl::writeFile [dict get $options -out] $text
                }
                puts -nonewline $text
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr "race bench: $message"
        exit 1
    }
}
