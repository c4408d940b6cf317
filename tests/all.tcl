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

# Each suite runs in its own interpreter, as many at once as -jobs asks;
# the suites write under folders of their own, so they do not meet.
set jobs 1
if {[lindex $argv 0] eq "-jobs"} {
    set jobs [lindex $argv 1]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "all.tcl: -jobs takes a count of 1 or more, not '$jobs'"
        puts "0 passed, 1 failed"
        exit 1
    }
}

proc collect {suite handle} {
    append ::outputs($suite) [read $handle]
    if {[eof $handle]} {
        fconfigure $handle -blocking 1
        catch {close $handle}
        incr ::running -1
        set ::done($suite) 1
    }
}

set waiting $suites
set running 0
while {[llength $waiting] > 0 || $running > 0} {
    while {$running < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting suite]
        set outputs($suite) ""
        set handle [open |[list [info nameofexecutable] $suite -verbose bpe 2>@1] r]
        fconfigure $handle -blocking 0
        fileevent $handle readable [list collect $suite $handle]
        incr running
    }
    vwait running
}

foreach suite $suites {
    set name [file tail $suite]
    set output [string trimright $outputs($suite) \n]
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
