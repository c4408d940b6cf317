# ----------------------------------------------------------------
# gang_compare.test   gangs against kit gangs on the select bench
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $root benches select.tcl]
set cases [file join $root tests cases]
set work [file join $root build select gang_tests]
set compareOptions [dict create ways $select::compareWays load $select::compareLoad]

proc case {name} {
    return [file join $::cases $name]
}

proc readCase {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc fixed {value {decimals 3}} {
    return [format %.${decimals}f $value]
}

# Results of one subcircuit as the compare run reads them: every select
# way at 100 and 120 ps, and the data move as given.
proc made {data} {
    set results [dict create]
    foreach way $select::ways {
        dict set results [list $way rise] {delay 100e-12 charge 2e-15 level 1.8}
        dict set results [list $way fall] {delay 120e-12 charge 3e-15 level 0.0}
    }
    foreach {sense values} $data {
        dict set results [list data $sense] $values
    }
    return $results
}

# ================================================================
# Data move
# ================================================================

test stimulus-data {input 0 stays selected and D0 alone moves with the data ramp} -body {
    set pins [select::stimulus hustl_mux3 data rise]
    lmap pin {D0 D1 D2 S0 S1 S2 SB0 SB1 SB2} {dict get $pins $pin}
} -result {{rise 0 2e-10} low low high low low low high high}

test stimulus-data-tagmux {TB selects D0 in the data move and T stays low} -body {
    set pins [select::stimulus hustl_tagmux data fall]
    lmap pin {D0 D1 T TB} {dict get $pins $pin}
} -result {{fall 0 2e-10} low low high}

test trigger {the data move starts at D0 in its own sense, a select move at the new select} -body {
    list [select::trigger hustl_mux4 data fall] [select::trigger hustl_mux4 late fall] \
        [select::trigger hustl_tagmux data rise] [select::trigger hustl_tagmux early rise]
} -result {{D0 fall} {S0 rise} {D0 rise} {TB rise}}

test settings-unknown {a run setting the bench does not know fails} -body {
    select::settings {ways {data} slope 1e-12}
} -returnCodes error -result {unknown run setting slope}

test deck-data {D0 is a 200 ps ramp, Y carries 5 fF, and the data move gives its leakage} -body {
    set text [select::deck {hustl_mux3 hustl_mux3} [case select_ports.spice] {} 1.8 "* t" $compareOptions]
    concat [regexp -all -line -inline {^[vc]\S*mux3_data_fall\S* .*$} $text] \
        [regexp -all -line -inline {^meas tran [tl]_mux3_data_fall .*$} $text] \
        [regexp -all -line -inline {^echo @leak mux3_data_fall .*$} $text] \
        [llength [regexp -all -line -inline {^echo @leak } $text]]
} -result {{vmux3_data_fall_d0 mux3_data_fall_d0 0 pwl(0 1.8 3e-10 1.8 5e-10 0)} {vp_mux3_data_fall mux3_data_fall_vpwr 0 1.8} {cmux3_data_fall mux3_data_fall_y 0 5e-15} {meas tran t_mux3_data_fall trig v(mux3_data_fall_d0) val=0.9 fall=1 targ v(mux3_data_fall_y) val=0.9 fall=last} {meas tran l_mux3_data_fall avg i(vp_mux3_data_fall) from=0 to=3e-10} {echo @leak mux3_data_fall $&l_mux3_data_fall} 2}

test deck-kit-names {a kit gang keeps its prefix, so both builds fit on one deck} -body {
    list [select::instance hustl_mux5 data rise] [select::instance kit_mux5 data rise]
} -result {mux5_data_rise kit_mux5_data_rise}

# ================================================================
# Log
# ================================================================

test log-data {delays, charges and the leakage drawn are read back} -body {
    set results [select::results [readCase gang_data_good.log] hustl_mux3 $compareOptions]
    list [dict get $results hustl_mux3 {data rise}] [dict get $results hustl_mux3 {data fall} leak] \
        [dict exists $results hustl_mux3 {clean rise} leak]
} -result {{delay 1.6E-10 charge 1.6e-14 level 1.8 leak 3e-10} 7e-10 0}

test log-no-leak {a data move without its leakage fails} -body {
    select::results [readCase gang_data_no_leak.log] hustl_mux3 $compareOptions
} -returnCodes error -result {ngspice gave no leakage for mux3_data_fall}

test log-garbled-leak {a leakage that is no number fails} -body {
    select::results [readCase gang_data_garbled.log] hustl_mux3 $compareOptions
} -returnCodes error -result {ngspice line "@leak mux3_data_fall $&l_mux3_data_fall" holds "$&l_mux3_data_fall", which is no number}

test log-leak-select {a leakage given for a select move fails} -body {
    select::results [readCase gang_data_leak_select.log] hustl_mux3 $compareOptions
} -returnCodes error -result {ngspice gave a leakage for mux3_early_rise, which is no data move}

# ================================================================
# Figures
# ================================================================

# 1.8 V times 16 and 14 fC is 28.8 and 25.2 fJ. The leakage is the mean
# of 1 and 3 uA times 1.8 V times the 1.3 ns window, 4.68 fJ.
test data-energy {energy of each edge less the leakage, and their mean, against the arithmetic above} -body {
    set figures [select::dataFigures [made {rise {delay 160e-12 charge 16e-15 level 1.8 leak 1e-6}
        fall {delay 220e-12 charge 14e-15 level 0.0 leak 3e-6}}] 1.8]
    lmap name {d_to_y_rise_ps d_to_y_fall_ps leakage_fj energy_rise_fj energy_fall_fj energy_fj} {
        fixed [dict get $figures $name]
    }
} -result {160.000 220.000 4.680 24.120 20.520 22.320}

test data-level {a data move whose Y stops short fails} -body {
    select::dataFigures [made {rise {delay 160e-12 charge 16e-15 level 1.8 leak 0}
        fall {delay 220e-12 charge 14e-15 level 0.19 leak 0}}] 1.8
} -returnCodes error -result {data move, Y falls: Y ends at 0.19 V, not at 0 V}

test data-level-limit {a data move whose Y ends just inside 10 percent of VDD passes} -body {
    fixed [dict get [select::dataFigures [made {rise {delay 160e-12 charge 16e-15 level 1.63 leak 0}
        fall {delay 220e-12 charge 14e-15 level 0.17 leak 0}}] 1.8] d_to_y_fall_ps]
} -result 220.000

test data-missing {results without a data move fail} -body {
    select::dataFigures [made {}] 1.8
} -returnCodes error -result {no data move, Y rises}

# Read back from gang_data_good.log: the clean move is 120 and 170 ps and
# the worst skewed move the late fall at 220 ps.
test compare-figures {each figure comes from its own move and edge} -body {
    set results [dict get [select::results [readCase gang_data_good.log] hustl_mux3 $compareOptions] hustl_mux3]
    set figures [dict merge [select::figures $results 1.8] [select::dataFigures $results 1.8]]
    set compared [select::compareFigures $figures 22.5216]
    list {*}[lmap name [lrange $select::figureNames 0 end-1] {fixed [dict get $compared $name]}] \
        [fixed [dict get $compared energy_fj] 5]
} -result {22.522 160.000 220.000 120.000 170.000 220.000 26.99883}

test figure-text {each unit has its own decimals, and a value that is no number fails} -body {
    list [select::figureText area_um2 22.52163] [select::figureText d_to_y_rise_ps 163.784] \
        [select::figureText energy_fj 27.5974] [catch {select::figureText energy_fj 2x}] \
        [catch {select::figureText leakage 1.0}]
} -result {22.5216 163.78 27.597 1 1}

# ================================================================
# Areas
# ================================================================

# hustl_mux3 5.980 x 3.400 um and hustl_tagmux 4.140 x 3.400 um, each
# with its tap track; einvp_1 2.300 x 2.720 um and inv_1 1.380 x 2.720 um.
test area-gang-of-3 {hustl_mux3 against 3 einvp_1 and one inv_1} -body {
    lmap area [select::areas hustl_mux3 [file join $root lef] [select::kitLef]] {fixed $area 4}
} -result [list [fixed [expr {5.980 * 3.400}] 4] [fixed [expr {3 * 2.300 * 2.720 + 1.380 * 2.720}] 4]]

test area-tag-mux2 {hustl_tagmux against 2 einvp_1 and one inv_1} -body {
    lmap area [select::areas hustl_tagmux [file join $root lef] [select::kitLef]] {fixed $area 4}
} -result {14.0760 16.2656}

test area-missing {a LEF without the gang fails} -body {
    select::areas hustl_mux4 [file join $work nothing] [select::kitLef]
} -returnCodes error -match glob -result {LEF of hustl_mux4 *nothing/hustl_mux4.lef can't be read*}

# ================================================================
# Second calculation
# ================================================================

# A deck written apart from the bench: three extracted hustl_tinv on one
# node and hustl_ginv, and three einvp_1 and inv_1, D0 a pulse of 0.2 ns
# edges and 5 fF on Y. The kit gang of the bench is joined from these
# very netlists and agrees within 3 percent. The hustl gang has its own
# layout, whose shared node carries more wire than the separate tiles,
# so it agrees within 10 percent; its rise and fall differ by 39 percent
# and a swap or a factor of 2 falls outside.
test second-d-to-y {D0 to Y of hustl_mux3 and its kit gang against a plain deck} -body {
    set extracted [file join $root build extracted]
    set includes {}
    foreach cell {hustl_tinv hustl_ginv sky130_fd_sc_hd__einvp_1 sky130_fd_sc_hd__inv_1} {
        set path [file join $extracted $cell.spice]
        if {![file exists $path]} {
            error "$path is missing (make extract and signoff extract of the kit cells make it)"
        }
        lappend includes ".include \"$path\""
    }
    set deck [join [list "* D0 to Y of three tri-state inverters on one node" \
                        ".lib \"[select::models]\" tt" ".temp 25" {*}$includes \
                        "vdd vdd 0 1.8" "vd d 0 pulse(0 1.8 1n 0.2n 0.2n 2n 10n)" \
                        "xa0 d vdd 0 g vdd 0 hustl_tinv" "xa1 0 0 vdd g vdd 0 hustl_tinv" \
                        "xa2 0 0 vdd g vdd 0 hustl_tinv" "xao g y vdd 0 hustl_ginv" "cy y 0 5f" \
                        "xb0 d vdd 0 0 vdd vdd k sky130_fd_sc_hd__einvp_1" \
                        "xb1 0 0 0 0 vdd vdd k sky130_fd_sc_hd__einvp_1" \
                        "xb2 0 0 0 0 vdd vdd k sky130_fd_sc_hd__einvp_1" \
                        "xbo k 0 0 vdd vdd ky sky130_fd_sc_hd__inv_1" "cky ky 0 5f" \
                        ".control" "tran 1p 5n" \
                        "meas tran hr trig v(d) val=0.9 rise=1 targ v(y) val=0.9 rise=1" \
                        "meas tran hf trig v(d) val=0.9 fall=1 targ v(y) val=0.9 fall=1" \
                        "meas tran kr trig v(d) val=0.9 rise=1 targ v(ky) val=0.9 rise=1" \
                        "meas tran kf trig v(d) val=0.9 fall=1 targ v(ky) val=0.9 fall=1" \
                        "echo @second \$&hr \$&hf \$&kr \$&kf" "quit" ".endc" ".end"] \n]
    set log [select::simulate $deck\n [file join $work second] second]
    if {![regexp -line {^@second (\S+) (\S+) (\S+) (\S+)$} $log - hr hf kr kf]} {
        error "no @second line in the ngspice log"
    }
    foreach value [list $hr $hf $kr $kf] {
        if {![string is double -strict $value]} {
            error "second calculation: \"$value\" is no number"
        }
    }

    set rows [dict create]
    set handle [open $select::compareFile]
    foreach line [split [read $handle] \n] {
        if {[regexp {^hustl_mux3,(d_to_y_\w+),([^,]+),([^,]+)$} $line - name hustl kit]} {
            dict set rows $name [list $hustl $kit]
        }
    }
    close $handle
    set checks {}
    foreach name {d_to_y_rise_ps d_to_y_fall_ps} hustl [list $hr $hf] kit [list $kr $kf] {
        lassign [dict get $rows $name] benchHustl benchKit
        lappend checks [expr {abs($benchHustl - $hustl * 1e12) <= 0.10 * $hustl * 1e12}] \
            [expr {abs($benchKit - $kit * 1e12) <= 0.03 * $kit * 1e12}]
    }
    set checks
} -result {1 1 1 1}

test committed-command {the committed compare file names the command that wrote it} -body {
    set handle [open $select::compareFile]
    set text [read $handle]
    close $handle
    list [regexp -line {^# Written by tclsh benches/select\.tcl compare; do not edit\.$} $text] \
        [llength [regexp -all -line -inline {^hustl_\w+,\w+,[0-9.]+,[0-9.]+$} $text]]
} -result {1 28}

cleanupTests
