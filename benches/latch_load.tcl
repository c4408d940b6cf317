#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# latch_load.tcl   hustl_latch setup and pulse with 16 fF on Q
# ----------------------------------------------------------------
namespace eval loadcheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd     1.8
    variable ramp    [expr {0.12 / 0.6}]
    variable edge    2.0
    variable stop    4.0
    variable works   1.05
    variable short   0.70
}

proc loadcheck::readDict {path} {
    if {[catch {open $path} handle]} {
        error "$path can't be read"
    }
    set text [read $handle]
    close $handle
    if {[catch {dict size $text}]} {
        error "$path is not a dict"
    }
    return $text
}

# Heavy-load setup of D rising and falling and the heavy-load pulse, ns.
proc loadcheck::figures {charPath} {
    set figures [readDict $charPath]
    if {![dict exists $figures load_check setup_heavy] || ![dict exists $figures load_check pulse_heavy]
        || ![dict exists $figures load_check heavy]} {
        error "$charPath has no heavy-load setup and pulse"
    }
    set check [dict get $figures load_check]
    lassign [dict get $check setup_heavy] rise fall
    set pulse [dict get $check pulse_heavy]
    foreach value [list $rise $fall $pulse [dict get $check heavy]] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$charPath: heavy-load figure '$value' is not a positive number"
        }
    }
    return [dict create rise $rise fall $fall pulse $pulse load [dict get $check heavy]]
}

# ================================================================
# Deck
# ================================================================
proc loadcheck::pwl {points} {
    set text {}
    foreach {time level} $points {
        lappend text [format %.6gn $time] [format %.4g $level]
    }
    return "pwl([join $text])"
}

# One latch with its own sources: D moves to its new value lead ns before
# GATE_N rises, or GATE_N opens for a low pulse of the given width after
# D has moved while the latch was closed.
proc loadcheck::instance {name kind value amount load} {
    variable vdd
    variable ramp
    variable edge
    variable stop
    set new [expr {$value * $vdd}]
    set old [expr {$vdd - $new}]
    if {$kind eq "setup"} {
        set d [list 0 $old [expr {$edge - $amount - $ramp / 2}] $old [expr {$edge - $amount + $ramp / 2}] $new $stop $new]
        set gate [list 0 0 [expr {$edge - $ramp / 2}] 0 [expr {$edge + $ramp / 2}] $vdd $stop $vdd]
    } else {
        set d [list 0 $old 0.6 $old [expr {0.6 + $ramp}] $new $stop $new]
        set fall 1.5
        set rise [expr {$fall + $amount}]
        set gate [list 0 0 0.2 0 [expr {0.2 + $ramp}] $vdd [expr {$fall - $ramp / 2}] $vdd \
                      [expr {$fall + $ramp / 2}] 0 [expr {$rise - $ramp / 2}] 0 [expr {$rise + $ramp / 2}] $vdd \
                      $stop $vdd]
    }
    return [list \
        "x$name ${name}_d ${name}_g ${name}_q vdd 0 hustl_latch" \
        "v${name}_d ${name}_d 0 [pwl $d]" \
        "v${name}_g ${name}_g 0 [pwl $gate]" \
        "c$name ${name}_q 0 ${load}p"]
}

proc loadcheck::run {charPath netlist folder} {
    variable root
    variable vdd
    variable stop
    variable works
    variable short
    set figures [figures $charPath]
    if {![file exists $netlist]} {
        error "netlist $netlist is missing"
    }
    set load [dict get $figures load]

    # name kind value amount, and whether Q must end at the new value
    set cases {}
    foreach {direction value} {rise 1 fall 0} {
        set setup [dict get $figures $direction]
        lappend cases s${value}w setup $value [expr {$works * $setup}] 1
        lappend cases s${value}s setup $value [expr {$short * $setup}] 0
    }
    foreach value {1 0} {
        lappend cases p${value}w pulse $value [expr {$works * [dict get $figures pulse]}] 1
        lappend cases p${value}s pulse $value [expr {$short * [dict get $figures pulse]}] ""
    }

    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* hustl_latch with [expr {$load * 1000}] fF on Q, setup and pulse checks" \
                   ".lib \"$models\" tt" ".include \"[file normalize $netlist]\"" ".temp 25" \
                   "vdd vdd 0 $vdd"]
    foreach {name kind value amount -} $cases {
        lappend lines {*}[instance $name $kind $value $amount $load]
    }
    lappend lines ".control" "tran 2p ${stop}n"
    foreach {name - - - -} $cases {
        lappend lines "meas tran q_$name find v(${name}_q) at=[expr {$stop - 0.01}]n"
        lappend lines "echo \"@q $name \$&q_$name\""
    }
    lappend lines quit ".endc" ".end"

    file mkdir $folder
    set handle [open [file join $folder latch_load.cir] w]
    puts $handle [join $lines \n]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset num_threads=1"
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b latch_load.cir 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed: [string range $output end-400 end]"
    }

    set levels [dict create]
    foreach {- name level} [regexp -all -inline -line {^@q (\S+) (\S*)$} $output] {
        if {![string is double -strict $level]} {
            error "garbled level '$level' for $name"
        }
        dict set levels $name $level
    }

    # each case stores or misses; of the short pulses at least one misses
    set report {}
    set failures 0
    set pulseMisses 0
    foreach {name kind value amount stores} $cases {
        if {![dict exists $levels $name]} {
            error "no level for $name in the ngspice output"
        }
        set level [dict get $levels $name]
        set stored [expr {abs($level - $value * $vdd) <= 0.1 * $vdd}]
        if {$stores eq ""} {
            incr pulseMisses [expr {!$stored}]
            lappend report [format "%-4s %-5s %d  %7.1f ps  %s" $name $kind $value [expr {$amount * 1000}] \
                                [expr {$stored ? "writes" : "misses"}]]
            continue
        }
        set ok [expr {$stored == $stores}]
        incr failures [expr {!$ok}]
        lappend report [format "%-4s %-5s %d  %7.1f ps  %s%s" $name $kind $value [expr {$amount * 1000}] \
                            [expr {$stored ? "stores" : "misses"}] [expr {$ok ? "" : "  FAIL"}]]
    }
    if {$pulseMisses == 0} {
        incr failures
        lappend report "a pulse 30 percent short of [format %.1f [expr {[dict get $figures pulse] * 1000}]] ps writes both values  FAIL"
    }
    return [list $failures [join $report \n]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv charPath netlist folder
    if {$folder eq ""} {
        puts stderr "usage: latch_load.tcl CHARFILE NETLIST FOLDER"
        exit 2
    }
    if {[catch {loadcheck::run $charPath $netlist $folder} result]} {
        puts stderr "latch_load: $result"
        exit 1
    }
    lassign $result failures report
    puts $report
    exit [expr {$failures > 0}]
}
