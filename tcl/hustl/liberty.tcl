# ----------------------------------------------------------------
# liberty.tcl   Liberty library from characterisation figures
# ----------------------------------------------------------------
namespace eval hustl::liberty {}

# ----------------------------------------------------------------
# Figures each cell must have
# ----------------------------------------------------------------

# Required entries of a .char file, derived from the cell description:
#   timing       {pin type} -> tables
#   power        {pin when} -> tables (grids)
#   input_power  {pin when} -> tables (one row)
#   capacitance  pins
#   leakage      when conditions
proc hustl::liberty::expected {cell} {
    if {[hustl::cells::get $cell kind] eq "latch"} {
        set tables {cell_fall cell_rise fall_transition rise_transition}
        set energy {rise_power fall_power}
        return [dict create \
                    timing      [dict create {D combinational} $tables {GATE_N falling_edge} $tables] \
                    power       [dict create {D {}} $energy {GATE_N {}} $energy] \
                    input_power [dict create {D GATE_N} $energy {GATE_N {}} $energy] \
                    capacitance {D GATE_N} \
                    leakage     [lmap state [hustl::sequential::leakageStates] {hustl::sequential::when {*}$state}]]
    }
    if {[hustl::cells::get $cell kind] eq "gang"} {
        return [gangExpected $cell]
    }
    set timing [dict create]
    set power [dict create]
    set inputPower [dict create]
    foreach move [hustl::cells::moves $cell] {
        set after [dict get $move after]
        set when [hustl::cells::when [dict get $move side]]
        foreach pin [dict get $move group] {
            switch -- [dict get $move kind] {
                combinational {
                    foreach direction {rise fall} {
                        dict lappend timing [list $pin combinational] cell_$direction ${direction}_transition
                    }
                    dict set power [list $pin $when] {rise_power fall_power}
                }
                three_state {
                    set direction [expr {$after ? "rise" : "fall"}]
                    set opposite [expr {$after ? "fall" : "rise"}]
                    dict lappend timing [list $pin three_state_enable] cell_$direction ${direction}_transition
                    dict lappend timing [list $pin three_state_disable] cell_$opposite
                    dict set power [list $pin $when] {rise_power fall_power}
                }
                quiet {
                    dict set inputPower [list $pin $when] {rise_power fall_power}
                }
            }
        }
    }
    foreach map {timing power} {
        dict for {key tables} [set $map] {
            dict set $map $key [lsort -unique $tables]
        }
    }
    set pins [hustl::cells::get $cell inputs]
    if {[hustl::cells::get $cell three_state] ne ""} {
        lappend pins [hustl::cells::get $cell output]
    }
    set leakage [lmap state [hustl::cells::states $cell] {hustl::cells::when $state}]
    return [dict create timing $timing power $power input_power $inputPower \
                capacitance $pins leakage $leakage]
}

# A gang has an arc from each data pin while its leg is selected and one
# from each select pin while its data alone is high, energy for both, and
# input energy of each data pin while its leg is off. The all-off state
# is in no condition.
proc hustl::liberty::gangExpected {cell} {
    set tables {cell_fall cell_rise fall_transition rise_transition}
    set energy {fall_power rise_power}
    set timing [dict create]
    set power [dict create]
    set inputPower [dict create]
    foreach leg [hustl::cells::get $cell legs] k [hustl::characterise::range [llength [hustl::cells::get $cell legs]]] {
        lassign $leg data select complement
        dict set timing [list $data combinational] $tables
        dict set power [list $data [hustl::gang::selectWhen $cell $k]] $energy
        dict set inputPower [list $data "!$select&$complement"] $energy
    }
    foreach leg [hustl::cells::get $cell legs] k [hustl::characterise::range [llength [hustl::cells::get $cell legs]]] {
        dict set timing [list [lindex $leg 1] combinational] $tables
        dict set power [list [lindex $leg 1] [hustl::gang::dataWhen $cell $k]] $energy
    }
    set leakage [lmap state [hustl::cells::states $cell] {hustl::cells::when $state}]
    return [dict create timing $timing power $power input_power $inputPower \
                capacitance [hustl::cells::get $cell inputs] leakage $leakage]
}

proc hustl::liberty::checkTable {where table rows columns} {
    if {[catch {llength $table} count] || $count != $rows} {
        error "$where: expected $rows rows"
    }
    foreach row $table {
        if {[catch {llength $row} count] || $count != $columns} {
            error "$where: expected $columns values a row"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$where: value '$value' is not a number"
            }
        }
    }
}

# Each named table of a group, present and of the grid's shape; a group of
# one row holds a plain list.
proc hustl::liberty::requireTables {path where group tables rows columns} {
    foreach table $tables {
        if {![dict exists $group $table]} {
            error "$path: table $table of $where is missing"
        }
        set values [dict get $group $table]
        if {$rows == 1} {
            set values [list $values]
        }
        checkTable "$path: $table of $where" $values $rows $columns
    }
}

proc hustl::liberty::find {list keys} {
    foreach entry $list {
        set match 1
        foreach {key value} $keys {
            if {![dict exists $entry $key] || [dict get $entry $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $entry
        }
    }
    return ""
}

# Read a .char file and check it holds every figure of its cell.
proc hustl::liberty::readChar {path corner} {
    set text [hustl::readFile $path characterisation]
    if {[catch {dict size $text}]} {
        error "$path: garbled, not a dict"
    }
    foreach key {cell corner voltage temperature netlist transitions loads
        capacitance capacitance_point leakage timing power input_power} {
        if {![dict exists $text $key]} {
            error "$path: figure $key is missing"
        }
    }
    set cell [dict get $text cell]
    if {[dict get $text corner] ne $corner} {
        error "$path: corner is [dict get $text corner], expected $corner"
    }
    set rows [llength [dict get $text transitions]]
    set columns [llength [dict get $text loads]]
    checkTable "$path: transitions" [list [dict get $text transitions]] 1 $rows
    checkTable "$path: loads" [list [dict get $text loads]] 1 $columns
    set expected [expected $cell]

    dict for {key tables} [dict get $expected timing] {
        lassign $key pin type
        set arc [find [dict get $text timing] [list pin $pin type $type]]
        if {$arc eq ""} {
            error "$path: arc $pin to [hustl::cells::get $cell output] ($type) is missing"
        }
        if {![dict exists $arc sense]} {
            error "$path: arc $pin ($type) has no timing sense"
        }
        if {[hustl::cells::get $cell kind] eq "gang"} {
            set when [hustl::gang::arcWhen $cell $pin]
            if {![dict exists $arc when] || [dict get $arc when] ne $when} {
                error "$path: arc $pin ($type) needs the condition '$when'"
            }
        }
        requireTables $path "arc $pin ($type)" $arc $tables $rows $columns
    }
    foreach {kind label} {power "internal power" input_power "input power"} {
        dict for {key tables} [dict get $expected $kind] {
            lassign $key pin when
            set group [find [dict get $text $kind] [list pin $pin when $when]]
            if {$group eq ""} {
                error "$path: $label of $pin (when '$when') is missing"
            }
            if {$kind eq "power"} {
                requireTables $path "$pin (when '$when')" $group $tables $rows $columns
            } else {
                requireTables $path "input $pin" $group $tables 1 $rows
            }
        }
    }
    foreach pin [dict get $expected capacitance] {
        foreach key {rise_capacitance fall_capacitance} {
            if {![dict exists $text capacitance $pin $key]} {
                error "$path: $key of $pin is missing"
            }
            checkTable "$path: $key of $pin" [list [list [dict get $text capacitance $pin $key]]] 1 1
        }
    }
    foreach when [dict get $expected leakage] {
        if {![dict exists $text leakage $when]} {
            error "$path: leakage at $when is missing"
        }
        checkTable "$path: leakage at $when" [list [list [dict get $text leakage $when]]] 1 1
    }
    if {[hustl::cells::get $cell kind] eq "latch"} {
        readConstraints $path $text
    }
    return $text
}

# Setup, hold and pulse width of a latch, each table of the constraint grid.
proc hustl::liberty::readConstraints {path text} {
    foreach key {constraints pulse} {
        if {![dict exists $text $key]} {
            error "$path: figure $key is missing"
        }
    }
    set constraints [dict get $text constraints]
    if {![dict exists $constraints transitions]} {
        error "$path: the constraint grid is missing"
    }
    set size [llength [dict get $constraints transitions]]
    checkTable "$path: constraint grid" [list [dict get $constraints transitions]] 1 $size
    foreach group {setup_rising hold_rising} {
        if {![dict exists $constraints $group]} {
            error "$path: $group is missing"
        }
        requireTables $path $group [dict get $constraints $group] {rise_constraint fall_constraint} $size $size
    }
    set pulse [dict get $text pulse]
    if {![dict exists $pulse table]} {
        error "$path: the pulse width table is missing"
    }
    checkTable "$path: pulse width table" [list [dict get $pulse table]] 1 $size
    if {![dict exists $pulse min_pulse_width_low]} {
        error "$path: min_pulse_width_low is missing"
    }
    checkTable "$path: min_pulse_width_low" [list [list [dict get $pulse min_pulse_width_low]]] 1 1
    if {[dict get $pulse min_pulse_width_low] <= 0} {
        error "$path: min_pulse_width_low [dict get $pulse min_pulse_width_low] ns is not positive"
    }
}

# ----------------------------------------------------------------
# Writing
# ----------------------------------------------------------------
proc hustl::liberty::number {value} {
    set text [format %.6g $value]
    if {[string match -nocase *e* $text]} {
        set text [format %.10f $value]
    }
    return $text
}

proc hustl::liberty::row {values} {
    return "\"[join [lmap value $values {number $value}] {, }]\""
}

# Lines of a table group at the given indent.
proc hustl::liberty::table {indent name template values} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    if {[llength [lindex $values 0]] == 1 && $template ne "scalar"} {
        lappend lines "$pad    values ([row $values]);"
    } else {
        set rows [lmap line $values {row $line}]
        lappend lines "$pad    values ([join $rows ", \\\n$pad            "]);"
    }
    lappend lines "$pad\}"
    return $lines
}

proc hustl::liberty::header {fileName conditions capacitancePoint netlists {pickPoint ""}} {
    lassign $capacitancePoint transition load
    set lines [list \
        "/* ----------------------------------------------------------------" \
        "   $fileName   hustl cells at [dict get $conditions name]" \
        "   ---------------------------------------------------------------- */" \
        "" \
        "/* Generated by bin/hustl liberty from the ngspice figures of" \
        "   hustl::characterise; do not edit." \
        "" \
        "   Netlists: [join $netlists {, }]." \
        "   Models: sky130A libs.tech/combined, process [dict get $conditions process]," \
        "   [number [dict get $conditions voltage]] V, [number [dict get $conditions temperature]] C." \
        "" \
        "   Inputs are driven by straight ramps whose 20-80 percent time is the" \
        "   index_1 transition, so the full ramp lasts index_1 / 0.6. Delays are" \
        "   taken at 50 percent of input and output, transitions between 20 and" \
        "   80 percent. index_2 is the load from the output to VGND. Each delay" \
        "   is that of the slowest side state allowed, and the transition at" \
        "   that grid point comes from the same state. Pins that switch" \
        "   together (S and SB of hustl_tinv) share one simulation, so their" \
        "   arcs are equal." \
        "" \
        "   three_state_enable: the output starts at the rail opposite its" \
        "   enabled level." \
        "   three_state_disable: the output carries the load to VGND and 50 kohm" \
        "   to the rail opposite its driven level. cell_rise (driven low, 50 kohm" \
        "   to VPWR) is the time from the input crossing 50 percent to the output" \
        "   rising 0.1 * VDD above its level just before the edge. cell_fall" \
        "   (driven high, 50 kohm to VGND) is the time to the output falling" \
        "   0.1 * VDD below that level. As in the kit, disable arcs carry a" \
        "   scalar transition of 0." \
        "" \
        "   Energy (pJ) is drawn from VPWR over the edge and its settling, less" \
        "   leakage and, where VPWR charges the load, less the load's C * VDD * dV," \
        "   in one internal_power group for each state of the other inputs. The" \
        "   energy of a move of S and SB appears under both pins: the enabling" \
        "   edge under the direction Y takes and the disabling edge under the" \
        "   other (0 to Z is a rise). Pin" \
        "   capacitance is the charge drawn over the swing at transition" \
        "   [number $transition] ns and load [number $load] pF, the greatest over the states in" \
        "   which the pin moves. A three-state output is driven by a source while" \
        "   off. An input pin's own internal_power is the energy of the pin moving" \
        "   while the output holds (A of hustl_tinv with S low). Leakage is drawn" \
        "   from VPWR at each legal state." \
        "" \
        "   Latch constraints are bisections of a fixed count of steps inside a" \
        "   stated bracket, with Q at the table's lightest load; rise and fall" \
        "   name the edge of D. Setup is the least time by which D at 50 percent" \
        "   may lead GATE_N rising at 50 percent and still be stored. Hold is the" \
        "   least time after that edge at which D may leave while Q stays within" \
        "   half its swing of the kept value. min_pulse_width is the shortest" \
        "   GATE_N low pulse, 50 to 50 percent, that writes 1 and the one that" \
        "   writes 0, the larger of the two, by GATE_N transition, and" \
        "   min_pulse_width_low is the largest of that table. */" \
        ""]
    if {$pickPoint eq ""} {
        return $lines
    }
    lassign $pickPoint pickTransition pickLoad
    set gang [list \
        "" \
        "   A gang's data arc holds while its leg is selected, as its when" \
        "   states. A select arc is a move of four pins (the select and" \
        "   complement of the old leg and of the new), all on ramps of index_1" \
        "   and timed from the new select, with the new leg's data high and" \
        "   every other data input low. cell_rise is Y rising as the leg is" \
        "   selected, and cell_fall is Y falling as it is left. Every edge" \
        "   starts from a held state. The side state of each arc (the other" \
        "   data inputs of a data arc, all low or all high, and the old leg of" \
        "   a select arc) is the slowest at [number $pickTransition] ns and [number $pickLoad] pF, and is" \
        "   kept over the grid. The energy of a data pin alone is its move" \
        "   while its leg is off. No condition holds the state in which no" \
        "   select is high, which is illegal. */"]
    return [concat [lrange $lines 0 end-2] [list [string range [lindex $lines end-1] 0 end-3]] $gang [list ""]]
}

proc hustl::liberty::write {corner charFiles areas outPath} {
    set conditions [hustl::characterise::corner $corner]
    set library [file rootname [file tail $outPath]]
    if {[llength $charFiles] == 0} {
        error "no characterisation given for $corner"
    }

    # figures, all on one grid
    set figures {}
    set grids ""
    set capacitancePoint ""
    set netlists {}
    foreach path $charFiles {
        set figure [readChar $path $corner]
        set cell [dict get $figure cell]
        if {![dict exists $areas $cell]} {
            error "no area given for $cell"
        }
        set grid [list [dict get $figure transitions] [dict get $figure loads]]
        if {$grids eq ""} {
            set grids $grid
        } elseif {$grid ne $grids} {
            error "$path: index grid differs from the other cells"
        }
        if {[dict get $figure voltage] != [dict get $conditions voltage] ||
            [dict get $figure temperature] != [dict get $conditions temperature]} {
            error "$path: voltage or temperature differs from corner $corner"
        }
        if {$capacitancePoint eq ""} {
            set capacitancePoint [dict get $figure capacitance_point]
        } elseif {[dict get $figure capacitance_point] != $capacitancePoint} {
            error "$path: pin capacitance is taken at another grid point than in the other cells"
        }
        lappend figures $figure
        lappend netlists [dict get $figure netlist]
    }
    lassign $grids transitions loads
    set vdd [dict get $conditions voltage]
    set index1 [row $transitions]
    set index2 [row $loads]

    # library header
    set pickPoint ""
    foreach figure $figures {
        if {[dict exists $figure pick_point]} {
            set pickPoint [dict get $figure pick_point]
        }
    }
    set lines [header [file tail $outPath] $conditions $capacitancePoint $netlists $pickPoint]
    lappend lines "library (\"$library\") \{"
    foreach {key value} [list \
        technology                    (\"cmos\") \
        delay_model                   table_lookup \
        time_unit                     \"1ns\" \
        voltage_unit                  \"1V\" \
        current_unit                  \"1mA\" \
        pulling_resistance_unit       \"1kohm\" \
        leakage_power_unit            \"1nW\" \
        capacitive_load_unit          "(1, pf)" \
        nom_process                   1 \
        nom_voltage                   [number $vdd] \
        nom_temperature               [number [dict get $conditions temperature]] \
        input_threshold_pct_rise      50 \
        input_threshold_pct_fall      50 \
        output_threshold_pct_rise     50 \
        output_threshold_pct_fall     50 \
        slew_lower_threshold_pct_rise 20 \
        slew_lower_threshold_pct_fall 20 \
        slew_upper_threshold_pct_rise 80 \
        slew_upper_threshold_pct_fall 80 \
        slew_derate_from_library      1 \
        default_max_transition        [number [lindex $transitions end]] \
        default_cell_leakage_power    0 \
        default_input_pin_cap         0 \
        default_output_pin_cap        0 \
        default_inout_pin_cap         0 \
        default_fanout_load           1 \
        ] {
        if {[string index $value 0] eq "("} {
            lappend lines "    $key $value;"
        } else {
            lappend lines "    $key : $value;"
        }
    }
    lappend lines "    voltage_map (\"VPWR\", [number $vdd]);"
    lappend lines "    voltage_map (\"VGND\", 0);"
    lappend lines "    operating_conditions (\"[dict get $conditions name]\") \{"
    lappend lines "        process     : 1;"
    lappend lines "        voltage     : [number $vdd];"
    lappend lines "        temperature : [number [dict get $conditions temperature]];"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"[dict get $conditions name]\";"

    # templates
    lappend lines "    lu_table_template (\"hustl_delay\") \{"
    lappend lines "        variable_1 : input_net_transition;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 ($index1);"
    lappend lines "        index_2 ($index2);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"hustl_energy\") \{"
    lappend lines "        variable_1 : input_transition_time;"
    lappend lines "        variable_2 : total_output_net_capacitance;"
    lappend lines "        index_1 ($index1);"
    lappend lines "        index_2 ($index2);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"hustl_input_energy\") \{"
    lappend lines "        variable_1 : input_transition_time;"
    lappend lines "        index_1 ($index1);"
    lappend lines "    \}"
    foreach figure $figures {
        if {![dict exists $figure constraints]} continue
        set grid [row [dict get $figure constraints transitions]]
        lappend lines "    lu_table_template (\"hustl_constraint\") \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        variable_2 : constrained_pin_transition;"
        lappend lines "        index_1 ($grid);"
        lappend lines "        index_2 ($grid);"
        lappend lines "    \}"
        lappend lines "    lu_table_template (\"hustl_pulse\") \{"
        lappend lines "        variable_1 : related_pin_transition;"
        lappend lines "        index_1 ($grid);"
        lappend lines "    \}"
        break
    }
    lappend lines "    lu_table_template (\"hustl_driver\") \{"
    lappend lines "        variable_1 : input_net_transition;"
    lappend lines "        variable_2 : normalized_voltage;"
    lappend lines "        index_1 ($index1);"
    lappend lines "        index_2 (\"0, 0.5, 1\");"
    lappend lines "    \}"
    lappend lines "    normalized_driver_waveform (\"hustl_driver\") \{"
    lappend lines "        driver_waveform_name : \"ramp\";"
    lappend lines "        index_1 ($index1);"
    lappend lines "        index_2 (\"0, 0.5, 1\");"
    set ramps [lmap transition $transitions {
        list 0 [expr {$transition / 0.6 / 2.0}] [expr {$transition / 0.6}]
    }]
    set rows [lmap ramp $ramps {row $ramp}]
    lappend lines "        values ([join $rows ", \\\n                "]);"
    lappend lines "    \}"

    # cells
    foreach figure $figures {
        lappend lines {*}[cellLines $figure [dict get $areas [dict get $figure cell]]]
    }
    lappend lines "\}"

    return [hustl::writeFile $outPath "[join $lines \n]\n"]
}

# A pin's capacitance, the mean of its rise and fall figures.
proc hustl::liberty::capacitanceLines {figure pin} {
    set rise [dict get $figure capacitance $pin rise_capacitance]
    set fall [dict get $figure capacitance $pin fall_capacitance]
    return [list "            capacitance : [number [expr {($rise + $fall) / 2.0}]];" \
                 "            rise_capacitance : [number $rise];" \
                 "            fall_capacitance : [number $fall];"]
}

proc hustl::liberty::cellLines {figure area} {
    set cell [dict get $figure cell]
    set description [hustl::cells::get $cell]
    set output [dict get $description output]
    set transitions [dict get $figure transitions]
    set loads [dict get $figure loads]
    set leakage [dict get $figure leakage]
    set values [dict values $leakage]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]

    set lines [list "" "    cell (\"$cell\") \{"]
    lappend lines "        area : [number $area];"
    lappend lines "        cell_leakage_power : [number $mean];"
    dict for {when value} $leakage {
        lappend lines "        leakage_power () \{" "            when : \"$when\";" \
            "            value : [number $value];" "        \}"
    }
    lappend lines "        driver_waveform_rise : \"ramp\";"
    lappend lines "        driver_waveform_fall : \"ramp\";"
    lappend lines "        pg_pin (\"VPWR\") \{" "            pg_type : primary_power;" \
        "            voltage_name : \"VPWR\";" "        \}"
    lappend lines "        pg_pin (\"VGND\") \{" "            pg_type : primary_ground;" \
        "            voltage_name : \"VGND\";" "        \}"
    set latch [expr {[dict get $description kind] eq "latch"}]
    if {$latch} {
        lappend lines "        latch (\"IQ\", \"IQ_N\") \{" \
            "            enable : \"![dict get $description clock]\";" \
            "            data_in : \"[dict get $description data]\";" "        \}"
    }

    # inputs
    foreach pin [dict get $description inputs] {
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : input;"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        lappend lines {*}[capacitanceLines $figure $pin]
        lappend lines "            max_transition : [number [lindex $transitions end]];"
        if {$latch && $pin eq [dict get $description clock]} {
            lappend lines "            clock : true;"
            lappend lines "            min_pulse_width_low : [number [dict get $figure pulse min_pulse_width_low]];"
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"$pin\";"
            lappend lines "                timing_type : min_pulse_width;"
            lappend lines {*}[table 16 fall_constraint hustl_pulse [list [dict get $figure pulse table]]]
            lappend lines "            \}"
        }
        if {$latch && $pin eq [dict get $description data]} {
            dict for {type tables} [dict get $figure constraints] {
                if {$type eq "transitions"} continue
                lappend lines "            timing () \{"
                lappend lines "                related_pin : \"[dict get $description clock]\";"
                lappend lines "                timing_type : $type;"
                foreach table {rise_constraint fall_constraint} {
                    lappend lines {*}[table 16 $table hustl_constraint [dict get $tables $table]]
                }
                lappend lines "            \}"
            }
        }
        foreach group [dict get $figure input_power] {
            if {[dict get $group pin] ne $pin} continue
            lappend lines "            internal_power () \{"
            if {[dict get $group when] ne ""} {
                lappend lines "                when : \"[dict get $group when]\";"
            }
            foreach table {rise_power fall_power} {
                lappend lines {*}[table 16 $table hustl_input_energy [list [dict get $group $table]]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }

    # output
    lappend lines "        pin (\"$output\") \{"
    lappend lines "            direction : output;"
    lappend lines "            function : \"[dict get $description liberty]\";"
    if {[dict get $description three_state] ne ""} {
        lappend lines "            three_state : \"[dict get $description three_state]\";"
        lappend lines {*}[capacitanceLines $figure $output]
    }
    lappend lines "            related_power_pin : \"VPWR\";"
    lappend lines "            related_ground_pin : \"VGND\";"
    lappend lines "            max_capacitance : [number [lindex $loads end]];"
    set expected [expected $cell]
    dict for {key tables} [dict get $expected timing] {
        lassign $key pin type
        set arc [find [dict get $figure timing] [list pin $pin type $type]]
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"$pin\";"
        lappend lines "                timing_sense : [dict get $arc sense];"
        lappend lines "                timing_type : $type;"
        if {[dict exists $arc when] && [dict get $arc when] ne ""} {
            lappend lines "                when : \"[dict get $arc when]\";"
        }
        foreach table {cell_rise rise_transition cell_fall fall_transition} {
            if {$table in $tables} {
                lappend lines {*}[table 16 $table hustl_delay [dict get $arc $table]]
            } elseif {$type eq "three_state_disable" && [string match *_transition $table]} {
                lappend lines {*}[table 16 $table scalar {{0}}]
            }
        }
        lappend lines "            \}"
    }
    dict for {key tables} [dict get $expected power] {
        lassign $key pin when
        set group [find [dict get $figure power] [list pin $pin when $when]]
        lappend lines "            internal_power () \{"
        lappend lines "                related_pin : \"$pin\";"
        if {$when ne ""} {
            lappend lines "                when : \"$when\";"
        }
        foreach table {rise_power fall_power} {
            if {$table ni $tables} continue
            lappend lines {*}[table 16 $table hustl_energy [dict get $group $table]]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}"
    lappend lines "    \}"
    return $lines
}

# ----------------------------------------------------------------
# Reading
# ----------------------------------------------------------------

# Parse Liberty text into a list of statements, each one of
#   {group NAME ARGS STATEMENTS}
#   {attribute NAME VALUE}
#   {complex NAME ARGS}
# ARGS is a list of the comma separated arguments, quotes removed.
proc hustl::liberty::parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z0-9_.+\-!&|'^*\[\]]+|[(){}:;,]} $text]
    set position 0
    set statements [statementList $tokens position]
    if {$position != [llength $tokens]} {
        error "Liberty: unexpected '[lindex $tokens $position]' at the top level"
    }
    return $statements
}

proc hustl::liberty::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

proc hustl::liberty::statementList {tokens positionVar} {
    upvar 1 $positionVar position
    set statements {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        if {![regexp {^[A-Za-z_]} $name]} {
            error "Liberty: expected a name, found '$name'"
        }
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value {}
            while {$position < [llength $tokens] && [lindex $tokens $position] ni {; \} \{}} {
                lappend value [unquote [lindex $tokens $position]]
                incr position
            }
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
            lappend statements [list attribute $name [join $value " "]]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            set current ""
            while {1} {
                if {$position >= [llength $tokens]} {
                    error "Liberty: unclosed '(' after $name"
                }
                set token [lindex $tokens $position]
                incr position
                if {$token eq ")"} break
                if {$token eq ","} {
                    lappend arguments $current
                    set current ""
                } else {
                    append current [unquote $token]
                }
            }
            if {$current ne "" || [llength $arguments]} {
                lappend arguments $current
            }
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                set body [statementList $tokens position]
                if {[lindex $tokens $position] ne "\}"} {
                    error "Liberty: group $name is not closed"
                }
                incr position
                lappend statements [list group $name $arguments $body]
            } else {
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "Liberty: expected ':' or '(' after $name, found '$next'"
        }
    }
    return $statements
}

# Statements of a given kind and name; groups may be narrowed to one argument.
proc hustl::liberty::select {statements kind name {argument ""}} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] ne $kind || [lindex $statement 1] ne $name} continue
        if {$argument ne "" && [lindex $statement 2 0] ne $argument} continue
        lappend found $statement
    }
    return $found
}

proc hustl::liberty::attribute {statements name} {
    set found [select $statements attribute $name]
    if {[llength $found] == 0} {
        return ""
    }
    return [lindex $found 0 2]
}

# Numbers of a values() or index_N() statement, as a list of rows.
proc hustl::liberty::numbers {statement} {
    set rows {}
    foreach argument [lindex $statement 2] {
        set row [split [string map {" " ""} $argument] ,]
        foreach value $row {
            if {![string is double -strict $value]} {
                error "Liberty: '$value' is not a number"
            }
        }
        lappend rows $row
    }
    return $rows
}
