# ----------------------------------------------------------------
# compare.tcl   hustl cells against the kit cells they replace
# ----------------------------------------------------------------
namespace eval hustl::compare {
    # stated point (ns, pF)
    variable transition 0.12
    variable load       0.005

    # the latch drives this many A inputs of hustl_tinv in the slice
    variable fanout 5

    # Figures of each pair. A row names the hustl pin before the kit pin,
    # and an energy row gives the when of the hustl and kit .char groups
    # and of the kit Liberty group.
    variable pairs {
        hustl_tinv {
            kit   sky130_fd_sc_hd__einvp_1
            match {A A {S and SB} TE Y Z}
            note  {S and SB move together in one simulation, so the arcs and energy of SB are those of S.}
            rows {
                area
                arc          A  A   combinational       {cell_rise cell_fall rise_transition fall_transition}
                arc          S  TE  three_state_enable  {cell_rise cell_fall rise_transition fall_transition}
                arc          S  TE  three_state_disable {cell_rise cell_fall}
                capacitance  A          A
                capacitance  S          TE
                capacitance  SB         TE
                capacitance  {S SB}     TE
                capacitance  Y          Z
                energy       A  S&!SB   A   TE    {}
                energy       S  !A      TE  !A    !A
                energy       S  A       TE  A     A
                input_energy A  !S&SB   A   !TE   {}
                leakage
            }
        }
        hustl_ginv {
            kit   sky130_fd_sc_hd__inv_1
            match {A A Y Y}
            note  {}
            rows {
                area
                arc          A  A   combinational  {cell_rise cell_fall rise_transition fall_transition}
                capacitance  A  A
                energy       A  {}  A  {}  {}
                leakage
            }
        }
        hustl_latch {
            kit   sky130_fd_sc_hd__dlxtn_1
            match {D D GATE_N GATE_N Q Q}
            note  {}
            rows {
                area
                arc          D       D       combinational  {cell_rise cell_fall rise_transition fall_transition}
                arc          GATE_N  GATE_N  falling_edge   {cell_rise cell_fall rise_transition fall_transition}
                constraint   setup_rising  {rise_constraint fall_constraint}
                constraint   hold_rising   {rise_constraint fall_constraint}
                pulse
                capacitance  D       D
                capacitance  GATE_N  GATE_N
                energy       D       {}      D       {}      {}
                energy       GATE_N  {}      GATE_N  {}      {}
                input_energy D       GATE_N  D       GATE_N  {}
                input_energy GATE_N  {}      GATE_N  {}      {}
                leakage
                arc          D       D       combinational  {cell_rise cell_fall} slice
                arc          GATE_N  GATE_N  falling_edge   {cell_rise cell_fall} slice
            }
        }
    }

    # display units: name and scale from ns, pF, pJ, nW and um2
    variable units {
        time        {ps  1000}
        capacitance {fF  1000}
        energy      {fJ  1000}
        power       {pW  1000}
        area        {um2 1}
    }

    # rows of the gang section: label and unit of each figure of the
    # select bench's compare file
    variable gangRows {
        area_um2              {"Area, cell alone"            um2}
        d_to_y_rise_ps        {"D0 to Y, rise"               ps}
        d_to_y_fall_ps        {"D0 to Y, fall"               ps}
        select_to_y_rise_ps   {"Select to Y, clean, rise"    ps}
        select_to_y_fall_ps   {"Select to Y, clean, fall"    ps}
        select_to_y_skewed_ps {"Select to Y, worst skewed"   ps}
        energy_fj             {"Energy per transition"       fJ}
    }

    # units the kit Liberty must be written in
    variable libertyUnits {
        time_unit            1ns
        leakage_power_unit   1nW
        capacitive_load_unit {1 pf}
    }
}

# ----------------------------------------------------------------
# Numbers and interpolation
# ----------------------------------------------------------------
proc hustl::compare::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Segment of an index holding x, and x's share of the way along it.
proc hustl::compare::segment {index x what} {
    set count [llength $index]
    if {$count == 0} {
        error "$what: the index is empty"
    }
    foreach value $index {
        number $value "$what: index"
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $index $k] <= [lindex $index $k-1]} {
            error "$what: the index [join $index {, }] does not rise"
        }
    }
    set first [lindex $index 0]
    set last [lindex $index end]
    if {$x < $first || $x > $last} {
        error "$what: $x lies outside the index $first to $last, and is not extrapolated"
    }
    if {$count == 1} {
        return {0 0.0}
    }
    set k 0
    while {$k < $count - 2 && $x > [lindex $index $k+1]} {
        incr k
    }
    set low [lindex $index $k]
    set high [lindex $index $k+1]
    return [list $k [expr {($x - $low) / double($high - $low)}]]
}

# Linear in one index or bilinear in two, with values in rows of index_1.
proc hustl::compare::interpolate {indices values point what} {
    if {[llength $indices] != [llength $point]} {
        error "$what: [llength $indices] indices for a point of [llength $point]"
    }
    if {[llength $indices] == 1} {
        set values [list $values]
        set indices [list {0} [lindex $indices 0]]
        set point [list 0 [lindex $point 0]]
    }
    lassign $indices index1 index2
    lassign $point x1 x2
    if {[llength $values] != [llength $index1]} {
        error "$what: [llength $values] rows for an index_1 of [llength $index1]"
    }
    foreach row $values {
        if {[llength $row] != [llength $index2]} {
            error "$what: a row of [llength $row] values for an index of [llength $index2]"
        }
        foreach value $row {
            number $value $what
        }
    }
    lassign [segment $index1 $x1 "$what, index_1"] i u
    lassign [segment $index2 $x2 "$what, index_2"] j v
    set i2 [expr {min($i + 1, [llength $index1] - 1)}]
    set j2 [expr {min($j + 1, [llength $index2] - 1)}]
    set low [expr {[lindex $values $i $j] * (1 - $v) + [lindex $values $i $j2] * $v}]
    set high [expr {[lindex $values $i2 $j] * (1 - $v) + [lindex $values $i2 $j2] * $v}]
    return [expr {$low * (1 - $u) + $high * $u}]
}

# Table at a point, each index matched to the point by its variable name.
# A table is a dict of variables, indices and values.
proc hustl::compare::at {table point what} {
    set coordinates {}
    foreach variable [dict get $table variables] {
        if {![dict exists $point $variable]} {
            error "$what: no value for the table variable $variable"
        }
        lappend coordinates [dict get $point $variable]
    }
    return [interpolate [dict get $table indices] [dict get $table values] $coordinates $what]
}

# Percent of hustl over kit, negative where hustl is the smaller.
proc hustl::compare::percent {hustl kit} {
    if {$kit == 0} {
        return "no ratio, kit is 0"
    }
    return [format %+.1f [expr {($hustl - $kit) / abs(double($kit)) * 100.0}]]
}

# ----------------------------------------------------------------
# Areas
# ----------------------------------------------------------------

# Width of one tap track (um), from the painter that draws it.
proc hustl::compare::tapTrack {} {
    if {![info exists ::hustl::paint::tapPitch]} {
        set path [hustl::path paint tiles.tcl]
        if {![file exists $path]} {
            error "painter $path is missing"
        }
        uplevel #0 [list source $path]
    }
    return $::hustl::paint::tapPitch
}


# Area of a leaf cell alone and of its tapless tile (um2). The LEF of a
# cell drawn alone holds one tap track at its left, and the tile is the
# rest of its width.
proc hustl::compare::cellAreas {path cell} {
    lassign [hustl::lefSize $path $cell] width height
    set track [tapTrack]
    set tracks [expr {$width / $track}]
    if {abs($tracks - round($tracks)) > 1e-6} {
        error "$path: width $width um of $cell is not a whole number of $track um tap tracks"
    }
    if {round($tracks) < 2} {
        error "$path: width $width um of $cell is not more than one $track um tap track"
    }
    return [dict create width $width height $height \
                alone   [expr {$width * $height}] \
                tapless [expr {($width - $track) * $height}]]
}

# ----------------------------------------------------------------
# Points
# ----------------------------------------------------------------

# Table variables at the stated point, in the names of both sources.
proc hustl::compare::point {load} {
    variable transition
    return [dict create \
                transition                   $transition \
                input_net_transition         $transition \
                input_transition_time        $transition \
                load                         $load \
                total_output_net_capacitance $load \
                related                      $transition \
                related_pin_transition       $transition \
                constrained                  $transition \
                constrained_pin_transition   $transition]
}

# The stated point must be a point of each simulated grid.
proc hustl::compare::onGrid {figures} {
    variable transition
    variable load
    set cell [dict get $figures cell]
    foreach {key value} [list transitions $transition loads $load] {
        set found 0
        foreach entry [dict get $figures $key] {
            if {[number $entry "$cell: $key"] == $value} {
                set found 1
            }
        }
        if {!$found} {
            error "$cell: $value is not one of its $key ([join [dict get $figures $key] {, }])"
        }
    }
}

# ----------------------------------------------------------------
# Characterisation figures
# ----------------------------------------------------------------
proc hustl::compare::readChar {path cell} {
    set text [hustl::readFile $path "characterisation of $cell"]
    if {[catch {dict size $text}]} {
        error "$path: garbled, not a dict"
    }
    foreach key {cell corner netlist transitions loads} {
        if {![dict exists $text $key]} {
            error "$path: figure $key of $cell is missing"
        }
    }
    if {[dict get $text cell] ne $cell} {
        error "$path: holds [dict get $text cell], expected $cell"
    }
    if {[dict get $text corner] ne "tt"} {
        error "$path: $cell is characterised at [dict get $text corner], expected tt"
    }
    set extracted build/extracted/$cell.spice
    if {[dict get $text netlist] ne $extracted} {
        error "$path: $cell was characterised from [dict get $text netlist], not from $extracted of signoff extract"
    }
    return $text
}

proc hustl::compare::charGet {figures args} {
    if {![dict exists $figures {*}$args]} {
        error "[dict get $figures cell]: [join $args { }] is missing"
    }
    return [dict get $figures {*}$args]
}

# The one entry of a .char list whose keys match.
proc hustl::compare::charFind {figures list keys what} {
    set found {}
    foreach entry [charGet $figures $list] {
        set match 1
        foreach {key value} $keys {
            if {![dict exists $entry $key] || [dict get $entry $key] ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {
        error "[dict get $figures cell]: $what is missing"
    }
    return [lindex $found 0]
}

# One figure of a .char file at a point (ns, pF, pJ, nW).
proc hustl::compare::charValue {figures reference point} {
    set cell [dict get $figures cell]
    set arguments [lassign $reference kind]
    if {$kind in {timing power input_power}} {
        set grid [list [charGet $figures transitions] [charGet $figures loads]]
    }
    switch -- $kind {
        timing {
            lassign $arguments pin type table
            set what "$table of arc $pin ($type)"
            set arc [charFind $figures timing [list pin $pin type $type] "arc $pin ($type)"]
            if {![dict exists $arc $table]} {
                error "$cell: $what is missing"
            }
            return [at [dict create variables {transition load} indices $grid values [dict get $arc $table]] \
                        $point "$cell: $what"]
        }
        power - input_power {
            lassign $arguments pin when table
            if {$kind eq "power"} {
                set what "internal power of $pin when '$when'"
                set axes [dict create variables {transition load} indices $grid]
            } else {
                set what "input power of $pin when '$when'"
                set axes [dict create variables transition indices [lrange $grid 0 0]]
            }
            set group [charFind $figures $kind [list pin $pin when $when] $what]
            if {![dict exists $group $table]} {
                error "$cell: $table of $what is missing"
            }
            return [at [dict set axes values [dict get $group $table]] $point "$cell: $table of $what"]
        }
        capacitance {
            set sum 0.0
            foreach pin [lindex $arguments 0] {
                foreach key {rise_capacitance fall_capacitance} {
                    set value [charGet $figures capacitance $pin $key]
                    set sum [expr {$sum + [number $value "$cell: $key of $pin"] / 2.0}]
                }
            }
            return $sum
        }
        constraint {
            lassign $arguments group table
            set grid [charGet $figures constraints transitions]
            foreach variable {related constrained} {
                if {[lsearch -real $grid [dict get $point $variable]] < 0} {
                    error "$cell: [dict get $point $variable] ns is not on the constraint grid ([join $grid {, }])"
                }
            }
            set values [charGet $figures constraints $group $table]
            return [at [dict create variables {related constrained} indices [list $grid $grid] values $values] \
                        $point "$cell: $table of $group"]
        }
        pulse {
            set grid [charGet $figures pulse transitions]
            if {[lsearch -real $grid [dict get $point related]] < 0} {
                error "$cell: [dict get $point related] ns is not on the pulse width grid ([join $grid {, }])"
            }
            return [at [dict create variables related indices [list $grid] values [charGet $figures pulse table]] \
                        $point "$cell: min_pulse_width table"]
        }
        leakage {
            return [mean [charGet $figures leakage] "$cell: leakage"]
        }
        default {
            error "unknown .char figure $kind"
        }
    }
}

proc hustl::compare::mean {byState what} {
    if {[dict size $byState] == 0} {
        error "$what: no state"
    }
    set sum 0.0
    dict for {state value} $byState {
        set sum [expr {$sum + [number $value "$what at $state"]}]
    }
    return [expr {$sum / [dict size $byState]}]
}

# ----------------------------------------------------------------
# Kit Liberty
# ----------------------------------------------------------------

# The library's header and one cell's group, each cut out as text before
# parsing, because the whole kit library is too large to parse.
proc hustl::compare::kitLiberty {path cell} {
    variable libertyUnits
    set text [hustl::readFile $path "kit Liberty"]
    if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
        error "$path: no cell group"
    }
    set header [hustl::liberty::parse "[string range $text 0 [lindex $first 0]]\}"]
    set library [lindex [hustl::liberty::select $header group library] 0 3]
    if {$library eq ""} {
        error "$path: no library group"
    }
    foreach {name unit} $libertyUnits {
        set found [hustl::liberty::attribute $library $name]
        if {$found eq ""} {
            set found [lindex [hustl::liberty::select $library complex $name] 0 2]
        }
        set found [lmap part $found {expr {[string is double -strict $part] ? [format %g $part] : $part}}]
        if {![string equal -nocase $found $unit]} {
            error "$path: $name is '$found', expected '$unit'"
        }
    }
    set templates [dict create]
    foreach kind {lu_table_template power_lut_template} {
        foreach group [hustl::liberty::select $library group $kind] {
            set body [lindex $group 3]
            set variables {}
            foreach name {variable_1 variable_2 variable_3} {
                set variable [hustl::liberty::attribute $body $name]
                if {$variable ne ""} {
                    lappend variables $variable
                }
            }
            dict set templates [lindex $group 2 0] [dict create variables $variables body $body]
        }
    }

    set pattern "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    if {![regexp -indices $pattern $text opening]} {
        error "$path: kit Liberty has no cell $cell"
    }
    set depth 0
    set close -1
    foreach brace [regexp -all -indices -inline {[{}]} [string range $text [lindex $opening 1] end]] {
        set position [expr {[lindex $brace 0] + [lindex $opening 1]}]
        if {[string index $text $position] eq "\{"} {
            incr depth
        } elseif {[incr depth -1] == 0} {
            set close $position
            break
        }
    }
    if {$close < 0} {
        error "$path: cell $cell is not closed"
    }
    set group [hustl::liberty::parse [string range $text [lindex $opening 0] $close]]
    return [dict create path $path cell $cell body [lindex $group 0 3] templates $templates]
}

# The one group of a kind whose attributes match. An empty value asks
# for the attribute to be absent.
proc hustl::compare::libertyFind {statements kind name attributes what} {
    set found {}
    foreach group [hustl::liberty::select $statements group $kind $name] {
        set body [lindex $group 3]
        set match 1
        foreach {key value} $attributes {
            set have [hustl::liberty::attribute $body $key]
            if {$key eq "timing_type" && $have eq ""} {
                set have combinational
            }
            if {$have ne $value} {
                set match 0
            }
        }
        if {$match} {
            lappend found $body
        }
    }
    if {[llength $found] != 1} {
        error "$what: found [llength $found] groups, expected one"
    }
    return [lindex $found 0]
}

# A table group as a dict of variables, indices and values. A table's own
# index overrides its template's.
proc hustl::compare::libertyTable {liberty body name what} {
    set groups [hustl::liberty::select $body group $name]
    if {[llength $groups] != 1} {
        error "$what: table $name is missing"
    }
    lassign [lindex $groups 0] - - arguments table
    set template [lindex $arguments 0]
    if {![dict exists $liberty templates $template]} {
        error "$what: template '$template' of $name is not in the library"
    }
    set variables [dict get $liberty templates $template variables]
    set indices {}
    foreach variable $variables number {1 2 3} {
        if {$variable eq ""} break
        set index [hustl::liberty::select $table complex index_$number]
        if {[llength $index] == 0} {
            set index [hustl::liberty::select [dict get $liberty templates $template body] complex index_$number]
        }
        if {[llength $index] == 0} {
            error "$what: $name has no index_$number"
        }
        if {[catch {hustl::liberty::numbers [lindex $index 0]} rows]} {
            error "$what: index_$number of $name: $rows"
        }
        lappend indices [lindex $rows 0]
    }
    set values [hustl::liberty::select $table complex values]
    if {[llength $values] != 1} {
        error "$what: $name has no values"
    }
    if {[catch {hustl::liberty::numbers [lindex $values 0]} rows]} {
        error "$what: values of $name: $rows"
    }
    if {[llength $variables] == 1} {
        set rows [lindex $rows 0]
    }
    return [dict create variables $variables indices $indices values $rows]
}

proc hustl::compare::libertyPin {liberty pin} {
    set where "[dict get $liberty path]: [dict get $liberty cell]"
    return [libertyFind [dict get $liberty body] pin $pin {} "$where, pin $pin"]
}

proc hustl::compare::libertyNumber {body name what} {
    set value [hustl::liberty::attribute $body $name]
    if {$value eq ""} {
        error "$what: $name is missing"
    }
    return [number $value "$what: $name"]
}

# One figure of the kit Liberty at a point (ns, pF, pJ, nW).
proc hustl::compare::libertyValue {liberty reference point} {
    set cell [dict get $liberty cell]
    set where "[dict get $liberty path]: $cell"
    set arguments [lassign $reference kind]
    switch -- $kind {
        area {
            return [libertyNumber [dict get $liberty body] area $where]
        }
        timing {
            lassign $arguments output pin type table
            set what "$where, arc $pin to $output ($type)"
            set arc [libertyFind [libertyPin $liberty $output] timing {} \
                         [list related_pin $pin timing_type $type] $what]
            return [at [libertyTable $liberty $arc $table $what] $point "$what, $table"]
        }
        power {
            lassign $arguments output pin when table
            set what "$where, internal power of $output from $pin when '$when'"
            set group [libertyFind [libertyPin $liberty $output] internal_power {} \
                           [list related_pin $pin when $when] $what]
            return [at [libertyTable $liberty $group $table $what] $point "$what, $table"]
        }
        input_power {
            lassign $arguments pin when table
            set what "$where, input power of $pin when '$when'"
            set group [libertyFind [libertyPin $liberty $pin] internal_power {} \
                           [list related_pin "" when $when] $what]
            return [at [libertyTable $liberty $group $table $what] $point "$what, $table"]
        }
        capacitance {
            set sum 0.0
            foreach pin [lindex $arguments 0] {
                set sum [expr {$sum + [libertyNumber [libertyPin $liberty $pin] capacitance "$where, pin $pin"]}]
            }
            return $sum
        }
        constraint {
            lassign $arguments pin clock type table
            set what "$where, $type of $pin"
            set group [libertyFind [libertyPin $liberty $pin] timing {} \
                           [list related_pin $clock timing_type $type] $what]
            return [at [libertyTable $liberty $group $table $what] $point "$what, $table"]
        }
        pulse {
            lassign $arguments pin table
            set what "$where, min_pulse_width of $pin"
            set group [libertyFind [libertyPin $liberty $pin] timing {} \
                           [list related_pin $pin timing_type min_pulse_width] $what]
            return [at [libertyTable $liberty $group $table $what] $point "$what, $table"]
        }
        leakage {
            set byState [dict create]
            foreach group [hustl::liberty::select [dict get $liberty body] group leakage_power] {
                set body [lindex $group 3]
                dict set byState [hustl::liberty::attribute $body when] \
                    [libertyNumber $body value "$where, leakage_power"]
            }
            return [mean $byState "$where, leakage_power"]
        }
        default {
            error "unknown Liberty figure $kind"
        }
    }
}

# ----------------------------------------------------------------
# Gangs on the select bench
# ----------------------------------------------------------------

# The select bench is sourced for its cells, figure names and stimulus,
# so that the report states the bench's own numbers.
proc hustl::compare::selectBench {} {
    if {![namespace exists ::select]} {
        set path [hustl::path benches select.tcl]
        if {![file exists $path]} {
            error "select bench $path is missing"
        }
        uplevel #0 [list source $path]
    }
}

# Figures of the compare file by cell and figure as {hustl kit}, and
# the command named in its header.
proc hustl::compare::readGangs {path} {
    selectBench
    set header cell,figure,hustl,kit
    set cells [dict keys $::select::cells]
    set names $::select::figureNames
    set text [hustl::readFile $path "gang figures"]
    set command ""
    set seen 0
    set figures [dict create]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            regexp {^# Written by (.+); do not edit\.$} $line - command
            continue
        }
        if {!$seen} {
            if {$line ne $header} {
                error "$path line $lineNumber: header '$line' is not '$header'"
            }
            set seen 1
            continue
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != 4} {
            error "$path line $lineNumber: [llength $fields] fields for the 4 columns $header"
        }
        lassign $fields cell figure hustl kit
        if {$cell ni $cells} {
            error "$path line $lineNumber: '$cell' is not a gang ([join $cells {, }])"
        }
        if {$figure ni $names} {
            error "$path line $lineNumber: '$figure' is not a figure of the bench"
        }
        foreach value [list $hustl $kit] side {hustl kit} {
            number $value "$path line $lineNumber: $side $figure of $cell"
            if {$value <= 0} {
                error "$path line $lineNumber: $side $figure of $cell is $value, not positive"
            }
        }
        if {[dict exists $figures $cell $figure]} {
            error "$path line $lineNumber: $figure of $cell is given twice"
        }
        dict set figures $cell $figure [list $hustl $kit]
    }
    if {!$seen} {
        error "$path has no header line"
    }
    if {$command eq ""} {
        error "$path does not name the command that wrote it"
    }
    foreach cell $cells {
        if {![dict exists $figures $cell]} {
            error "$path has no row for $cell"
        }
        foreach figure $names {
            if {![dict exists $figures $cell $figure]} {
                error "$path has no $figure of $cell"
            }
        }
    }
    return [dict create command $command figures $figures]
}

# A path under the project as the project names it.
proc hustl::compare::relative {path} {
    set root [file split [hustl::root]]
    set parts [file split [file normalize $path]]
    if {[lrange $parts 0 [llength $root]-1] eq $root} {
        return [file join {*}[lrange $parts [llength $root] end]]
    }
    return $path
}

# Tapless area of every gang from its LEF (um2). The area of the compare
# file must be that of the same LEF, to the file's four decimals, so that
# a compare file older than the LEFs is caught here.
proc hustl::compare::gangAreas {gangs lefFolder} {
    set tapless [dict create]
    dict for {cell figures} [dict get $gangs figures] {
        set areas [cellAreas [file join $lefFolder $cell.lef] $cell]
        set listed [lindex [dict get $figures area_um2] 0]
        set drawn [dict get $areas alone]
        if {[format %.4f $listed] ne [format %.4f $drawn]} {
            error "the gang compare file gives $listed um2 for $cell and its LEF\
                   [format %.4f $drawn] um2 ([dict get $areas width] x [dict get $areas height] um);\
                   run `[dict get $gangs command]` again"
        }
        dict set tapless $cell [dict get $areas tapless]
    }
    return $tapless
}

# Rows in the bench's order of cells and figures, with the tapless area
# after the area of the cell alone.
proc hustl::compare::gangTable {figures tapless} {
    variable gangRows
    selectBench
    set lines {}
    foreach cell [dict keys $::select::cells] {
        foreach figure $::select::figureNames {
            if {![dict exists $gangRows $figure]} {
                error "figure $figure has no row label"
            }
            lassign [dict get $gangRows $figure] label unit
            set format [expr {$unit eq "um2" ? "%.3f" : "%.2f"}]
            lassign [dict get $figures $cell $figure] hustl kit
            lappend lines [list $cell $label $unit [format $format $hustl] [format $format $kit] \
                               [percent $hustl $kit]]
            if {$figure eq "area_um2"} {
                set area [dict get $tapless $cell]
                lappend lines [list $cell "Area, tapless tile" $unit [format $format $area] \
                                   [format $format $kit] [percent $area $kit]]
            }
        }
    }
    return [table {Cell Figure Unit hustl "kit gang" "hustl against kit (%)"} $lines 2]
}

# Section of the report on the gangs. The bench's point must be the
# report's stated point.
proc hustl::compare::gangSection {path lefFolder number} {
    variable transition
    variable load
    selectBench
    set dataTransition [expr {$::select::dataTransition * 1e9}]
    set dataLoad [expr {$::select::compareLoad * 1e12}]
    if {abs($dataTransition - $transition) > 1e-9 || abs($dataLoad - $load) > 1e-9} {
        error "the select bench compares at [format %g $dataTransition] ns and [format %g $dataLoad] pF,\
               not at the stated $transition ns and $load pF"
    }
    set gangs [readGangs $path]
    set tapless [gangAreas $gangs $lefFolder]
    set counts [lmap {cell count} $::select::cells {string cat $count " for " $cell}]
    set lines [list "## $number. hustl gangs against kit gangs" "" \
        "Each gang cell is set beside its kit gang, G $::select::kitTinv on one node followed by one\
         $::select::kitInv, as the kit build wires them (G is [join [lrange $counts 0 end-1] {, }]\
         and [lindex $counts end]). Both come from \`signoff extract\` and run on one deck of the select bench\
         (benches/select.tcl) at tt with the kit's combined models, in one ngspice process.\
         The figures were made by \`[dict get $gangs command]\` and are read from [relative $path]." \
        "" \
        "The hustl area of the cell alone is the SIZE of the gang's LEF macro, which holds one tap track\
         at its left, and the tapless tile is that SIZE less one tap track of [tapTrack] um in width.\
         The kit area is the sum of the SIZE of its G $::select::kitTinv and one $::select::kitInv\
         in the kit LEF, and both hustl areas are set against it.\
         D0 to Y is taken with input 0 selected and the other inputs off with D low, D0 a straight ramp of\
         $transition ns from 20 to 80 percent and [format %g [expr {$load * 1e3}]] fF on Y, from D0 at 50 percent\
         to Y at 50 percent. Select to Y is the bench's clean move (S and SB of the old and the new input\
         together, [format %g [expr {$::select::ramp * 1e12}]] ps ramps, old and new data opposite) at the same\
         load, from the new select at 50 percent to the last crossing of Y. The skewed figure is the worst of the\
         early, late and SB-late moves over both edges. The kit gang has no SB, so its SB-late move is its clean move,\
         and so is that of hustl_tagmux, whose T and TB are each the select of one input and the complement of\
         the other.\
         Energy per transition is VDD times the charge drawn from VPWR from\
         [format %g [expr {$::select::from * 1e9}]] to [format %g [expr {$::select::to * 1e9}]] ns\
         (D0 starts to move at [format %g [expr {$::select::start * 1e9}]] ns), less the leakage over that\
         window, as the mean of the D0 rise and the D0 fall. It includes the charge into the load.\
         The data and select sources are ideal and are counted on neither build.\
         The percent column is (hustl - kit) / |kit|, as in the other sections. The figures are given in the\
         following table." \
        "" [gangTable [dict get $gangs figures] $tapless]]
    return $lines
}

# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

# Rows of a pair, each a dict of label, quantity, point and the figure
# in the .char files (hustl and kit) and in the kit Liberty.
proc hustl::compare::rows {cell} {
    variable pairs
    if {![dict exists $pairs $cell]} {
        error "no kit cell is paired with $cell"
    }
    set kit [dict get $pairs $cell kit]
    set output [hustl::cells::get $cell output]
    set kitOutput [hustl::cells::get $kit output]
    set rows {}
    set spec [dict get $pairs $cell rows]
    while {[llength $spec]} {
        set spec [lassign $spec kind]
        switch -- $kind {
            area {
                lappend rows [row "Area, cell alone" area stated {area alone} {area} {area}]
                lappend rows [row "Area, tapless tile" area stated {area tapless} {area} {area}]
            }
            leakage {
                lappend rows [row "Leakage, mean over states" power stated {leakage} {leakage} {leakage}]
            }
            arc {
                set spec [lassign $spec pin kitPin type tables]
                set point stated
                if {[lindex $spec 0] eq "slice"} {
                    set spec [lassign $spec point]
                }
                set name [dict get {combinational "" falling_edge "" three_state_enable " enable"
                    three_state_disable " disable"} $type]
                foreach table $tables {
                    lappend rows [row "$pin to $output$name, $table" time $point \
                                      [list timing $pin $type $table] [list timing $kitPin $type $table] \
                                      [list timing $kitOutput $kitPin $type $table]]
                }
            }
            capacitance {
                set spec [lassign $spec pins kitPins]
                lappend rows [row "Capacitance [join $pins { + }]" capacitance stated \
                                  [list capacitance $pins] [list capacitance $kitPins] [list capacitance $kitPins]]
            }
            energy - input_energy {
                set spec [lassign $spec pin when kitPin kitWhen libertyWhen]
                set condition [expr {$when eq "" ? "" : " when $when"}]
                foreach table {rise_power fall_power} {
                    if {$kind eq "energy"} {
                        lappend rows [row "Energy $pin to $output$condition, $table" energy stated \
                                          [list power $pin $when $table] [list power $kitPin $kitWhen $table] \
                                          [list power $kitOutput $kitPin $libertyWhen $table]]
                    } else {
                        lappend rows [row "Input energy $pin$condition, $table" energy stated \
                                          [list input_power $pin $when $table] \
                                          [list input_power $kitPin $kitWhen $table] \
                                          [list input_power $kitPin $libertyWhen $table]]
                    }
                }
            }
            constraint {
                set spec [lassign $spec type tables]
                set data [hustl::cells::get $cell data]
                set clock [hustl::cells::get $cell clock]
                set name [dict get {setup_rising Setup hold_rising Hold} $type]
                foreach table $tables {
                    set direction [lindex [split $table _] 0]
                    lappend rows [row "$name, $data $direction" time stated \
                                      [list constraint $type $table] [list constraint $type $table] \
                                      [list constraint [hustl::cells::get $kit data] [hustl::cells::get $kit clock] $type $table]]
                }
            }
            pulse {
                set clock [hustl::cells::get $cell clock]
                lappend rows [row "Minimum pulse width, $clock low" time stated \
                                  {pulse} {pulse} [list pulse [hustl::cells::get $kit clock] fall_constraint]]
            }
            default {
                error "pair $cell: unknown row kind $kind"
            }
        }
    }
    return $rows
}

proc hustl::compare::row {label quantity point hustl kit liberty} {
    return [dict create label $label quantity $quantity point $point hustl $hustl kit $kit liberty $liberty]
}

# ----------------------------------------------------------------
# Report
# ----------------------------------------------------------------

# Values of every row of a pair. Sources holds the paths hustl_char,
# kit_char, hustl_lef, kit_lef and liberty, and loads the load of each point.
proc hustl::compare::pair {cell sources loads} {
    variable pairs
    set kit [dict get $pairs $cell kit]
    set hustlFigures [readChar [dict get $sources hustl_char] $cell]
    set kitFigures [readChar [dict get $sources kit_char] $kit]
    onGrid $hustlFigures
    onGrid $kitFigures
    set liberty [kitLiberty [dict get $sources liberty] $kit]
    set areas [cellAreas [dict get $sources hustl_lef] $cell]
    set kitArea [hustl::lefArea [dict get $sources kit_lef] $kit]

    set results {}
    foreach row [rows $cell] {
        if {![dict exists $loads [dict get $row point]]} {
            error "pair $cell: no load given for the [dict get $row point] point"
        }
        set point [point [dict get $loads [dict get $row point]]]
        if {[lindex [dict get $row hustl] 0] eq "area"} {
            set hustl [dict get $areas [lindex [dict get $row hustl] 1]]
            set simulated $kitArea
        } else {
            set hustl [charValue $hustlFigures [dict get $row hustl] $point]
            set simulated [charValue $kitFigures [dict get $row kit] $point]
        }
        set shipped [libertyValue $liberty [dict get $row liberty] $point]
        lappend results [dict merge $row [dict create values [list $hustl $simulated $shipped]]]
    }

    # states whose simulated leakage is below zero, for a note under the table
    set negative {}
    foreach figures [list $hustlFigures $kitFigures] {
        dict for {state value} [charGet $figures leakage] {
            if {$value < 0} {
                lappend negative "$state of [dict get $figures cell] ([show $value power] pW)"
            }
        }
    }
    return [dict create cell $cell kit $kit rows $results negative $negative \
                height [dict get $areas height] \
                netlists [list [dict get $hustlFigures netlist] [dict get $kitFigures netlist]]]
}

proc hustl::compare::show {value quantity} {
    variable units
    lassign [dict get $units $quantity] unit scale
    set decimals [expr {$quantity eq "area" ? 3 : 2}]
    return [format %.${decimals}f [expr {$value * $scale}]]
}

# A Markdown table with every column padded to its widest cell. The
# first LEFT columns are aligned left and the others right.
proc hustl::compare::table {header rows {left 1}} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {$cell eq ""} {
                error "table row '[lindex $row 0]' has a blank cell"
            }
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths index [hustl::characterise::range [llength $widths]] {
            lappend cells [format [expr {$index < $left ? "%-*s" : "%*s"}] $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
        if {$row eq $header} {
            set rule {}
            foreach width $widths index [hustl::characterise::range [llength $widths]] {
                set dashes [string repeat - [expr {$width - 1}]]
                lappend rule [expr {$index < $left ? ":$dashes" : "$dashes:"}]
            }
            lappend lines "| [join $rule { | }] |"
        }
    }
    return [join $lines \n]
}

proc hustl::compare::figureTable {results point} {
    variable units
    set lines {}
    foreach result [dict get $results rows] {
        if {[dict get $result point] ne $point} continue
        set quantity [dict get $result quantity]
        lassign [dict get $result values] hustl simulated shipped
        lappend lines [list [dict get $result label] [lindex [dict get $units $quantity] 0] \
                           [show $hustl $quantity] [show $simulated $quantity] [show $shipped $quantity] \
                           [percent $hustl $simulated]]
    }
    return [table {Figure Unit "hustl simulated" "kit simulated" "kit Liberty" "hustl against kit (%)"} $lines]
}

# Paths of a pair's sources under the project's build folders.
proc hustl::compare::sources {cell options} {
    variable pairs
    set kit [dict get $pairs $cell kit]
    return [dict create \
                hustl_char [file join [dict get $options char] $cell $cell.char] \
                kit_char   [file join [dict get $options kitchar] $kit $kit.char] \
                hustl_lef  [file join [dict get $options lef] $cell.lef] \
                kit_lef    [dict get $options kitlef] \
                liberty    [dict get $options liberty]]
}

proc hustl::compare::defaults {} {
    set kit [file join [hustl::characterise::pdk] sky130A libs.ref sky130_fd_sc_hd]
    return [dict create \
                char    [hustl::path build char tt] \
                kitchar [hustl::path build char kit tt] \
                lef     [hustl::path build lef] \
                kitlef  [file join $kit lef sky130_fd_sc_hd.lef] \
                liberty [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
                gangs   [hustl::path benches gang_compare.csv] \
                out     [hustl::path reports kit_compare.md]]
}

# Heights of the hustl cells as their LEF macros give them, with the
# met1 tracks where the height is a whole number of them.
proc hustl::compare::heightText {results} {
    set byHeight [dict create]
    foreach result $results {
        dict lappend byHeight [format %.2f [dict get $result height]] [dict get $result cell]
    }
    set parts {}
    dict for {height cells} $byHeight {
        set tracks [expr {$height / $::hustl::widths::trackPitch}]
        set text "$height um tall"
        if {abs($tracks - round($tracks)) < 1e-6} {
            append text " ([expr {round($tracks)}] met1 tracks of $::hustl::widths::trackPitch um)"
        }
        if {[dict size $byHeight] == 1} {
            return "The hustl cells are $text, as their LEF macros give."
        }
        lappend parts "[join $cells {, }] [expr {[llength $cells] == 1 ? "is" : "are"}] $text"
    }
    return "By their LEF macros, [join $parts {, and }]."
}

# The whole report as text, headed by the command that made it.
proc hustl::compare::report {options command} {
    variable pairs
    variable transition
    variable load
    variable fanout
    set conditions [hustl::characterise::corner tt]

    # slice load from the A pin of hustl_tinv
    set tinv [readChar [file join [dict get $options char] hustl_tinv hustl_tinv.char] hustl_tinv]
    set pinA [charValue $tinv {capacitance A} {}]
    set loads [dict create stated $load slice [expr {$fanout * $pinA}]]
    set grid [lmap key {transitions loads} {join [dict get $tinv $key] {, }}]

    set results {}
    foreach cell [dict keys $pairs] {
        lappend results [pair $cell [sources $cell $options] $loads]
    }

    set lines [list \
        "<!-- Generated by bin/hustl compare (tcl/hustl/compare.tcl); do not edit. -->" \
        "" \
        "# HUSTL cells against the kit cells they replace" \
        "" \
        "This report was made by \`$command\`. \`make kit-compare\` extracts and characterises the kit cells and then runs that command." \
        "" \
        "## 1. Bench" \
        "" \
        "Each hustl cell is set beside the sky130_fd_sc_hd cell it replaces in the slice.\
         Both netlists of every pair were written by \`signoff extract\` under build/extracted/,\
         and both went through the same characteriser (\`hustl characterise\`) at tt\
         ([dict get $conditions name], process [dict get $conditions process], [dict get $conditions voltage] V,\
         [dict get $conditions temperature] C). The bulk pins VPB and VNB of the kit cells are tied to VPWR and VGND.\
         The netlists are listed in the following table." \
        "" \
        [table {"hustl cell" "hustl netlist" "kit cell" "kit netlist"} [lmap result $results {
            list [dict get $result cell] [lindex [dict get $result netlists] 0] \
                [dict get $result kit] [lindex [dict get $result netlists] 1]
        }]] \
        "" \
        "The kit Liberty column holds the kit's shipped tables\
         ([file tail [dict get $options liberty]]) read at the same point. It is not a measurement made here,\
         and the kit's own bench may define a figure differently, the disable delays and the energy in particular." \
        "" \
        "## 2. Figures" \
        "" \
        "Delays, transitions and internal energy are taken at input transition $transition ns and load $load pF.\
         The simulated grid holds that point exactly (transitions [lindex $grid 0] ns, loads [lindex $grid 1] pF),\
         and the kit Liberty value is interpolated bilinearly in the kit's own table at that point.\
         Setup and hold are taken where the GATE_N and D transitions are both $transition ns,\
         a point of the simulated constraint grid, and are interpolated in the kit's constraint tables.\
         The minimum pulse width of GATE_N low is the min_pulse_width table at a GATE_N transition of $transition ns, interpolated in the\
         kit's min_pulse_width table. Pin capacitance is the mean of the rise and fall figures, energy is the\
         internal energy of one transition, and leakage is the mean over the legal states.\
         The percent column is (hustl - kit) / |kit| of the two simulated figures,\
         so a negative figure means that the hustl cell is faster, smaller or draws less." \
        "" \
        "Every hustl leaf cell is drawn alone with one tap track of [tapTrack] um at its left, and the SIZE\
         of its LEF macro includes that track. The slice places the tapless tiles with one tap track before\
         each element. The kit cells carry no tap, because sky130_fd_sc_hd places its taps as separate\
         tapvpwrvgnd cells. Each hustl cell is therefore given two areas. The cell alone is the SIZE of its LEF\
         macro, and the tapless tile is the LEF width less one tap track, times the LEF height. Both are set\
         against the SIZE of the kit cell's LEF macro, and the kit Liberty column gives the kit's Liberty area.\
         [heightText $results] The kit cells sit on the 2.72 um rows of sky130_fd_sc_hd."]

    set section 2
    foreach result $results {
        set cell [dict get $result cell]
        set kit [dict get $result kit]
        lappend lines "" "## [incr section]. $cell against $kit" ""
        set matched {}
        foreach {ours theirs} [dict get $pairs $cell match] {
            if {$ours ne $theirs} {
                lappend matched "$theirs of the kit cell stands against $ours"
            }
        }
        set intro "The figures of $cell and $kit are given in the following table."
        if {[llength $matched]} {
            set sentence [join $matched {, and }]
            append intro " [string toupper [string index $sentence 0]][string range $sentence 1 end]."
        }
        if {[dict get $pairs $cell note] ne ""} {
            append intro " [dict get $pairs $cell note]"
        }
        lappend lines $intro "" [figureTable $result stated]
        if {[llength [dict get $result negative]]} {
            lappend lines "" "Note that the simulated leakage is below zero at [join [dict get $result negative] {, and at }].\
                The leakage row gives the mean over the states as characterised."
        }
        if {$cell eq "hustl_latch"} {
            set slice [dict get $loads slice]
            lappend lines "" \
                "In the slice the latch drives the A inputs of $fanout hustl_tinv cells,\
                 a load of $fanout x [show $pinA capacitance] fF = [show $slice capacitance] fF\
                 (the A pin capacitance of hustl_tinv at tt). The delays into that load at input transition $transition ns\
                 are interpolated bilinearly in the simulated tables and in the kit Liberty, and are given in the following table." \
                "" [figureTable $result slice]
        }
    }
    lappend lines "" {*}[gangSection [dict get $options gangs] [dict get $options lef] [incr section]]
    return "[join $lines \n]\n"
}
