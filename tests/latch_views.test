# ----------------------------------------------------------------
# latch_views.test   latch Liberty and Verilog from its figures
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
set folder [hustl::path build char tests latch]
file delete -force $folder
set figures [source [file join $cases char_latch.tcl]]
set char [hustl::writeFile [file join $folder hustl_latch.char] "$figures\n"]
set areas {hustl_latch 18.768}
set written [hustl::liberty::write tt [list $char] $areas [file join $folder hustl__tt_025C_1v80.lib]]

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc cellBody {path} {
    set statements [hustl::liberty::parse [readText $path]]
    set library [lindex [hustl::liberty::select $statements group library] 0 3]
    return [lindex [hustl::liberty::select $library group cell hustl_latch] 0 3]
}

proc pinBody {pin} {
    lindex [hustl::liberty::select [cellBody $::written] group pin $pin] 0 3
}

proc rejected {script} {
    set changed [apply [list figures "$script; return \$figures"] $::figures]
    set path [hustl::writeFile [file join $::folder changed hustl_latch.char] "$changed\n"]
    hustl::liberty::write tt [list $path] $::areas [file join $::folder rejected.lib]
}

# ================================================================
# Liberty
# ================================================================
test latch-group {the latch group names its enable and data} -body {
    set latch [lindex [hustl::liberty::select [cellBody $written] group latch] 0]
    list [lindex $latch 2] [hustl::liberty::attribute [lindex $latch 3] enable] \
        [hustl::liberty::attribute [lindex $latch 3] data_in]
} -result {{IQ IQ_N} !GATE_N D}

test latch-clock {GATE_N is the clock and its low pulse is the largest of its table} -body {
    set table [dict get $figures pulse table]
    list [hustl::liberty::attribute [pinBody GATE_N] clock] \
        [expr {[hustl::liberty::attribute [pinBody GATE_N] min_pulse_width_low] ==
               [hustl::liberty::number [tcl::mathfunc::max {*}$table]]}]
} -result {true 1}

test latch-pulse-table {each pulse of the table is the larger of the two writing pulses} -body {
    set pulse [dict get $figures pulse]
    set timing [lindex [hustl::liberty::select [pinBody GATE_N] group timing] 0 3]
    set group [lindex [hustl::liberty::select $timing group fall_constraint] 0]
    set row [lindex [hustl::liberty::numbers [lindex [hustl::liberty::select [lindex $group 3] complex values] 0]] 0]
    set expected [lmap one [dict get $pulse widths 1] zero [dict get $pulse widths 0] {
        hustl::liberty::number [hustl::sequential::pulseWidth [list 1 $one 0 $zero]]
    }]
    list [hustl::liberty::attribute $timing timing_type] [lindex $group 2] [expr {$row eq $expected}]
} -result {min_pulse_width hustl_pulse 1}

test latch-constraints {setup and hold of D against GATE_N hold 3 by 3 tables} -body {
    lmap timing [hustl::liberty::select [pinBody D] group timing] {
        set body [lindex $timing 3]
        set shapes {}
        foreach table {rise_constraint fall_constraint} {
            set group [lindex [hustl::liberty::select $body group $table] 0]
            set rows [hustl::liberty::numbers [lindex [hustl::liberty::select [lindex $group 3] complex values] 0]]
            lappend shapes [lindex $group 2] [llength $rows]x[llength [lindex $rows 0]]
        }
        list [hustl::liberty::attribute $body related_pin] [hustl::liberty::attribute $body timing_type] {*}$shapes
    }
} -result {{GATE_N setup_rising hustl_constraint 3x3 hustl_constraint 3x3} {GATE_N hold_rising hustl_constraint 3x3 hustl_constraint 3x3}}

test latch-setup-value {the setup table is the searched one, row by GATE_N transition} -body {
    set timing [lindex [hustl::liberty::select [pinBody D] group timing] 0 3]
    set group [lindex [hustl::liberty::select $timing group fall_constraint] 0 3]
    set rows [hustl::liberty::numbers [lindex [hustl::liberty::select $group complex values] 0]]
    expr {[lindex $rows 2 0] == [hustl::liberty::number [lindex [dict get $figures constraints setup_rising fall_constraint] 2 0]]}
} -result 1

test latch-template {the constraint template takes GATE_N first, then D} -body {
    set statements [hustl::liberty::parse [readText $written]]
    set library [lindex [hustl::liberty::select $statements group library] 0 3]
    set template [lindex [hustl::liberty::select $library group lu_table_template hustl_constraint] 0 3]
    list [hustl::liberty::attribute $template variable_1] [hustl::liberty::attribute $template variable_2]
} -result {related_pin_transition constrained_pin_transition}

test latch-arcs {D to Q is combinational and GATE_N to Q a falling edge} -body {
    lmap timing [hustl::liberty::select [pinBody Q] group timing] {
        set body [lindex $timing 3]
        list [hustl::liberty::attribute $body related_pin] [hustl::liberty::attribute $body timing_type] \
            [hustl::liberty::attribute $body timing_sense]
    }
} -result {{D combinational positive_unate} {GATE_N falling_edge non_unate}}

test latch-output {Q gives the stored value} -body {
    hustl::liberty::attribute [pinBody Q] function
} -result IQ

test latch-leakage {leakage is given for every state of D, GATE_N and Q} -body {
    lsort [lmap group [hustl::liberty::select [cellBody $written] group leakage_power] {
        hustl::liberty::attribute [lindex $group 3] when
    }]
} -result {!D&!GATE_N&!Q !D&GATE_N&!Q !D&GATE_N&Q D&!GATE_N&Q D&GATE_N&!Q D&GATE_N&Q}

# ================================================================
# Rejected figures
# ================================================================
test reject-no-constraints {figures without constraints fail} -body {
    rejected {dict unset figures constraints}
} -returnCodes error -match glob -result {*figure constraints is missing}

test reject-no-hold {figures without hold fail} -body {
    rejected {dict unset figures constraints hold_rising}
} -returnCodes error -match glob -result {*hold_rising is missing}

test reject-short-constraint {a constraint row of two values fails} -body {
    rejected {
        set table [dict get $figures constraints setup_rising rise_constraint]
        lset table 1 [lrange [lindex $table 1] 0 1]
        dict set figures constraints setup_rising rise_constraint $table
    }
} -returnCodes error -match glob -result {*rise_constraint of setup_rising: expected 3 values a row}

test reject-pulse-zero {a pulse width of zero fails} -body {
    rejected {dict set figures pulse min_pulse_width_low 0}
} -returnCodes error -match glob -result {*min_pulse_width_low 0 ns is not positive}

test reject-pulse-garbled {a garbled pulse width fails} -body {
    rejected {dict set figures pulse min_pulse_width_low 0.19x}
} -returnCodes error -match glob -result {*min_pulse_width_low: value '0.19x' is not a number}

test reject-arc {figures without the GATE_N arc fail} -body {
    rejected {dict set figures timing [lrange [dict get $figures timing] 0 0]}
} -returnCodes error -match glob -result {*arc GATE_N to Q (falling_edge) is missing}

# ================================================================
# Verilog
# ================================================================
set model [readText [hustl::verilog::write hustl_latch $written [file join $folder hustl_latch.v]]]

test verilog-checks {setup, hold and width checks come from the middle constraint point} -body {
    set constraints [dict get $figures constraints]
    set setup [tcl::mathfunc::max [lindex [dict get $constraints setup_rising rise_constraint] 1 1] \
                   [lindex [dict get $constraints setup_rising fall_constraint] 1 1]]
    set hold [tcl::mathfunc::max [lindex [dict get $constraints hold_rising rise_constraint] 1 1] \
                  [lindex [dict get $constraints hold_rising fall_constraint] 1 1]]
    set width [lindex [dict get $figures pulse table] 1]
    set expected [format {$setuphold(posedge GATE_N, D, %.3f, %.3f);} \
                      [expr {ceil($setup * 1000) / 1000.0}] [expr {ceil($hold * 1000) / 1000.0}]]
    list [expr {[string first $expected $model] >= 0}] \
        [expr {[string first [format {$width(negedge GATE_N, %.3f);} [expr {ceil($width * 1000) / 1000.0}]] $model] >= 0}]
} -result {1 1}

test verilog-paths {D to Q and the opening edge of GATE_N are paths} -body {
    list [regexp {\(D => Q\) = \([0-9.]+, [0-9.]+\);} $model] \
        [regexp {\(negedge GATE_N => \(Q \+: D\)\) = \([0-9.]+, [0-9.]+\);} $model]
} -result {1 1}

test verilog-no-width {a Liberty without the pulse width table fails} -body {
    set text [regsub {timing_type : min_pulse_width;} [readText $written] "timing_type : min_period;"]
    set path [hustl::writeFile [file join $folder changed no_width.lib] $text]
    hustl::verilog::write hustl_latch $path [file join $folder changed hustl_latch.v]
} -returnCodes error -match glob -result {*pin GATE_N has no min_pulse_width table}

test reject-pulse-table {a pulse width table of two values fails} -body {
    rejected {dict set figures pulse table [lrange [dict get $figures pulse table] 0 1]}
} -returnCodes error -match glob -result {*pulse width table: expected 3 values a row}

cleanupTests
