# ----------------------------------------------------------------
# select_bench.test   select bench of the gangs and the kit gangs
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
set work [file join $root build select tests]

proc case {name} {
    return [file join $::cases $name]
}

proc readCase {name} {
    set handle [open [case $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc rounded {value} {
    return [format %.3f $value]
}

# Results of one cell as select::figures takes them: delay (s), charge
# drawn (C) and final Y (V) of each way and sense.
proc made {changes} {
    set results [dict create]
    foreach way $select::ways {
        dict set results [list $way rise] {delay 100e-12 charge 10e-15 level 1.8}
        dict set results [list $way fall] {delay 120e-12 charge 11e-15 level 0.0}
    }
    foreach {key field value} $changes {
        dict set results $key $field $value
    }
    return $results
}

# ================================================================
# Moves
# ================================================================

test stimulus-early {the new select pair moves 50 ps before the old pair} -body {
    set pins [select::stimulus hustl_mux3 early rise]
    lmap pin {D0 D1 D2 S0 S1 S2 SB0 SB1 SB2} {dict get $pins $pin}
} -result {high low low {rise 0} low {fall 50e-12} {fall 0} high {rise 50e-12}}

test stimulus-late {the new select pair moves 50 ps after the old pair} -body {
    set pins [select::stimulus hustl_mux4 late fall]
    lmap pin {D0 D3 S0 S3 SB0 SB3} {dict get $pins $pin}
} -result {low high {rise 50e-12} {fall 0} {fall 50e-12} {rise 0}}

test stimulus-sb-late {both SB pins move 50 ps after both S pins} -body {
    set pins [select::stimulus hustl_mux5 sb_late rise]
    lmap pin {S0 S4 SB0 SB4 S2 SB2} {dict get $pins $pin}
} -result {{rise 0} {fall 0} {fall 50e-12} {rise 50e-12} low high}

test stimulus-tagmux {TB selects D0 and T keeps its select timing} -body {
    lmap way {clean early late sb_late} {
        set pins [select::stimulus hustl_tagmux $way rise]
        list [dict get $pins TB] [dict get $pins T]
    }
} -result {{{rise 0} {fall 0}} {{rise 0} {fall 50e-12}} {{rise 50e-12} {fall 0}} {{rise 0} {fall 0}}}

test stimulus-unknown {an unknown way, sense or cell fails} -body {
    list [catch {select::stimulus hustl_mux3 sideways rise}] [catch {select::stimulus hustl_mux3 early up}] \
        [catch {select::stimulus hustl_mux6 early rise}]
} -result {1 1 1}

test ports-order {interface port order of the gangs} -body {
    list [select::ports hustl_mux3] [select::ports hustl_tagmux]
} -result {{D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND} {D0 D1 T TB Y VPWR VGND}}

# ================================================================
# Gang joins
# ================================================================

proc joinFolder {} {
    set folder [file join $::work join]
    file mkdir $folder
    foreach cell {hustl_tinv hustl_ginv} {
        file copy -force [case select_tinv.spice] [file join $folder $cell.spice]
    }
    return $folder
}

test join-standin {a stand-in places every input on the gang node} -body {
    set text [select::standin hustl_mux3 [joinFolder]]
    list [lindex [split $text \n] 0] [regexp -all -line -inline {^Xx2_\d .*$} $text] \
        [regexp -all -line -inline {^Xxo_\d .*$} $text] [regexp -line -inline {^Cx1_w0 .*$} $text]
} -result {{.subckt hustl_mux3 D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND} {{Xx2_0 gang S2 x2_nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx2_1 gang SB2 x2_pmid VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15} {Xx2_2 x2_nmid D2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx2_3 x2_pmid D2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15}} {{Xxo_0 Y gang VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xxo_1 Y gang VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15}} {{Cx1_w0 gang x1_nmid 7e-18}}}

test join-tagmux {x0 takes TB as its select and T as its complement} -body {
    set text [select::standin hustl_tagmux [joinFolder]]
    regexp -all -line -inline {^Xx[01]_[01] .*$} $text
} -result {{Xx0_0 gang TB x0_nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx0_1 gang T x0_pmid VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15} {Xx1_0 gang T x1_nmid VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx1_1 gang TB x1_pmid VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15}}

test join-kit {the kit gang ties the wells and leaves SB open} -body {
    set folder [file join $work kitjoin]
    file mkdir $folder
    file copy -force [case select_kit_cells.spice] [file join $folder sky130_fd_sc_hd__einvp_1.spice]
    file copy -force [case select_kit_cells.spice] [file join $folder sky130_fd_sc_hd__inv_1.spice]
    set text [select::kitGang hustl_mux3 $folder]
    list [lindex [split $text \n] 0] [regexp -all -line -inline {^Xx1_[0-5] .*$} $text] \
        [regexp -all {SB[0-9]} [join [lrange [split $text \n] 1 end] \n]]
} -result {{.subckt kit_mux3 D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND} {{Xx1_0 x1_pu x1_teb VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {Xx1_1 gang D1 x1_pd VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx1_2 VPWR S1 x1_teb VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15} {Xx1_3 gang D1 x1_pu VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15} {Xx1_4 x1_pd S1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {Xx1_5 VGND S1 x1_teb VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15}} 0}

test join-odd-device {a device kind the join does not take fails} -body {
    select::joinGang hustl_mux3 x [list [case select_tinv.spice] hustl_tinv {A A S S SB SB Y Y VPWR VPWR VGND VGND}] \
        [list [case select_odd_device.spice] hustl_ginv {A A Y Y VPWR VPWR VGND VGND}]
} -returnCodes error -match glob -result {device "L1 Y VPWR 1n" is of a kind*}

test join-no-ends {a subcircuit without .ends fails} -body {
    select::subckt [case select_no_ends.spice] hustl_tinv
} -returnCodes error -result "subcircuit hustl_tinv in [case select_no_ends.spice] has no .ends"

test join-missing {a missing netlist or subcircuit fails} -body {
    list [catch {select::subckt [case select_absent.spice] hustl_tinv} one] $one \
        [catch {select::subckt [case select_tinv.spice] hustl_latch} two] $two
} -match glob -result {1 {netlist *select_absent.spice is missing} 1 {netlist *select_tinv.spice has no subcircuit hustl_latch}}

test join-ports {a subcircuit with other ports than the join expects fails} -body {
    select::joinGang hustl_mux3 x [list [case select_tinv.spice] hustl_tinv {A A S S Y Y VPWR VPWR VGND VGND}] \
        [list [case select_tinv.spice] hustl_ginv {A A Y Y VPWR VPWR VGND VGND}]
} -returnCodes error -match glob -result {subcircuit hustl_tinv has ports A S SB Y VPWR VGND, expected*}

# ================================================================
# Deck
# ================================================================

test deck-ports {gangs are wired in the netlist's own port order} -body {
    set text [select::deck {hustl_mux3 hustl_mux3} [case select_ports.spice] {} 1.8 "* t"]
    regexp -line -inline {^xmux3_early_rise .*$} $text
} -result {{xmux3_early_rise 0 mux3_early_rise_vpwr mux3_early_rise_y lo lo hi mux3_early_rise_s2 lo mux3_early_rise_s0 mux3_early_rise_sb2 hi mux3_early_rise_sb0 hustl_mux3}}

test deck-sources {50 ps ramps, 2 fF on Y and a VPWR source of its own} -body {
    set text [select::deck {hustl_mux3 hustl_mux3} [case select_ports.spice] {} 1.8 "* t"]
    regexp -all -line -inline {^[vc]\S*mux3_sb_late_fall\S* .*$} $text
} -result {{vmux3_sb_late_fall_s2 mux3_sb_late_fall_s2 0 pwl(0 1.8 3e-10 1.8 3.5e-10 0)} {vmux3_sb_late_fall_s0 mux3_sb_late_fall_s0 0 pwl(0 0 3e-10 0 3.5e-10 1.8)} {vmux3_sb_late_fall_sb2 mux3_sb_late_fall_sb2 0 pwl(0 0 3.5e-10 0 4e-10 1.8)} {vmux3_sb_late_fall_sb0 mux3_sb_late_fall_sb0 0 pwl(0 1.8 3.5e-10 1.8 4e-10 0)} {vp_mux3_sb_late_fall mux3_sb_late_fall_vpwr 0 1.8} {cmux3_sb_late_fall mux3_sb_late_fall_y 0 2e-15}}

test deck-measures {delay from the new select, charge over the fixed window} -body {
    set text [select::deck {hustl_tagmux hustl_tagmux} [file join $work join hustl_tagmux.spice] {} 1.8 "* t"]
    regexp -all -line -inline {^meas tran [tq]_tagmux_late_fall .*$} $text
} -setup {
    select::writeText [file join $work join hustl_tagmux.spice] [select::standin hustl_tagmux [joinFolder]]
} -result {{meas tran t_tagmux_late_fall trig v(tagmux_late_fall_tb) val=0.9 rise=1 targ v(tagmux_late_fall_y) val=0.9 fall=last} {meas tran q_tagmux_late_fall integ i(vp_tagmux_late_fall) from=2e-10 to=1.5e-09}}

test deck-wrong-ports {a netlist whose gang lacks a port fails} -body {
    select::deck {hustl_mux4 hustl_mux4} [case select_ports.spice] {} 1.8 "* t"
} -returnCodes error -match glob -result {subcircuit hustl_mux4 in * has ports *, expected D0 D1 D2 D3*}

# ================================================================
# Log
# ================================================================

test log-good {delays, charges drawn and levels are read back} -body {
    set results [select::results [readCase select_good.log] hustl_mux3]
    list [dict get $results hustl_mux3 {early rise}] [dict get $results hustl_mux3 {sb_late fall}]
} -result {{delay 0 charge 5e-15 level 1.8} {delay 5E-11 charge 8.33295e-16 level 0}}

test log-garbled {a figure that is no number fails} -body {
    select::results [readCase select_garbled.log] hustl_mux3
} -returnCodes error -match glob -result {ngspice line "@select mux3_late_fall $&t_mux3_late_fall 0 0" holds*}

test log-missing {a missing instance fails} -body {
    select::results [readCase select_missing.log] hustl_mux3
} -returnCodes error -result {ngspice gave no figures for mux3_sb_late_fall}

test log-error {an ngspice error line fails} -body {
    select::results [readCase select_error.log] hustl_mux3
} -returnCodes error -match glob -result {ngspice: Error: measure  t_mux3_clean_rise *}

test log-other-cell {figures of a cell the deck does not hold fail} -body {
    select::results [readCase select_good.log] hustl_mux4
} -returnCodes error -match glob -result {ngspice gave figures for mux3_clean_rise, which the deck does not hold}

# ================================================================
# Worst picks and figures
# ================================================================

test worst-orders {the greatest wins in either order, the first on a tie} -body {
    list [select::worst {a 1.0 b 2.0}] [select::worst {b 2.0 a 1.0}] [select::worst {a 2.0 b 2.0}] \
        [select::worst {a -3.0 b -1.0}]
} -result {{b 2.0} {b 2.0} {a 2.0} {b -1.0}}

test worst-garbled {an empty, odd or garbled list fails} -body {
    list [catch {select::worst {}}] [catch {select::worst {a}}] [catch {select::worst {a 1 b x}}]
} -result {1 1 1}

test figures-crowbar {crowbar is the charge less that of the clean move of the same sense} -body {
    set figures [select::figures [made {{early rise} charge 12.5e-15 {early fall} charge 11.25e-15}] 1.8]
    list [rounded [dict get $figures early rise crowbar]] [rounded [dict get $figures early fall crowbar]] \
        [rounded [dict get $figures early_crowbar_fc]] [rounded [dict get $figures late_crowbar_fc]]
} -result {2.500 0.250 2.500 0.000}

test figures-worst-way {the worst way is found in both orders} -body {
    set one [select::figures [made {{early rise} delay 150e-12 {sb_late fall} delay 140e-12
        {early fall} charge 13e-15 {sb_late rise} charge 11.5e-15}] 1.8]
    set two [select::figures [made {{early rise} delay 140e-12 {sb_late fall} delay 150e-12
        {early fall} charge 12e-15 {sb_late rise} charge 12.5e-15}] 1.8]
    list [dict get $one select_to_y_at] [rounded [dict get $one select_to_y_ps]] [dict get $one crowbar_at] \
        [dict get $two select_to_y_at] [rounded [dict get $two select_to_y_ps]] [dict get $two crowbar_at] \
        [rounded [dict get $two crowbar_fc]]
} -result {{early rise} 150.000 {early fall} {sb_late fall} 150.000 {sb_late rise} 2.500}

test figures-clean-excluded {the clean move counts for no worst figure} -body {
    set figures [select::figures [made {{clean fall} delay 300e-12}] 1.8]
    list [rounded [dict get $figures select_to_y_ps]] [rounded [dict get $figures clean_select_to_y_ps]]
} -result {120.000 300.000}

test figures-level {Y left short of the new data fails} -body {
    select::figures [made {{late rise} level 1.61}] 1.8
} -returnCodes error -result {late move, Y rises: Y ends at 1.61 V, not at 1.8 V}

test figures-level-limit {Y just inside 10 percent of VDD passes} -body {
    rounded [dict get [select::figures [made {{late rise} level 1.63 {late fall} level 0.17}] 1.8] select_to_y_ps]
} -result 120.000

# ================================================================
# Ratios and the kit file
# ================================================================

test ratio-limits {a figure just past the kit's prints above 1, one just under below} -body {
    list [select::ceiling [select::ratio 248.936 248.935 r]] [select::ceiling [select::ratio 248.935 248.935 r]] \
        [select::ceiling [select::ratio 248.934 248.935 r]] \
        [select::ceiling [select::ratio 2.434 2.433 r]] [select::ceiling [select::ratio 2.432 2.433 r]]
} -result {1.000005 1.000000 0.999996 1.000412 0.999589}

test ratio-bad-kit {a kit figure that is zero or garbled fails} -body {
    list [catch {select::ratio 1.0 0 r}] [catch {select::ratio 1.0 -2.0 r}] [catch {select::ratio 1.0 x r}] \
        [catch {select::ratio y 1.0 r}]
} -result {1 1 1 1}

test kit-good {the row of a corner and cell is read} -body {
    set row [select::readKit [case select_kit_good.csv] ss hustl_mux3]
    list [dict get $row select_to_y_ps] [dict get $row crowbar_fc] [dict get $row sb_late_crowbar_fc]
} -result {395.728 1.471 0.000}

test kit-missing-row {a corner or cell without its row fails} -body {
    list [catch {select::readKit [case select_kit_good.csv] ff hustl_mux3} one] $one \
        [catch {select::readKit [case select_kit_good.csv] ss hustl_tagmux} two] $two
} -match glob -result {1 {*has no row for hustl_mux3 at ff} 1 {*has no row for hustl_tagmux at ss}}

test kit-missing-file {a missing kit file fails} -body {
    select::readKit [case select_kit_absent.csv] tt hustl_mux3
} -returnCodes error -match glob -result {kit figures file *select_kit_absent.csv is missing}

proc kitMessage {name cell} {
    catch {select::readKit [case select_kit_$name.csv] tt $cell} message
    return [string map [list "[case select_kit_$name.csv]" FILE] $message]
}

test kit-header {a header without its last column fails} -body {
    kitMessage header hustl_mux3
} -match glob -result {FILE: header "corner,*,sb_late_select_to_y_ps" is not "corner,*,sb_late_crowbar_fc"}

test kit-number {a value that is no number fails, whichever row is wanted} -body {
    list [kitMessage number hustl_mux3] [kitMessage number hustl_tagmux]
} -result {{FILE line 5: crowbar_fc "2.43x" is no number} {FILE line 5: crowbar_fc "2.43x" is no number}}

test kit-short {a row cut short fails} -body {
    kitMessage short hustl_mux3
} -result {FILE line 6: 10 fields for 11 columns}

test kit-twice {two rows for one cell and corner fail} -body {
    kitMessage twice hustl_mux3
} -result {FILE holds two rows for hustl_mux3 at tt}

test kit-zero {a worst crowbar charge that is not positive fails} -body {
    kitMessage zero hustl_mux3
} -result {FILE: crowbar_fc of hustl_mux3 at tt is 0.000, not positive}

test kit-empty {a file without a header fails} -body {
    kitMessage empty hustl_mux3
} -result {FILE has no header line}

test kit-round-trip {a written row reads back} -body {
    set figures [dict create]
    foreach column [lrange $select::columns 2 end] value {1 2 3 4 5 6 7 8 9} {
        dict set figures $column $value
    }
    set path [file join $work kit_round.csv]
    select::writeText $path "[select::kitHeader]\n[select::kitRow ff hustl_mux5 $figures]\n"
    dict values [select::readKit $path ff hustl_mux5]
} -result {ff hustl_mux5 1.000 2.000 3.000 4.000 5.000 6.000 7.000 8.000 9.000}

test kit-committed {the committed kit file holds every cell at every corner} -body {
    set rows {}
    foreach corner {tt ss ff} {
        foreach cell [dict keys $select::cells] {
            set row [select::readKit $select::kitFile $corner $cell]
            lappend rows [expr {[dict get $row select_to_y_ps] > 0 && [dict get $row crowbar_fc] > 0}]
        }
    }
    lsort -unique $rows
} -result 1

test kit-names-command {the committed kit file names the command that wrote it} -body {
    set handle [open $select::kitFile]
    set text [read $handle]
    close $handle
    regexp -line {^# Written by tclsh benches/select.tcl kit -corners tt,ss,ff; do not edit\.$} $text
} -result 1

# ================================================================
# Corners
# ================================================================

test corners-limits {the corners of the locked limits file} -body {
    select::corners [file join $root signoff hustl.limits.toml]
} -result {tt {process tt vdd 1.8 temp 25} ss {process ss vdd 1.6 temp 100} ff {process ff vdd 1.95 temp -40}}

test corners-garbled {a VDD that is no number or a missing temperature fails} -body {
    list [catch {select::corners [case select_limits_garbled.toml]} one] $one \
        [catch {select::corners [case select_limits_no_temp.toml]} two] $two
} -match glob -result {1 {*line 15: vdd "low" is no number} 1 {*a corner has no temp}}

# ================================================================
# Bench under signoff
# ================================================================

# The bench as signoff starts it, with only the named SIGNOFF variables
# set: exit status and the last line printed.
proc benchRun {environment} {
    set command [list env]
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
        lappend command -u $name
    }
    foreach {name value} $environment {
        lappend command $name=$value
    }
    set status [catch {exec {*}$command tclsh [file join $::root benches select.tcl] bench hustl_mux3 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end] $output]
}

test bench-no-environment {the bench outside signoff fails} -body {
    lrange [benchRun {}] 0 1
} -result {1 {select: SIGNOFF_DIR is not set; the bench runs under signoff}}

test bench-no-kit-row {a corner without a kit row fails before any simulation} -body {
    lrange [benchRun [list SIGNOFF_DIR [file join $work bench] SIGNOFF_CORNER slow SIGNOFF_VDD 1.8 \
                          SIGNOFF_HEADER [case select_fake.spice] SIGNOFF_NETLIST [case select_fake.spice]]] 0 1
} -match glob -result {1 {select: *select_kit.csv has no row for hustl_mux3 at slow}}

test bench-failed-measure {a measurement that fails ends the bench with a non-zero exit} -body {
    set header [file join $work bench empty.spice]
    select::writeText $header "* no models\n"
    lrange [benchRun [list SIGNOFF_DIR [file join $work bench] SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
                          SIGNOFF_HEADER $header SIGNOFF_NETLIST [case select_stuck.spice]]] 0 1
} -match glob -result {1 {select: ngspice: Error: measure *}}

test bench-prints {figures and ratios print as name = number} -body {
    set header [file join $work bench empty.spice]
    select::writeText $header "* no models\n"
    lassign [benchRun [list SIGNOFF_DIR [file join $work bench] SIGNOFF_CORNER tt SIGNOFF_VDD 1.8 \
                               SIGNOFF_HEADER $header SIGNOFF_NETLIST [case select_fake.spice]]] status - output
    if {$status} {
        error $output
    }
    set kit [select::readKit $select::kitFile tt hustl_mux3]
    set figures [regexp -all -line -inline {^\w+ = -?[0-9.]+$} $output]
    list [lrange $figures 0 end-2] \
        [expr {[lindex $figures end-1] eq "select_to_y_ratio = [select::ceiling [expr {50.0 / [dict get $kit select_to_y_ps]}]]"}] \
        [regexp {^crowbar_ratio = } [lindex $figures end]]
} -result {{{select_to_y_ps = 50.000} {crowbar_fc = 4.167} {clean_select_to_y_ps = 0.000} {early_select_to_y_ps = 0.000} {early_crowbar_fc = 4.167} {late_select_to_y_ps = 0.000} {late_crowbar_fc = -0.833} {sb_late_select_to_y_ps = 50.000} {sb_late_crowbar_fc = 0.000}} 1 1}

# ================================================================
# Hand calculations
# ================================================================

# The behavioural gang of select_fake.spice draws 100 uA times the
# product of S0 and S2 over VDD squared, and Y follows SB0. Early, the
# product integrates to 50 ps; clean, S0 rises while S2 falls and it
# integrates to 50 / 6 ps; late it stays zero. The SB-late Y crosses
# 50 percent exactly 50 ps after S0 does.
test hand-behavioural {crowbar and delay of the behavioural gang against their closed forms} -body {
    set figures [dict get [select::run {hustl_mux3 hustl_mux3} [case select_fake.spice] {} tt 1.8 \
                               [file join $work fake] fake] hustl_mux3]
    set early [expr {100e-6 * (50e-12 - 50e-12 / 6) * 1e15}]
    set late [expr {-100e-6 * 50e-12 / 6 * 1e15}]
    list [expr {abs([dict get $figures early_crowbar_fc] - $early) <= 0.02 * $early}] \
        [expr {abs([dict get $figures late_crowbar_fc] - $late) <= 0.02 * abs($late)}] \
        [expr {abs([dict get $figures sb_late_select_to_y_ps] - 50.0) <= 1.0}] \
        [expr {abs([dict get $figures early_select_to_y_ps]) <= 1.0}] [dict get $figures crowbar_at]
} -result {1 1 1 1 {early rise}}

# The extracted hustl_mux3 at tt, moved early with the old select held
# 1 ns. For most of that time x2 pulls the gang up (D2 low) against x0
# pulling it down (D0 high), and the crowbar charge comes within 10
# percent of that DC current times 1 ns. At the bench's own 50 ps the
# gang never settles at the DC point, so this point is the one that a
# current times a time describes.
proc extractedNetlist {} {
    set netlist [file join $::root build extracted hustl_mux3.spice]
    if {![file exists $netlist]} {
        error "$netlist is missing (make extract makes it)"
    }
    return $netlist
}

test hand-fight-current {1 ns crowbar charge against the DC fight current times 1 ns} -body {
    set netlist [extractedNetlist]
    set models [select::models]
    set setup [list ".lib \"$models\" tt" ".temp 25"]
    set deck [join [list "* fight of x0 and x2" {*}$setup ".include \"$netlist\"" \
                        "vp vpwr 0 1.8" "vhi hi 0 1.8" \
                        "xfight hi 0 0 hi 0 hi 0 hi 0 y vpwr 0 hustl_mux3" \
                        ".control" "op" "echo @fight \$&i(vp)" "quit" ".endc" ".end"] \n]
    set log [select::simulate $deck\n [file join $work fight] fight]
    if {![regexp -line {^@fight (\S+)$} $log - current] || ![string is double -strict $current]} {
        error "no fight current in the ngspice log"
    }
    set current [expr {-$current}]

    set saved [list $select::skew $select::stop $select::to]
    set select::skew 1e-9
    set select::stop 2.6e-9
    set select::to 2.5e-9
    set status [catch {select::run {hustl_mux3 hustl_mux3} $netlist $setup tt 1.8 [file join $work held] held} figures]
    lassign $saved select::skew select::stop select::to
    if {$status} {
        error $figures
    }
    set crowbar [dict get $figures hustl_mux3 early rise crowbar]
    set hand [expr {$current * 1e-9 * 1e15}]
    puts "hand-fight-current: fight current [format %.1f [expr {$current * 1e6}]] uA, crowbar [format %.1f $crowbar] fC against [format %.1f $hand] fC"
    list [expr {$current > 20e-6}] [expr {abs($crowbar - $hand) <= 0.10 * $hand}]
} -result {1 1}

cleanupTests
