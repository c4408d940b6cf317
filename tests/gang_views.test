# ----------------------------------------------------------------
# gang_views.test   Liberty and Verilog views of the gangs
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
source [file join $cases gang_fabricate.tcl]

set folder [hustl::path build char tests gang_views]
file delete -force $folder
set chars [list [fabricateGangChar hustl_mux3 tt $folder] [fabricateGangChar hustl_tagmux tt $folder] \
               [fabricateGangChar hustl_mux5 tt $folder]]
set areas {hustl_mux3 17.8 hustl_tagmux 11.0 hustl_mux5 27.0}
set library [hustl::liberty::write tt $chars $areas [file join $folder hustl__tt_025C_1v80.lib]]

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc cellBody {cell} {
    set statements [hustl::liberty::parse [readText $::library]]
    set body [lindex [hustl::liberty::select $statements group library] 0 3]
    lindex [hustl::liberty::select $body group cell $cell] 0 3
}

proc arcs {cell} {
    set output [lindex [hustl::liberty::select [cellBody $cell] group pin Y] 0 3]
    lmap timing [hustl::liberty::select $output group timing] {
        set body [lindex $timing 3]
        list [hustl::liberty::attribute $body related_pin] [hustl::liberty::attribute $body timing_sense] \
            [hustl::liberty::attribute $body when]
    }
}

# Every condition a cell's Liberty names, of leakage, arcs and energy.
proc conditions {cell} {
    set found {}
    set pending [list [cellBody $cell]]
    while {[llength $pending]} {
        set pending [lassign $pending body]
        foreach statement $body {
            if {[lindex $statement 0] eq "group"} {
                lappend pending [lindex $statement 3]
            } elseif {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq "when"} {
                lappend found [lindex $statement 2]
            }
        }
    }
    return $found
}

proc changedChar {cell script} {
    set figures [readText [file join $::folder $cell.char]]
    set figures [apply [list figures "$script; return \$figures"] $figures]
    set path [file join $::folder changed $cell.char]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $figures
    close $handle
    return $path
}

# ================================================================
# Liberty
# ================================================================
test liberty-arcs {every data arc under its leg's select, and each select arc under its data alone high} -body {
    arcs hustl_mux3
} -result {{D0 positive_unate S0&!S1&!S2&!SB0&SB1&SB2} {D1 positive_unate !S0&S1&!S2&SB0&!SB1&SB2} {D2 positive_unate !S0&!S1&S2&SB0&SB1&!SB2} {S0 positive_unate D0&!D1&!D2} {S1 positive_unate !D0&D1&!D2} {S2 positive_unate !D0&!D1&D2}}

test liberty-tagmux-arcs {the tag MUX2 has D0 under TB, D1 under T, and both select arcs} -body {
    arcs hustl_tagmux
} -result {{D0 positive_unate !T&TB} {D1 positive_unate T&!TB} {TB positive_unate D0&!D1} {T positive_unate !D0&D1}}

test liberty-function {Y is the selected data} -body {
    set output [lindex [hustl::liberty::select [cellBody hustl_tagmux] group pin Y] 0 3]
    list [hustl::liberty::attribute $output function] [hustl::liberty::attribute $output three_state]
} -result {(D0&TB)|(D1&T) {}}

test liberty-capacitance {every input pin has its capacitance} -body {
    lmap pin [hustl::liberty::select [cellBody hustl_mux3] group pin] {
        set body [lindex $pin 3]
        if {[hustl::liberty::attribute $body direction] ne "input"} continue
        list [lindex $pin 2] [string is double -strict [hustl::liberty::attribute $body capacitance]]
    }
} -result {{D0 1} {D1 1} {D2 1} {S0 1} {S1 1} {S2 1} {SB0 1} {SB1 1} {SB2 1}}

test liberty-leakage {leakage of each legal state, 5 x 32 for mux5} -body {
    list [llength [hustl::liberty::select [cellBody hustl_mux5] group leakage_power]] \
        [llength [hustl::liberty::select [cellBody hustl_mux3] group leakage_power]]
} -result {160 24}

test liberty-no-all-off {no condition names every select low} -body {
    set found {}
    foreach cell {hustl_mux3 hustl_mux5 hustl_tagmux} {
        set selects [lmap leg [hustl::cells::get $cell legs] {lindex $leg 1}]
        foreach when [conditions $cell] {
            set terms [split $when &]
            set low 0
            foreach pin $selects {
                incr low [expr {"!$pin" in $terms}]
            }
            if {$low == [llength $selects]} {
                lappend found "$cell $when"
            }
        }
    }
    set found
} -result {}

test liberty-energy {data energy under each leg's select, select energy under its data, input energy while off} -body {
    set body [cellBody hustl_tagmux]
    set output [lindex [hustl::liberty::select $body group pin Y] 0 3]
    set groups [lmap group [hustl::liberty::select $output group internal_power] {
        list [hustl::liberty::attribute [lindex $group 3] related_pin] [hustl::liberty::attribute [lindex $group 3] when]
    }]
    set d0 [lindex [hustl::liberty::select $body group pin D0] 0 3]
    list $groups [hustl::liberty::attribute [lindex [hustl::liberty::select $d0 group internal_power] 0 3] when]
} -result {{{D0 !T&TB} {D1 T&!TB} {TB D0&!D1} {T !D0&D1}} !TB&T}

test liberty-header {the header states the four-pin move and the pick point} -body {
    set text [readText $library]
    list [regexp {move of four pins} $text] [regexp {slowest at\s+0.12 ns and 0.005 pF} $text]
} -result {1 1}

test reject-when {a data arc under another condition fails} -body {
    set path [changedChar hustl_mux3 {
        set timing [lmap arc [dict get $figures timing] {
            expr {[dict get $arc pin] eq "D1" ? [dict replace $arc when S0&!S1&!S2&!SB0&SB1&SB2] : $arc}
        }]
        dict set figures timing $timing
    }]
    hustl::liberty::write tt [list $path] $areas [file join $folder rejected.lib]
} -returnCodes error -match glob -result {*arc D1 (combinational) needs the condition '!S0&S1&!S2&SB0&!SB1&SB2'}

test reject-select-arc {a missing select arc fails} -body {
    set path [changedChar hustl_mux3 {
        dict set figures timing [lrange [dict get $figures timing] 0 end-1]
    }]
    hustl::liberty::write tt [list $path] $areas [file join $folder rejected.lib]
} -returnCodes error -match glob -result {*arc S2 to Y (combinational) is missing}

test reject-input-energy {a missing input energy of a data pin fails} -body {
    set path [changedChar hustl_mux3 {
        dict set figures input_power [lrange [dict get $figures input_power] 1 end]
    }]
    hustl::liberty::write tt [list $path] $areas [file join $folder rejected.lib]
} -returnCodes error -match glob -result {*input power of D0 (when '!S0&SB0') is missing}

test reject-capacitance {a missing capacitance of an SB pin fails} -body {
    set path [changedChar hustl_mux3 {dict unset figures capacitance SB1}]
    hustl::liberty::write tt [list $path] $areas [file join $folder rejected.lib]
} -returnCodes error -match glob -result {*rise_capacitance of SB1 is missing}

# ================================================================
# Verilog
# ================================================================
proc model {cell} {
    hustl::verilog::write $cell $::library [file join $::folder $cell.v]
}

test verilog-specify {paths from every data and select pin, none from SB} -body {
    regexp -all -inline {\(\S+ => Y\)} [readText [model hustl_mux3]]
} -result {{(D0 => Y)} {(D1 => Y)} {(D2 => Y)} {(S0 => Y)} {(S1 => Y)} {(S2 => Y)}}

test verilog-legal {the model's legal wire needs one select high and every pair apart} -body {
    regexp -inline {wire legal = [^;]*;} [readText [model hustl_mux3]]
} -result {{wire legal = (S0 ^ SB0) & (S1 ^ SB1) & (S2 ^ SB2) & (S0 + S1 + S2 == 1);}}

# Y of a model over a list of input vectors, each {PIN VALUE ...}, by iverilog.
proc simulate {cell vectors} {
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "iverilog and vvp are needed for the Verilog model tests"
    }
    set inputs [hustl::cells::get $cell inputs]
    set lines [list "`timescale 1ns/1ps" "module bench;"]
    foreach pin $inputs {
        lappend lines "    reg $pin;"
    }
    lappend lines "    wire Y;" "    wire VPWR = 1'b1;" "    wire VGND = 1'b0;" \
        "    $cell dut ([join [lmap port [hustl::cells::get $cell ports] {string cat . $port ( $port )}] {, }]);" \
        "    initial begin"
    foreach vector $vectors {
        foreach pin $inputs {
            lappend lines "        $pin = 1'b[dict get $vector $pin];"
        }
        lappend lines "        #5 \$display(\"Y=%b\", Y);"
    }
    lappend lines "        \$finish;" "    end" "endmodule"
    set bench [hustl::writeFile [file join $::folder bench_$cell.v] "[join $lines \n]\n"]
    set binary [file join $::folder bench_$cell.vvp]
    exec iverilog -g2005 -o $binary $bench [model $cell]
    set output [exec vvp -n $binary]
    return [regexp -all -inline {Y=[01xz]} $output]
}

test verilog-mux3 {Y is x with every select low or two high, else the selected data} -body {
    simulate hustl_mux3 {
        {D0 1 D1 0 D2 1 S0 0 S1 0 S2 0 SB0 1 SB1 1 SB2 1}
        {D0 1 D1 1 D2 1 S0 1 S1 1 S2 0 SB0 0 SB1 0 SB2 1}
        {D0 1 D1 0 D2 0 S0 1 S1 0 S2 0 SB0 0 SB1 1 SB2 0}
        {D0 1 D1 0 D2 0 S0 1 S1 0 S2 0 SB0 0 SB1 1 SB2 1}
        {D0 0 D1 0 D2 1 S0 0 S1 0 S2 1 SB0 1 SB1 1 SB2 0}
        {D0 1 D1 1 D2 0 S0 0 S1 0 S2 1 SB0 1 SB1 1 SB2 0}
    }
} -result {Y=x Y=x Y=x Y=1 Y=1 Y=0}

test verilog-tagmux {Y is x unless TB is the complement of T} -body {
    simulate hustl_tagmux {
        {D0 1 D1 1 T 0 TB 0}
        {D0 1 D1 1 T 1 TB 1}
        {D0 1 D1 0 T 0 TB 1}
        {D0 1 D1 0 T 1 TB 0}
    }
} -result {Y=x Y=x Y=1 Y=0}

cleanupTests
