# ----------------------------------------------------------------
# paint_slice.test   slice and word composition geometry
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl
foreach part {tiles latch gang slice} {
    source [file join $::env(HUSTL_ROOT) paint $part.tcl]
}

set cases [file join $::env(HUSTL_ROOT) tests cases]
proc vector {name} {
    hustl::widths::read [file join $::cases widths_$name.tcl]
}
set default [hustl::widths::read [file join $::env(HUSTL_ROOT) widths default.tcl]]

# Rectangles of one layer.
proc layer {tile name} {
    lmap rect [dict get $tile rects] {
        if {[lindex $rect 0] ne $name} continue
        lrange $rect 1 end
    }
}

# Lanes that cross the vertical line at x; via covers are no lanes.
proc crossing {tile x} {
    set count 0
    foreach rect [layer $tile m3] {
        lassign $rect x0 - x1 -
        if {$x1 - $x0 > 0.5 && $x0 < $x && $x1 > $x} {
            incr count
        }
    }
    return $count
}

# ----------------------------------------------------------------
# Lane tracks
# ----------------------------------------------------------------
test lane-left-edge {nets take the lowest free track in the order of their left ends} -body {
    hustl::paint::laneTracks {a {0 10} b {5 20} c {11 30}}
} -result {a 0 b 1 c 0}

test lane-order {the result does not depend on the order the spans are given in} -body {
    list [hustl::paint::laneTracks {c {11 30} b {5 20} a {0 10}}] \
         [hustl::paint::laneTracks {a {0 10} c {11 30} b {5 20}}]
} -result {{a 0 b 1 c 0} {a 0 b 1 c 0}}

test lane-gap-at-limit {a net starting two tracks after another's end shares its track} -body {
    hustl::paint::laneTracks {a {0 10} b {10.92 20}}
} -result {a 0 b 0}

test lane-gap-short {a net starting just short of two tracks after another's end takes the next track} -body {
    hustl::paint::laneTracks {a {0 10} b {10.915 20}}
} -result {a 0 b 1}

test lane-six {six nets across one cut fit the six tracks} -body {
    dict size [hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9} f {5 9}}]
} -result 6

test lane-seven {a seventh net across one cut is refused with the nets that cross} -body {
    hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9} f {5 9} g {6 9}}
} -returnCodes error -result {more than 6 lanes cross x 6.00 um: a, b, c, d, e, f, g}

# ----------------------------------------------------------------
# Crowded junctions
# ----------------------------------------------------------------
# a poly contact 0.1 um left of the junction at x 1, and diffusion of the
# right tile starting at 1 + gap
proc junction {gap layer {swap 0}} {
    set contact {{pc 0.73 2.0 0.9 2.17}}
    set diffusion [list [list $layer [expr {1.0 + $gap - 0.1}] 1.0 2.0 3.0]]
    if {$swap} {
        set contact {{pc 1.1 2.0 1.27 2.17}}
        set diffusion [list [list $layer 0.0 1.0 [expr {1.0 - $gap + 0.1}] 3.0]]
        return [hustl::paint::crowded $diffusion $contact 1.0]
    }
    hustl::paint::crowded $contact $diffusion 1.0
}

test crowded-pdiff {p diffusion just under 0.235 um from a poly contact crowds the junction} -body {
    list [junction 0.234 pdiff] [junction 0.235 pdiff]
} -result {1 0}

test crowded-ndiff {n diffusion just under 0.19 um from a poly contact crowds the junction} -body {
    list [junction 0.189 ndiff] [junction 0.19 ndiff] [junction 0.2 ndiff]
} -result {1 0 0}

test crowded-sides {a contact in the right tile and diffusion in the left one crowd it too} -body {
    list [junction 0.234 pdiff 1] [junction 0.235 pdiff 1]
} -result {1 0}

test crowded-rows {diffusion above the contact's height by the limit leaves room} -body {
    list [hustl::paint::crowded {{pc 0.73 2.0 0.9 2.17}} {{pdiff 1.0 2.405 2.0 3.0}} 1.0] \
         [hustl::paint::crowded {{pc 0.73 2.0 0.9 2.17}} {{pdiff 1.0 2.40 2.0 3.0}} 1.0]
} -result {0 1}

test crowded-slice {a tall tag MUX2 p row beside each odd gang's output inverter adds six spacer tracks} -body {
    set tile [hustl::paint::slice [vector gang_output_fits]]
    list [dict get $tile width] [dict get $tile elements]
} -result {121.44 {0 14.26 28.52 42.78 57.04 74.06 89.24 104.42}}


# ----------------------------------------------------------------
# Latch pads
# ----------------------------------------------------------------
proc inside {rect rects} {
    lassign $rect x0 y0 x1 y1
    foreach other $rects {
        lassign $other ox0 oy0 ox1 oy1
        if {$x0 >= $ox0 - 1e-9 && $y0 >= $oy0 - 1e-9 && $x1 <= $ox1 + 1e-9 && $y1 <= $oy1 + 1e-9} {
            return 1
        }
    }
    return 0
}

proc overlaps {rect rects} {
    lassign $rect x0 y0 x1 y1
    foreach other $rects {
        lassign $other ox0 oy0 ox1 oy1
        if {$x0 < $ox1 && $ox0 < $x1 && $y0 < $oy1 && $oy0 < $y1} {
            return 1
        }
    }
    return 0
}

# The D and Q contacts land on the latch's li and the GATE_N pad on its
# met1 bar at every latch drawing, whose levels move with its widths.
foreach widths {0420 distinct latch_keeper latch_one latch_two} {
    test slice-latch-pads-$widths "the latch pads of the slice meet the latch at widths_$widths" -body {
        set tile [hustl::paint::tile hustl_latch [vector $widths]]
        set extra [hustl::paint::latchVias $tile]
        lassign [dict get $tile levels] low middle
        lassign [layer $extra mcon] dContact qContact
        set gatePad [lindex [layer $extra m1] end]
        list [inside $dContact [layer $tile li]] [inside $qContact [layer $tile li]] \
             [overlaps $gatePad [layer $tile m1]] \
             [expr {[lindex [dict get $extra pins] 1 1] == $middle}] \
             [expr {[lindex [dict get $extra pins] 5 1] == $low}]
    } -result {1 1 1 1 1}
}

test slice-latch-pads-moved {the levels of the latch differ between these vectors} -body {
    llength [lsort -unique [lmap widths {0420 distinct latch_keeper} {
        dict get [hustl::paint::tile hustl_latch [vector $widths]] levels
    }]]
} -result 3

# ----------------------------------------------------------------
# hustl_slice
# ----------------------------------------------------------------
set slice [hustl::paint::slice $default]

test slice-size {the slice at the default vector is 118.68 by 4.08 um} -body {
    list [dict get $slice width] [dict get $slice height]
} -result {118.68 4.08}

test slice-elements {elements start where their parts end, an even gang taking one spacer track} -body {
    dict get $slice elements
} -result {0 13.8 27.6 41.4 55.2 71.76 86.94 102.12}

test slice-ports {the slice labels its ports in the order of the schematic} -body {
    expr {[lmap label [dict get $slice labels] {lindex $label 0}] eq [concat [lrange [hustl::slice::ports] 0 end-2] VPWR VGND]}
} -result 1

test slice-port-layers {controls are labelled on met2, data on met3 and supplies on met1} -body {
    set layers [dict create]
    foreach label [dict get $slice labels] {
        lassign $label name layer
        regsub {[0-9_]+$} $name {} kind
        dict set layers $kind $layer
    }
    dict get $layers
} -result {S m2 SB m2 T m2 TB m2 GATE_N m2 CDB m3 DN m3 MF m3 Q m3 VPWR m1 VGND m1}

test slice-edges {data ports sit at their edges: MF, CDB, Q0 left, DN, Q6, Q7 right} -body {
    set sides {}
    foreach label [dict get $slice labels] {
        lassign $label name layer x
        if {$layer ne "m3"} continue
        lappend sides $name [expr {$x < 1 ? "left" : $x > [dict get $slice width] - 1 ? "right" : "inside"}]
    }
    set sides
} -result {CDB left DN right MF left Q0 left Q6 right Q7 right}

test slice-inner {Q1 to Q5 are labelled inside for benches} -body {
    lmap label [dict get $slice inner] {lindex $label 0}
} -result {Q1 Q2 Q3 Q4 Q5}

test slice-columns {every control column runs through the whole height on met2} -body {
    set full 0
    foreach rect [layer $slice m2] {
        lassign $rect x0 y0 x1 y1
        if {$y0 == 0 && $y1 == 4.08} {
            incr full
        }
    }
    set full
} -result [expr {[llength [hustl::slice::controlPorts]]}]

test slice-lanes {at most five lanes cross any cut, leaving a spare track} -body {
    set most 0
    for {set x 0.1} {$x < [dict get $slice width]} {set x [expr {$x + 0.23}]} {
        set most [expr {max($most, [crossing $slice $x])}]
    }
    list $most [lsort -unique [dict values [dict get $slice tracks]]]
} -result {5 {0 1 2 3 4}}

test slice-fanout {Q4 is one lane that reaches the five inputs of e3 to e7} -body {
    set span [dict get [dict get $slice spans] Q4]
    set elements [dict get $slice elements]
    list [expr {[lindex $span 0] > [lindex $elements 3] && [lindex $span 0] < [lindex $elements 4]}] \
         [expr {[lindex $span 1] > [lindex $elements 7]}]
} -result {1 1}

test slice-mirrored {e7 is mirrored, so its multiplexer sits at the right edge facing DN} -body {
    set span [dict get [dict get $slice spans] DN]
    expr {[lindex $span 0] > [lindex [dict get $slice elements] 7] + 4.60 + 3.68}
} -result 1

test slice-distinct {the distinct vector paints the slice at the same size} -body {
    dict get [hustl::paint::slice [vector distinct]] width
} -result 118.68

test slice-two-fingers {a two-finger latch widens every element by one track} -body {
    dict get [hustl::paint::slice [vector latch_two]] width
} -result 122.36

test slice-refused {a vector that a tile refuses stops the slice with the tile's message} -body {
    hustl::paint::slice [vector gang_crowded]
} -returnCodes error -match glob -result {hustl_mux3: widths * fit no drawing*}

test slice-no-element {an element outside the table is refused} -body {
    hustl::paint::elementParts $default 8
} -returnCodes error -result {the slice has no element 8}

# ----------------------------------------------------------------
# hustl_slice_x3
# ----------------------------------------------------------------
set word [hustl::paint::word $default]

test word-size {the word is three slices high} -body {
    list [dict get $word width] [dict get $word height]
} -result {118.68 12.24}

test word-ports {the word labels its ports in the order of its schematic, supplies in two pieces} -body {
    set names [lmap label [dict get $word labels] {lindex $label 0}]
    list [expr {[lrange $names 0 end-4] eq [lrange [hustl::slice::wordPorts] 0 end-2]}] [lrange $names end-3 end]
} -result {1 {VPWR VPWR VGND VGND}}

test word-seams {the middle bit is mirrored: VPWR at 4.08 and VGND at 8.16 um} -body {
    lmap label [lrange [dict get $word labels] end-3 end] {lindex $label 3}
} -result {4.08 12.12 0.12 8.16}

test word-bits {each bit's Q6 lies on the same track, mirrored in the middle bit} -body {
    set ys {}
    foreach label [dict get $word labels] {
        lassign $label name - - y
        if {[string match B?_Q6 $name]} {
            lappend ys [format %.2f $y]
        }
    }
    set ys
} -result {2.38 5.78 10.54}

test word-columns {the control columns join across the seams} -body {
    set spans [dict create]
    foreach rect [layer $word m2] {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 == 4.08} {
            dict lappend spans $x0 $y0
        }
    }
    lsort -unique [lmap {x list} $spans {lmap y [lsort -real $list] {format %.2f $y}}]
} -result {{0.00 4.08 8.16}}

cleanupTests
