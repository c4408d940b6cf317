# ----------------------------------------------------------------
# all.tcl   run every tcltest suite and count the results
# ----------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::env(HUSTL_ROOT) $root

# listed misses
set misses {}
set missFile [file join $here misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set allFailed {}
set passed 0
set failed 0
set missed 0
set suites [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $suites] == 0} {
    puts "no test suite found in $here"
    puts "0 passed, 1 failed"
    exit 1
}

# each suite in its own interpreter
foreach suite $suites {
    set name [file tail $suite]
    set status [catch {
        exec [info nameofexecutable] $suite -verbose bpe 2>@1
    } output]
    puts $output
    set failedNames {}
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failedNames $test
    }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total good skipped bad]} {
        puts "$name: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "$name: $skipped skipped, each counted as a failure"
        incr failed $skipped
    }
    incr passed $good
    lappend allFailed {*}$failedNames
    foreach test $failedNames {
        if {$test in $misses} {
            puts "$name: $test failed and is a listed miss"
            incr missed
        } else {
            incr failed
        }
    }
    if {[llength $failedNames] != $bad} {
        puts "$name: $bad failures counted but [llength $failedNames] named, the difference counted as failures"
        incr failed [expr {abs($bad - [llength $failedNames])}]
    }
}

# a listed miss that now passes must leave the list
foreach test $misses {
    if {$test ni $allFailed} {
        puts "listed miss $test did not fail: take it off tests/misses"
        incr failed
    }
}
puts "listed misses that failed: $missed"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
