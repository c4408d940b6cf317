# ----------------------------------------------------------------
# kit_build.test   checks of the kit build and its bound
# ----------------------------------------------------------------
package require tcltest
namespace import tcltest::*

if {[info exists ::env(HUSTL_ROOT)]} {
    set root $::env(HUSTL_ROOT)
} else {
    set root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $root tcl]
package require hustl

set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set work [file join $root build kit_build tests]
set boundFile [file join $root kit bound.csv]
set tableFile [file join $root kit utilisation.csv]
set signoffFile [file join $root signoff hustl.toml]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc fixture {name} {
    return [file join $::fixtures $name]
}

proc scratch {name text} {
    return [hustl::writeFile [file join $::work $name] $text]
}

# A copy of a fixture under the work folder with every occurrence of
# each old text replaced at once. An old text that the fixture lacks is
# an error, so a plant that went wrong can't pass as an unchanged copy.
proc planted {source name changes} {
    set text [hustl::readFile [fixture $source] fixture]
    foreach {old -} $changes {
        if {[string first $old $text] < 0} {
            error "fixture $source holds no '$old'"
        }
    }
    return [scratch $name [string map $changes $text]]
}

# One line an instance, in name order: name, cell and pin=net pairs.
proc describe {instances} {
    set lines {}
    foreach name [lsort [dict keys $instances]] {
        lassign [dict get $instances $name] cell pins
        lappend lines [join [concat $name $cell [lmap {pin net} $pins {string cat $pin = $net}]]]
    }
    return [join $lines "; "]
}

set structural [scratch hustl_kit_slice.v [hustl::kit::verilog]]

# ================================================================
# Structural netlists
# ================================================================

test verilog-instances {the structural Verilog holds 46 einvp_1, 16 inv_1 and 8 dlxtn_1} -body {
    set counts {}
    dict for {name entry} [hustl::kit::readVerilog $structural] {
        dict incr counts [lindex $entry 0]
    }
    list [dict size [hustl::kit::readVerilog $structural]] \
        [dict get $counts sky130_fd_sc_hd__einvp_1] [dict get $counts sky130_fd_sc_hd__inv_1] \
        [dict get $counts sky130_fd_sc_hd__dlxtn_1]
} -result {70 46 16 8}

test verilog-ports {every port of the kit build is in the header and declared with its direction} -body {
    set text [hustl::kit::verilog]
    regexp {module hustl_kit_slice \(([^)]*)\);} $text - header
    set header [lmap port [split $header ,] {string trim $port}]
    set declared [lmap port [hustl::kit::ports] {
        regexp -line "^\\s*[hustl::slice::direction $port] $port;\$" $text
    }]
    list [llength [hustl::kit::ports]] [expr {$header eq [hustl::kit::ports]}] [lsort -unique $declared]
} -result {60 1 1}

test verilog-no-select-bar {neither the ports nor the netlist name an SB select} -body {
    list [llength [lsearch -all -glob [hustl::kit::ports] SB*]] [regexp {\mSB\d} [hustl::kit::verilog]]
} -result {0 0}

test spice-instances {the structural SPICE holds one line a cell instance, 70 in all} -body {
    set text [hustl::kit::spice [case kit_cells.spice]]
    set counts {}
    foreach line [regexp -all -inline -line {^X.*$} $text] {
        dict incr counts [lindex $line end]
    }
    list [regexp -all -line {^X} $text] [dict get $counts sky130_fd_sc_hd__einvp_1] \
        [dict get $counts sky130_fd_sc_hd__inv_1] [dict get $counts sky130_fd_sc_hd__dlxtn_1]
} -result {70 46 16 8}

test spice-ports {the subcircuit has every port of the kit build, then the supplies, and no SB} -body {
    set text [hustl::kit::spice [case kit_cells.spice]]
    regexp -line {^\.subckt hustl_kit_slice (.*)$} $text - ports
    list [expr {$ports eq [concat [hustl::kit::ports] VPWR VGND]}] [regexp {\mSB\d} $text]
} -result {1 0}

test spice-pin-order {pins follow the library's order, a continued line included, VPB and VNB on the supplies} -body {
    set text [hustl::kit::spice [case kit_cells.spice]]
    lmap name {g0_0 o0 l0} {lindex [regexp -inline -line "^X$name .*\$" $text] 0}
} -result {{Xg0_0 MF S0_0 VGND VGND VPWR VPWR n0 sky130_fd_sc_hd__einvp_1} {Xo0 n0 VGND VGND VPWR VPWR m0 sky130_fd_sc_hd__inv_1} {Xl0 d0 GATE_N0 VGND VGND VPWR VPWR Q0 sky130_fd_sc_hd__dlxtn_1}}

test spice-pin-reordered {another pin order in the library moves the nets with it} -body {
    set text [hustl::kit::spice [case kit_cells_reordered.spice]]
    lmap name {g0_0 l0} {lindex [regexp -inline -line "^X$name .*\$" $text] 0}
} -result {{Xg0_0 n0 S0_0 MF VPWR VGND VPWR VGND sky130_fd_sc_hd__einvp_1} {Xl0 Q0 GATE_N0 d0 VPWR VGND VPWR VGND sky130_fd_sc_hd__dlxtn_1}}

test spice-missing-cell {a library without dlxtn_1 fails} -body {
    hustl::kit::spice [case kit_cells_no_latch.spice]
} -returnCodes error -match glob -result {*kit_cells_no_latch.spice has no subcircuit sky130_fd_sc_hd__dlxtn_1}

test spice-open-pin {a cell pin that the kit build does not connect fails} -body {
    hustl::kit::spice [case kit_cells_extra_pin.spice]
} -returnCodes error -match glob -result {*kit_cells_extra_pin.spice: sky130_fd_sc_hd__inv_1 has a pin SLEEP that the kit build does not connect}

test spice-no-library {a missing library fails} -body {
    hustl::kit::spice [case kit_no_such_cells.spice]
} -returnCodes error -match glob -result {kit SPICE library *kit_no_such_cells.spice can't be read*}

# ================================================================
# Routed netlist against the structural one
# ================================================================

test instances-fixture {the routed netlist of the 75 percent run holds the structural instances} -body {
    hustl::kit::checkInstances [fixture kit_final.v] $structural
} -result 70

test instances-extra {an added buf_1 fails and is named} -body {
    set routed [planted kit_final.v extra.v [list endmodule \
        " sky130_fd_sc_hd__buf_1 rebuffer0 (.A(n0),\n    .X(n0_buffered));\nendmodule"]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*extra.v differs from *: rebuffer0 (sky130_fd_sc_hd__buf_1) is not in the structural netlist}

test instances-assign {an assign that joins two nets in the routed netlist fails} -body {
    set routed [planted kit_final.v assign.v [list endmodule " assign Q4 = Q5;\nendmodule"]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*assign.v: 'assign Q4 = Q5' joins nets outside any instance}

test instances-removed {a removed latch fails and is named} -body {
    set routed [planted kit_final.v removed.v [list \
        " sky130_fd_sc_hd__dlxtn_1 l7 (.D(d7),\n    .Q(Q7),\n    .GATE_N(GATE_N7));\n" ""]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*removed.v differs from *: l7 (sky130_fd_sc_hd__dlxtn_1) is missing}

test instances-moved-pin {a pin on another net fails and names the instance and pin} -body {
    set routed [planted kit_final.v moved.v [list \
        " sky130_fd_sc_hd__einvp_1 g0_0 (.A(MF)," " sky130_fd_sc_hd__einvp_1 g0_0 (.A(DN),"]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*moved.v differs from *: g0_0 pin A is on DN, not on MF}

test instances-open-pin {a pin left out of the routed instance fails} -body {
    set routed [planted kit_final.v open.v [list \
        "(.A(Q2),\n    .TE(S3_0),\n" "(.A(Q2),\n"]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*open.v differs from *: g3_0 pin TE is on nothing, not on S3_0}

test instances-cell {a changed cell type fails and is named} -body {
    set routed [planted kit_final.v cell.v [list \
        " sky130_fd_sc_hd__inv_1 o3 (" " sky130_fd_sc_hd__inv_2 o3 ("]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*cell.v differs from *: o3 is a sky130_fd_sc_hd__inv_2, not a sky130_fd_sc_hd__inv_1}

test instances-physical {taps and fill cells of the flow are passed over} -body {
    set routed [planted kit_final.v physical.v [list endmodule [join {
        { sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();}
        { sky130_fd_sc_hd__fill_1 FILLER_0_0 ();}
        { sky130_fd_sc_hd__fill_2 FILLER_1_4 ();}
        { sky130_fd_sc_hd__fill_4 FILLER_2_9 ();}
        { sky130_fd_sc_hd__fill_8 FILLER_3_17 ();}
        endmodule
    } \n]]]
    hustl::kit::checkInstances $routed $structural
} -result 70

test instances-unreadable {an instance statement without its parentheses fails} -body {
    set routed [planted kit_final.v unreadable.v [list \
        " sky130_fd_sc_hd__inv_1 o3 (.A(n3),\n    .Y(m3));" " sky130_fd_sc_hd__inv_1 o3 .A(n3), .Y(m3);"]]
    hustl::kit::checkInstances $routed $structural
} -returnCodes error -match glob -result {*unreadable.v: unreadable statement 'sky130_fd_sc_hd__inv_1 o3 .A(n3), .Y(m3)'}

test instances-missing {a missing routed netlist fails} -body {
    hustl::kit::checkInstances [file join $work no_such_final.v] $structural
} -returnCodes error -match glob -result {Verilog netlist *no_such_final.v can't be read*}

# ================================================================
# Verilog reader
# ================================================================

test read-escaped {escaped names lose their backslash, comments go, an empty pin list is no pins} -body {
    describe [hustl::kit::readVerilog [case kit_escaped.v]]
} -result {TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1; u1/inv[0] sky130_fd_sc_hd__inv_1 A=a Y=mid[0]; u2 sky130_fd_sc_hd__inv_1 A=mid[0] Y=y}

test read-garbled {a connection without parentheses fails} -body {
    hustl::kit::readVerilog [case kit_garbled_connection.v]
} -returnCodes error -match glob -result {*kit_garbled_connection.v: u2 has an unreadable connection '.A mid'}

test read-positional {a connection by position fails} -body {
    hustl::kit::readVerilog [case kit_positional.v]
} -returnCodes error -match glob -result {*kit_positional.v: u1 has an unreadable connection 'a'}

test read-twice {an instance name given twice fails} -body {
    hustl::kit::readVerilog [case kit_twice.v]
} -returnCodes error -match glob -result {*kit_twice.v: instance u1 is given twice}

test read-no-module {a file without a module fails} -body {
    hustl::kit::readVerilog [case kit_no_module.v]
} -returnCodes error -match glob -result {*kit_no_module.v holds no module}

# ================================================================
# Core area
# ================================================================

# The fixture has 8 rows of 53 unithd sites: 8 x 53 = 424 sites,
# 424 x 0.46 um = 195.04 um, 195.04 um x 2.72 um = 530.5088 um2, the
# figure that the flow reported.
test area-fixture {the core area of the 75 percent run from its rows} -body {
    format %.4f [hustl::kit::coreArea [fixture kit_final.def]]
} -result 530.5088

# Rows of 10 and 20 sites at 2000 units a micron, STEP 920:
# 30 x 0.46 x 2.72 = 37.536 um2.
test area-units {a DEF at 2000 units a micron} -body {
    format %.4f [hustl::kit::coreArea [case kit_rows_units.def]]
} -result 37.5360

test area-garbled {a row without its y step fails} -body {
    hustl::kit::coreArea [case kit_rows_garbled.def]
} -returnCodes error -match glob -result {*kit_rows_garbled.def: unreadable row 'ROW ROW_1 unithd 1380 5440 FS DO 53 BY 1 STEP 460 ;'}

test area-no-rows {a DEF without rows fails} -body {
    hustl::kit::coreArea [case kit_rows_none.def]
} -returnCodes error -match glob -result {*kit_rows_none.def has no rows}

test area-site {a row of unithddbl sites fails} -body {
    hustl::kit::coreArea [case kit_rows_site.def]
} -returnCodes error -match glob -result {*kit_rows_site.def: row 'ROW ROW_1 unithddbl 1380 5440 FS DO 53 BY 1 STEP 460 0 ;' is not a row of unithd sites}

test area-step {a step one unit past the site width fails} -body {
    hustl::kit::coreArea [case kit_rows_step.def]
} -returnCodes error -match glob -result {*kit_rows_step.def: row 'ROW ROW_0 unithd 1380 2720 N DO 53 BY 1 STEP 461 0 ;' is not a row of unithd sites}

test area-no-units {a DEF without units fails} -body {
    hustl::kit::coreArea [case kit_rows_no_units.def]
} -returnCodes error -match glob -result {*kit_rows_no_units.def gives no DEF units}

test area-missing {a missing DEF fails} -body {
    hustl::kit::coreArea [file join $work no_such.def]
} -returnCodes error -match glob -result {DEF *no_such.def can't be read*}

# ================================================================
# Router violations
# ================================================================

test violations-fixture {the route log of the 75 percent run ends with no violations} -body {
    hustl::kit::violations [fixture kit_route.log] [case kit_drc_empty.rpt]
} -result {}

test violations-last-one {a last detailed route count of 1 is a fault} -body {
    set log [planted kit_route.log last_one.log {{Number of violations = 0.} {Number of violations = 1.}}]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -result {{1 routing}}

test violations-earlier {an earlier count of 3 followed by a last 0 passes} -body {
    set log [planted kit_route.log earlier.log {{Number of violations = 8.} {Number of violations = 3.}}]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -result {}

test violations-later {an earlier count of 0 followed by a last 3 is a fault} -body {
    set log [planted kit_route.log later.log {
        {Number of violations = 8.} {Number of violations = 0.}
        {Number of violations = 0.} {Number of violations = 3.}
    }]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -result {{3 routing}}

test violations-antenna {a last antenna net count of 2 is a fault} -body {
    set log [planted kit_route.log antenna.log {{Found 0 net violations.} {Found 2 net violations.}}]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -result {{2 antenna_nets}}

test violations-no-antenna-nets {a log without an antenna net count fails} -body {
    set log [planted kit_route.log no_nets.log {"\[INFO ANT-0002\] Found 0 net violations.\n" ""}]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -returnCodes error -match glob -result {*no_nets.log reports no antenna_nets count}

test violations-no-antenna-pins {a log without an antenna pin count fails} -body {
    set log [planted kit_route.log no_pins.log {"\[INFO ANT-0001\] Found 0 pin violations.\n" ""}]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -returnCodes error -match glob -result {*no_pins.log reports no antenna_pins count}

test violations-no-route-count {a log without a detailed route count fails} -body {
    set log [planted kit_route.log no_count.log {
        "\[INFO DRT-0199\]   Number of violations = 8.\n" ""
        "\[INFO DRT-0199\]   Number of violations = 0.\n" ""
    }]
    hustl::kit::violations $log [case kit_drc_empty.rpt]
} -returnCodes error -match glob -result {*no_count.log reports no routing count}

test violations-drc {a DRC report with a violation type entry is a fault} -body {
    hustl::kit::violations [fixture kit_route.log] [case kit_drc_short.rpt]
} -result {{1 drc_report}}

test violations-drc-garbled {a report that is not empty and holds no entry fails} -body {
    hustl::kit::violations [fixture kit_route.log] [case kit_drc_garbled.rpt]
} -returnCodes error -match glob -result {*kit_drc_garbled.rpt: unreadable report}

test violations-drc-missing {a missing DRC report fails} -body {
    hustl::kit::violations [fixture kit_route.log] [file join $work no_such_drc.rpt]
} -returnCodes error -match glob -result {route DRC report *no_such_drc.rpt can't be read*}

test violations-log-missing {a missing route log fails} -body {
    hustl::kit::violations [file join $work no_such_route.log] [case kit_drc_empty.rpt]
} -returnCodes error -match glob -result {route log *no_such_route.log can't be read*}

# ================================================================
# netgen verdict
# ================================================================

test lvs-fixture {netgen's log of the 75 percent run ends with a unique match} -body {
    hustl::kit::lvsResult [fixture kit_lvs.log]
} -result {Circuits match uniquely.}

test lvs-mismatch {a last final result of no match fails} -body {
    hustl::kit::lvsResult [planted kit_lvs.log mismatch.log {{Circuits match uniquely.} {Netlists do not match.}}]
} -returnCodes error -match glob -result {*mismatch.log: netgen's final result is 'Netlists do not match.'}

test lvs-match-then-mismatch {a match followed by a mismatch fails} -body {
    set log [planted kit_lvs.log match_then.log {
        {Circuits match uniquely.} "Circuits match uniquely.\n\nFinal result: \nNetlists do not match."
    }]
    hustl::kit::lvsResult $log
} -returnCodes error -match glob -result {*match_then.log: netgen's final result is 'Netlists do not match.'}

test lvs-mismatch-then-match {a mismatch followed by a match passes} -body {
    set log [planted kit_lvs.log mismatch_then.log {
        {Circuits match uniquely.} "Netlists do not match.\n\nFinal result: \nCircuits match uniquely."
    }]
    hustl::kit::lvsResult $log
} -result {Circuits match uniquely.}

test lvs-property {a match with property errors after it fails} -body {
    hustl::kit::lvsResult [planted kit_lvs.log property.log {
        {Circuits match uniquely.} "Circuits match uniquely.\nProperty errors were found."
    }]
} -returnCodes error -match glob -result {*property.log: netgen matched the circuits with property errors}

test names-case {two nets that differ only by case fail} -body {
    hustl::kit::checkNames {T0 tn0 t0}
} -returnCodes error -result {nets T0 and t0 differ only by case}

test names-distinct {the kit build's own nets and ports are distinct without case} -body {
    llength [hustl::kit::nets]
} -result 37

test lvs-no-result {a log without a final result fails} -body {
    hustl::kit::lvsResult [planted kit_lvs.log no_result.log {{Final result:} {Result:}}]
} -returnCodes error -match glob -result {*no_result.log holds no final result of netgen}

test lvs-missing {a missing log fails} -body {
    hustl::kit::lvsResult [file join $work no_such_lvs.log]
} -returnCodes error -match glob -result {netgen log *no_such_lvs.log can't be read*}

# ================================================================
# Utilisation table
# ================================================================

test chosen-committed {the committed table chooses 75 percent} -body {
    hustl::kit::chosen $tableFile
} -result 75

test chosen-ascending {the highest routed row wins, rows ascending} -body {
    hustl::kit::chosen [case kit_table_ascending.csv]
} -result 70

test chosen-descending {the highest routed row wins, rows descending} -body {
    hustl::kit::chosen [case kit_table_descending.csv]
} -result 70

test chosen-none {a table with no routed row fails} -body {
    hustl::kit::chosen [case kit_table_none_routed.csv]
} -returnCodes error -match glob -result {no utilisation of *kit_table_none_routed.csv routed without violations (tried: 75, 80)}

test chosen-outcome {an unknown outcome fails} -body {
    hustl::kit::chosen [case kit_table_outcome.csv]
} -returnCodes error -match glob -result {*kit_table_outcome.csv: outcome 'skipped' at 75 percent is not routed or failed}

test chosen-twice {a utilisation given twice fails} -body {
    hustl::kit::chosen [case kit_table_twice.csv]
} -returnCodes error -match glob -result {*kit_table_twice.csv gives 70 percent twice}

test chosen-header {a table with another header fails} -body {
    hustl::kit::chosen [case kit_table_header.csv]
} -returnCodes error -match glob -result {*kit_table_header.csv: header 'utilisation,outcome,core_area_um2,reason' is not 'utilisation_pct,outcome,core_area_um2,reason'}

test chosen-short {a row with three fields fails} -body {
    hustl::kit::chosen [case kit_table_short.csv]
} -returnCodes error -match glob -result {*kit_table_short.csv line 4: 3 fields, not 4}

test chosen-fraction {a utilisation of 72.5 fails} -body {
    hustl::kit::chosen [case kit_table_fraction.csv]
} -returnCodes error -result {utilisation '72.5' is not a whole percentage}

test chosen-hundred {a utilisation of 100, one past 99, fails} -body {
    hustl::kit::chosen [case kit_table_hundred.csv]
} -returnCodes error -result {utilisation '100' is not a whole percentage}

test chosen-missing {a missing table fails} -body {
    hustl::kit::chosen [file join $work no_such_table.csv]
} -returnCodes error -match glob -result {utilisation table *no_such_table.csv can't be read*}

test table-round-trip {a written table reads back, a reason with a comma and quotes included} -body {
    set reason {the flow stopped, see "flow_u80.log"}
    set path [hustl::kit::writeTable [file join $work table.csv] [list \
        [dict create utilisation 80 outcome failed reason $reason core_area_um2 ""] \
        [dict create utilisation 70 outcome routed reason "" core_area_um2 550.5280] \
        [dict create utilisation 75 outcome routed reason "" core_area_um2 530.5088]] "make kit-search"]
    set rows [hustl::kit::readCsv $path table $hustl::kit::tableHeader]
    list [hustl::kit::chosen $path] [lmap row $rows {dict get $row utilisation_pct}] \
        [expr {[dict get [lindex $rows end] reason] eq $reason}] [lindex [split [hustl::readFile $path table] \n] 0]
} -result {75 {70 75 80} 1 {# written by make kit-search}}

# ================================================================
# Bound and drift
# ================================================================

# Bench outputs of the three corners of the committed bound in a folder
# of their own, each figure times its factor (corner, figure, factor).
proc benchOutputs {name {factors {}}} {
    set folder [file join $::work drift $name]
    file delete -force $folder
    set paths {}
    dict for {corner row} [hustl::kit::readBound $::boundFile] {
        set lines [list "worse fo5 edge: Q7 rise"]
        foreach figure $hustl::kit::boundFigures {
            set factor 1.0
            if {[dict exists $factors $corner $figure]} {
                set factor [dict get $factors $corner $figure]
            }
            lappend lines [format "%s = %.4f" $figure [expr {[dict get $row $figure] * $factor}]]
        }
        lappend paths [hustl::writeFile [file join $folder bench_$corner.txt] [join $lines \n]\n]
    }
    return $paths
}

proc moves {lines} {
    return [lmap line $lines {lindex [regexp -inline {move\s+(\S+)} $line] 1}]
}

test bound-committed {the committed bound has rows for tt, ss and ff} -body {
    set bound [hustl::kit::readBound $boundFile]
    list [dict keys $bound] [dict get $bound tt fo5_cascade_ps] [dict get $bound ff utilisation_pct]
} -result {{tt ss ff} 1457.270 75}

test bound-no-corner {a bound without its ff row fails} -body {
    hustl::kit::readBound [case kit_bound_no_ff.csv]
} -returnCodes error -match glob -result {*kit_bound_no_ff.csv has no row for the corner ff}

test bound-twice {a bound with tt given twice fails} -body {
    hustl::kit::readBound [case kit_bound_twice.csv]
} -returnCodes error -match glob -result {*kit_bound_twice.csv gives the corner tt twice}

test bound-garbled {a bound figure that is no number fails} -body {
    hustl::kit::readBound [case kit_bound_garbled.csv]
} -returnCodes error -match glob -result {*kit_bound_garbled.csv: energy_select_fj '81.29.2' at ss is not a positive number}

test bound-empty-value {an empty bound figure fails} -body {
    hustl::kit::readBound [case kit_bound_empty_value.csv]
} -returnCodes error -match glob -result {*kit_bound_empty_value.csv: area_um2 '' at ff is not a positive number}

test bound-missing {a missing bound file fails} -body {
    hustl::kit::drift [file join $work no_such_bound.csv] [benchOutputs missing_bound]
} -returnCodes error -match glob -result {kit bound *no_such_bound.csv can't be read*}

test drift-fo5-up-within {fo5 1.9 percent above its bound at tt passes} -body {
    moves [hustl::kit::drift $boundFile [benchOutputs fo5_up_within {tt {fo5_cascade_ps 1.019}}]]
} -result {+1.90 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00}

test drift-fo5-down-within {fo5 1.9 percent below its bound at tt passes} -body {
    moves [hustl::kit::drift $boundFile [benchOutputs fo5_down_within {tt {fo5_cascade_ps 0.981}}]]
} -result {-1.90 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00}

test drift-fo5-up-past {fo5 2.1 percent above its bound at tt fails} -body {
    hustl::kit::drift $boundFile [benchOutputs fo5_up_past {tt {fo5_cascade_ps 1.021}}]
} -returnCodes error -match glob -result "the kit build moved from * by more than 2.0 percent:\ntt  fo5_cascade_ps * move  +2.10 %"

test drift-fo5-down-past {fo5 2.1 percent below its bound at ss fails} -body {
    hustl::kit::drift $boundFile [benchOutputs fo5_down_past {ss {fo5_cascade_ps 0.979}}]
} -returnCodes error -match glob -result "the kit build moved from * by more than 2.0 percent:\nss  fo5_cascade_ps * move  -2.10 %"

test drift-energy-within {energy 1.9 percent below its bound at ss passes} -body {
    moves [hustl::kit::drift $boundFile [benchOutputs energy_within {ss {energy_select_fj 0.981}}]]
} -result {+0.00 +0.00 +0.00 +0.00 -1.90 +0.00 +0.00 +0.00 +0.00}

test drift-energy-past {energy 2.1 percent above its bound at ss fails} -body {
    hustl::kit::drift $boundFile [benchOutputs energy_past {ss {energy_select_fj 1.021}}]
} -returnCodes error -match glob -result "the kit build moved * percent:\nss  energy_select_fj * move  +2.10 %"

test drift-area-within {area 1.9 percent above its bound at ff passes} -body {
    moves [hustl::kit::drift $boundFile [benchOutputs area_within {ff {area_um2 1.019}}]]
} -result {+0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +0.00 +1.90}

test drift-area-past {area 2.1 percent below its bound at ff fails} -body {
    hustl::kit::drift $boundFile [benchOutputs area_past {ff {area_um2 0.979}}]
} -returnCodes error -match glob -result "the kit build moved * percent:\nff  area_um2 * move  -2.10 %"

test drift-no-corner {bench outputs without ff fail} -body {
    hustl::kit::drift $boundFile [lrange [benchOutputs no_corner] 0 1]
} -returnCodes error -match glob -result {no bench output for the corner ff of *bound.csv}

test drift-corner-twice {two bench outputs for tt fail} -body {
    set paths [benchOutputs corner_twice]
    set again [file join $work drift corner_again bench_tt.txt]
    file mkdir [file dirname $again]
    file copy -force [lindex $paths 0] $again
    hustl::kit::drift $boundFile [concat $paths [list $again]]
} -returnCodes error -result {two bench outputs for the corner tt}

test drift-unnamed {a bench output not named for its corner fails} -body {
    set paths [benchOutputs unnamed]
    set unnamed [file join $work drift unnamed bench.txt]
    file rename [lindex $paths 2] $unnamed
    hustl::kit::drift $boundFile [lreplace $paths 2 2 $unnamed]
} -returnCodes error -match glob -result {*unnamed/bench.txt is not named bench_<corner>.txt}

test drift-unknown-corner {a bench output named for a corner that is not on this machine fails} -body {
    set paths [benchOutputs unknown]
    set other [file join $work drift unknown bench_nokit.txt]
    file rename [lindex $paths 2] $other
    hustl::kit::drift $boundFile [lreplace $paths 2 2 $other]
} -returnCodes error -match glob -result {unknown corner nokit*}

test drift-garbled {a bench figure that is no number fails} -body {
    set paths [benchOutputs garbled]
    hustl::writeFile [lindex $paths 1] [string map {"fo5_cascade_ps = 2332.3400" "fo5_cascade_ps = 2332.3.40"} \
                                            [hustl::readFile [lindex $paths 1] bench]]
    hustl::kit::drift $boundFile $paths
} -returnCodes error -match glob -result {*bench_ss.txt: fo5_cascade_ps '2332.3.40' is not a positive number}

test drift-no-value {a bench output without its area fails} -body {
    set paths [benchOutputs no_value]
    hustl::writeFile [lindex $paths 2] [regsub -line {^area_um2 = .*$} [hustl::readFile [lindex $paths 2] bench] {}]
    hustl::kit::drift $boundFile $paths
} -returnCodes error -match glob -result {*bench_ff.txt gives no area_um2}

test drift-value-twice {a bench output giving its energy twice fails} -body {
    set paths [benchOutputs value_twice]
    set text [hustl::readFile [lindex $paths 0] bench]
    hustl::writeFile [lindex $paths 0] "${text}energy_select_fj = 100.0\n"
    hustl::kit::drift $boundFile $paths
} -returnCodes error -match glob -result {*bench_tt.txt gives energy_select_fj twice}

test bound-round-trip {a bound written with a fixed commit reads back} -body {
    set benches {}
    foreach {corner fo5 energy} {tt 1400.125 100.5 ss 2300.25 80.25 ff 1000.5 120.125} {
        lappend benches [hustl::writeFile [file join $work written $corner bench_$corner.txt] \
            "worse fo5 edge: Q7 fall\nfo5_cascade_ps = $fo5\nenergy_select_fj = $energy\narea_um2 = 530.5088\n"]
    }
    set path [hustl::kit::writeBound [file join $work written bound.csv] 75 abc1234 $benches \
                  "tclsh benches/slice.tcl kit %CORNER% build/kit/bench_%CORNER%"]
    set rows {}
    dict for {corner row} [hustl::kit::readBound $path] {
        lappend rows [join [lmap field $hustl::kit::boundHeader {dict get $row $field}] |]
    }
    join $rows \n
} -result {tt|1400.125|100.5|530.5088|75|abc1234|tclsh benches/slice.tcl kit tt build/kit/bench_tt
ss|2300.25|80.25|530.5088|75|abc1234|tclsh benches/slice.tcl kit ss build/kit/bench_ss
ff|1000.5|120.125|530.5088|75|abc1234|tclsh benches/slice.tcl kit ff build/kit/bench_ff}

# ================================================================
# Area saved
# ================================================================

test saved-exact {400 um2 against 500 um2 saves 20 percent} -body {
    format %.4f [hustl::kit::areaSaved 400 500]
} -result 20.0000

test saved-decimal {400.0 um2 against 500.0 um2 saves 20 percent} -body {
    format %.4f [hustl::kit::areaSaved 400.0 500.0]
} -result 20.0000

# 530.5088 - 500.56 = 29.9488 um2, and 29.9488 / 530.5088 = 0.056453,
# so 5.6453 percent.
test saved-slice {the slice's 500.56 um2 against the bound's 530.5088 um2} -body {
    format %.4f [hustl::kit::areaSaved 500.56 530.5088]
} -result 5.6453

test saved-zero {a kit area of zero fails} -body {
    hustl::kit::areaSaved 500.56 0
} -returnCodes error -result {area '0' is not a positive number}

test saved-negative {a negative slice area fails} -body {
    hustl::kit::areaSaved -500.56 530.5088
} -returnCodes error -result {area '-500.56' is not a positive number}

test saved-text {an area that is no number fails} -body {
    hustl::kit::areaSaved 500.56 530.50.88
} -returnCodes error -result {area '530.50.88' is not a positive number}

# ================================================================
# Extraction agreement
# ================================================================

proc fo5Output {name value} {
    return [scratch agreement/$name.txt "worse fo5 edge: Q7 rise\nfo5_cascade_ps = $value\n"]
}

test agreement-above-within {own extraction 1.9 percent slower passes} -body {
    hustl::kit::agreement [fo5Output own_above_within 1019.0] [fo5Output signoff 1000.0]
} -result {fo5_cascade_ps: own extraction 1019.000 ps, signoff extract 1000.000 ps, +1.90 %}

test agreement-below-within {own extraction 1.9 percent faster passes} -body {
    hustl::kit::agreement [fo5Output own_below_within 981.0] [fo5Output signoff 1000.0]
} -result {fo5_cascade_ps: own extraction 981.000 ps, signoff extract 1000.000 ps, -1.90 %}

test agreement-above-past {own extraction 2.1 percent slower fails} -body {
    hustl::kit::agreement [fo5Output own_above_past 1021.0] [fo5Output signoff 1000.0]
} -returnCodes error -result {fo5_cascade_ps: own extraction 1021.000 ps, signoff extract 1000.000 ps, +2.10 %, past 2.0 %}

test agreement-below-past {own extraction 2.1 percent faster fails} -body {
    hustl::kit::agreement [fo5Output own_below_past 979.0] [fo5Output signoff 1000.0]
} -returnCodes error -result {fo5_cascade_ps: own extraction 979.000 ps, signoff extract 1000.000 ps, -2.10 %, past 2.0 %}

test agreement-garbled {a figure that is no number fails} -body {
    hustl::kit::agreement [fo5Output own_garbled 10.19.0] [fo5Output signoff 1000.0]
} -returnCodes error -match glob -result {*own_garbled.txt: fo5_cascade_ps '10.19.0' is not a positive number}

test agreement-missing {a missing bench output fails} -body {
    hustl::kit::agreement [fo5Output own 1000.0] [file join $work agreement no_such.txt]
} -returnCodes error -match glob -result {slice bench output *no_such.txt can't be read*}

# The kit stage's own run: the hustl slice through kit/extract.tcl and
# through signoff extract, on the fo5 part of the slice bench at tt.
test agreement-built {the built slice's two extractions agree within 2 percent} -body {
    set folder [file join $root build kit agreement]
    foreach name {own.txt signoff.txt} {
        if {![file exists [file join $folder $name]]} {
            error "[file join $folder $name] is missing (make build/kit/agreement/$name)"
        }
    }
    hustl::kit::agreement [file join $folder own.txt] [file join $folder signoff.txt]
} -match glob -result {fo5_cascade_ps: own extraction * ps, signoff extract * ps, *}

# ================================================================
# Signoff configuration against the bound
# ================================================================

# Tables of one kind in a TOML text, each a dict of key and value as
# written (strings keep their quotes).
proc tomlTables {path kind} {
    set tables {}
    set inside 0
    foreach line [split [hustl::readFile $path "signoff configuration"] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $table
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set table {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line - key value]} {
            dict set table $key $value
        }
    }
    if {$inside} {
        lappend tables $table
    }
    return $tables
}

# Each corner of the bound needs exactly one fo5_cascade_<corner> row on
# the bench figure at that corner alone, with max the bound's figure.
proc fo5Rows {toml boundPath} {
    set bound [hustl::kit::readBound $boundPath]
    set specs [tomlTables $toml spec]
    set faults {}
    dict for {corner row} $bound {
        set name fo5_cascade_$corner
        set found {}
        foreach spec $specs {
            if {[dict exists $spec name] && [dict get $spec name] eq "\"$name\""} {
                lappend found $spec
            }
        }
        if {[llength $found] != 1} {
            lappend faults "[llength $found] rows $name"
            continue
        }
        set spec [lindex $found 0]
        set limit [dict get $row fo5_cascade_ps]
        set max nothing
        if {[dict exists $spec max]} {
            set max [dict get $spec max]
        }
        if {![string is double -strict $max] || $max != $limit} {
            lappend faults "$name max $max, bound $limit"
        }
        if {![dict exists $spec corners] || [dict get $spec corners] ne "\[\"$corner\"\]"} {
            lappend faults "$name is not for $corner alone"
        }
        if {![dict exists $spec figure] || [dict get $spec figure] ne {"slice.fo5_cascade_ps"}} {
            lappend faults "$name is not on slice.fo5_cascade_ps"
        }
    }
    if {[llength $faults]} {
        error "$toml against $boundPath: [join $faults {; }]"
    }
    return [dict size $bound]
}

test signoff-fo5-rows {the fo5 rows of the signoff configuration hold the bound of each corner} -body {
    fo5Rows $signoffFile $boundFile
} -result 3

test signoff-bound-changed {a bound with the ss figure changed no longer agrees} -body {
    set text [hustl::readFile $boundFile bound]
    set changed [scratch bound_changed.csv [string map {ss,2332.340, ss,2332.350,} $text]]
    fo5Rows $signoffFile $changed
} -returnCodes error -match glob -result {*bound_changed.csv: fo5_cascade_ss max 2332.340, bound 2332.350}

test signoff-utilisation {every bound row is at the utilisation that the table chose} -body {
    list [lsort -unique [lmap {corner row} [hustl::kit::readBound $boundFile] {dict get $row utilisation_pct}]] \
        [hustl::kit::chosen $tableFile]
} -result {75 75}

# ================================================================
# Net labels on the routed GDS
# ================================================================

set labels [file join $work labels]
file mkdir $labels

proc python {script args} {
    return [exec python3 -c $script {*}$args 2>@1]
}

# A GDS with one box on met1 in its top cell, at 1 nm a unit.
proc tinyGds {path top} {
    python {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(sys.argv[2])
cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 10000))
layout.write(sys.argv[1])
} $path $top
    return $path
}

# Texts of the top cell as layer/datatype, string, x and y (database units).
proc texts {path top} {
    python {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
cell = layout.cell(sys.argv[2])
rows = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            rows.append(f"{info.layer}/{info.datatype} {text.string} {text.trans.disp.x} {text.trans.disp.y}")
print("\n".join(sorted(rows)))
} $path $top
}

# Exit status and output of kit/label_nets.py.
proc labelNets {args} {
    if {[catch {exec python3 [hustl::path kit label_nets.py] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# A small routed DEF: ports A and Y, the nets given, NETS announcing
# count entries (all of them unless told).
proc tinyDef {name units nets {count ""}} {
    if {$count eq ""} {
        set count [llength $nets]
    }
    set scale [expr {$units / 1000}]
    set lines [list "VERSION 5.8 ;" "DESIGN kit_tiny ;" "UNITS DISTANCE MICRONS $units ;" \
                   "DIEAREA ( 0 0 ) ( [expr {10000 * $scale}] [expr {10000 * $scale}] ) ;" \
                   "PINS 2 ;"]
    foreach {pin x direction} {A 500 INPUT Y 9500 OUTPUT} {
        lappend lines "    - $pin + NET $pin + DIRECTION $direction + USE SIGNAL" \
            "      + PORT" "        + LAYER met2 ( -70 -70 ) ( 70 70 )" \
            "        + PLACED ( [expr {$x * $scale}] 0 ) N ;"
    }
    lappend lines "END PINS"
    if {$count ne "none"} {
        lappend lines "NETS $count ;" {*}$nets "END NETS"
    }
    lappend lines "END DESIGN"
    return [hustl::writeFile [file join $::labels $name.def] [join $lines \n]\n]
}

set tinyNets {
    "    - A ( PIN A ) ( u1 A ) + USE SIGNAL\n      + ROUTED met2 ( 500 0 ) ( * 1000 ) ;"
    "    - Y ( PIN Y ) ( u2 Y ) + USE SIGNAL\n      + ROUTED met2 ( 9500 0 ) ( * 1000 ) ;"
    "    - mid ( u1 Y ) ( u2 A ) + USE SIGNAL\n      + ROUTED li1 ( 1230 2040 ) ( 3450 * ) L1M1_PR_MR\n      NEW met1 ( 3450 2040 ) ( * 5100 ) ;"
    "    - tn0 ( u2 Y ) ( u3 A ) + USE SIGNAL\n      + ROUTED met1 ( 6210 7310 ) ( 8000 * )\n      NEW met2 ( 100 100 ) ( 200 * ) ;"
}

# The same nets at 2000 units a micron.
set tinyNets2000 {
    "    - A ( PIN A ) ( u1 A ) + USE SIGNAL\n      + ROUTED met2 ( 1000 0 ) ( * 2000 ) ;"
    "    - Y ( PIN Y ) ( u2 Y ) + USE SIGNAL\n      + ROUTED met2 ( 19000 0 ) ( * 2000 ) ;"
    "    - mid ( u1 Y ) ( u2 A ) + USE SIGNAL\n      + ROUTED li1 ( 2460 4080 ) ( 6900 * ) L1M1_PR_MR\n      NEW met1 ( 6900 4080 ) ( * 10200 ) ;"
    "    - tn0 ( u2 Y ) ( u3 A ) + USE SIGNAL\n      + ROUTED met1 ( 12420 14620 ) ( 16000 * )\n      NEW met2 ( 200 200 ) ( 400 * ) ;"
}

set tinyGdsPath [tinyGds [file join $labels tiny.gds] kit_tiny]

test labels-tiny {each internal net is labelled on its first routing point, ports are not} -body {
    set out [file join $labels tiny_labelled.gds]
    set run [labelNets $tinyGdsPath [tinyDef tiny 1000 $tinyNets] kit_tiny $out]
    list $run [texts $out kit_tiny]
} -result [list [list 0 "label_nets: labelled 2 nets in [file join $labels tiny_labelled.gds]"] "67/5 mid 1230 2040\n68/5 tn0 6210 7310"]

test labels-units {a DEF at 2000 units a micron puts the labels at the same places} -body {
    set out [file join $labels units_labelled.gds]
    labelNets $tinyGdsPath [tinyDef units 2000 $tinyNets2000] kit_tiny $out
    texts $out kit_tiny
} -result "67/5 mid 1230 2040\n68/5 tn0 6210 7310"

test labels-unrouted {a net with no routing fails} -body {
    set nets [concat $tinyNets [list "    - open0 ( u3 Y ) ( u4 A ) + USE SIGNAL ;"]]
    labelNets $tinyGdsPath [tinyDef unrouted 1000 $nets] kit_tiny [file join $labels unrouted.gds]
} -result [list 1 "label_nets: [file join $labels unrouted.def]: net open0 has no routing"]

test labels-count {a NETS count one past its entries fails} -body {
    labelNets $tinyGdsPath [tinyDef count 1000 $tinyNets 5] kit_tiny [file join $labels count.gds]
} -result [list 1 "label_nets: [file join $labels count.def] announces 5 NETS and holds 4"]

test labels-no-nets {a DEF without NETS fails} -body {
    labelNets $tinyGdsPath [tinyDef no_nets 1000 {} none] kit_tiny [file join $labels no_nets.gds]
} -result [list 1 "label_nets: [file join $labels no_nets.def] has no NETS section"]

test labels-fixture {the routed DEF of the 75 percent run labels exactly the internal nets of the kit build} -body {
    set gds [tinyGds [file join $labels slice.gds] hustl_kit_slice]
    set out [file join $labels slice_labelled.gds]
    set run [labelNets $gds [fixture kit_final.def] hustl_kit_slice $out]
    set names [lmap row [split [texts $out hustl_kit_slice] \n] {lindex $row 1}]
    list [lindex $run 0] [llength $names] [expr {[lsort $names] eq [lsort [hustl::kit::nets]]}]
} -result {0 37 1}

# ================================================================
# Flow entry
# ================================================================

set flowBuild [file join $work flow]
set refusedBuild [file join $work flow_refused]

# A run folder with a marker in it, which the flow deletes first.
proc markRun {build utilisation} {
    set marker [file join [hustl::kit::runFolder $build $utilisation results] marker]
    hustl::writeFile $marker "left by kit_build.test\n"
    return $marker
}

# Refusal, its message, the marker still there and no flow log.
proc refused {utilisation cores} {
    set marker [markRun $::refusedBuild $utilisation]
    set status [catch {hustl::kit::flow $::refusedBuild $utilisation $cores} message]
    list $status $message [file exists $marker] \
        [llength [glob -nocomplain -directory $::refusedBuild flow_u*.log]]
}

proc setFlowHome {path} {
    set ::savedFlowHome [expr {[info exists ::env(FLOW_HOME)] ? [list $::env(FLOW_HOME)] : ""}]
    if {$path eq ""} {
        unset -nocomplain ::env(FLOW_HOME)
    } else {
        set ::env(FLOW_HOME) $path
    }
}

proc restoreFlowHome {} {
    if {[llength $::savedFlowHome]} {
        set ::env(FLOW_HOME) [lindex $::savedFlowHome 0]
    } else {
        unset -nocomplain ::env(FLOW_HOME)
    }
}

# A stand-in for OpenROAD-flow-scripts whose Makefile runs the recipe
# lines given; $(KIT_BUILD) and $(KIT_UTILISATION) come from the call.
proc standIn {name recipe} {
    set folder [file join $::work $name]
    hustl::writeFile [file join $folder Makefile] "all:\n\t[join $recipe \n\t]\n"
    return $folder
}

# Recipe lines that leave the run's files where the flow looks for them.
proc routedRun {route} {
    set run {$(KIT_BUILD)/%s/sky130hd/hustl_kit_slice/u$(KIT_UTILISATION)}
    set results [format $run results]
    set logs [format $run logs]
    set reports [format $run reports]
    return [list "mkdir -p $results $logs $reports" \
                "cp [fixture kit_final.v] $results/6_final.v" \
                "cp [fixture kit_final.def] $results/6_final.def" \
                "cp $route $logs/5_2_route.log" \
                "cp [case kit_drc_empty.rpt] $reports/5_route_drc.rpt"]
}

test flow-fraction {a utilisation of 72.5 is refused before the flow runs} -setup {
    setFlowHome [standIn standin_unused {{echo ran}}]
} -body {
    refused 72.5 2
} -cleanup {
    restoreFlowHome
} -result {1 {utilisation '72.5' is not a whole percentage} 1 0}

test flow-no-cores {a core count of 0 is refused before the flow runs} -setup {
    setFlowHome [standIn standin_unused {{echo ran}}]
} -body {
    refused 75 0
} -cleanup {
    restoreFlowHome
} -result {1 {core count '0' is not a positive whole number} 1 0}

test flow-no-home {a missing FLOW_HOME is refused before the flow runs} -setup {
    setFlowHome ""
} -body {
    refused 75 2
} -cleanup {
    restoreFlowHome
} -result {1 {FLOW_HOME does not name OpenROAD-flow-scripts} 1 0}

test flow-home-empty {a FLOW_HOME without a Makefile is refused before the flow runs} -setup {
    file mkdir [file join $work standin_empty]
    setFlowHome [file join $work standin_empty]
} -body {
    refused 75 2
} -cleanup {
    restoreFlowHome
} -result {1 {FLOW_HOME does not name OpenROAD-flow-scripts} 1 0}

test flow-standin-routed {a stand-in run that leaves the fixtures is routed with the fixture's core area} -setup {
    setFlowHome [standIn standin_routed [routedRun [fixture kit_route.log]]]
    hustl::writeFile [file join $flowBuild hustl_kit_slice.v] [hustl::kit::verilog]
} -body {
    set marker [markRun $flowBuild 75]
    set outcome [hustl::kit::flow $flowBuild 75 1]
    list $outcome [file exists $marker]
} -cleanup {
    restoreFlowHome
} -result {{utilisation 75 outcome routed reason {} core_area_um2 530.5088} 0}

test flow-standin-violations {a stand-in run whose route log ends with a violation has failed} -setup {
    set log [planted kit_route.log standin_last_one.log {{Number of violations = 0.} {Number of violations = 1.}}]
    setFlowHome [standIn standin_violations [routedRun $log]]
    hustl::writeFile [file join $flowBuild hustl_kit_slice.v] [hustl::kit::verilog]
} -body {
    hustl::kit::flow $flowBuild 75 1
} -cleanup {
    restoreFlowHome
} -result {utilisation 75 outcome failed reason {routed with 1 routing} core_area_um2 {}}

test flow-standin-failed {a stand-in run that stops gives the last ERROR line of its log as the reason} -setup {
    setFlowHome [standIn standin_failed [list "cat [fixture kit_flow_u80.log]" "exit 1"]]
} -body {
    hustl::kit::flow $flowBuild 80 1
} -cleanup {
    restoreFlowHome
} -result {utilisation 80 outcome failed reason {[ERROR DPL-0036] Detailed placement failed.} core_area_um2 {}}

cleanupTests
