#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# slice_settle.tcl   settling of the slice vector rows
# ----------------------------------------------------------------
namespace eval settle {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable stepNs 2.5
    variable rampNs 0.1
    variable loadFf 2
    variable band   0.1
    variable usable 0.8
    variable nodes  {Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7}
    variable ports  {Q0 Q6 Q7}
}
lappend auto_path [file join $settle::root tcl]
package require hustl

# ================================================================
# Rows
# ================================================================
# The rows of both signoff lists, each as {LIST NUMBER ROW}. The word
# cell's rows are run on one slice with the data of bit 0.
proc settle::rows {} {
    set rows {}
    set number 0
    foreach row [hustl::vectors::pack hustl_slice [hustl::vectors::slicePlan]] {
        lappend rows [list slice [incr number] $row]
    }
    set number 0
    foreach row [hustl::vectors::pack hustl_slice_x3 [hustl::vectors::wordPlan]] {
        incr number
        set settings {}
        foreach token [split [string trimleft $row "? "]] {
            if {$token eq "" || [regexp {^B[1-9]\d*_} $token]} continue
            regsub {^B0_} $token {} token
            lappend settings $token
        }
        if {[llength $settings]} {
            lappend rows [list word $number [join $settings]]
        }
    }
    return $rows
}

# Piecewise-linear source of each input: every row starts at a multiple
# of the step and moves its pins over one ramp.
proc settle::sources {rows vdd} {
    variable stepNs
    variable rampNs
    set inputs [hustl::vectors::sliceInputs hustl_slice]
    foreach pin $inputs {
        set level($pin) 0
        set points($pin) [list 0 0]
    }
    set start 0.0
    foreach entry $rows {
        foreach token [split [string trimleft [lindex $entry 2] "? "]] {
            if {$token eq ""} continue
            if {![regexp {^(\w+)=([01])$} $token - pin value] || $pin ni $inputs} {
                error "row [lrange $entry 0 1]: '$token' is not an input setting"
            }
            if {$value != $level($pin)} {
                if {$start > 0} {
                    lappend points($pin) $start [expr {$level($pin) * $vdd}]
                }
                lappend points($pin) [expr {$start + $rampNs}] [expr {$value * $vdd}]
                set level($pin) $value
            }
        }
        set start [expr {$start + $stepNs}]
    }
    set lines {}
    foreach pin $inputs {
        if {[llength $points($pin)] == 2} {
            lappend lines "v$pin $pin 0 0"
            continue
        }
        set pairs [lmap {time value} $points($pin) {format "%.4fn %.4g" $time $value}]
        lappend lines "v$pin $pin 0 pwl([join $pairs { }])"
    }
    return $lines
}

# The instance line, connecting the subcircuit's ports by name.
proc settle::instance {netlist} {
    set nodes [lmap port [hustl::slice::netlistPorts $netlist] {string map {VPWR vpwr VGND 0} $port}]
    return "xs [join $nodes] hustl_slice"
}

proc settle::probe {node} {
    variable ports
    return [expr {$node in $ports ? "v($node)" : "v(xs.[string tolower $node])"}]
}

proc settle::deck {netlist corner rows stop} {
    variable loadFf
    variable nodes
    variable ports
    set figures [hustl::characterise::corner $corner]
    set vdd [dict get $figures voltage]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* hustl_slice settling of the signoff vector rows at $corner" \
                   ".lib \"$models\" [dict get $figures process]" \
                   ".include \"[file normalize $netlist]\"" \
                   ".temp [dict get $figures temperature]" \
                   "vpwr vpwr 0 $vdd" \
                   [instance $netlist]]
    lappend lines {*}[sources $rows $vdd]
    foreach port $ports {
        lappend lines "c$port $port 0 ${loadFf}f"
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 10p [format %.4f $stop]n" \
        "wrdata settle.txt [join [lmap node $nodes {probe $node}]]" \
        "quit" ".endc" ".end"
    return [join $lines \n]
}

# ================================================================
# Waveforms
# ================================================================
# The wrdata table as a dict: times, and the levels of each node.
proc settle::readTable {path nodes} {
    set text [hustl::readFile $path "ngspice table"]
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set header [string tolower [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path: the first column is '[lindex $header 0]', not time"
    }
    set columns {}
    foreach node $nodes {
        set column [lsearch -exact $header [string tolower [probe $node]]]
        if {$column < 0} {
            error "$path: no column for $node ([probe $node])"
        }
        lappend columns $column
    }
    set times {}
    foreach node $nodes {
        set levels($node) {}
    }
    set number 1
    set last -1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path line $number: [llength $line] values under [llength $header] names"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        set time [expr {[lindex $line 0] * 1e9}]
        if {$time < $last} {
            error "$path line $number: time goes back"
        }
        set last $time
        lappend times $time
        foreach node $nodes column $columns {
            lappend levels($node) [lindex $line $column]
        }
    }
    set table [dict create times $times]
    foreach node $nodes {
        dict set table $node $levels($node)
    }
    return $table
}

# Settling of each node in each row, as {NS LIST NUMBER NODE}: the time
# from the row's start until the node stays within the band of the rail
# it ends the row at. A node that ends a row off both rails fails.
proc settle::settling {table rows vdd {rowNs ""}} {
    variable stepNs
    variable band
    if {$rowNs eq ""} {
        set rowNs $stepNs
    }
    set times [dict get $table times]
    set nodes [lsearch -all -inline -not [dict keys $table] times]
    set limit [expr {$band * $vdd}]
    set found {}
    set start 0.0
    set index 0
    set count [llength $times]
    foreach entry $rows {
        set end [expr {$start + $rowNs}]
        set first $index
        while {$index < $count && [lindex $times $index] <= $end + 1e-9} {
            incr index
        }
        set last [expr {$index - 1}]
        if {$last <= $first || [lindex $times $last] < $end - 0.02} {
            error "row [lrange $entry 0 1]: the waveform ends before the row does"
        }
        foreach node $nodes {
            set levels [dict get $table $node]
            set final [lindex $levels $last]
            if {abs($final) <= $limit} {
                set rail 0.0
            } elseif {abs($final - $vdd) <= $limit} {
                set rail $vdd
            } else {
                error "row [lrange $entry 0 1]: $node ends at [format %.3f $final] V, off both rails"
            }
            set settled 0.0
            for {set k $last} {$k > $first} {incr k -1} {
                set level [lindex $levels [expr {$k - 1}]]
                if {abs($level - $rail) > $limit} {
                    set t0 [lindex $times [expr {$k - 1}]]
                    set t1 [lindex $times $k]
                    set v0 [expr {abs($level - $rail) - $limit}]
                    set v1 [expr {abs([lindex $levels $k] - $rail) - $limit}]
                    set settled [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1) - $start}]
                    break
                }
            }
            lappend found [list $settled {*}[lrange $entry 0 1] $node]
        }
        set start $end
        set index $last
    }
    return $found
}

# The slowest entry {NS ...}; the first of equal ones wins.
proc settle::slowest {entries} {
    set best {}
    foreach entry $entries {
        set value [lindex $entry 0]
        if {![string is double -strict $value] || $value < 0} {
            error "settling '$value' of [lrange $entry 1 end] is not a time"
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best $entry
        }
    }
    if {$best eq ""} {
        error "no settling was measured"
    }
    return $best
}

# ================================================================
# Run
# ================================================================
proc settle::run {netlist folder corner command} {
    variable stepNs
    variable rampNs
    variable nodes
    variable usable
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set rows [rows]
    set stop [expr {[llength $rows] * $stepNs}]
    file mkdir $folder
    hustl::writeFile [file join $folder settle.cir] "[deck $netlist $corner $rows $stop]\n"
    hustl::writeFile [file join $folder .spiceinit] "set ngbehavior=hsa\nset num_threads=1\n"
    file delete [file join $folder settle.txt]
    set here [pwd]
    cd $folder
    set began [clock milliseconds]
    set status [catch {exec ngspice -b settle.cir > settle.log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    cd $here
    if {$status} {
        error "ngspice failed ($message), see [file join $folder settle.log]"
    }
    set vdd [dict get [hustl::characterise::corner $corner] voltage]
    set table [readTable [file join $folder settle.txt] $nodes]
    lassign [slowest [settling $table $rows $vdd]] settle list number node
    if {$settle > $usable * $stepNs} {
        error "$node settles [format %.3f $settle] ns into $list row $number, too near the bench's row of $stepNs ns"
    }
    set result [list \
        "# slice_settle.txt: written by $command" \
        "netlist   $netlist" \
        "corner    $corner" \
        "rows      [llength $rows] rows of the hustl_slice and hustl_slice_x3 lists, $stepNs ns each, inputs ramped over $rampNs ns" \
        "seconds   [format %.1f $seconds] on one ngspice thread for [format %.1f $stop] ns" \
        "settle_ns [format %.4f $settle]" \
        "node      $node" \
        "row       $list $number"]
    return [join $result \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set corner ss
    set out ""
    while {[string index [lindex $arguments 0] 0] eq "-"} {
        set arguments [lassign $arguments key value]
        switch -- $key {
            -corner { set corner $value }
            -out    { set out $value }
            -ramp   { set settle::rampNs $value }
            default {
                puts stderr "slice_settle: unknown option $key"
                exit 2
            }
        }
    }
    lassign $arguments netlist folder
    if {$folder eq "" || [llength $arguments] != 2} {
        puts stderr "usage: slice_settle.tcl ?-corner CORNER? ?-ramp NS? ?-out PATH? NETLIST FOLDER"
        exit 2
    }
    set command [join [concat tclsh benches/slice_settle.tcl $argv]]
    if {[catch {settle::run $netlist $folder $corner $command} result]} {
        puts stderr "slice_settle: $result"
        exit 1
    }
    if {$out eq ""} {
        set out [file join $folder slice_settle.txt]
    }
    hustl::writeFile $out "$result\n"
    puts $result
}
