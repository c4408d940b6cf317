# ----------------------------------------------------------------
# verilog.tcl   functional Verilog models with Liberty delays
# ----------------------------------------------------------------
namespace eval hustl::verilog {
    # specify delays: the grid point nearest to these (ns, pF)
    variable transition 0.1
    variable load       0.005
}

# Index of the value nearest to a target, by ratio.
proc hustl::verilog::nearest {values target} {
    set best 0
    set distance ""
    foreach value $values index [hustl::characterise::range [llength $values]] {
        if {$value <= 0} {
            error "index value $value is not positive"
        }
        set here [expr {abs(log($value / $target))}]
        if {$distance eq "" || $here < $distance} {
            set best $index
            set distance $here
        }
    }
    return $best
}

# Delay in ns to 1 ps, kept inside the table's range.
proc hustl::verilog::delay {table row column where} {
    set value [lindex $table $row $column]
    if {$value eq ""} {
        error "$where: no value at grid point [expr {$row + 1}], [expr {$column + 1}]"
    }
    if {$value < 0} {
        error "$where: delay $value ns is negative at the chosen grid point"
    }
    set all [concat {*}$table]
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set rounded [expr {round($value * 1000.0) / 1000.0}]
    if {$rounded < $low} {
        set rounded [expr {ceil($low * 1000.0) / 1000.0}]
    } elseif {$rounded > $high} {
        set rounded [expr {floor($high * 1000.0) / 1000.0}]
    }
    return [format %.3f $rounded]
}

# Tables of one timing group of a pin, by name.
proc hustl::verilog::tables {timing where} {
    set found [dict create]
    foreach statement [lindex $timing 3] {
        if {[lindex $statement 0] ne "group"} continue
        set name [lindex $statement 1]
        if {$name ni {cell_rise cell_fall}} continue
        set values [hustl::liberty::select [lindex $statement 3] complex values]
        if {[llength $values] != 1} {
            error "$where: $name has no values"
        }
        dict set found $name [hustl::liberty::numbers [lindex $values 0]]
    }
    return $found
}

proc hustl::verilog::write {cell libPath outPath} {
    set description [hustl::cells::get $cell]
    variable transition
    variable load

    set text [hustl::readFile $libPath library]
    set statements [hustl::liberty::parse $text]
    set library [hustl::liberty::select $statements group library]
    if {[llength $library] != 1} {
        error "$libPath: no library group"
    }
    set body [lindex $library 0 3]
    set cells [hustl::liberty::select $body group cell $cell]
    if {[llength $cells] != 1} {
        error "$libPath: cell $cell is not in the library"
    }
    set output [dict get $description output]
    set pins [hustl::liberty::select [lindex $cells 0 3] group pin $output]
    if {[llength $pins] != 1} {
        error "$libPath: cell $cell has no pin $output"
    }
    set pinBody [lindex $pins 0 3]

    # grid point
    set templates [hustl::liberty::select $body group lu_table_template hustl_delay]
    if {[llength $templates] != 1} {
        error "$libPath: template hustl_delay is missing"
    }
    set template [lindex $templates 0 3]
    set transitions [lindex [hustl::liberty::numbers [lindex [hustl::liberty::select $template complex index_1] 0]] 0]
    set loads [lindex [hustl::liberty::numbers [lindex [hustl::liberty::select $template complex index_2] 0]] 0]
    set row [nearest $transitions $transition]
    set column [nearest $loads $load]

    # arcs by related pin and type
    set arcs [dict create]
    foreach timing [hustl::liberty::select $pinBody group timing] {
        set pin [hustl::liberty::attribute [lindex $timing 3] related_pin]
        set type [hustl::liberty::attribute [lindex $timing 3] timing_type]
        if {$type eq ""} {
            set type combinational
        }
        dict set arcs [list $pin $type] [tables $timing "$libPath: $cell arc $pin ($type)"]
    }

    set paths {}
    dict for {key tables} [dict get [hustl::liberty::expected $cell] timing] {
        lassign $key pin type
        if {![dict exists $arcs $key]} {
            error "$libPath: $cell has no $type arc from $pin"
        }
        set where "$libPath: $cell arc $pin ($type)"
        foreach table {cell_rise cell_fall} {
            if {$table in $tables && ![dict exists $arcs $key $table]} {
                error "$where: $table is missing"
            }
        }
    }
    foreach pin [dict get $description inputs] {
        set where "$libPath: $cell arc $pin"
        set value [dict create]
        foreach type {combinational three_state_enable three_state_disable falling_edge} {
            if {![dict exists $arcs [list $pin $type]]} continue
            dict for {table grid} [dict get $arcs [list $pin $type]] {
                dict set value $type $table [delay $grid $row $column "$where ($type) $table"]
            }
        }
        if {[dict exists $value combinational]} {
            set rise [dict get $value combinational cell_rise]
            set fall [dict get $value combinational cell_fall]
            lappend paths "($pin => $output) = ($rise, $fall);"
        }
        if {[dict exists $value falling_edge]} {
            set rise [dict get $value falling_edge cell_rise]
            set fall [dict get $value falling_edge cell_fall]
            lappend paths "(negedge $pin => ($output +: [dict get $description data])) = ($rise, $fall);"
        }
        if {[dict exists $value three_state_enable]} {
            set enable [dict get $value three_state_enable]
            set disable [dict get $value three_state_disable]
            set rise [dict get $enable cell_rise]
            set fall [dict get $enable cell_fall]
            set list [list $rise $fall [dict get $disable cell_rise] $rise [dict get $disable cell_fall] $fall]
            lappend paths "($pin => $output) = ([join $list {, }]);"
        }
    }

    if {[dict get $description kind] eq "latch"} {
        lappend paths {*}[checks $body [lindex $cells 0 3] $description "$libPath: $cell"]
    }

    # file
    set source [hustl::characterise::relative $libPath]
    set lines [list \
        "// ----------------------------------------------------------------" \
        "// [file tail $outPath]   functional model of the [dict get $description summary]" \
        "// ----------------------------------------------------------------" \
        "// Generated by bin/hustl verilog from $source; do not edit." \
        "// Specify delays (ns) are the library's cell_rise and cell_fall at input" \
        "// transition [hustl::liberty::number [lindex $transitions $row]] ns and load [hustl::liberty::number [lindex $loads $column]] pF, the grid point nearest to" \
        "// $transition ns and $load pF."]
    if {[dict get $description three_state] ne ""} {
        lappend lines "// Three-state paths give t01, t10, t0z, tz1, t1z and tz0, the first two" \
            "// equal to the enabling delays."
    }
    if {[dict get $description kind] eq "latch"} {
        lappend lines "// Setup and hold are the greater of the rising and falling constraints" \
            "// at the constraint grid point nearest to $transition ns on both pins, and" \
            "// the width check is the min_pulse_width table at that GATE_N transition."
    }
    lappend lines "" \
        "`timescale 1ns/1ps" \
        "" \
        "`celldefine" \
        "module $cell ([join [dict get $description ports] {, }]);"
    foreach port [dict get $description ports] {
        if {$port in [dict get $description inputs]} {
            lappend lines "    input  $port;"
        } elseif {$port eq $output} {
            lappend lines "    output $port;"
        } else {
            lappend lines "    inout  $port;"
        }
    }
    lappend lines ""
    lappend lines {*}[indent [dict get $description verilog] "    "]
    lappend lines "" "    specify"
    foreach path $paths {
        lappend lines "        $path"
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine"

    return [hustl::writeFile $outPath "[join $lines \n]\n"]
}

# Lines of a block, its common indent replaced by the given one.
proc hustl::verilog::indent {block pad} {
    set lines [split [string trimright [string trimleft $block \n]] \n]
    set common ""
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        regexp {^ *} $line lead
        if {$common eq "" || [string length $lead] < $common} {
            set common [string length $lead]
        }
    }
    return [lmap line $lines {
        expr {[string trim $line] eq "" ? "" : "$pad[string range $line $common end]"}
    }]
}

# Timing checks of a latch from its Liberty constraints: setup and hold at
# the constraint grid point nearest to the stated transition on both pins,
# the greater of rise and fall, and the low pulse width of the clock at
# the same transition.
proc hustl::verilog::checks {library cellBody description where} {
    variable transition
    set data [dict get $description data]
    set clock [dict get $description clock]
    set templates [hustl::liberty::select $library group lu_table_template hustl_constraint]
    if {[llength $templates] != 1} {
        error "$where: template hustl_constraint is missing"
    }
    set grid [lindex [hustl::liberty::numbers [lindex [hustl::liberty::select [lindex $templates 0 3] complex index_1] 0]] 0]
    set point [nearest $grid $transition]

    set limits [dict create]
    set pins [hustl::liberty::select $cellBody group pin $data]
    foreach timing [hustl::liberty::select [lindex $pins 0 3] group timing] {
        set type [hustl::liberty::attribute [lindex $timing 3] timing_type]
        if {$type ni {setup_rising hold_rising}} continue
        set values {}
        foreach table {rise_constraint fall_constraint} {
            set groups [hustl::liberty::select [lindex $timing 3] group $table]
            if {[llength $groups] != 1} {
                error "$where: $type has no $table"
            }
            set numbers [hustl::liberty::numbers [lindex [hustl::liberty::select [lindex $groups 0 3] complex values] 0]]
            lappend values [lindex $numbers $point $point]
        }
        dict set limits $type [tcl::mathfunc::max {*}$values]
    }
    foreach type {setup_rising hold_rising} {
        if {![dict exists $limits $type]} {
            error "$where: pin $data has no $type constraint"
        }
    }
    set width ""
    set pins [hustl::liberty::select $cellBody group pin $clock]
    foreach timing [hustl::liberty::select [lindex $pins 0 3] group timing] {
        if {[hustl::liberty::attribute [lindex $timing 3] timing_type] ne "min_pulse_width"} continue
        set groups [hustl::liberty::select [lindex $timing 3] group fall_constraint]
        if {[llength $groups] != 1} {
            error "$where: the min_pulse_width of $clock has no fall_constraint"
        }
        set width [lindex [hustl::liberty::numbers [lindex [hustl::liberty::select [lindex $groups 0 3] complex values] 0]] 0 $point]
    }
    if {![string is double -strict $width]} {
        error "$where: pin $clock has no min_pulse_width table"
    }
    set setup [format %.3f [expr {ceil([dict get $limits setup_rising] * 1000.0) / 1000.0}]]
    set hold [format %.3f [expr {ceil([dict get $limits hold_rising] * 1000.0) / 1000.0}]]
    set width [format %.3f [expr {ceil($width * 1000.0) / 1000.0}]]
    return [list "\$setuphold(posedge $clock, $data, $setup, $hold);" "\$width(negedge $clock, $width);"]
}
