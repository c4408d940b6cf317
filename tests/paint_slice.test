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

# The default vector with other entries.
proc variant {args} {
    dict replace $::default {*}$args
}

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

# 0.68 um lanes: 3.40 / 0.68 = 5, 3.74 / 0.68 = 5.5 and 4.08 / 0.68 = 6
test lane-count {the pitch holds five lanes at 10 and 11 tracks, six at 12} -body {
    lmap pitch {10 11 12} {
        hustl::paint::pitch [variant pitch $pitch]
        hustl::paint::laneCount
    }
} -cleanup {
    hustl::paint::pitch $default
} -result {5 5 6}

test lane-six {five nets across one cut fit at pitch 10, six at pitch 12} -body {
    hustl::paint::pitch [variant pitch 10]
    set five [hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9}}]
    hustl::paint::pitch [variant pitch 12]
    set six [hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9} f {5 9}}]
    list $five $six
} -cleanup {
    hustl::paint::pitch $default
} -result {{a 0 b 1 c 2 d 3 e 4} {a 0 b 1 c 2 d 3 e 4 f 5}}

test lane-seven {a sixth net at pitch 10 is refused with the nets that cross} -body {
    hustl::paint::pitch [variant pitch 10]
    hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9} f {5 9}}
} -returnCodes error -result {more than 5 lanes cross x 5.00 um: a, b, c, d, e, f}

test lane-seven-tall {a seventh net at pitch 12 is refused} -body {
    hustl::paint::pitch [variant pitch 12]
    hustl::paint::laneTracks {a {0 9} b {1 9} c {2 9} d {3 9} e {4 9} f {5 9} g {6 9}}
} -cleanup {
    hustl::paint::pitch $default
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

# The gate contact of an odd gang's output inverter tops out at 1.61 um at
# the default vector, so a tag MUX2 p row of over 1.32 um comes within
# 0.235 um of it (its n row at 0.42 um keeps the finger within 1.795 um). Each of the six odd gangs (e0 to e4 and e7) then takes a
# spacer track, which moves the elements after it.
test crowded-slice {a tall tag MUX2 p row beside each odd gang's output inverter adds six spacer tracks} -body {
    set lines {}
    foreach tagP {1.32 1.325} {
        set tile [hustl::paint::slice [variant tagmux_mna 0.42 tagmux_mns 0.42 tagmux_mpa $tagP]]
        lappend lines [list [dict get $tile width] [dict get $tile elements]]
    }
    set lines
} -result {{122.82 {0.46 14.72 28.98 43.24 57.5 74.52 90.16 105.8}} {125.58 {0.46 15.18 29.9 44.62 59.34 76.82 92.46 108.1}}}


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
# n and p rows of the tiles whose diffusion ends (left) or starts (right)
# at x, as a dict of y ranges
proc rowsBeside {tile x side} {
    set rows [dict create]
    foreach layer {ndiff pdiff} row {n p} {
        set low {}
        set high {}
        foreach rect [layer $tile $layer] {
            lassign $rect x0 y0 x1 y1
            if {abs(($side eq "left" ? $x1 : $x0) - $x) < 1e-6} {
                lappend low $y0
                lappend high $y1
            }
        }
        if {[llength $low] > 0} {
            dict set rows $row [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
        }
    }
    return $rows
}

# Tap tracks of a slice, left to right, found by their p tap implant,
# which no tile paints. Each gives its width, whether the rows on its two
# sides differ, and whether each half of its taps has the height of the
# row it butts.
proc tapTracks {tile} {
    set tracks {}
    foreach rect [lsort -real -index 0 [layer $tile psd]] {
        lassign $rect x0 - x1 -
        if {[llength $tracks] > 0 && abs([lindex $tracks end 1] - $x0) < 1e-6} {
            lset tracks end 1 $x1
        } else {
            lappend tracks [list $x0 $x1]
        }
    }
    set result {}
    foreach track $tracks {
        lassign $track left right
        set leftRows [rowsBeside $tile $left left]
        set rightRows [rowsBeside $tile $right right]
        set differ 0
        if {[dict size $leftRows] > 0 && [dict size $rightRows] > 0} {
            foreach a [concat {*}[dict values $leftRows]] b [concat {*}[dict values $rightRows]] {
                if {abs($a - $b) > 1e-6} {
                    set differ 1
                }
            }
        }
        set meets 1
        foreach layer {psd nsd} row {n p} {
            foreach rect [layer $tile $layer] {
                lassign $rect x0 y0 x1 y1
                if {$x0 < $left - 1e-6 || $x1 > $right + 1e-6} continue
                foreach edge [list $left $right] rows [list $leftRows $rightRows] {
                    if {abs(($edge == $left ? $x0 : $x1) - $edge) > 1e-6 || ![dict exists $rows $row]} continue
                    lassign [dict get $rows $row] low high
                    if {abs($low - $y0) > 1e-6 || abs($high - $y1) > 1e-6} {
                        set meets 0
                    }
                }
            }
        }
        lappend result [list [format %.2f [expr {$right - $left}]] $differ $meets]
    }
    return $result
}

set slice [hustl::paint::slice $default]

# Elements of 13.80 (mux3), 16.56 (mux5) and 15.18 um (mux4 and its
# spacer), and nine tap tracks of 0.46 um
test slice-size {the slice at the default vector is 122.82 by 3.40 um} -body {
    list [dict get $slice width] [dict get $slice height]
} -result {122.82 3.4}

test slice-elements {elements start where their parts and the tap track before them end, an even gang taking one spacer track} -body {
    dict get $slice elements
} -result {0.46 14.72 28.98 43.24 57.5 74.52 90.16 105.8}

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
        if {$y0 == 0 && $y1 == [dict get $slice height]} {
            incr full
        }
    }
    set full
} -result [expr {[llength [hustl::slice::controlPorts]]}]

test slice-lanes {at most five lanes cross any cut, on the five tracks of pitch 10} -body {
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

# The tiles keep their default widths. The latch Q rows differ from the
# gang supply rows, so the six tap tracks from e0|e1 to e5|e6 step; e6|e7
# joins two latches and the end tracks have one side only.
test slice-distinct {the distinct vector paints the slice six tracks wider, at its stepped tap tracks} -body {
    set tile [hustl::paint::slice [vector distinct]]
    list [dict get $tile width] [dict get $tile elements]
} -result {125.58 {0.46 15.18 29.9 44.62 59.34 76.82 92.92 108.56}}

# Q of 1.30 and 2.00 um is over one finger's 0.99 um (n) and drawn as two
# fingers of 0.65 and 1.00 um, the rows of the gangs, so no tap track steps.
test slice-two-fingers {a two-finger latch widens every element by one track} -body {
    set vector [variant latch_mnq 1.30 latch_mpq 2.00]
    list [dict get [hustl::paint::tile hustl_latch $vector] width] [dict get [hustl::paint::slice $vector] width]
} -result {5.06 126.5}

# 0.65 um n and 1.15 um p is 0.005 um over the 1.795 um a gang finger has
# at pitch 10.
test slice-refused {a vector that a tile refuses stops the slice with the tile's message} -body {
    list [catch {hustl::paint::slice [variant mux3_mpa 1.145]}] \
        [catch {hustl::paint::slice [variant mux3_mpa 1.15]} message] $message
} -match glob -result {0 1 {hustl_mux3: widths * fit no drawing*}}

# At the default widths every tile is one finger and every tap track one
# track wide at all three pitches, so the width stays and the area is
# 122.82 um times 0.34 um a track.
test slice-pitch {the slice at the default widths takes less area at each lower pitch} -setup {
    set folder [makeDirectory slice_pitch]
    set handle [open [hustl::path widths default.tcl]]
    set text [read $handle]
    close $handle
} -body {
    set lines {}
    set areas {}
    foreach pitch {10 11 12} {
        if {[regsub -line {^pitch\s+\S+$} $text "pitch      $pitch" changed] != 1} {
            error "default.tcl has no pitch line"
        }
        set tile [hustl::paint::slice [hustl::widths::read [makeFile $changed widths_pitch.tcl $folder]]]
        set area [format %.2f [expr {[dict get $tile width] * [dict get $tile height]}]]
        lappend lines [list $pitch [dict get $tile width] [dict get $tile height] $area]
        lappend areas $area
    }
    list $lines [expr {[lsort -real -increasing -unique $areas] eq $areas}]
} -cleanup {
    removeDirectory slice_pitch
    hustl::paint::pitch $default
} -result {{{10 122.82 3.4 417.59} {11 122.82 3.74 459.35} {12 122.82 4.08 501.11}} 1}

test slice-taps-default {every tap track at the default vector is one track wide} -body {
    tapTracks $slice
} -result [lrepeat 9 {0.46 0 1}]

test slice-taps-distinct {at the distinct vector the tap tracks between unequal rows are two tracks wide and step} -body {
    tapTracks [hustl::paint::slice [vector distinct]]
} -result [concat [list {0.46 0 1}] [lrepeat 6 {0.92 1 1}] [list {0.46 0 1} {0.46 0 1}]]

test slice-no-element {an element outside the table is refused} -body {
    hustl::paint::elementParts $default 8
} -returnCodes error -result {the slice has no element 8}

# ----------------------------------------------------------------
# hustl_slice_x3
# ----------------------------------------------------------------
set word [hustl::paint::word $default]

test word-size {the word is three slices high} -body {
    list [dict get $word width] [dict get $word height]
} -result {122.82 10.2}

test word-ports {the word labels its ports in the order of its schematic, supplies in two pieces} -body {
    set names [lmap label [dict get $word labels] {lindex $label 0}]
    list [expr {[lrange $names 0 end-4] eq [lrange [hustl::slice::wordPorts] 0 end-2]}] [lrange $names end-3 end]
} -result {1 {VPWR VPWR VGND VGND}}

test word-seams {the middle bit is mirrored: VPWR at 3.40 and VGND at 6.80 um} -body {
    lmap label [lrange [dict get $word labels] end-3 end] {lindex $label 3}
} -result {3.4 10.08 0.12 6.8}

# Q6 is on lane 3, 2.38 um above its bit's VGND rail
test word-bits {each bit's Q6 lies on the same track, mirrored in the middle bit} -body {
    set ys {}
    foreach label [dict get $word labels] {
        lassign $label name - - y
        if {[string match B?_Q6 $name]} {
            lappend ys [format %.2f $y]
        }
    }
    set ys
} -result {2.38 4.42 9.18}

test word-columns {the control columns join across the seams} -body {
    set spans [dict create]
    foreach rect [layer $word m2] {
        lassign $rect x0 y0 x1 y1
        if {abs($y1 - $y0 - [dict get $slice height]) < 1e-6} {
            dict lappend spans $x0 $y0
        }
    }
    lsort -unique [lmap {x list} $spans {lmap y [lsort -real $list] {format %.2f $y}}]
} -result {{0.00 3.40 6.80}}

cleanupTests
