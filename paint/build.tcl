# ----------------------------------------------------------------
# build.tcl   Magic batch run: paint a tile or a row of tiles
# ----------------------------------------------------------------
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hustl
source [file join $root paint tiles.tcl]
source [file join $root paint latch.tcl]
source [file join $root paint gang.tcl]
source [file join $root paint slice.tcl]

# Tcl's exit, not Magic's quit, which always returns status 0.
proc fail {message} {
    puts stderr "paint: $message"
    exit 1
}

# A tile's shapes in a fresh top cell of the given name.
proc paintShapes {cell rects} {
    drc off
    load $cell -quiet
    select top cell
    erase *
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
}

# Errors of the top cell in Magic's full rules, a line for each kind.
proc fullRules {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set scale [cif scale out]
    set lines {}
    foreach {why boxes} [drc listall why] {
        set first [lmap value [lindex $boxes 0] {format %.3f [expr {$value * $scale}]}]
        lappend lines "$why ([llength $boxes] places, first $first um)"
    }
    return $lines
}

# ----------------------------------------------------------------
# Rows, each painted as its own cell and checked alone
# ----------------------------------------------------------------
# HUSTL_ROWS holds one row a line: its cell name, then its entries.
# Every row is reported, and the run fails if any row does.
if {[info exists ::env(HUSTL_ROWS)]} {
    foreach name {HUSTL_WIDTHS HUSTL_OUT} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    if {[catch {hustl::widths::read $::env(HUSTL_WIDTHS)} vector]} {
        fail $vector
    }
    set rows {}
    foreach line [split $::env(HUSTL_ROWS) \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {lrange $line 0 end} words] || [llength $words] < 2} {
            fail "row line '$line' is no cell name and entries"
        }
        if {[dict exists $rows [lindex $words 0]]} {
            fail "row [lindex $words 0] is given twice"
        }
        dict set rows [lindex $words 0] [lrange $words 1 end]
    }
    if {[dict size $rows] == 0} {
        fail "HUSTL_ROWS holds no row"
    }

    file mkdir [file join [file normalize $::env(HUSTL_OUT)] mag]
    cd [file join [file normalize $::env(HUSTL_OUT)] mag]
    set failed 0
    dict for {cell entries} $rows {
        if {[catch {hustl::paint::row $vector $entries} tile]} {
            puts stderr "paint: $cell: $tile"
            incr failed
            continue
        }
        paintShapes $cell [dict get $tile rects]
        set errors [fullRules]
        if {[llength $errors] > 0} {
            foreach line $errors {
                puts stderr "DRC: $cell: $line"
            }
            puts stderr "paint: $cell has [llength $errors] kinds of DRC error in Magic's full rules"
            incr failed
            continue
        }
        puts "paint: row $cell [format %.3f [dict get $tile width]] x [format %.3f $hustl::paint::height] um"
    }
    if {$failed > 0} {
        fail "$failed of [dict size $rows] rows failed"
    }
    quit -noprompt
}

foreach name {HUSTL_CELL HUSTL_WIDTHS HUSTL_OUT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set cell   $::env(HUSTL_CELL)
set out    [file normalize $::env(HUSTL_OUT)]
if {[catch {
    set vector [hustl::widths::read $::env(HUSTL_WIDTHS)]
    if {[info exists ::env(HUSTL_ROW)]} {
        set tile [hustl::paint::row $vector $::env(HUSTL_ROW)]
        dict set tile labels {}
        dict set tile ports {}
        dict set tile height $hustl::paint::height
    } else {
        set tile [hustl::paint::cell $cell $vector]
    }
} message]} {
    fail $message
}

# ----------------------------------------------------------------
# Paint
# ----------------------------------------------------------------
file mkdir [file join $out mag]
cd [file join $out mag]
paintShapes $cell [dict get $tile rects]

# a port in several pieces labels each with one index
set index 0
set indices [dict create]
foreach label [dict get $tile labels] {
    lassign $label name layer x y
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    if {![dict exists $indices $name]} {
        dict set indices $name [incr index]
    }
    port make [dict get $indices $name]
}
# inner nets named for benches, not ports
if {[dict exists $tile inner]} {
    foreach label [dict get $tile inner] {
        lassign $label name layer x y
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
    }
}
foreach name [dict get $tile ports] {
    switch -regexp -- $name {
        {^(A|S|SB|D|GATE_N|T|TB|D[0-9]+|S[0-9]+|SB[0-9]+)$} {set class input;  set use signal}
        {^(Y|Q)$}                                      {set class output; set use signal}
        {^VPWR$}                                       {set class inout;  set use power}
        {^VGND$}                                       {set class inout;  set use ground}
        default {
            if {$cell ni {hustl_slice hustl_slice_x3}} {
                fail "port $name has no class"
            }
            set class [hustl::slice::direction $name]
            set use signal
        }
    }
    select clear
    if {[catch {
        port $name class $class
        port $name use $use
    } message]} {
        fail "port $name: $message"
    }
}
set width [dict get $tile width]
set height [dict get $tile height]
# FIXED_BBOX is read in lambda (0.01 um here), not in internal units
property FIXED_BBOX "0 0 [expr {round($width * 100)}] [expr {round($height * 100)}]"

# tiles are drawn to be mirrored about any edge
property LEFsymmetry "X Y"

# ----------------------------------------------------------------
# DRC
# ----------------------------------------------------------------
set errors [fullRules]
if {[llength $errors] > 0} {
    foreach line $errors {
        puts stderr "DRC: $line"
    }
    fail "$cell has [llength $errors] kinds of DRC error in Magic's full rules"
}

# ----------------------------------------------------------------
# Write
# ----------------------------------------------------------------
# a row of tiles is painted only for its DRC
if {[info exists ::env(HUSTL_ROW)]} {
    puts "paint: row $::env(HUSTL_ROW) [format %.3f $width] x [format %.3f $height] um"
    quit -noprompt
}
file mkdir [file join $out gds] [file join $out paint]
save $cell
gds write [file join $out gds $cell.gds]
# the slice cells give each pin on the metal that the level above reaches
if {$cell in {hustl_slice hustl_slice_x3}} {
    lef write [file join $out paint $cell.lef] -toplayer
} else {
    lef write [file join $out paint $cell.lef]
}
puts "paint: $cell [format %.3f $width] x [format %.3f $height] um"
quit -noprompt
