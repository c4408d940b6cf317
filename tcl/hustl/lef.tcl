# ----------------------------------------------------------------
# lef.tcl   abstract LEF of the slice cells
# ----------------------------------------------------------------
namespace eval hustl::lef {
    variable rails {VPWR VGND}
}

# Magic writes every li1 and met1 shape of a slice under OBS and every rail
# tab under its rail's pin, which makes the LEF of a slice some hundred
# kilobytes. The abstract keeps the pins on their top metal and the met2
# and met3 obstructions as written, gives each rail pin only its
# full-width rectangles, and covers li1 with one obstruction and met1 with
# one band between each pair of rails, which holds the tabs.
proc hustl::lef::abstract {text cell} {
    variable rails
    set lines [split [string map {"\r" ""} $text] \n]
    set start [lsearch -exact $lines "MACRO $cell"]
    set end [lsearch -exact $lines "END $cell"]
    if {$start < 0 || $end < $start} {
        error "LEF has no whole MACRO $cell"
    }
    set size [lsearch -regexp -inline [lrange $lines $start $end] {^\s*SIZE\s}]
    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;\s*$} $size - width height] ||
        ![string is double -strict $width] || ![string is double -strict $height]} {
        error "MACRO $cell has no SIZE that can be read"
    }

    # walk the macro: section is a pin name, OBS or "", layer the current one
    set out [lrange $lines 0 $start]
    set section ""
    set layer ""
    set bands {}
    set obsLayers {}
    foreach line [lrange $lines [expr {$start + 1}] $end] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line - name]} {
            set section $name
            set layer ""
        } elseif {[regexp {^\s*OBS\s*$} $line]} {
            set section OBS
            set layer ""
        } elseif {[regexp {^\s*LAYER\s+(\S+)\s*;\s*$} $line - layer]} {
            if {$section eq "OBS"} {
                lappend obsLayers $layer
                if {$layer in {li1 met1}} {
                    lappend out [string map [list @ $layer] "      LAYER @ ;"]
                    lappend out "@$layer"
                    continue
                }
            }
        } elseif {[regexp {^\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;\s*$} $line - x0 y0 x1 y1]} {
            foreach value [list $x0 $y0 $x1 $y1] {
                if {![string is double -strict $value]} {
                    error "MACRO $cell: '[string trim $line]' is not a rectangle"
                }
            }
            if {$section eq "OBS" && $layer in {li1 met1}} continue
            if {$section in $rails && $layer eq "met1"} {
                if {$x0 > 1e-9 || abs($x1 - $width) > 1e-9} continue
                lappend bands [list $y0 $y1]
            }
        } elseif {[regexp {^\s*(END\s+\S+|END|PORT|DIRECTION .*|USE .*|ANTENNA.*|CLASS .*|FOREIGN .*|ORIGIN .*|SIZE .*|SYMMETRY .*|SITE .*)\s*;?\s*$} $line]} {
            if {[regexp {^\s*END\s+(\S+)\s*$} $line - name] && $name eq $section} {
                set section ""
            }
        } elseif {[string trim $line] ne ""} {
            error "MACRO $cell: line '[string trim $line]' can't be read"
        }
        lappend out $line
    }
    foreach rail $rails {
        if {[lsearch -exact [lrange $lines $start $end] "  PIN $rail"] < 0} {
            error "MACRO $cell has no $rail pin"
        }
    }
    if {[llength $bands] == 0} {
        error "MACRO $cell has no full-width rail on met1"
    }
    foreach layer {li1 met1} {
        if {$layer ni $obsLayers} {
            error "MACRO $cell has no $layer obstruction"
        }
    }

    # met1 bands: the height between the rails
    set covered [lsort -real -index 0 $bands]
    set gaps {}
    set bottom 0.0
    foreach band $covered {
        lassign $band y0 y1
        if {$y0 > $bottom + 1e-9} {
            lappend gaps [list $bottom $y0]
        }
        set bottom [expr {max($bottom, $y1)}]
    }
    if {$bottom < $height - 1e-9} {
        lappend gaps [list $bottom $height]
    }
    set met1 [lmap gap $gaps {
        lassign $gap y0 y1
        format "        RECT %.3f %.3f %.3f %.3f ;" 0 $y0 $width $y1
    }]
    set li1 [list [format "        RECT %.3f %.3f %.3f %.3f ;" 0 0 $width $height]]
    set result {}
    foreach line $out {
        switch -- $line {
            @li1    {lappend result {*}$li1}
            @met1   {lappend result {*}$met1}
            default {lappend result $line}
        }
    }
    return [join [concat $result [lrange $lines [expr {$end + 1}] end]] \n]
}
