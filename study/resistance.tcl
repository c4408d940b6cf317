#!/usr/bin/env tclsh
# ----------------------------------------------------------------
# resistance.tcl   fo5 cascade of both builds with wire resistance
# ----------------------------------------------------------------
namespace eval resistance {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable corner tt
    variable slots  2
    variable ground VGND
    variable figure fo5_cascade_ps
    variable usage  "usage: resistance.tcl KIT_GDS KIT_DEF KIT_NETLIST"

    # columns of the results, in order
    variable kinds {c grounded rc}
    variable kindTitles {
        c        "C only"
        grounded "C only, coupling to ground"
        rc       "R and C"
    }
    variable buildTitles {
        hustl "hustl slice"
        kit   "kit build"
    }
}
source [file join $resistance::root study rc.tcl]

# ================================================================
# Figures
# ================================================================
# One figure of a bench report ("name = value"), a positive time.
proc resistance::reportFigure {report name} {
    set found {}
    foreach line [split $report \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line - value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "the bench report gives no $name"
    }
    if {[llength $found] > 1} {
        error "the bench report gives $name [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name is '$value', not a positive time"
    }
    return $value
}

proc resistance::positive {value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "'$value' is not a positive figure"
    }
    return $value
}

# Change from one figure to another (percent).
proc resistance::change {from to} {
    positive $from
    positive $to
    return [expr {($to - $from) / double($from) * 100.0}]
}

proc resistance::ratio {hustl kit} {
    positive $hustl
    positive $kit
    return [expr {double($hustl) / $kit}]
}

proc resistance::signed {value} {
    return [format %+.1f $value]
}

# ================================================================
# Tables
# ================================================================
# Markdown table with every column padded to its widest cell.
proc resistance::markdown {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "row '$row' has [llength $row] cells, the table [llength $header]"
        }
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $header {} {*}$rows] {
        set cells {}
        set index 0
        foreach width $widths {
            if {$row eq {}} {
                lappend cells [string repeat - $width]
            } else {
                lappend cells [format %-*s $width [lindex $row $index]]
            }
            incr index
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# figures: build to kind to ps, for both builds and every kind.
proc resistance::resultTable {figures} {
    variable kinds
    variable kindTitles
    variable buildTitles
    set header {Build}
    foreach kind $kinds {
        lappend header "[dict get $kindTitles $kind] (ps)"
    }
    lappend header "R and C over C only (%)" "R and C over coupling to ground (%)"
    set rows {}
    dict for {build title} $buildTitles {
        if {![dict exists $figures $build]} {
            error "no figures of the $title"
        }
        set row [list $title]
        foreach kind $kinds {
            if {![dict exists $figures $build $kind]} {
                error "no [dict get $kindTitles $kind] figure of the $title"
            }
            lappend row [format %.1f [positive [dict get $figures $build $kind]]]
        }
        set values [dict get $figures $build]
        lappend row [signed [change [dict get $values c] [dict get $values rc]]] \
            [signed [change [dict get $values grounded] [dict get $values rc]]]
        lappend rows $row
    }
    set row [list "hustl over kit"]
    foreach kind $kinds {
        lappend row [format %.3f [ratio [dict get $figures hustl $kind] [dict get $figures kit $kind]]]
    }
    lappend rows [concat $row {{} {}}]
    return [markdown $header $rows]
}

# capacitance: build to kind to F, with the extraction's raw netlist.
proc resistance::capacitanceTable {capacitance} {
    variable kinds
    variable kindTitles
    variable buildTitles
    set header {Build}
    foreach kind $kinds {
        lappend header "[dict get $kindTitles $kind] (fF)"
    }
    lappend header "R and C as ext2spice writes it (fF)"
    set rows {}
    dict for {build title} $buildTitles {
        set row [list $title]
        foreach kind [concat $kinds raw] {
            lappend row [format %.1f [expr {[dict get $capacitance $build $kind] * 1e15}]]
        }
        lappend rows $row
    }
    return [markdown $header $rows]
}

# times: list of {step seconds}.
proc resistance::timeTable {times} {
    set rows {}
    foreach pair $times {
        lassign $pair step seconds
        lappend rows [list $step [format %.0f $seconds]]
    }
    return [markdown {Step {Wall time (s)}} $rows]
}

# ================================================================
# Runs
# ================================================================
# Runs jobs {name command} with at most slots at once; returns name
# to {output seconds}. A job that exits other than 0 stops the study
# once the jobs still running have ended, so that none is left behind.
proc resistance::runJobs {jobs slots folder} {
    variable state
    array unset state
    set state(finished) {}
    set waiting $jobs
    set running 0
    set results {}
    set failure ""
    while {[llength $waiting] > 0 || $running > 0} {
        while {$failure eq "" && $running < $slots && [llength $waiting] > 0} {
            set waiting [lassign $waiting job]
            lassign $job name command
            set handle [open |[concat $command [list 2>@1]] r]
            fconfigure $handle -blocking 0
            set state($name,output) ""
            set state($name,start) [clock milliseconds]
            fileevent $handle readable [list resistance::collect $name $handle]
            incr running
        }
        if {$running == 0} break
        if {[llength $state(finished)] == 0} {
            vwait resistance::state(finished)
        }
        set finished $state(finished)
        set state(finished) {}
        foreach name $finished {
            incr running -1
            set seconds [expr {($state($name,end) - $state($name,start)) / 1000.0}]
            set log [hustl::writeFile [file join $folder $name.log] $state($name,output)]
            if {$state($name,failed) ne ""} {
                set tail [join [lrange [split [string trimright $state($name,output)] \n] end-9 end] \n]
                if {$failure eq ""} {
                    set failure "$name failed ($state($name,failed)), see $log:\n$tail"
                }
                continue
            }
            dict set results $name [list $state($name,output) $seconds]
            puts "resistance: $name done in [format %.0f $seconds] s"
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $results
}

proc resistance::collect {name handle} {
    variable state
    append state($name,output) [read $handle]
    if {![eof $handle]} return
    fconfigure $handle -blocking 1
    set state($name,failed) ""
    if {[catch {close $handle} message]} {
        set state($name,failed) $message
    }
    set state($name,end) [clock milliseconds]
    lappend state(finished) $name
}

proc resistance::needFile {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    return [file normalize $path]
}

# Internal nets that the bench reads, and that the hustl slice's layout
# has no labels for.
proc resistance::benchNets {} {
    set ports [hustl::slice::ports]
    set nets {}
    foreach element [hustl::slice::elementList] {
        foreach net [list Q$element m$element] {
            if {$net ni $ports} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc resistance::magic {} {
    set rc [file join [hustl::characterise::pdk] sky130A libs.tech magic sky130A.magicrc]
    return [list magic -dnull -noconsole -rcfile $rc]
}

# ================================================================
# Study
# ================================================================
proc resistance::study {kitGds kitDef kitNetlist command} {
    variable root
    variable corner
    variable slots
    variable ground
    variable figure
    variable kinds
    variable kindTitles
    variable buildTitles
    set started [clock milliseconds]
    set work [file join $root build resistance]
    set extract [file join $root study extract_rc.tcl]

    set kit [dict create gds [needFile $kitGds "kit build layout"] def [needFile $kitDef "kit build DEF"] \
                 c [needFile $kitNetlist "kit build netlist"]]
    set inputs [dict create \
        hustl [dict create gds [needFile [file join $root build gds hustl_slice.gds] "hustl slice layout"] \
                   c [needFile [file join $root build extracted hustl_slice.spice] "hustl slice netlist"]] \
        kit $kit]
    set cells [needFile [file join [hustl::characterise::pdk] sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] \
                   "kit cell layout"]
    file delete -force $work
    file mkdir $work

    # extraction with resistance
    set hustlRc [file join $work hustl_slice_rc.spice]
    set kitRc [file join $work hustl_kit_slice_rc.spice]
    set jobs [list \
        [list extract_hustl [list env HUSTL_GDS=[dict get $inputs hustl gds] HUSTL_TOP=hustl_slice HUSTL_OUT=$hustlRc \
                                 "HUSTL_PORTS=[hustl::slice::netlistPorts [dict get $inputs hustl c]]" \
                                 HUSTL_REFERENCE=[dict get $inputs hustl c] "HUSTL_NAMES=[benchNets]" \
                                 {*}[magic] $extract]] \
        [list extract_kit [list env HUSTL_GDS=[dict get $inputs kit gds] HUSTL_TOP=$hustl::kit::module \
                               HUSTL_KIT_GDS=$cells HUSTL_OUT=$kitRc {*}[magic] $extract]]]
    set extractions [runJobs $jobs $slots $work]
    hustl::slice::netlistPorts $hustlRc
    hustl::kit::netlistPorts $kitRc
    dict set inputs hustl rc $hustlRc
    dict set inputs kit rc $kitRc

    # grounded netlists, probed nets and capacitance
    dict for {build paths} $inputs {
        set text [rcstudy::readText [dict get $paths c] netlist]
        set grounded [file join $work ${build}_grounded.spice]
        hustl::writeFile $grounded [rcstudy::groundCoupling $text $ground]\n
        dict set inputs $build grounded $grounded
        foreach kind $kinds {
            set path [dict get $inputs $build $kind]
            set text [rcstudy::readText $path netlist]
            foreach node {Q4 m7} {
                if {![rcstudy::hasNode $text $node]} {
                    error "$path has no net $node, which the bench probes"
                }
            }
            dict set capacitance $build $kind [rcstudy::capacitance $text $path]
        }
        set raw [file rootname [dict get $inputs $build rc]].raw.spice
        dict set capacitance $build raw [rcstudy::capacitance [rcstudy::readText $raw netlist] $raw]
    }

    # benches, the slowest first
    set bench [file join $root benches slice.tcl]
    set jobs {}
    foreach kind {rc c grounded} {
        foreach build {kit hustl} {
            set netlist [dict get $inputs $build $kind]
            set folder [file join $work bench_${build}_$kind]
            if {$build eq "kit"} {
                set arguments [list kit $corner $netlist [dict get $inputs kit def] $folder]
            } else {
                set arguments [list local $corner $netlist $folder]
            }
            lappend jobs [list bench_${build}_$kind [list [info nameofexecutable] $bench {*}$arguments]]
        }
    }
    set benches [runJobs $jobs $slots $work]

    set figures {}
    set times {}
    foreach {name step} {extract_hustl "hustl slice extraction with R" extract_kit "kit build extraction with R"} {
        lappend times [list $step [lindex [dict get $extractions $name] 1]]
    }
    foreach kind $kinds {
        foreach build {hustl kit} {
            lassign [dict get $benches bench_${build}_$kind] output seconds
            if {[catch {reportFigure $output $figure} value]} {
                error "bench_${build}_$kind: $value"
            }
            dict set figures $build $kind $value
            lappend times [list "bench, [dict get $buildTitles $build], [dict get $kindTitles $kind]" $seconds]
        }
    }
    lappend times [list "whole study" [expr {([clock milliseconds] - $started) / 1000.0}]]

    set path [hustl::writeFile [file join $root study resistance.md] [note $figures $capacitance $times $command]]
    puts [resultTable $figures]
    puts "resistance: wrote $path"
}

# ================================================================
# Note
# ================================================================
proc resistance::note {figures capacitance times command} {
    variable corner
    set lines [list \
        "# Wire resistance in the fo5 cascade" "" \
        "Generated by `$command`, which runs both extractions and every bench below. Edit the generator rather than this file." "" \
        "## 1. Design" "" \
        "Both builds of the slice run on the slice bench at $corner (tclsh benches/slice.tcl), and fo5_cascade_ps, the slower Q7 edge after GATE_N4 falls, is compared across three netlists of each build. The capacitance-only netlists are the ones that the project uses: `signoff extract` for the hustl slice and the kit build's flat Magic extraction. The netlists with resistance come from study/extract_rc.tcl, which extracts the flattened layout in Magic's ngspice() style and runs extresist (tolerance 10) on every net, supply rails included." "" \
        "## 2. Results" "" \
        "The delays of both builds and their ratio are given in the following table." "" \
        [resultTable $figures] "" \
        "The change over the capacitance-only netlist holds the effect of resistance and of moving coupling capacitance to ground. The change over the netlist with coupling capacitance moved to ground is that of resistance alone." "" \
        "## 3. Capacitance" "" \
        "extresist computes a capacitance of its own for each resistor node, and ext2spice writes it besides the ordinary extraction's capacitors, so each net would carry its capacitance almost twice. The extraction with resistance therefore keeps each net's ordinary capacitance once. Every coupling capacitor is moved to ground on both of its nets, and each net's capacitance to ground is spread over its resistor nodes in the shares that extresist gave them. The capacitance-only netlist with coupling moved to ground follows the same rule without resistance. The total capacitance of every netlist is given in the following table." "" \
        [capacitanceTable $capacitance] "" \
        "A grounded coupling capacitor is exact while the neighbouring net holds its level, as the select lines, CDB and the supplies do throughout the fo5 case. Between nets that move in opposite directions, such as the input and output of an inverting stage, it loses the Miller effect, which is the likely reason that both builds are faster on the netlist with coupling moved to ground. The change from resistance alone is therefore the one to apply to the capacitance-only delays." "" \
        "## 4. Net names" "" \
        "The bench probes Q4 and m7 inside each build. The kit build's layout carries every net name as a label. The hustl slice's layout has labels for its ports and Q1 to Q5 only, so the extraction finds the nets m0 to m7 by carrying the names of the signoff netlist over device by device and labels them before it extracts resistance. The slice's labels become ports in the signoff netlist's order." "" \
        "## 5. Run times" "" \
        "Each ngspice run uses one thread, and at most two runs go at once. The wall times are given in the following table." "" \
        [timeTable $times] ""]
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 3} {
            error $resistance::usage
        }
        resistance::study {*}$argv [join [concat tclsh study/resistance.tcl $argv]]
    } message]} {
        puts stderr "resistance: $message"
        exit 1
    }
}
