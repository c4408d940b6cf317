# ----------------------------------------------------------------
# compare.test   hustl cells against kit cells, report figures
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
set folder [hustl::path build tests compare]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::cases $name]
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# A case file with one piece of text replaced, written to the test folder.
proc changed {name from to} {
    set text [readText [case $name]]
    if {[string first $from $text] < 0} {
        error "changed: '$from' is not in $name"
    }
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $path
}

set sources [dict create \
                 hustl_char [case compare_hustl_ginv.char] \
                 kit_char   [case compare_kit_inv_1.char] \
                 hustl_lef  [case compare_hustl_ginv.lef] \
                 kit_lef    [case compare_kit.lef] \
                 liberty    [case compare_kit.lib]]
set loads {stated 0.005 slice 0.012}

proc ginvPair {args} {
    hustl::compare::pair hustl_ginv [dict merge $::sources $args] $::loads
}

proc shown {result} {
    lmap row [dict get $result rows] {
        set quantity [dict get $row quantity]
        concat [list [dict get $row label]] [lmap value [dict get $row values] {
            hustl::compare::show $value $quantity
        }]
    }
}

proc six {value} {
    format %.6f $value
}

# ================================================================
# Interpolation
# ================================================================

# Worked through at transition 0.15 and load 0.004: u = 0.5 and v = 1/3, so
# the rows give 1 + 1/3 and 3 + 2/3, and their mean is 2.5.
set byTransition {variables {input_net_transition total_output_net_capacitance}
    indices {{0.1 0.2} {0.001 0.01}} values {{1 2} {3 5}}}
set byLoad {variables {total_output_net_capacitance input_net_transition}
    indices {{0.001 0.01} {0.1 0.2}} values {{1 3} {2 5}}}
set offGrid {input_net_transition 0.15 total_output_net_capacitance 0.004}

test interpolate-off-grid {bilinear value off the grid against a hand calculation} -body {
    six [hustl::compare::at $byTransition $offGrid test]
} -result 2.500000

test interpolate-load-first {a table whose index_1 is the load gives the same value} -body {
    six [hustl::compare::at $byLoad $offGrid test]
} -result 2.500000

# With its variables exchanged, the load index is asked for the transition.
test interpolate-order-matters {the variables, not the index position, decide the order} -body {
    set swapped [dict replace $byLoad variables {input_net_transition total_output_net_capacitance}]
    hustl::compare::at $swapped $offGrid test
} -returnCodes error -match glob -result {*0.15 lies outside the index 0.001 to 0.01*}

test interpolate-grid-point {a grid point returns the table value exactly} -body {
    list [hustl::compare::at $byTransition {input_net_transition 0.2 total_output_net_capacitance 0.001} test] \
        [hustl::compare::at $byLoad {input_net_transition 0.2 total_output_net_capacitance 0.001} test] \
        [hustl::compare::at $byTransition {input_net_transition 0.1 total_output_net_capacitance 0.01} test]
} -result {3.0 3.0 2.0}

# Worked through: 0.1390263 + (0.12 - 0.01) / (0.5 - 0.01) * (0.8333333 - 0.1390263)
test interpolate-one-index {linear value in a table of one index} -body {
    six [hustl::compare::at {variables related_pin_transition indices {{0.01 0.5 1.5}}
        values {0.1390263 0.8333333 2.5}} {related_pin_transition 0.12} test]
} -result 0.294891

test interpolate-above {a point above the index fails} -body {
    hustl::compare::at $byTransition {input_net_transition 0.25 total_output_net_capacitance 0.004} "kit cell_rise"
} -returnCodes error -result {kit cell_rise, index_1: 0.25 lies outside the index 0.1 to 0.2, and is not extrapolated}

test interpolate-below {a load below the index fails} -body {
    hustl::compare::at $byTransition {input_net_transition 0.15 total_output_net_capacitance 0.0005} "kit cell_rise"
} -returnCodes error -result {kit cell_rise, index_2: 0.0005 lies outside the index 0.001 to 0.01, and is not extrapolated}

test interpolate-garbled {a garbled table value fails} -body {
    hustl::compare::at [dict replace $byTransition values {{1 2} {3 5x}}] $offGrid "kit cell_rise"
} -returnCodes error -result {kit cell_rise: '5x' is not a number}

test interpolate-short-row {a short row fails} -body {
    hustl::compare::at [dict replace $byTransition values {{1 2} {3}}] $offGrid "kit cell_rise"
} -returnCodes error -result {kit cell_rise: a row of 1 values for an index of 2}

test interpolate-unknown-variable {a table variable the point lacks fails} -body {
    hustl::compare::at [dict replace $byTransition variables {input_net_transition output_net_length}] \
        $offGrid "kit cell_rise"
} -returnCodes error -result {kit cell_rise: no value for the table variable output_net_length}

# ================================================================
# Percent
# ================================================================
test percent-faster {a faster hustl cell shows a negative percent} -body {
    hustl::compare::percent 0.08 0.1
} -result -20.0

test percent-slower {the same values the other way round show a positive percent} -body {
    hustl::compare::percent 0.1 0.08
} -result +25.0

test percent-negative-kit {against a negative kit figure the sign still follows hustl minus kit} -body {
    list [hustl::compare::percent -0.05 -0.1] [hustl::compare::percent -0.1 -0.05]
} -result {+50.0 -100.0}

test percent-zero {a kit figure of 0 gives no ratio} -body {
    hustl::compare::percent 0.1 0
} -result {no ratio, kit is 0}

# ================================================================
# A whole pair
# ================================================================

# Kit Liberty worked through at 0.12 ns and 0.005 pF in 2 x 2 tables: u = 0.2
# and v = 4/9. cell_fall is stored with the load as index_1.
test pair-ginv {every figure of the ginv pair against a hand calculation} -body {
    shown [ginvPair]
} -result [list \
    {{Area, cell alone} 4.692 3.754 3.754} \
    {{Area, tapless tile} 3.128 3.754 3.754} \
    {{A to Y, cell_rise} 50.00 100.00 19.33} \
    {{A to Y, cell_fall} 40.00 32.00 12.71} \
    {{A to Y, rise_transition} 60.00 75.00 31.78} \
    {{A to Y, fall_transition} 45.00 45.00 23.11} \
    {{Capacitance A} 2.55 2.50 2.30} \
    {{Energy A to Y, rise_power} 7.00 5.60 11.09} \
    {{Energy A to Y, fall_power} -1.00 -2.00 -5.24} \
    {{Leakage, mean over states} 252.00 5.00 6.00}]

test pair-table {the pair's table has a percent in every row} -body {
    set text [hustl::compare::figureTable [ginvPair] stated]
    lmap line [lrange [split $text \n] 2 end] {
        string trim [lindex [split $line |] end-1]
    }
} -result {+25.0 -16.7 -50.0 +25.0 -20.0 +0.0 +2.0 +25.0 +50.0 +4940.0}

test pair-negative-leakage {a state leakage below zero is listed for the note} -body {
    dict get [ginvPair hustl_char [changed compare_hustl_ginv.char {!A 0.004} {!A -0.004}]] negative
} -result {{!A of hustl_ginv (-4.00 pW)}}

test pair-blank-cell {a table with a blank cell fails} -body {
    hustl::compare::table {Figure Unit} {{Area um2} {Leakage {}}}
} -returnCodes error -result {table row 'Leakage' has a blank cell}

test rows-latch {the latch pair has its constraints, pulse width and slice delays} -body {
    lmap row [hustl::compare::rows hustl_latch] {
        if {[dict get $row quantity] ne "time" || [string match *transition [dict get $row label]]} continue
        list [dict get $row label] [dict get $row point] [dict get $row liberty]
    }
} -result [list \
    {{D to Q, cell_rise} stated {timing Q D combinational cell_rise}} \
    {{D to Q, cell_fall} stated {timing Q D combinational cell_fall}} \
    {{GATE_N to Q, cell_rise} stated {timing Q GATE_N falling_edge cell_rise}} \
    {{GATE_N to Q, cell_fall} stated {timing Q GATE_N falling_edge cell_fall}} \
    {{Setup, D rise} stated {constraint D GATE_N setup_rising rise_constraint}} \
    {{Setup, D fall} stated {constraint D GATE_N setup_rising fall_constraint}} \
    {{Hold, D rise} stated {constraint D GATE_N hold_rising rise_constraint}} \
    {{Hold, D fall} stated {constraint D GATE_N hold_rising fall_constraint}} \
    {{Minimum pulse width, GATE_N low} stated {pulse GATE_N fall_constraint}} \
    {{D to Q, cell_rise} slice {timing Q D combinational cell_rise}} \
    {{D to Q, cell_fall} slice {timing Q D combinational cell_fall}} \
    {{GATE_N to Q, cell_rise} slice {timing Q GATE_N falling_edge cell_rise}} \
    {{GATE_N to Q, cell_fall} slice {timing Q GATE_N falling_edge cell_fall}}]

test constraint-point {setup is read where both transitions are 0.12 ns, in either index order} -body {
    set figures {cell hustl_latch constraints {transitions {0.01 0.12 1.5}
        setup_rising {rise_constraint {{1 2 3} {4 5 6} {7 8 9}}}}}
    set point [hustl::compare::point 0.005]
    list [hustl::compare::charValue $figures {constraint setup_rising rise_constraint} $point] \
        [hustl::compare::at {variables {constrained_pin_transition related_pin_transition}
            indices {{0.01 0.5} {0.01 0.5}} values {{0 0} {1 1}}} \
             [dict merge $point {constrained_pin_transition 0.5}] test]
} -result {5.0 1.0}

test constraint-off-grid {setup asked for off the simulated constraint grid fails} -body {
    set figures {cell hustl_latch constraints {transitions {0.01 0.5 1.5}
        setup_rising {rise_constraint {{1 2 3} {4 5 6} {7 8 9}}}}}
    hustl::compare::charValue $figures {constraint setup_rising rise_constraint} [hustl::compare::point 0.005]
} -returnCodes error -result {hustl_latch: 0.12 ns is not on the constraint grid (0.01, 0.5, 1.5)}

# ================================================================
# Areas with and without the tap track
# ================================================================

proc areas {path} {
    set areas [hustl::compare::cellAreas $path hustl_tinv]
    list [format %.3f [dict get $areas alone]] [format %.3f [dict get $areas tapless]]
}

proc tinvWidth {width} {
    changed compare_hustl_tinv.lef {SIZE 1.840 BY} "SIZE $width BY"
}

test area-track {the tap track is the painter's, 0.46 um} -body {
    hustl::compare::tapTrack
} -result 0.46

test area-painter-missing {a tap track without its painter fails} -body {
    set root $hustl::root
    set width $::hustl::paint::tapPitch
    unset ::hustl::paint::tapPitch
    set hustl::root [file join $folder nothing]
    set status [catch {hustl::compare::tapTrack} message]
    set hustl::root $root
    set ::hustl::paint::tapPitch $width
    list $status [string map [list $folder FOLDER] $message]
} -result {1 {painter FOLDER/nothing/paint/tiles.tcl is missing}}

# Worked through: 1.84 x 3.40 = 6.256 alone, (1.84 - 0.46) x 3.40 = 4.692 tapless.
test area-tapless {a 1.84 x 3.40 um cell against a hand calculation} -body {
    areas [case compare_hustl_tinv.lef]
} -result {6.256 4.692}

test area-two-tracks {a cell two tap tracks wide keeps one track of tile} -body {
    areas [tinvWidth 0.920]
} -result {3.128 1.564}

test area-one-track {a cell one tap track wide fails} -body {
    areas [tinvWidth 0.460]
} -returnCodes error -match glob -result {*: width 0.460 um of hustl_tinv is not more than one 0.46 um tap track}

test area-off-track {a width off the tap track grid fails} -body {
    areas [tinvWidth 1.845]
} -returnCodes error -match glob -result {*: width 1.845 um of hustl_tinv is not a whole number of 0.46 um tap tracks}

test area-missing-lef {a missing hustl LEF fails} -body {
    areas [file join $folder nothing hustl_tinv.lef]
} -returnCodes error -match glob -result {LEF of hustl_tinv *nothing/hustl_tinv.lef can't be read*}

test area-no-size {a macro without a SIZE fails} -body {
    areas [changed compare_hustl_tinv.lef {  SIZE 1.840 BY 3.400 ;
} {}]
} -returnCodes error -match glob -result {*: MACRO hustl_tinv has no SIZE}

test area-garbled-height {a garbled LEF height fails} -body {
    areas [changed compare_hustl_tinv.lef {BY 3.400} {BY 3.4OO}]
} -returnCodes error -match glob -result {*: height of hustl_tinv: '3.4OO' is not a number}

test area-percent-orders {the cell alone is larger and its tile smaller than the kit cell} -body {
    lmap row [lrange [shown [ginvPair]] 0 1] {
        lassign $row label hustl kit
        list $label [hustl::compare::percent $hustl $kit]
    }
} -result {{{Area, cell alone} +25.0} {{Area, tapless tile} -16.7}}

test area-heights {the report states the LEF height and its met1 tracks} -body {
    set pair [ginvPair]
    set other [dict merge $pair {cell hustl_tinv height 4.08}]
    list [hustl::compare::heightText [list $pair]] [hustl::compare::heightText [list $pair $other]]
} -result {{The hustl cells are 3.40 um tall (10 met1 tracks of 0.34 um), as their LEF macros give.} {By their LEF macros, hustl_ginv is 3.40 um tall (10 met1 tracks of 0.34 um), and hustl_tinv is 4.08 um tall (12 met1 tracks of 0.34 um).}}

# ================================================================
# Missing and garbled figures
# ================================================================
test missing-kit-cell {a kit Liberty without the kit cell fails and names it} -body {
    ginvPair liberty [changed compare_kit.lib {cell ("sky130_fd_sc_hd__inv_1")} {cell ("sky130_fd_sc_hd__inv_4")}]
} -returnCodes error -match glob -result {*kit Liberty has no cell sky130_fd_sc_hd__inv_1}

test missing-kit-char {a kit cell never characterised fails and names it} -body {
    ginvPair kit_char [file join $folder nothing sky130_fd_sc_hd__inv_1.char]
} -returnCodes error -match glob -result {characterisation of sky130_fd_sc_hd__inv_1 *sky130_fd_sc_hd__inv_1.char can't be read*}

test missing-macro {a LEF without the kit macro fails and names it} -body {
    ginvPair kit_lef [changed compare_kit.lef {MACRO sky130_fd_sc_hd__inv_1
} {MACRO sky130_fd_sc_hd__inv_6
}]
} -returnCodes error -match glob -result {*: no MACRO sky130_fd_sc_hd__inv_1}

test missing-arc {a .char file without the arc fails and names it} -body {
    ginvPair hustl_char [changed compare_hustl_ginv.char {type combinational} {type three_state_enable}]
} -returnCodes error -result {hustl_ginv: arc A (combinational) is missing}

test missing-table {a .char arc without one table fails and names it} -body {
    ginvPair kit_char [changed compare_kit_inv_1.char {rise_transition} {rise_slew}]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: rise_transition of arc A (combinational) is missing}

test missing-capacitance {a .char file without a pin capacitance fails and names it} -body {
    ginvPair hustl_char [changed compare_hustl_ginv.char "capacitance \{A" "capacitance \{B"]
} -returnCodes error -result {hustl_ginv: capacitance A rise_capacitance is missing}

test missing-liberty-power {a kit Liberty without the internal power fails and names it} -body {
    ginvPair liberty [changed compare_kit.lib {internal_power ()} {internal_energy ()}]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1, internal power of Y from A when '': found 0 groups, expected one}

test missing-liberty-table {a kit arc without its cell_fall table fails and names it} -body {
    ginvPair liberty [changed compare_kit.lib {cell_fall ("load_first")} {cell_drop ("load_first")}]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1, arc A to Y (combinational): table cell_fall is missing}

test garbled-char {a garbled .char table value fails} -body {
    ginvPair hustl_char [changed compare_hustl_ginv.char {{0.03 0.05 0.25}} {{0.03 0.05x 0.25}}]
} -returnCodes error -result {hustl_ginv: cell_rise of arc A (combinational): '0.05x' is not a number}

test garbled-leakage {a garbled leakage fails} -body {
    ginvPair kit_char [changed compare_kit_inv_1.char {A 0.008} {A 8pW}]
} -returnCodes error -result {sky130_fd_sc_hd__inv_1: leakage at A: '8pW' is not a number}

test garbled-liberty {a garbled kit Liberty value fails} -body {
    ginvPair liberty [changed compare_kit.lib {"0.030, 0.050"} {"0.030, 0.05o"}]
} -returnCodes error -match glob -result {*arc A to Y (combinational): values of cell_rise: Liberty: '0.05o' is not a number}

test garbled-area {a garbled LEF SIZE fails} -body {
    ginvPair hustl_lef [changed compare_hustl_ginv.lef {1.380 BY} {l.380 BY}]
} -returnCodes error -match glob -result {*: width of hustl_ginv: 'l.380' is not a number}

test kit-units {a kit Liberty in other units fails} -body {
    ginvPair liberty [changed compare_kit.lib {time_unit : "1ns"} {time_unit : "1ps"}]
} -returnCodes error -match glob -result {*time_unit is '1ps', expected '1ns'}

test off-grid-char {a simulated grid without the stated point fails} -body {
    ginvPair hustl_char [changed compare_hustl_ginv.char {loads {0.0005 0.005 0.05}} {loads {0.0005 0.006 0.05}}]
} -returnCodes error -result {hustl_ginv: 0.005 is not one of its loads (0.0005, 0.006, 0.05)}

test other-netlist {a .char file made from another netlist fails} -body {
    ginvPair kit_char [changed compare_kit_inv_1.char {netlist build/extracted/} {netlist build/schematic/}]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 was characterised from build/schematic/sky130_fd_sc_hd__inv_1.spice, not from build/extracted/sky130_fd_sc_hd__inv_1.spice of signoff extract}

test other-corner {a .char file of another corner fails} -body {
    ginvPair kit_char [changed compare_kit_inv_1.char {corner tt} {corner ss}]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__inv_1 is characterised at ss, expected tt}

test unpaired {a cell without a kit pair fails} -body {
    hustl::compare::rows nokit_inv
} -returnCodes error -result {no kit cell is paired with nokit_inv}

# ================================================================
# Gangs on the select bench
# ================================================================

proc gangs {path} {
    hustl::compare::readGangs $path
}

# One LEF per gang, each copied from the case that holds all four.
set gangLefs [file join $folder lef]
file mkdir $gangLefs
foreach cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
    file copy -force [case compare_gangs.lef] [file join $gangLefs $cell.lef]
}

proc gangTapless {path} {
    hustl::compare::gangAreas [gangs $path] $::gangLefs
}

proc gangMessage {from to} {
    set path [changed compare_gangs.csv $from $to]
    catch {gangs $path} message
    return [string map [list $path FILE] $message]
}

# Percent column of the gang table, one entry per row of a cell.
proc gangPercents {path cell} {
    set lines [split [hustl::compare::gangTable [dict get [gangs $path] figures] [gangTapless $path]] \n]
    set percents {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap field [lrange [split $line |] 1 end-1] {string trim $field}]
        if {[lindex $cells 0] eq $cell} {
            lappend percents [lindex $cells 1] [lindex $cells end]
        }
    }
    return $percents
}

test gangs-good {every cell and figure is read with the command of the header} -body {
    set gangs [gangs [case compare_gangs.csv]]
    list [dict get $gangs command] [dict size [dict get $gangs figures]] \
        [dict get $gangs figures hustl_tagmux d_to_y_fall_ps] [dict keys [dict get $gangs figures hustl_mux5]]
} -result {{no run, a case of tests/compare.test} 4 {125.00 100.00} {area_um2 d_to_y_rise_ps d_to_y_fall_ps select_to_y_rise_ps select_to_y_fall_ps select_to_y_skewed_ps energy_fj}}

test gangs-missing-file {a missing compare file fails} -body {
    gangs [file join $folder nothing gang_compare.csv]
} -returnCodes error -match glob -result {gang figures *nothing/gang_compare.csv can't be read*}

test gangs-garbled {a value that is no number fails} -body {
    gangMessage {hustl_mux4,energy_fj,30.000} {hustl_mux4,energy_fj,3O.000}
} -result {FILE line 19: hustl energy_fj of hustl_mux4: '3O.000' is not a number}

test gangs-not-positive {a kit figure of zero fails} -body {
    gangMessage {hustl_mux3,d_to_y_rise_ps,100.00,125.00} {hustl_mux3,d_to_y_rise_ps,100.00,0}
} -result {FILE line 7: kit d_to_y_rise_ps of hustl_mux3 is 0, not positive}

test gangs-missing-cell {a compare file without one gang fails} -body {
    set text [readText [case compare_gangs.csv]]
    set path [file join $folder gangs_no_tagmux.csv]
    hustl::writeFile $path [join [lsearch -all -inline -not [split $text \n] hustl_tagmux,*] \n]
    catch {gangs $path} message
    string map [list $path FILE] $message
} -result {FILE has no row for hustl_tagmux}

test gangs-missing-figure {a compare file without one figure of a gang fails} -body {
    gangMessage "hustl_mux4,energy_fj,30.000,24.000\n" ""
} -result {FILE has no energy_fj of hustl_mux4}

test gangs-unknown {an unknown cell or figure fails} -body {
    list [gangMessage hustl_mux5,area_um2 hustl_mux6,area_um2] \
        [gangMessage hustl_mux5,area_um2 hustl_mux5,area_mm2]
} -result {{FILE line 20: 'hustl_mux6' is not a gang (hustl_mux3, hustl_mux4, hustl_mux5, hustl_tagmux)} {FILE line 20: 'area_mm2' is not a figure of the bench}}

test gangs-twice {a figure given twice fails} -body {
    gangMessage "hustl_mux4,energy_fj,30.000,24.000\n" "hustl_mux4,energy_fj,30.000,24.000\nhustl_mux4,energy_fj,31.000,24.000\n"
} -result {FILE line 20: energy_fj of hustl_mux4 is given twice}

test gangs-short {a row cut short fails} -body {
    gangMessage {hustl_mux3,energy_fj,30.000,24.000} {hustl_mux3,energy_fj,30.000}
} -result {FILE line 12: 3 fields for the 4 columns cell,figure,hustl,kit}

test gangs-header {a wrong header and a missing command fail} -body {
    list [gangMessage cell,figure,hustl,kit cell,figure,kit,hustl] \
        [gangMessage {# Written by no run, a case of tests/compare.test; do not edit.} {# A header that names no command.}]
} -result {{FILE line 5: header 'cell,figure,kit,hustl' is not 'cell,figure,hustl,kit'} {FILE does not name the command that wrote it}}

# Rise: hustl 100 against kit 125 ps; fall: the same numbers the other way.
test gangs-percent-orders {hustl faster shows a negative percent, hustl slower a positive one} -body {
    lrange [gangPercents [case compare_gangs.csv] hustl_mux3] 4 11
} -result {{D0 to Y, rise} -20.0 {D0 to Y, fall} +25.0 {Select to Y, clean, rise} -50.0 {Select to Y, clean, fall} +25.0}

test gangs-percent-swapped {the same file with hustl and kit swapped turns every sign} -body {
    set path [changed compare_gangs.csv cell,figure,hustl,kit cell,figure,hustl,kit]
    set text [readText $path]
    set swapped {}
    foreach line [split $text \n] {
        if {[regexp {^(hustl_\w+,\w+),([^,]+),([^,]+)$} $line - key hustl kit]} {
            set line "$key,$kit,$hustl"
        }
        lappend swapped $line
    }
    hustl::writeFile $path [join $swapped \n]
    lrange [gangPercents $path hustl_mux3] 4 11
} -result {{D0 to Y, rise} +25.0 {D0 to Y, fall} -20.0 {Select to Y, clean, rise} +100.0 {Select to Y, clean, fall} -20.0}

# Worked through: the tile is (5.52 - 0.46) x 4.08 = 20.6448 um2, 8.3 percent under the kit gang.
test gangs-table {the table has a row for every gang and figure and both areas, to three decimals} -body {
    set lines [split [hustl::compare::gangTable [dict get [gangs [case compare_gangs.csv]] figures] \
                          [gangTapless [case compare_gangs.csv]]] \n]
    list [llength $lines] [string map {{ } {}} [lindex $lines 2]] [string map {{ } {}} [lindex $lines 3]] \
        [string map {{ } {}} [lindex $lines end]]
} -result {34 |hustl_mux3|Area,cellalone|um2|22.522|22.522|+0.0| |hustl_mux3|Area,taplesstile|um2|20.645|22.522|-8.3| |hustl_tagmux|Energypertransition|fJ|30.00|24.00|+25.0|}

test gangs-area-agrees {a compare file area equal to the LEF to four decimals is read} -body {
    dict map {cell area} [gangTapless [case compare_gangs.csv]] {format %.4f $area}
} -result {hustl_mux3 20.6448 hustl_mux4 20.6448 hustl_mux5 20.6448 hustl_tagmux 20.6448}

test gangs-area-stale {a compare file area 0.0001 um2 off its LEF fails and names the command} -body {
    gangTapless [changed compare_gangs.csv hustl_mux4,area_um2,22.5216 hustl_mux4,area_um2,22.5217]
} -returnCodes error -result {the gang compare file gives 22.5217 um2 for hustl_mux4 and its LEF 22.5216 um2 (5.520 x 4.080 um); run `no run, a case of tests/compare.test` again}

test gangs-area-missing-lef {a gang without its LEF fails} -body {
    hustl::compare::gangAreas [gangs [case compare_gangs.csv]] [file join $folder nothing]
} -returnCodes error -match glob -result {LEF of hustl_mux3 *nothing/hustl_mux3.lef can't be read*}

test gangs-area-off-track {a gang LEF off the tap track grid fails} -body {
    set path [changed compare_gangs.lef {MACRO hustl_mux5
  CLASS BLOCK ;
  SIZE 5.520} {MACRO hustl_mux5
  CLASS BLOCK ;
  SIZE 5.525}]
    set lefs [file join $folder offtrack]
    file mkdir $lefs
    foreach cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
        file copy -force $path [file join $lefs $cell.lef]
    }
    hustl::compare::gangAreas [gangs [case compare_gangs.csv]] $lefs
} -returnCodes error -match glob -result {*: width 5.525 um of hustl_mux5 is not a whole number of 0.46 um tap tracks}

test gangs-section-point {a bench whose load is not the stated point fails} -body {
    hustl::compare::selectBench
    set saved $select::compareLoad
    set select::compareLoad 2e-15
    set status [catch {hustl::compare::gangSection [case compare_gangs.csv] $gangLefs 6} message]
    set select::compareLoad $saved
    list $status $message
} -result {1 {the select bench compares at 0.12 ns and 0.002 pF, not at the stated 0.12 ns and 0.005 pF}}

test gangs-section {the section names the bench and the command of the file} -body {
    set text [join [hustl::compare::gangSection [case compare_gangs.csv] $gangLefs 6] \n]
    list [lindex [split $text \n] 0] [regexp {select bench \(benches/select\.tcl\)} $text] \
        [regexp {made by `no run, a case of tests/compare\.test`} $text] \
        [regexp {less one tap track of 0\.46 um in width} $text]
} -result {{## 6. hustl gangs against kit gangs} 1 1 1}

test gangs-committed {the committed compare file holds every gang and figure and names its command} -body {
    dict get [gangs [hustl::path benches gang_compare.csv]] command
} -result {tclsh benches/select.tcl compare}

cleanupTests
