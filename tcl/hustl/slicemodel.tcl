# ----------------------------------------------------------------
# slicemodel.tcl   Verilog models of the slice and word cells
# ----------------------------------------------------------------
namespace eval hustl::slicemodel {
    variable tagCell   hustl_tagmux
    variable latchCell hustl_latch
}

# ----------------------------------------------------------------
# Latch delay
# ----------------------------------------------------------------
# Transport delay of every latch output (ns): the least multiple of
# 0.1 ns above the window's longest pulse plus its skew.
proc hustl::slicemodel::latchDelay {{path ""}} {
    return [delayOf [window $path]]
}

proc hustl::slicemodel::window {{path ""}} {
    if {$path eq ""} {
        set path [hustl::path benches race_window.txt]
    }
    return [hustl::slice::readWindow $path]
}

proc hustl::slicemodel::delayOf {window} {
    set longest [expr {([dict get $window longest_ps] + [dict get $window skew_ps]) / 100.0}]
    return [format %.1f [expr {(floor($longest + 1e-9) + 1) / 10.0}]]
}

# ----------------------------------------------------------------
# Element table
# ----------------------------------------------------------------
# The table in slice.tcl is read here rather than trusted, because a
# wrong entry would still give a model that compiles.
proc hustl::slicemodel::check {models} {
    variable tagCell
    set elements $hustl::slice::elements
    if {[catch {llength $elements} count] || $count == 0 || $count % 3 != 0} {
        error "the slice's element table is not a list of element, cell and inputs"
    }

    set expected 0
    foreach {element cell inputs} $elements {
        if {$element ne $expected} {
            error "the slice's element table gives element '$element' where $expected belongs"
        }
        incr expected
    }

    set nets $hustl::slice::dataInputs
    foreach element [hustl::slice::elementList] {
        lappend nets Q$element
    }
    foreach output $hustl::slice::dataOutputs {
        if {$output ni $nets || $output in $hustl::slice::dataInputs} {
            error "slice output $output is not the output of an element"
        }
    }

    foreach {element cell inputs} $elements {
        if {[catch {hustl::cells::get $cell} description]} {
            error "element $element: $description"
        }
        if {[dict get $description kind] ne "gang" || $cell eq $tagCell} {
            error "element $element: $cell is not a ganged multiplexer"
        }
        set legs [llength [dict get $description legs]]
        if {[llength $inputs] != $legs} {
            error "element $element: $cell takes $legs inputs, the table gives [llength $inputs]"
        }
        foreach input $inputs {
            if {$input ni $nets} {
                error "element $element: input $input is neither a data input nor a latch output"
            }
        }
    }

    foreach cell [cells] {
        set path [file join $models $cell.v]
        if {![file readable $path]} {
            error "$cell has no model [hustl::characterise::relative $path]"
        }
    }
}

# Cells that the slice instantiates, sorted.
proc hustl::slicemodel::cells {} {
    variable tagCell
    variable latchCell
    set cells [list $tagCell $latchCell]
    foreach element [hustl::slice::elementList] {
        lappend cells [hustl::slice::mux $element]
    }
    return [lsort -unique $cells]
}

# ----------------------------------------------------------------
# Text
# ----------------------------------------------------------------
# One instance, its pins connected by name; every port of the cell must
# be given exactly once.
proc hustl::slicemodel::instance {cell name pins} {
    set ports [hustl::cells::get $cell ports]
    if {[lsort [dict keys $pins]] ne [lsort $ports]} {
        error "instance $name of $cell: pins [lsort [dict keys $pins]] do not match ports [lsort $ports]"
    }
    set parts [lmap port $ports {format ".%s(%s)" $port [dict get $pins $port]}]
    return [wrap "    $cell $name (" $parts ");" "        "]
}

# Comma-separated items, wrapped under 80 columns.
proc hustl::slicemodel::wrap {head items tail pad} {
    set lines {}
    set line $head
    set last [expr {[llength $items] - 1}]
    foreach item $items index [hustl::characterise::range [llength $items]] {
        set piece [expr {$index == $last ? "$item$tail" : "$item,"}]
        if {$line ne $head && $line ne $pad && [string length "$line $piece"] > 78} {
            lappend lines $line
            set line $pad
        }
        if {$line eq $head || $line eq $pad} {
            append line $piece
        } else {
            append line " $piece"
        }
    }
    if {[llength $items] == 0} {
        append line $tail
    }
    lappend lines $line
    return $lines
}

proc hustl::slicemodel::declarations {ports} {
    set lines {}
    foreach port $ports {
        switch -- [hustl::slice::direction $port] {
            input  { lappend lines "    input  $port;" }
            output { lappend lines "    output $port;" }
            inout  { lappend lines "    inout  $port;" }
        }
    }
    return $lines
}

proc hustl::slicemodel::banner {path summary} {
    return [list \
        "// ----------------------------------------------------------------" \
        "// [file tail $path]   $summary" \
        "// ----------------------------------------------------------------"]
}

proc hustl::slicemodel::guard {cell} {
    return [string toupper $cell]_V
}

proc hustl::slicemodel::sliceText {path} {
    variable tagCell
    variable latchCell

    set found [window]
    set delay [delayOf $found]
    set window "[dict get $found shortest_ps] to [dict get $found longest_ps] ps, skew [dict get $found skew_ps] ps"
    set lines [banner $path "functional model of the eight-element bit slice"]
    lappend lines \
        "// Generated by bin/hustl slicemodel from tcl/hustl/slice.tcl and the" \
        "// cell descriptions in tcl/hustl/cells.tcl; do not edit." \
        "// The cell models are included by name, so verilog/ must be on the" \
        "// include path (iverilog -I verilog)." \
        "// Each latch drives its Q net through LATCH_DELAY, a transport delay" \
        "// outside any specify block, set above the longest GATE_N pulse plus" \
        "// the skew of benches/race_window.txt ($window)." \
        "// A push or a hot-zone swap written with both pulses at once then" \
        "// moves data one place with specify blocks off." \
        "" \
        "`ifndef [guard hustl_slice]" \
        "`define [guard hustl_slice]" \
        ""
    foreach cell [cells] {
        lappend lines "`include \"$cell.v\""
    }
    lappend lines "" "`timescale 1ns/1ps" ""

    set ports [hustl::slice::ports]
    lappend lines {*}[wrap "module hustl_slice (" $ports ");" "    "]
    lappend lines {*}[declarations $ports] ""
    lappend lines "    parameter real LATCH_DELAY = $delay;" ""

    set elements [hustl::slice::elementList]
    set nets [lmap element $elements {string cat Q $element}]
    lappend lines {*}[wrap "    reg " $nets ";" "        "]
    foreach kind {m d latched} {
        lappend lines {*}[wrap "    wire " [lmap element $elements {string cat $kind $element}] ";" "        "]
    }
    lappend lines ""

    set power {VPWR VPWR VGND VGND}
    foreach element $elements {
        set cell [hustl::slice::mux $element]
        set pins $power
        foreach leg [hustl::cells::get $cell legs] input [hustl::slice::inputs $element] index [hustl::characterise::range [llength [hustl::slice::inputs $element]]] {
            lassign $leg data select complement
            dict set pins $data $input
            dict set pins $select [hustl::slice::select $element $index]
            dict set pins $complement [hustl::slice::selectBar $element $index]
        }
        dict set pins Y m$element

        lappend lines "    // element $element"
        lappend lines {*}[instance $cell xm$element $pins]
        lappend lines {*}[instance $tagCell xt$element \
            [dict merge $power [list D0 m$element D1 CDB T T$element TB TB$element Y d$element]]]
        lappend lines {*}[instance $latchCell xl$element \
            [dict merge $power [list D d$element GATE_N GATE_N$element Q latched$element]]]
        lappend lines \
            "    always @(latched$element)" \
            "        Q$element <= #(LATCH_DELAY) latched$element;" \
            ""
    }
    lappend lines "endmodule" "" "`endif"
    return $lines
}

proc hustl::slicemodel::wordText {path} {
    set delay [latchDelay]

    set lines [banner $path "functional model of the three-bit word cell"]
    lappend lines \
        "// Generated by bin/hustl slicemodel from tcl/hustl/slice.tcl; do not edit." \
        "// Three hustl_slice bits share every control port, and each bit has its" \
        "// own data ports. The slice model is included by name, so verilog/ must" \
        "// be on the include path (iverilog -I verilog). LATCH_DELAY is passed" \
        "// to every bit." \
        "" \
        "`ifndef [guard hustl_slice_x3]" \
        "`define [guard hustl_slice_x3]" \
        "" \
        "`include \"hustl_slice.v\"" \
        "" \
        "`timescale 1ns/1ps" \
        ""

    set ports [hustl::slice::wordPorts]
    lappend lines {*}[wrap "module hustl_slice_x3 (" $ports ");" "    "]
    lappend lines {*}[declarations $ports] ""
    lappend lines "    parameter real LATCH_DELAY = $delay;" ""

    set sliceCell hustl_slice
    set slicePorts [hustl::slice::ports]
    set data [concat $hustl::slice::dataInputs $hustl::slice::dataOutputs]
    for {set bit 0} {$bit < $hustl::slice::bits} {incr bit} {
        set parts {}
        foreach port $slicePorts {
            set net [expr {$port in $data ? [hustl::slice::bitPort $bit $port] : $port}]
            if {$net ni $ports} {
                error "word port $net of bit $bit is not a port of hustl_slice_x3"
            }
            lappend parts ".$port\($net\)"
        }
        lappend lines "    // bit $bit"
        lappend lines {*}[wrap "    $sliceCell #(.LATCH_DELAY(LATCH_DELAY)) xb$bit (" $parts ");" "        "]
        lappend lines ""
    }
    lappend lines "endmodule" "" "`endif"
    return $lines
}

# ----------------------------------------------------------------
# Writer
# ----------------------------------------------------------------
# The cell models are looked for in models, verilog/ unless given.
proc hustl::slicemodel::write {cell outPath {models ""}} {
    if {$models eq ""} {
        set models [hustl::path verilog]
    }
    check $models
    switch -- $cell {
        hustl_slice    { set lines [sliceText $outPath] }
        hustl_slice_x3 { set lines [wordText $outPath] }
        default {
            error "no slice model is written for $cell: hustl_slice or hustl_slice_x3"
        }
    }
    return [hustl::writeFile $outPath "[join $lines \n]\n"]
}
