# ----------------------------------------------------------------
# slicedeck.tcl   stimulus and decks shared by the slice benches
# ----------------------------------------------------------------
namespace eval slicedeck {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # stimulus (ns, F): ideal steps into two inverters, select ramps
    variable edgeNs   0.001
    variable rampNs   0.05
    variable load     2e-15
    variable driver   sky130_fd_sc_hd__inv_1
    variable wrapper  slice_wrap

    # state setting before each measurement (ns)
    variable closeNs  0.1
    variable tagNs    0.4
    variable eventNs  1.2

    # simulation steps (s)
    variable printStep 1e-11
    variable maxStep   1e-11
}
lappend auto_path [file join $slicedeck::root tcl]
package require hustl

# ================================================================
# Ports
# ================================================================
proc slicedeck::ports {} {
    return [hustl::slice::ports]
}

# Inputs that move through two inverters from an ideal step, as the
# column and data drivers would; selects and tag selects are ramps.
proc slicedeck::chained {pin} {
    return [expr {$pin in {CDB DN MF} || [string match GATE_N* $pin]}]
}

proc slicedeck::inputs {} {
    return [lmap port [ports] {
        expr {[hustl::slice::direction $port] eq "input" ? $port : [continue]}
    }]
}

proc slicedeck::outputs {} {
    return [lmap port [ports] {
        expr {[hustl::slice::direction $port] eq "output" ? $port : [continue]}
    }]
}

# ================================================================
# Builds behind the wrapper
# ================================================================
# A build is a dict: the wrapper's text, and the node of each latch
# output and multiplexer output inside the wrapper instance. Both builds
# name those nets alike (Q<e>, m<e>); the kit build has no SB ports, so
# the wrapper leaves them open.
proc slicedeck::build {name module ports netlist} {
    variable wrapper
    set lines [list "* $module behind the bench wrapper" \
                   ".subckt $wrapper [join [ports]]" \
                   "xs [join $ports] $module" \
                   ".ends $wrapper"]
    set nodes {}
    foreach element [hustl::slice::elementList] {
        dict set nodes Q$element xs.q$element
        dict set nodes m$element xs.m$element
    }
    return [dict create name $name text [join $lines \n]\n nodes $nodes netlist $netlist]
}

proc slicedeck::hustlBuild {netlist} {
    return [build hustl hustl_slice [hustl::slice::netlistPorts $netlist] $netlist]
}

proc slicedeck::kitBuild {netlist} {
    return [build kit $hustl::kit::module [hustl::kit::netlistPorts $netlist] $netlist]
}

proc slicedeck::driverNetlist {folder} {
    variable driver
    set path [file join $folder $driver.spice]
    if {![file exists $path]} {
        error "driver netlist $path is missing (make $path)"
    }
    set text [hustl::readFile $path "driver netlist"]
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$driver\\s+A\\s+VGND\\s+VNB\\s+VPB\\s+VPWR\\s+Y\\s*\$" $text]} {
        error "$path has no subcircuit $driver A VGND VNB VPB VPWR Y"
    }
    return $path
}

# ================================================================
# Waves
# ================================================================
# A wave is a first level and a list of moves {NS LEVEL}. A case is a
# dict of the wave of every input, the nodes it reads and its figures.
proc slicedeck::wave {level args} {
    set moves {}
    foreach {time value} $args {
        lappend moves [list $time $value]
    }
    return [list $level $moves]
}

proc slicedeck::levelAt {wave time} {
    lassign $wave level moves
    foreach move $moves {
        if {[lindex $move 0] <= $time} {
            set level [lindex $move 1]
        }
    }
    return $level
}

# Moves a pin to a level at a time, keeping the moves in time order.
proc slicedeck::move {waves pin time level} {
    if {![dict exists $waves $pin]} {
        error "no input $pin"
    }
    if {$level ni {0 1}} {
        error "level '$level' of $pin is not 0 or 1"
    }
    lassign [dict get $waves $pin] first moves
    lappend moves [list $time $level]
    set moves [lsort -real -index 0 $moves]
    dict set waves $pin [list $first $moves]
    return $waves
}

# State setting. At the operating point every element is open on its
# source: cdb, mf (e0), dn (e7) or the index of one of its inputs, and
# the sources must form no loop. Every element not in open closes at
# closeNs, and at tagNs each tag and select moves to its final setting
# ({TAG SELECT}, tag 1 for CDB; by default the opening one). CDB, MF
# and DN stay at their levels.
proc slicedeck::state {plan} {
    variable closeNs
    variable tagNs
    foreach key {cdb mf dn sources open final} {
        if {![dict exists $plan $key]} {
            error "state plan has no $key"
        }
    }
    stored $plan
    set waves {}
    foreach pin [inputs] {
        dict set waves $pin [wave 0]
    }
    foreach pin {CDB MF DN} {
        dict set waves $pin [wave [dict get $plan [string tolower $pin]]]
    }
    set sources [dict get $plan sources]
    set final [dict get $plan final]
    foreach element [hustl::slice::elementList] {
        set count [llength [hustl::slice::inputs $element]]
        switch -- [dict get $sources $element] {
            cdb     { set start {1 0} }
            mf      { set start {0 0} }
            dn      { set start [list 0 [expr {$count - 1}]] }
            default { set start [list 0 [dict get $sources $element]] }
        }
        set setting [expr {[dict exists $final $element] ? [dict get $final $element] : $start}]
        lassign $setting tag chosen
        if {[llength $setting] != 2 || $tag ni {0 1} || ![string is integer -strict $chosen]
            || $chosen < 0 || $chosen >= $count} {
            error "element $element: final setting '$setting' is not a tag and one of its inputs"
        }
        if {[lindex $start 0] == 1} {
            lset start 1 $chosen
        }
        lassign $start startTag startSelect
        dict set waves T$element [wave $startTag]
        dict set waves TB$element [wave [expr {!$startTag}]]
        for {set input 0} {$input < $count} {incr input} {
            dict set waves [hustl::slice::select $element $input] [wave [expr {$input == $startSelect}]]
            dict set waves [hustl::slice::selectBar $element $input] [wave [expr {$input != $startSelect}]]
        }
        dict set waves GATE_N$element [wave 0]
        if {$element ni [dict get $plan open]} {
            set waves [move $waves GATE_N$element $closeNs 1]
        }
        if {$tag != $startTag} {
            set waves [move $waves T$element $tagNs $tag]
            set waves [move $waves TB$element $tagNs [expr {!$tag}]]
        }
        if {$chosen != $startSelect} {
            set waves [selectMove $waves $element $startSelect $chosen $tagNs]
        }
    }
    return $waves
}

# Level of every latch output at the operating point of a plan.
proc slicedeck::stored {plan} {
    set sources [dict get $plan sources]
    set levels {}
    foreach element [hustl::slice::elementList] {
        if {![dict exists $sources $element]} {
            error "state plan gives element $element no source"
        }
        set seen {}
        set current $element
        while 1 {
            if {$current in $seen} {
                error "state plan: elements [join $seen {, }] form a loop of open latches"
            }
            lappend seen $current
            set source [dict get $sources $current]
            set count [llength [hustl::slice::inputs $current]]
            if {$source eq "cdb"} {
                set level [dict get $plan cdb]
            } elseif {$source eq "mf" && $current == 0} {
                set level [dict get $plan mf]
            } elseif {$source eq "dn" && $current == 7} {
                set level [dict get $plan dn]
            } elseif {[string is integer -strict $source] && $source >= 0 && $source < $count} {
                set node [lindex [hustl::slice::inputs $current] $source]
                if {![regexp {^Q(\d)$} $node - current]} {
                    error "state plan: element $current input $source is $node"
                }
                continue
            } else {
                error "state plan: element $current has no source '$source'"
            }
            break
        }
        dict set levels Q$element $level
    }
    return $levels
}

# Select move of element from one input to another at a time.
proc slicedeck::selectMove {waves element from to time} {
    foreach {input level} [list $from 0 $to 1] {
        set waves [move $waves [hustl::slice::select $element $input] $time $level]
        set waves [move $waves [hustl::slice::selectBar $element $input] $time [expr {!$level}]]
    }
    return $waves
}

# ================================================================
# Deck
# ================================================================
proc slicedeck::number {value} {
    return [format %.6g $value]
}

proc slicedeck::net {instance pin} {
    return ${instance}_[string tolower $pin]
}

# Piecewise-linear points of a wave (s, V), each move over a duration.
proc slicedeck::points {wave vdd duration} {
    lassign $wave level moves
    set points [list 0 [number [expr {$level * $vdd}]]]
    foreach move $moves {
        lassign $move time value
        if {$value == $level} continue
        set begin [expr {$time * 1e-9}]
        lappend points [number $begin] [number [expr {$level * $vdd}]] \
            [number [expr {$begin + $duration * 1e-9}]] [number [expr {$value * $vdd}]]
        set level $value
    }
    return $points
}

# Sources, drivers, wrapper instance and loads of one case.
proc slicedeck::instanceLines {instance waves vdd} {
    variable edgeNs
    variable rampNs
    variable load
    variable driver
    variable wrapper
    set lines [list "" "* $instance"]
    set nodes {}
    foreach port [ports] {
        switch -- [hustl::slice::direction $port] {
            output {
                set node [net $instance $port]
                lappend lines "c[net $instance $port] $node 0 [number $load]"
                lappend nodes $node
                continue
            }
            inout {
                lappend nodes [expr {$port eq "VPWR" ? [net $instance vpwr] : 0}]
                continue
            }
        }
        if {![dict exists $waves $port]} {
            error "case $instance has no wave for $port"
        }
        set wave [dict get $waves $port]
        if {[llength [lindex $wave 1]] == 0} {
            lappend nodes [expr {[lindex $wave 0] ? "hi" : "lo"}]
            continue
        }
        set node [net $instance $port]
        lappend nodes $node
        if {[chained $port]} {
            set source ${node}_s
            lappend lines "v$source $source 0 pwl([points $wave $vdd $edgeNs])" \
                "x${node}_a $source vgnd_drv vgnd_drv vdd_drv vdd_drv ${node}_i $driver" \
                "x${node}_b ${node}_i vgnd_drv vgnd_drv vdd_drv vdd_drv $node $driver"
        } else {
            lappend lines "v$node $node 0 pwl([points $wave $vdd $rampNs])"
        }
    }
    lappend lines "x$instance [join $nodes] $wrapper" \
        "v[net $instance vpwr] [net $instance vpwr] 0 [number $vdd]"
    return $lines
}

# Voltage of an input or output pin or a latch output of a case.
proc slicedeck::probe {build instance node} {
    if {[dict exists [dict get $build nodes] $node] && $node ni [outputs]} {
        return "v(x$instance.[dict get $build nodes $node])"
    }
    if {$node in [ports]} {
        return "v([net $instance $node])"
    }
    error "no node $node in the slice"
}

# The whole deck: setup lines (models, temperature), the build, the
# driver netlist, cases as instance and waves pairs, and control lines
# run after the transient. Gear integration, because the trapezoidal
# rule rang in the supply current for nanoseconds after each GATE_N
# edge (about 12 uA at tt against 7 nA of leakage).
proc slicedeck::deck {title setup build driverPath cases control stopNs vdd} {
    variable printStep
    variable maxStep
    set lines [list $title {*}$setup \
                   ".include \"[file normalize [dict get $build netlist]]\"" \
                   ".include \"[file normalize $driverPath]\"" \
                   [string trimright [dict get $build text]] \
                   "vhi hi 0 [number $vdd]" "vlo lo 0 0" \
                   "vdd_drv vdd_drv 0 [number $vdd]" "vgnd_drv vgnd_drv 0 0" \
                   ".option method=gear"]
    foreach {instance waves} $cases {
        lappend lines {*}[instanceLines $instance $waves $vdd]
    }
    lappend lines "" ".control" \
        "tran [number $printStep] [number [expr {$stopNs * 1e-9}]] 0 [number $maxStep]" \
        {*}$control "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ================================================================
# Run and read back
# ================================================================
# Runs a deck in its folder on one thread; returns the log.
proc slicedeck::simulate {text folder name} {
    file mkdir $folder
    hustl::writeFile [file join $folder $name.cir] $text
    hustl::writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $name.cir > $name.log 2>@1} message]
    cd $here
    set log [file join $folder $name.log]
    if {$status} {
        error "ngspice failed on $name ($message), see $log"
    }
    return [hustl::readFile $log "ngspice log"]
}

# Values echoed as "@value NAME NUMBER"; every name expected must be
# there once, as a number.
proc slicedeck::values {log names} {
    set found {}
    foreach line [split $log \n] {
        if {![string match @value* $line]} continue
        if {[llength $line] == 2} {
            error "[lindex $line 1] was not measured"
        }
        if {[llength $line] != 3} {
            error "unreadable line '$line'"
        }
        lassign $line - name value
        if {[dict exists $found $name]} {
            error "$name is given twice"
        }
        if {![string is double -strict $value]} {
            error "$name is '$value', not a number (a failed measure)"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "no value of $name in the log"
        }
    }
    return $found
}

# Control lines that measure and echo one value.
proc slicedeck::measure {name how} {
    return [list "meas tran $name $how" "echo @value $name \$&$name"]
}

proc slicedeck::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# A signoff command bench's run: its folder, VDD, model lines and the
# netlist that signoff extracted.
proc slicedeck::signoffRun {} {
    set vdd [environment SIGNOFF_VDD]
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD $vdd is no number"
    }
    return [dict create folder [environment SIGNOFF_DIR] vdd $vdd \
                setup [list ".include \"[environment SIGNOFF_HEADER]\""] netlist [environment SIGNOFF_NETLIST]]
}

# The model lines and VDD of a corner outside signoff, with the kit's
# models from libs.tech/combined.
proc slicedeck::localRun {corner} {
    set conditions [hustl::characterise::corner $corner]
    set models [file join [hustl::characterise::pdk] sky130A libs.tech combined sky130.lib.spice]
    return [dict create vdd [dict get $conditions voltage] \
                setup [list ".lib \"$models\" [dict get $conditions process]" ".temp [dict get $conditions temperature]"]]
}

# The signoff-extracted input driver of this project.
proc slicedeck::projectDriver {} {
    variable root
    return [driverNetlist [file join $root build extracted]]
}

