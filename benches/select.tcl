#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# select.tcl   select bench of the gangs and of the kit gangs
# ----------------------------------------------------------------
namespace eval select {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # stimulus and window (s, F)
    variable ramp    50e-12
    variable skew    50e-12
    variable start   0.3e-9
    variable from    0.2e-9
    variable to      1.5e-9
    variable stop    1.6e-9
    variable step    2e-12
    variable load    2e-15

    # share of VDD within which Y must end at the new data
    variable settled 0.1

    variable cells  {hustl_mux3 3 hustl_mux4 4 hustl_mux5 5 hustl_tagmux 2}
    variable ways   {clean early late sb_late}
    variable senses {rise fall}
    variable kitTinv sky130_fd_sc_hd__einvp_1
    variable kitInv  sky130_fd_sc_hd__inv_1
    variable kitFile [file join $root benches select_kit.csv]
    variable columns {corner cell select_to_y_ps crowbar_fc clean_select_to_y_ps
        early_select_to_y_ps early_crowbar_fc late_select_to_y_ps late_crowbar_fc
        sb_late_select_to_y_ps sb_late_crowbar_fc}

    # gang against kit gang (s, F): D0 transition from 20 to 80 percent
    variable dataTransition 120e-12
    variable compareLoad    5e-15
    variable compareWays    {data clean early late sb_late}
    variable compareFile    [file join $root benches gang_compare.csv]
    variable figureNames    {area_um2 d_to_y_rise_ps d_to_y_fall_ps select_to_y_rise_ps
        select_to_y_fall_ps select_to_y_skewed_ps energy_fj}
}

# ================================================================
# Cells and moves
# ================================================================

proc select::gang {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "unknown cell $cell (known: [join [dict keys $cells] {, }])"
    }
    return [dict get $cells $cell]
}

# Interface port order of a gang cell.
proc select::ports {cell} {
    set count [gang $cell]
    if {$cell eq "hustl_tagmux"} {
        return {D0 D1 T TB Y VPWR VGND}
    }
    set ports {}
    foreach prefix {D S SB} {
        for {set k 0} {$k < $count} {incr k} {
            lappend ports $prefix$k
        }
    }
    return [concat $ports {Y VPWR VGND}]
}

# Data, select and complement pin of every input, in instance order.
proc select::inputs {cell} {
    set count [gang $cell]
    if {$cell eq "hustl_tagmux"} {
        return {{D0 TB T} {D1 T TB}}
    }
    set inputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend inputs [list D$k S$k SB$k]
    }
    return $inputs
}

# Offsets of the four select edges from the start of the move.
proc select::offsets {way} {
    variable skew
    switch -- $way {
        clean   { return {snew 0 sbnew 0 sold 0 sbold 0} }
        early   { return [list snew 0 sbnew 0 sold $skew sbold $skew] }
        late    { return [list snew $skew sbnew $skew sold 0 sbold 0] }
        sb_late { return [list snew 0 sbnew $skew sold 0 sbold $skew] }
        default { error "unknown way $way" }
    }
}

# Every input pin of one move as {low}, {high}, or {rise OFFSET ?RAMP?}
# and {fall OFFSET ?RAMP?}. Input 0 is selected in place of the last
# input. In the data move input 0 stays selected and D0 alone moves, with
# the ramp of the data transition. Where a pin is the select of one input
# and the complement of another (T and TB of the tag MUX2), it keeps the
# timing of its select role.
proc select::stimulus {cell way sense} {
    set inputs [inputs $cell]
    set new 0
    set old [expr {[llength $inputs] - 1}]
    if {$way ne "data"} {
        set offsets [offsets $way]
    }
    switch -- $sense {
        rise    { set levels {high low} }
        fall    { set levels {low high} }
        default { error "unknown sense $sense" }
    }
    set pins [dict create]

    # selects
    foreach input $inputs k [range [llength $inputs]] {
        lassign $input data select
        if {$way eq "data"} {
            if {$k == $new} {
                dict set pins $select high
                dict set pins $data [list $sense 0 [dataRamp]]
            } else {
                dict set pins $select low
                dict set pins $data low
            }
        } elseif {$k == $new} {
            dict set pins $select [list rise [dict get $offsets snew]]
            dict set pins $data [lindex $levels 0]
        } elseif {$k == $old} {
            dict set pins $select [list fall [dict get $offsets sold]]
            dict set pins $data [lindex $levels 1]
        } else {
            dict set pins $select low
            dict set pins $data low
        }
    }

    # complements
    foreach input $inputs k [range [llength $inputs]] {
        set complement [lindex $input 2]
        if {$way eq "data"} {
            set wave [expr {$k == $new ? "low" : "high"}]
        } elseif {$k == $new} {
            set wave [list fall [dict get $offsets sbnew]]
        } elseif {$k == $old} {
            set wave [list rise [dict get $offsets sbold]]
        } else {
            set wave high
        }
        if {![dict exists $pins $complement]} {
            dict set pins $complement $wave
        } elseif {[lindex [dict get $pins $complement] 0] ne [lindex $wave 0]} {
            error "$cell: pin $complement moves both ways in one select move"
        }
    }
    return $pins
}

# Full ramp of the data move, whose 20 to 80 percent time is the data
# transition.
proc select::dataRamp {} {
    variable dataTransition
    return [expr {$dataTransition / 0.6}]
}

# Pin whose 50 percent crossing starts the delay of a move, and its
# direction.
proc select::trigger {cell way sense} {
    lassign [lindex [inputs $cell] 0] data select
    if {$way eq "data"} {
        return [list $data $sense]
    }
    return [list $select rise]
}

proc select::range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

# ================================================================
# Netlists
# ================================================================

proc select::readText {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc select::writeText {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One subcircuit of a netlist file: {ports LIST lines LIST}.
proc select::subckt {path name} {
    set text [readText $path netlist]
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set result {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$found} {
                error "netlist $path holds subcircuit $name twice"
            }
            set found 1
            set inside 1
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    error "subcircuit $name in $path has parameters, which the bench does not take"
                }
                lappend ports $word
            }
            dict set result ports $ports
            dict set result lines {}
        } elseif {$inside && [string match .ends* $keyword]} {
            set inside 0
        } elseif {$inside} {
            if {[string index $keyword 0] eq "."} {
                error "subcircuit $name in $path holds \"$line\", which the bench does not take"
            }
            dict lappend result lines $line
        }
    }
    if {!$found} {
        error "netlist $path has no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name in $path has no .ends"
    }
    return $result
}

# Device line of a subcircuit placed as an instance of a flat netlist:
# its name and inner nets get the instance as prefix and its ports the
# nets of the mapping.
proc select::placeLine {line instance mapping} {
    set words [regexp -all -inline {\S+} $line]
    set name [lindex $words 0]
    switch -- [string tolower [string index $name 0]] {
        x {
            set last [llength $words]
            foreach word [lrange $words 1 end] index [range [expr {[llength $words] - 1}]] {
                if {[string first = $word] >= 0} {
                    set last [expr {$index + 1}]
                    break
                }
            }
            set count [expr {$last - 2}]
        }
        c - r   { set count 2 }
        m       { set count 4 }
        default { error "device \"$line\" is of a kind that the gang join does not take" }
    }
    if {$count < 1 || [llength $words] < $count + 2} {
        error "device \"$line\" is cut short"
    }
    set nets {}
    foreach net [lrange $words 1 $count] {
        if {[dict exists $mapping $net]} {
            lappend nets [dict get $mapping $net]
        } elseif {$net eq "0"} {
            lappend nets 0
        } else {
            lappend nets ${instance}_$net
        }
    }
    set renamed [string index $name 0]${instance}_[string range $name 1 end]
    return [join [concat [list $renamed] $nets [lrange $words [expr {$count + 1}] end]]]
}

# Flat subcircuit NAME with the interface ports of CELL: inputs x0 .. on
# the node gang and the output inverter xo. Each part is {path subckt
# pins}, pins naming what each port of the subcircuit connects to: A, S,
# SB, Y (the gang side), VPWR or VGND, or "" for none.
proc select::joinGang {cell name tinv inv} {
    lassign $tinv tinvPath tinvName tinvPins
    lassign $inv invPath invName invPins
    set tinvCircuit [subckt $tinvPath $tinvName]
    set invCircuit [subckt $invPath $invName]
    foreach circuit [list $tinvCircuit $invCircuit] pins [list $tinvPins $invPins] subcircuit [list $tinvName $invName] {
        if {[lsort [dict get $circuit ports]] ne [lsort [dict keys $pins]]} {
            error "subcircuit $subcircuit has ports [dict get $circuit ports], expected [dict keys $pins]"
        }
    }

    set lines [list ".subckt $name [ports $cell]"]
    foreach input [inputs $cell] k [range [gang $cell]] {
        lassign $input data select complement
        set outer [dict create A $data S $select SB $complement Y gang VPWR VPWR VGND VGND]
        set mapping {}
        dict for {port role} $tinvPins {
            if {$role ne ""} {
                dict set mapping $port [dict get $outer $role]
            }
        }
        foreach line [dict get $tinvCircuit lines] {
            lappend lines [placeLine $line x$k $mapping]
        }
    }
    set outer [dict create A gang Y Y VPWR VPWR VGND VGND]
    set mapping {}
    dict for {port role} $invPins {
        dict set mapping $port [dict get $outer $role]
    }
    foreach line [dict get $invCircuit lines] {
        lappend lines [placeLine $line xo $mapping]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Stand-in gang of hustl_tinv and hustl_ginv, for use until the gang
# cells are extracted.
proc select::standin {cell folder} {
    return [joinGang $cell $cell \
                [list [file join $folder hustl_tinv.spice] hustl_tinv {A A S S SB SB Y Y VPWR VPWR VGND VGND}] \
                [list [file join $folder hustl_ginv.spice] hustl_ginv {A A Y Y VPWR VPWR VGND VGND}]]
}

# Kit gang: einvp_1 with TE on the select, inv_1 on the gang node.
# SB ports stay open, so the SB-late move of a kit gang is its clean
# move.
proc select::kitGang {cell folder} {
    variable kitTinv
    variable kitInv
    return [joinGang $cell [kitName $cell] \
                [list [file join $folder $kitTinv.spice] $kitTinv {A A TE S Z Y VPWR VPWR VPB VPWR VGND VGND VNB VGND}] \
                [list [file join $folder $kitInv.spice] $kitInv {A A Y Y VPWR VPWR VPB VPWR VGND VGND VNB VGND}]]
}

proc select::kitName {cell} {
    return kit_[string range $cell [string length hustl_] end]
}

# Ports of a netlist's subcircuit, which must be those of the cell.
proc select::netlistPorts {path name cell} {
    set ports [dict get [subckt $path $name] ports]
    if {[lsort $ports] ne [lsort [ports $cell]]} {
        error "subcircuit $name in $path has ports $ports, expected [ports $cell]"
    }
    return $ports
}

# ================================================================
# Deck
# ================================================================

proc select::number {value} {
    return [format %.6g $value]
}

proc select::ps {seconds} {
    return [format %g [expr {round($seconds * 1e13) / 10.0}]]
}

proc select::wave {shape vdd} {
    variable start
    variable ramp
    switch -- [lindex $shape 0] {
        low  { return lo }
        high { return hi }
    }
    lassign $shape direction offset length
    if {$length eq ""} {
        set length $ramp
    }
    set begin [number [expr {$start + $offset}]]
    set end [number [expr {$start + $offset + $length}]]
    if {$direction eq "rise"} {
        return "pwl(0 0 $begin 0 $end $vdd)"
    }
    return "pwl(0 $vdd $begin $vdd $end 0)"
}

# Instance of one subcircuit, way and sense, as ngspice names it.
proc select::instance {subcircuit way sense} {
    regsub {^hustl_} $subcircuit {} name
    return ${name}_${way}_$sense
}

# Ways and load of a run: the select bench's own unless options name
# others.
proc select::settings {options} {
    variable ways
    variable load
    set settings [dict create ways $ways load $load]
    dict for {key value} $options {
        if {![dict exists $settings $key]} {
            error "unknown run setting $key"
        }
        dict set settings $key $value
    }
    return $settings
}

# Deck of every way and sense of each gang, a list of cell and
# subcircuit pairs. setup holds the model and temperature lines. Y is
# timed at its last crossing, so that a glitch through 50 percent while
# both inputs drive does not count as the edge. A data move also gives
# the mean VPWR current before its edge, the leakage of its first state.
proc select::deck {gangs netlist setup vdd title {options {}}} {
    variable senses
    variable start
    variable from
    variable to
    variable stop
    variable step
    set settings [settings $options]
    set load [dict get $settings load]
    set middle [number [expr {$vdd / 2.0}]]
    set lines [list $title {*}$setup ".include \"[file normalize $netlist]\"" "" \
                   "vhi hi 0 $vdd" "vlo lo 0 0"]
    set control {}
    foreach {cell subcircuit} $gangs {
        set ports [netlistPorts $netlist $subcircuit $cell]
        foreach way [dict get $settings ways] {
            foreach sense $senses {
                set name [instance $subcircuit $way $sense]
                set pins [stimulus $cell $way $sense]
                lassign [trigger $cell $way $sense] triggerPin triggerSense
                lappend lines "" "* $subcircuit, $way, Y ${sense}s"
                set nets {}
                foreach port $ports {
                    switch -- $port {
                        VPWR    { lappend nets ${name}_vpwr }
                        VGND    { lappend nets 0 }
                        Y       { lappend nets ${name}_y }
                        default {
                            set source [wave [dict get $pins $port] $vdd]
                            if {$source in {hi lo}} {
                                lappend nets $source
                            } else {
                                set net ${name}_[string tolower $port]
                                lappend nets $net
                                lappend lines "v$net $net 0 $source"
                            }
                        }
                    }
                }
                lappend lines "x$name $nets $subcircuit" \
                    "vp_$name ${name}_vpwr 0 $vdd" \
                    "c$name ${name}_y 0 [number $load]"
                lappend control \
                    "meas tran t_$name trig v(${name}_[string tolower $triggerPin]) val=$middle $triggerSense=1 targ v(${name}_y) val=$middle $sense=last" \
                    "meas tran q_$name integ i(vp_$name) from=[number $from] to=[number $to]" \
                    "meas tran y_$name find v(${name}_y) at=[number $to]" \
                    "echo @select $name \$&t_$name \$&q_$name \$&y_$name"
                if {$way eq "data"} {
                    lappend control \
                        "meas tran l_$name avg i(vp_$name) from=0 to=[number $start]" \
                        "echo @leak $name \$&l_$name"
                }
            }
        }
    }
    lappend lines "" ".control" "tran [number $step] [number $stop] 0 [number $step]" {*}$control \
        "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ================================================================
# Run and read back
# ================================================================

# Delay, charge drawn from VPWR and final Y of every instance of the
# named subcircuits, by subcircuit and {way sense}, and for a data move
# the leakage current drawn before its edge.
proc select::results {log names {options {}}} {
    variable senses
    set ways [dict get [settings $options] ways]
    foreach line [split $log \n] {
        if {[regexp -nocase {\merror\M|\mfailed\M|\maborted\M|\mfatal\M} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set expected [dict create]
    foreach subcircuit $names {
        foreach way $ways {
            foreach sense $senses {
                dict set expected [instance $subcircuit $way $sense] [list $subcircuit $way $sense]
            }
        }
    }
    set values [dict create]
    set leaks [dict create]
    foreach line [split $log \n] {
        if {[string match @select* $line]} {
            if {![regexp {^@select (\S+) (\S+) (\S+) (\S+)\s*$} $line - name delay charge level]} {
                error "ngspice line \"$line\" is not understood"
            }
            set numbers [list $delay $charge $level]
        } elseif {[string match @leak* $line]} {
            if {![regexp {^@leak (\S+) (\S+)\s*$} $line - name current]} {
                error "ngspice line \"$line\" is not understood"
            }
            set numbers [list $current]
        } else {
            continue
        }
        foreach value $numbers {
            if {![string is double -strict $value]} {
                error "ngspice line \"$line\" holds \"$value\", which is no number"
            }
        }
        if {![dict exists $expected $name]} {
            error "ngspice gave figures for $name, which the deck does not hold"
        }
        if {[string match @leak* $line]} {
            if {[lindex [dict get $expected $name] 1] ne "data"} {
                error "ngspice gave a leakage for $name, which is no data move"
            }
            if {[dict exists $leaks $name]} {
                error "ngspice gave the leakage of $name twice"
            }
            dict set leaks $name [expr {-$current}]
            continue
        }
        if {[dict exists $values $name]} {
            error "ngspice gave $name twice"
        }
        dict set values $name [dict create delay $delay charge [expr {-$charge}] level $level]
    }
    set results [dict create]
    dict for {name where} $expected {
        if {![dict exists $values $name]} {
            error "ngspice gave no figures for $name"
        }
        lassign $where subcircuit way sense
        set result [dict get $values $name]
        if {$way eq "data"} {
            if {![dict exists $leaks $name]} {
                error "ngspice gave no leakage for $name"
            }
            dict set result leak [dict get $leaks $name]
        }
        dict set results $subcircuit [list $way $sense] $result
    }
    return $results
}

proc select::simulate {text folder name} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    writeText [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    writeText [file join $folder $name.sp] $text
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp 2>@1} log]
    cd $here
    writeText [file join $folder $name.log] $log\n
    if {$failed} {
        error "ngspice failed in $folder, see $name.log"
    }
    return $log
}

# ================================================================
# Figures
# ================================================================

# Greatest of NAME VALUE pairs as {NAME VALUE}; the first wins a tie.
proc select::worst {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "expected name and value pairs, got \"$pairs\""
    }
    set best {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            error "$name: \"$value\" is no number"
        }
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $name $value]
        }
    }
    return $best
}

# Figures in ps and fC. The crowbar charge of a way and sense is its
# VPWR charge over the window less that of the clean move of the same
# sense, in which all four pins move together.
proc select::figures {results vdd} {
    variable ways
    variable senses
    variable settled
    set figures [dict create]
    foreach way $ways {
        foreach sense $senses {
            set result [dict get $results [list $way $sense]]
            set target [expr {$sense eq "rise" ? $vdd : 0.0}]
            if {abs([dict get $result level] - $target) > $settled * $vdd} {
                error "$way move, Y ${sense}s: Y ends at [dict get $result level] V, not at [number $target] V"
            }
            set clean [dict get $results [list clean $sense]]
            dict set figures $way $sense delay [expr {[dict get $result delay] * 1e12}]
            dict set figures $way $sense crowbar \
                [expr {([dict get $result charge] - [dict get $clean charge]) * 1e15}]
        }
    }

    set delays {}
    set charges {}
    foreach way $ways {
        set wayDelays {}
        set wayCharges {}
        foreach sense $senses {
            lappend wayDelays $sense [dict get $figures $way $sense delay]
            lappend wayCharges $sense [dict get $figures $way $sense crowbar]
        }
        dict set figures ${way}_select_to_y_ps [lindex [worst $wayDelays] 1]
        if {$way eq "clean"} continue
        dict set figures ${way}_crowbar_fc [lindex [worst $wayCharges] 1]
        foreach {sense value} $wayDelays {
            lappend delays "$way $sense" $value
        }
        foreach {sense value} $wayCharges {
            lappend charges "$way $sense" $value
        }
    }
    lassign [worst $delays] where value
    dict set figures select_to_y_ps $value
    dict set figures select_to_y_at $where
    lassign [worst $charges] where value
    dict set figures crowbar_fc $value
    dict set figures crowbar_at $where
    return $figures
}

# D to Y delays in ps and energy in fJ of a data move. The energy of an
# edge is VDD times the charge drawn from VPWR over the bench window,
# less the leakage over the window, taken as the mean of the currents
# drawn before the rising and the falling edge (D0 low and D0 high).
proc select::dataFigures {results vdd} {
    variable settled
    variable from
    variable to
    set figures [dict create]
    set currents {}
    foreach sense {rise fall} {
        if {![dict exists $results [list data $sense]]} {
            error "no data move, Y ${sense}s"
        }
        set result [dict get $results [list data $sense]]
        set target [expr {$sense eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $result level] - $target) > $settled * $vdd} {
            error "data move, Y ${sense}s: Y ends at [dict get $result level] V, not at [number $target] V"
        }
        dict set figures d_to_y_${sense}_ps [expr {[dict get $result delay] * 1e12}]
        lappend currents [dict get $result leak]
    }
    set leakage [expr {[tcl::mathop::+ {*}$currents] / 2.0 * $vdd * ($to - $from)}]
    foreach sense {rise fall} {
        set charge [dict get $results [list data $sense] charge]
        dict set figures energy_${sense}_fj [expr {($vdd * $charge - $leakage) * 1e15}]
    }
    dict set figures leakage_fj [expr {$leakage * 1e15}]
    dict set figures energy_fj [expr {([dict get $figures energy_rise_fj] + [dict get $figures energy_fall_fj]) / 2.0}]
    return $figures
}

# Figures of the gangs at one corner, by subcircuit. A run with the data
# move adds its figures to those of the select moves.
proc select::run {gangs netlist setup corner vdd folder name {options {}}} {
    set subcircuits [lmap {cell subcircuit} $gangs {set subcircuit}]
    set title "* select bench, [join $subcircuits {, }] at $corner"
    set text [deck $gangs $netlist $setup $vdd $title $options]
    set results [results [simulate $text $folder $name] $subcircuits $options]
    set data [expr {"data" in [dict get [settings $options] ways]}]
    set figures [dict create]
    foreach subcircuit $subcircuits {
        set status [catch {
            set own [select::figures [dict get $results $subcircuit] $vdd]
            if {$data} {
                set own [dict merge $own [select::dataFigures [dict get $results $subcircuit] $vdd]]
            }
            set own
        } own]
        if {$status} {
            error "$subcircuit: $own"
        }
        dict set figures $subcircuit $own
    }
    return $figures
}

# Ratios are rounded up at the sixth decimal, so that a figure just
# past the kit's never prints as 1.
proc select::ceiling {value} {
    return [format %.6f [expr {ceil($value * 1e6) / 1e6}]]
}

proc select::ratio {hustl kit what} {
    foreach value [list $hustl $kit] {
        if {![string is double -strict $value]} {
            error "$what: \"$value\" is no number"
        }
    }
    if {$kit <= 0} {
        error "$what: the kit gang's figure $kit is not positive, so no ratio can be taken"
    }
    return [expr {$hustl / $kit}]
}

# ================================================================
# Kit figures file
# ================================================================

proc select::kitHeader {} {
    variable columns
    return [join $columns ,]
}

# Row of the kit file for one corner and cell, as a dict by column.
proc select::readKit {path corner cell} {
    variable columns
    set text [readText $path "kit figures file"]
    set header ""
    set found {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$header eq ""} {
            if {$line ne [kitHeader]} {
                error "$path: header \"$line\" is not \"[kitHeader]\""
            }
            set header $line
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "$path line $lineNumber: [llength $fields] fields for [llength $columns] columns"
        }
        set row [dict create]
        foreach column $columns field $fields {
            set field [string trim $field]
            if {$column ni {corner cell} && ![string is double -strict $field]} {
                error "$path line $lineNumber: $column \"$field\" is no number"
            }
            dict set row $column $field
        }
        if {[dict get $row corner] ne $corner || [dict get $row cell] ne $cell} continue
        if {[llength $found]} {
            error "$path holds two rows for $cell at $corner"
        }
        set found $row
    }
    if {$header eq ""} {
        error "$path has no header line"
    }
    if {![llength $found]} {
        error "$path has no row for $cell at $corner"
    }
    foreach column {select_to_y_ps crowbar_fc} {
        if {[dict get $found $column] <= 0} {
            error "$path: $column of $cell at $corner is [dict get $found $column], not positive"
        }
    }
    return $found
}

proc select::kitRow {corner cell figures} {
    variable columns
    set fields [list $corner $cell]
    foreach column [lrange $columns 2 end] {
        lappend fields [format %.3f [dict get $figures $column]]
    }
    return [join $fields ,]
}

# ================================================================
# Corners
# ================================================================

# Corners of a limits file: name -> {process vdd temp}.
proc select::corners {path} {
    set text [readText $path "limits file"]
    set corners [dict create]
    set inside 0
    set lineNumber 0
    foreach line [concat [split $text \n] {{[end]}}] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                foreach key {name process vdd temp} {
                    if {![dict exists $current $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                set name [dict get $current name]
                if {[dict exists $corners $name]} {
                    error "$path: corner $name is given twice"
                }
                dict set corners $name [dict remove $current name]
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line - key value]} {
            error "$path line $lineNumber: \"$line\" is not understood"
        }
        switch -- $key {
            name - process {
                if {![regexp {^"([^"]+)"$} $value - value]} {
                    error "$path line $lineNumber: $key $value is not a quoted string"
                }
                dict set current $key $value
            }
            vdd - temp {
                if {![string is double -strict $value]} {
                    error "$path line $lineNumber: $key $value is no number"
                }
                dict set current $key $value
            }
        }
    }
    if {![dict size $corners]} {
        error "$path has no corner"
    }
    return $corners
}

proc select::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "models $models are missing"
    }
    return $models
}

# ================================================================
# Modes
# ================================================================

proc select::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# One cell under signoff: figures and ratios to the kit gang, printed
# as name = number.
proc select::bench {cell} {
    variable kitFile
    set folder [environment SIGNOFF_DIR]
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    if {![string is double -strict $vdd]} {
        error "SIGNOFF_VDD $vdd is no number"
    }
    set kit [readKit $kitFile $corner $cell]
    set figures [run [list $cell $cell] $netlist [list ".include \"$header\""] $corner $vdd $folder select]
    return [report $cell $corner [dict get $figures $cell] $kit]
}

proc select::report {cell corner figures kit} {
    variable ways
    variable senses
    set lines {}
    foreach way $ways {
        foreach sense $senses {
            lappend lines [format "%-12s %-3s %-8s Y %-4s  %8.2f ps  %8.3f fC" $cell $corner $way $sense \
                               [dict get $figures $way $sense delay] [dict get $figures $way $sense crowbar]]
        }
    }
    lappend lines "worst delay: [dict get $figures select_to_y_at], worst crowbar: [dict get $figures crowbar_at]"
    foreach name {select_to_y_ps crowbar_fc clean_select_to_y_ps early_select_to_y_ps early_crowbar_fc
        late_select_to_y_ps late_crowbar_fc sb_late_select_to_y_ps sb_late_crowbar_fc} {
        lappend lines [format "%s = %.3f" $name [dict get $figures $name]]
    }
    foreach name {select_to_y crowbar} column {select_to_y_ps crowbar_fc} {
        lappend lines [format "%s_ratio = %s" $name \
                           [ceiling [ratio [dict get $figures $column] [dict get $kit $column] ${name}_ratio]]]
    }
    return [join $lines \n]
}

# Kit gangs of every cell at the named corners, one ngspice run a corner.
proc select::kit {limits corners netlists folder out} {
    variable cells
    variable kitTinv
    variable kitInv
    variable ramp
    variable load
    variable from
    variable to
    variable kitFile
    set known [select::corners $limits]
    set models [models]
    set gangs [file join $folder kit_gangs.spice]
    set text {}
    foreach cell [dict keys $cells] {
        append text [kitGang $cell $netlists]
    }
    writeText $gangs $text

    set rows {}
    foreach corner $corners {
        if {![dict exists $known $corner]} {
            error "corner $corner is not in $limits"
        }
        set conditions [dict get $known $corner]
        set setup [list ".lib \"$models\" [dict get $conditions process]" ".temp [dict get $conditions temp]"]
        set vdd [dict get $conditions vdd]
        set pairs {}
        foreach cell [dict keys $cells] {
            lappend pairs $cell [kitName $cell]
        }
        set figures [run $pairs $gangs $setup $corner $vdd [file join $folder $corner] select_kit]
        foreach cell [dict keys $cells] {
            lappend rows [kitRow $corner $cell [dict get $figures [kitName $cell]]]
        }
    }

    set lines [list \
        "# ----------------------------------------------------------------" \
        "# [file tail $out]   select bench figures of the kit gangs" \
        "# ----------------------------------------------------------------" \
        "# Written by tclsh benches/select.tcl kit -corners [join $corners ,]; do not edit." \
        "# Each gang is G $kitTinv and one $kitInv on its node," \
        "# joined flat from the netlists of signoff extract signoff/hustl.toml" \
        "# $kitTinv $kitInv, at the corners of signoff/[file tail $limits]" \
        "# with the models of sky130A libs.tech/combined. Selects are [ps $ramp] ps ramps," \
        "# data inputs are DC sources and Y carries [format %g [expr {$load * 1e15}]] fF. Crowbar charge is the" \
        "# VPWR charge from [ps $from] to [ps $to] ps less that of the clean move. The kit gang" \
        "# has no SB, so its sb_late move is its clean move. Times in ps, charges in fC." \
        [kitHeader] {*}$rows]
    writeText $out [join $lines \n]\n
    return $out
}

# Areas (um2) of a gang and of its kit gang, the kit's as the sum of
# its G einvp_1 and one inv_1.
proc select::areas {cell lefFolder kitLef} {
    variable root
    variable kitTinv
    variable kitInv
    if {[info commands ::hustl::lefArea] eq ""} {
        lappend ::auto_path [file join $root tcl]
        package require hustl
    }
    set count [gang $cell]
    set hustl [hustl::lefArea [file join $lefFolder $cell.lef] $cell]
    set kit [expr {$count * [hustl::lefArea $kitLef $kitTinv] + [hustl::lefArea $kitLef $kitInv]}]
    return [list $hustl $kit]
}

proc select::kitLef {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

# One figure as the compare file writes it.
proc select::figureText {name value} {
    if {![string is double -strict $value]} {
        error "$name: \"$value\" is no number"
    }
    switch -glob -- $name {
        *_um2   { return [format %.4f $value] }
        *_ps    { return [format %.2f $value] }
        *_fj    { return [format %.3f $value] }
        default { error "figure $name has no unit" }
    }
}

# The compare figures of one build from its bench figures and its area.
proc select::compareFigures {figures area} {
    return [dict create \
                area_um2              $area \
                d_to_y_rise_ps        [dict get $figures d_to_y_rise_ps] \
                d_to_y_fall_ps        [dict get $figures d_to_y_fall_ps] \
                select_to_y_rise_ps   [dict get $figures clean rise delay] \
                select_to_y_fall_ps   [dict get $figures clean fall delay] \
                select_to_y_skewed_ps [dict get $figures select_to_y_ps] \
                energy_fj             [dict get $figures energy_fj]]
}

# Every gang and its kit gang on one deck at tt, written to the compare
# file.
proc select::compare {limits netlists lefFolder kitLef folder out command} {
    variable cells
    variable kitTinv
    variable kitInv
    variable ramp
    variable from
    variable to
    variable start
    variable dataTransition
    variable compareLoad
    variable compareWays
    variable figureNames
    set known [select::corners $limits]
    if {![dict exists $known tt]} {
        error "corner tt is not in $limits"
    }
    set conditions [dict get $known tt]
    set models [models]

    # areas first, so that a missing LEF stops the run before ngspice
    set areas [dict create]
    foreach cell [dict keys $cells] {
        dict set areas $cell [areas $cell $lefFolder $kitLef]
    }

    set gangs [file join $folder compare_gangs.spice]
    set text {}
    set pairs {}
    foreach cell [dict keys $cells] {
        set own [file join $netlists $cell.spice]
        netlistPorts $own $cell $cell
        append text [readText $own netlist] \n [kitGang $cell $netlists]
        lappend pairs $cell $cell $cell [kitName $cell]
    }
    writeText $gangs $text

    set setup [list ".lib \"$models\" [dict get $conditions process]" ".temp [dict get $conditions temp]"]
    set vdd [dict get $conditions vdd]
    set figures [run $pairs $gangs $setup tt $vdd $folder gang_compare \
                     [dict create ways $compareWays load $compareLoad]]

    set rows {}
    foreach cell [dict keys $cells] {
        lassign [dict get $areas $cell] hustlArea kitArea
        set hustl [compareFigures [dict get $figures $cell] $hustlArea]
        set kit [compareFigures [dict get $figures [kitName $cell]] $kitArea]
        foreach name $figureNames {
            lappend rows [join [list $cell $name [figureText $name [dict get $hustl $name]] \
                                    [figureText $name [dict get $kit $name]]] ,]
        }
    }

    set lines [list \
        "# ----------------------------------------------------------------" \
        "# [file tail $out]   gangs against kit gangs on the select bench" \
        "# ----------------------------------------------------------------" \
        "# Written by $command; do not edit." \
        "# One ngspice run at tt (process [dict get $conditions process], [dict get $conditions vdd] V,\
           [dict get $conditions temp] C, models of sky130A" \
        "# libs.tech/combined) holds every gang of signoff extract and its kit gang, G $kitTinv" \
        "# and one $kitInv joined flat. Y carries [format %g [expr {$compareLoad * 1e15}]] fF. D to Y: input 0\
           selected, the others off with D low," \
        "# D0 a straight ramp of [ps $dataTransition] ps from 20 to 80 percent, 50 to 50 percent. Select to Y:\
           the clean move" \
        "# with [ps $ramp] ps select ramps, and the worst of the early, late and sb_late moves. Energy:\
           VDD times the" \
        "# VPWR charge from [ps $from] to [ps $to] ps (D0 starts at [ps $start] ps), less the leakage over\
           that window," \
        "# the mean of D0 rising and falling. It includes the load's charge, and the ideal sources\
           are not counted." \
        "# Area: SIZE of lef/CELL.lef, and for the kit gang G $kitTinv plus one $kitInv" \
        "# from the kit LEF." \
        "cell,figure,hustl,kit" {*}$rows]
    writeText $out [join $lines \n]\n
    return $out
}

# ================================================================
# Command line
# ================================================================

proc select::usage {} {
    puts stderr "usage: select.tcl bench CELL
       select.tcl kit ?-corners tt,ss,ff? ?-netlists DIR? ?-folder DIR? ?-out FILE?
       select.tcl compare ?-netlists DIR? ?-lef DIR? ?-kitlef FILE? ?-folder DIR? ?-out FILE?
       select.tcl standin ?-netlists DIR? ?-out DIR?"
    exit 2
}

proc select::options {argv defaults} {
    set options $defaults
    foreach {key value} $argv {
        if {![dict exists $options $key] || $value eq ""} {
            usage
        }
        dict set options $key $value
    }
    if {[llength $argv] % 2} {
        usage
    }
    return $options
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv mode]
    set extracted [file join $select::root build extracted]
    if {[catch {
        switch -- $mode {
            bench {
                if {[llength $arguments] != 1} select::usage
                puts [select::bench [lindex $arguments 0]]
            }
            kit {
                set options [select::options $arguments [dict create -corners tt,ss,ff -netlists $extracted \
                    -folder [file join $select::root build select kit] -out $select::kitFile]]
                puts [select::kit [file join $select::root signoff hustl.limits.toml] \
                          [split [dict get $options -corners] ,] [dict get $options -netlists] \
                          [dict get $options -folder] [dict get $options -out]]
            }
            compare {
                set options [select::options $arguments [dict create -netlists $extracted \
                    -lef [file join $select::root lef] -kitlef [select::kitLef] \
                    -folder [file join $select::root build select compare] -out $select::compareFile]]
                puts [select::compare [file join $select::root signoff hustl.limits.toml] \
                          [dict get $options -netlists] [dict get $options -lef] [dict get $options -kitlef] \
                          [dict get $options -folder] [dict get $options -out] \
                          [join [concat {tclsh benches/select.tcl compare} $arguments]]]
            }
            standin {
                set options [select::options $arguments [dict create -netlists $extracted \
                    -out [file join $select::root build standin]]]
                foreach cell [dict keys $select::cells] {
                    set path [file join [dict get $options -out] $cell.spice]
                    select::writeText $path "* $cell, stand-in joined from hustl_tinv and hustl_ginv\n[select::standin $cell [dict get $options -netlists]]"
                    puts $path
                }
            }
            default select::usage
        }
    } message]} {
        puts stderr "select: $message"
        exit 1
    }
    exit 0
}
