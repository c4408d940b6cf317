# ----------------------------------------------------------------
# slice_model.test   Verilog models of the slice and the word cell
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
set folder [hustl::path build tests slice_model]
file delete -force $folder
file mkdir $folder

# Writes use the window's shortest pulse, and pushes and swaps also its
# longest with the receiving element late by the skew. The race runs
# override the delay to less than the pulse.
set window    [hustl::slice::readWindow [hustl::path benches race_window.txt]]
set shortest  [expr {[dict get $window shortest_ps] / 1000.0}]
set longest   [expr {[dict get $window longest_ps] / 1000.0}]
set skew      [expr {[dict get $window skew_ps] / 1000.0}]
set pulse     $shortest
set raceDelay 0.1

# ----------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------
# Both tools are required: a missing one fails every simulated test.
proc tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not on PATH"
    }
    return $path
}

# Both models are written once into the test folder, which comes ahead
# of verilog/ on the include path so the word model takes this slice.
proc models {} {
    global folder
    if {![file exists [file join $folder hustl_slice_x3.v]]} {
        hustl::slicemodel::write hustl_slice [file join $folder hustl_slice.v]
        hustl::slicemodel::write hustl_slice_x3 [file join $folder hustl_slice_x3.v]
    }
}

# Specify blocks stay off, which is iverilog's default. Any message from
# the compiler fails the test.
proc compile {bench cell {delay ""}} {
    global folder cases
    models
    set name [file rootname $bench][expr {$delay eq "" ? "" : "_$delay"}]
    set output [file join $folder $name.vvp]
    if {[file exists $output]} {
        return $output
    }
    set command [list [tool iverilog] -g2012 -I $folder -I $cases -I [hustl::path verilog] \
                     -s [file rootname $bench] -o $output]
    if {$delay ne ""} {
        lappend command -DLATCH_DELAY=$delay
    }
    lappend command [file join $cases $bench] [file join $folder $cell.v]
    set message [exec {*}$command 2>@1]
    if {[string trim $message] ne ""} {
        file delete $output
        error "iverilog: $message"
    }
    return $output
}

proc simulate {compiled arguments} {
    return [exec [tool vvp] -n $compiled {*}$arguments 2>@1]
}

# A line of the bench's output: its bits after the label.
proc levels {output label} {
    if {![regexp -line "^$label (\[01xz\]+)\$" $output - bits]} {
        error "no $label line in: $output"
    }
    return $bits
}

# ----------------------------------------------------------------
# Slice writes
# ----------------------------------------------------------------
# One write of the slice bench. Levels are lists by element; data is a
# dict of the data ports; writes is a list of {element select}, the
# pulses all at once; tag makes the first write take CDB. Returns the
# levels after the preload and after the write, each Q0 first.
proc write {preload data writes {delay ""} {tag 0} {width ""} {late ""}} {
    global pulse skew
    if {$width eq ""} {
        set width $pulse
    }
    set arguments [list +preload=[join [lreverse $preload] ""] +pulse=$width]
    if {$late ne ""} {
        lappend arguments +late=$late +skew=$skew
    }
    dict for {port level} $data {
        lappend arguments +[string tolower $port]=$level
    }
    foreach {element select} [concat {*}$writes] role {first second} {
        if {$element eq ""} break
        lappend arguments +$role=$element +${role}select=$select
    }
    if {$tag} {
        lappend arguments +tag
    }
    set output [simulate [compile slice_model_bench.v hustl_slice $delay] $arguments]
    return [list [levels $output LOADED] [levels $output WRITTEN]]
}

proc pattern {levels} {
    return [join $levels ""]
}

proc every {level} {
    return [lrepeat [llength [hustl::slice::elementList]] $level]
}

# Select of element that takes the given input.
proc selectOf {element input} {
    set select [lsearch -exact [hustl::slice::inputs $element] $input]
    if {$select < 0} {
        error "element $element has no input $input"
    }
    return $select
}

# A single write of one select: every element and data port at the
# other level, the selected source at this one. Gives loaded, written
# and the expected pattern.
proc single {element select level} {
    set other [expr {1 - $level}]
    set source [lindex [hustl::slice::inputs $element] $select]
    set preload [every $other]
    set data [dict create]
    foreach port $hustl::slice::dataInputs {
        dict set data $port $other
    }
    if {[regexp {^Q(\d+)$} $source - from]} {
        lset preload $from $level
    } else {
        dict set data $source $level
    }
    set expected $preload
    lset expected $element $level
    lassign [write $preload $data [list [list $element $select]]] loaded written
    return [list $loaded $written [pattern $preload] [pattern $expected]]
}

# Push: e0 takes MF while e1 takes Q0. Q0 starts at the other level and
# Q1 at this one, so a two-place move leaves Q1 unchanged.
proc push {level {delay ""} {width ""} {late ""}} {
    set other [expr {1 - $level}]
    set preload [every $other]
    lset preload 1 $level
    set writes [list [list 0 [selectOf 0 MF]] [list 1 [selectOf 1 Q0]]]
    lassign [write $preload [list MF $level] $writes $delay 0 $width $late] loaded written
    return [list $loaded $written]
}

# Hot-zone swap: e6 takes Q7 while e7 takes Q6.
proc swap {level {width ""} {late ""}} {
    set other [expr {1 - $level}]
    set preload [every $other]
    lset preload 6 $level
    set writes [list [list 6 [selectOf 6 Q7]] [list 7 [selectOf 7 Q6]]]
    return [write $preload {} $writes "" 0 $width $late]
}

proc changed {preload changes} {
    foreach {element level} $changes {
        lset preload $element $level
    }
    return [pattern $preload]
}

test pulse-shorter {the longest pulse plus the skew is shorter than the model's delay, the race delay shorter than the pulse} -body {
    list [expr {$longest + $skew < [hustl::slicemodel::latchDelay]}] [expr {$raceDelay < $pulse}]
} -result {1 1}

test delay-window {the model's delay is the least tenth of a nanosecond above the longest pulse plus the skew} -body {
    hustl::slicemodel::latchDelay [file join $cases race_window_good.txt]
} -result 0.5

test delay-window-edge {a longest pulse plus skew of exactly 0.5 ns gives 0.6 ns} -setup {
    set path [file join $folder window_edge.txt]
    hustl::writeFile $path "shortest_ps 270\nlongest_ps 450\nskew_ps 50\n"
} -body {
    hustl::slicemodel::latchDelay $path
} -result 0.6

test push-one {a push with both pulses at once moves MF into e0 and Q0 into e1, MF high} -body {
    push 1
} -result [list [changed [every 0] {1 1}] [changed [every 0] {0 1 1 0}]]

test push-zero {a push with both pulses at once moves MF into e0 and Q0 into e1, MF low} -body {
    push 0
} -result [list [changed [every 1] {1 0}] [changed [every 1] {0 0 1 1}]]

test swap-one {a hot-zone swap with both pulses at once exchanges Q6 and Q7, Q6 high} -body {
    swap 1
} -result [list [changed [every 0] {6 1}] [changed [every 0] {6 0 7 1}]]

test swap-zero {a hot-zone swap with both pulses at once exchanges Q6 and Q7, Q6 low} -body {
    swap 0
} -result [list [changed [every 1] {6 0}] [changed [every 1] {6 1 7 0}]]

foreach level {0 1} {
    set other [expr {1 - $level}]
    test push-long-$level "a push at the longest pulse with e1 late by the skew moves data one place, MF at $level" -body {
        push $level "" $longest 1
    } -result [list [changed [every $other] [list 1 $level]] [changed [every $other] [list 0 $level]]]
    foreach late {6 7} {
        test swap-long-$level-late$late "a swap at the longest pulse with e$late late by the skew exchanges Q6 and Q7, Q6 at $level" -body {
            swap $level $longest $late
        } -result [list [changed [every $other] [list 6 $level]] [changed [every $other] [list 6 $other 7 $level]]]
    }
}

test race-push-one {with the delay below the pulse a push moves MF two places, MF high} -body {
    push 1 $raceDelay
} -result [list [changed [every 0] {1 1}] [changed [every 0] {0 1 1 1}]]

test race-push-zero {with the delay below the pulse a push moves MF two places, MF low} -body {
    push 0 $raceDelay
} -result [list [changed [every 1] {1 0}] [changed [every 1] {0 0 1 0}]]

# One element of each zone, through every select, at both levels.
foreach element {0 7} {
    set zone [hustl::slice::zone $element]
    foreach input [hustl::slice::inputs $element] {
        set select [selectOf $element $input]
        foreach level {0 1} {
            test single-e$element-s$select-$level "$zone element e$element takes $input at $level" -body {
                lassign [single $element $select $level] loaded written preload expected
                list [expr {$loaded eq $preload}] [expr {$written eq $expected ? 1 : "$written, not $expected"}]
            } -result {1 1}
        }
    }
}

foreach element [hustl::slice::elementList] {
    foreach level {0 1} {
        test tag-e$element-$level "a T write puts CDB at $level into e$element only" -body {
            set other [expr {1 - $level}]
            lassign [write [every $other] [list CDB $level] [list [list $element 0]] "" 1] loaded written
            list $loaded $written
        } -result [list [pattern [every [expr {1 - $level}]]] [changed [every [expr {1 - $level}]] [list $element $level]]]
    }
}

# ----------------------------------------------------------------
# Word
# ----------------------------------------------------------------
# e0 takes MF, e7 takes DN and e6 takes CDB, each alone, with only the
# chosen bit's data high.
proc word {chosen} {
    set arguments [list +bit=$chosen +mfelement=0 +mfselect=[selectOf 0 MF] \
                       +dnelement=7 +dnselect=[selectOf 7 DN] +cdbelement=6]
    set output [simulate [compile slice_model_word_bench.v hustl_slice_x3] $arguments]
    set result {}
    for {set bit 0} {$bit < $hustl::slice::bits} {incr bit} {
        lappend result [levels $output "BIT $bit"]
    }
    return $result
}

foreach chosen {0 1 2} {
    test word-bit$chosen "MF, DN and CDB of bit $chosen reach its Q0, Q6 and Q7 only" -body {
        word $chosen
    } -result [lmap bit {0 1 2} {if {$bit == $chosen} {string cat 111} else {string cat 000}}]
}

# ----------------------------------------------------------------
# Bench and compiler failures
# ----------------------------------------------------------------
test bench-arguments {a bench run without its arguments gives no result} -body {
    levels [simulate [compile slice_model_bench.v hustl_slice] {}] WRITTEN
} -returnCodes error -match glob -result {no WRITTEN line in: ERROR preload, first, firstselect and pulse are required*}

test tool-missing {a tool that is not on PATH fails} -body {
    tool hustl_no_such_tool
} -returnCodes error -result {hustl_no_such_tool is not on PATH}

test compile-warning {a compiler warning fails the compile} -body {
    compile slice_model_warning_bench.v hustl_slice
} -returnCodes error -match glob -result {iverilog: *warning: Port * (CDB) of *hustl_slice expects 1 bit*}

test compile-error {a compiler error fails the compile} -body {
    compile slice_table_latch.txt hustl_slice
} -returnCodes error -match glob -result {*syntax error*}

# ----------------------------------------------------------------
# Writer rejections
# ----------------------------------------------------------------
proc withTable {name script} {
    set saved $hustl::slice::elements
    set hustl::slice::elements [hustl::readFile [file join $::cases slice_table_$name.txt] table]
    set code [catch {uplevel 1 $script} result]
    set hustl::slice::elements $saved
    return -code $code $result
}

proc rejected {} {
    hustl::slicemodel::write hustl_slice [file join $::folder rejected.v]
}

test writer-cell {only the slice and the word cell have a slice model} -body {
    hustl::slicemodel::write hustl_slice_x2 [file join $folder rejected.v]
} -returnCodes error -result {no slice model is written for hustl_slice_x2: hustl_slice or hustl_slice_x3}

test writer-no-model {a cell whose model is missing fails} -setup {
    set models [file join $folder models]
    file mkdir $models
    foreach cell {hustl_latch hustl_mux3 hustl_mux4 hustl_tagmux} {
        file copy -force [hustl::path verilog $cell.v] $models
    }
} -body {
    hustl::slicemodel::write hustl_slice [file join $folder rejected.v] $models
} -returnCodes error -result {hustl_mux5 has no model build/tests/slice_model/models/hustl_mux5.v}

test writer-undescribed {a multiplexer cell that is not described fails} -body {
    withTable undescribed rejected
} -returnCodes error -result {element 4: cell hustl_mux6 is not described in cells.tcl}

test writer-latch {a latch in place of a multiplexer fails} -body {
    withTable latch rejected
} -returnCodes error -result {element 2: hustl_latch is not a ganged multiplexer}

test writer-tagmux {the tag MUX2 in place of a multiplexer fails} -body {
    withTable tagmux rejected
} -returnCodes error -result {element 1: hustl_tagmux is not a ganged multiplexer}

test writer-one-more {one input more than the gang has fails} -body {
    withTable one_more rejected
} -returnCodes error -result {element 0: hustl_mux3 takes 3 inputs, the table gives 4}

test writer-one-fewer {one input fewer than the gang has fails} -body {
    withTable one_fewer rejected
} -returnCodes error -result {element 5: hustl_mux4 takes 4 inputs, the table gives 3}

test writer-unknown-net {an input that is no net of the slice fails} -body {
    withTable unknown_net rejected
} -returnCodes error -result {element 6: input Q8 is neither a data input nor a latch output}

test writer-no-inputs {an entry without its inputs fails} -body {
    withTable no_inputs rejected
} -returnCodes error -result {the slice's element table is not a list of element, cell and inputs}

test writer-unbalanced {an unbalanced table fails} -body {
    withTable unbalanced rejected
} -returnCodes error -result {the slice's element table is not a list of element, cell and inputs}

test writer-skipped {a skipped element number fails} -body {
    withTable skipped rejected
} -returnCodes error -result {the slice's element table gives element '4' where 3 belongs}

test writer-no-output {a slice output that no element drives fails} -body {
    withTable no_q7 rejected
} -returnCodes error -result {slice output Q7 is not the output of an element}

test writer-restored {the table is restored after a rejection} -body {
    catch {withTable skipped rejected}
    file tail [rejected]
} -result rejected.v

cleanupTests
