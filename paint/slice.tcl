# ----------------------------------------------------------------
# slice.tcl   the bit slice and the three-bit word cell
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # met3 data lanes (um): tracks of 0.68 um, as many as the pitch holds
    variable lanePitch    0.68
    variable laneWidth    0.34
    variable laneLeast    0.92

    # Magic's drawn vias (um): via1 with its met2 extension, via2 with
    # its met2 extension and met3 cover
    variable via1Size     0.26
    variable via1Extend   0.03
    variable via2Size     0.28
    variable via2Extend   0.045
    variable via3Cover    0.025
    variable wire2        0.14

    # lanes of two nets on one track keep two met2 tracks between their ends
    variable laneGap      0.92

    # poly contact to diffusion of a neighbouring tile (um)
    variable contactToPdiff 0.235
    variable contactToNdiff 0.19
}

# ----------------------------------------------------------------
# Latch pins in the slice
# ----------------------------------------------------------------
# hustl_latch brings D and Q out on li and GATE_N on a met1 bar, so the
# slice adds a met1 pad and a via place to each, on the latch's own met2
# tracks (latch x 1.15 and 2.07, and Q on the track nearest its strap).
# The D pad sits on the latch's middle level and the GATE_N bar on its
# low level, which move with the widths of the latch.
proc hustl::paint::latchVias {tile} {
    variable contact
    foreach label [dict get $tile labels] {
        lassign $label name - x y
        set at($name) [list $x $y]
    }
    foreach name {D Q} {
        if {![info exists at($name)]} {
            error "hustl_latch has no $name label"
        }
    }

    lassign [dict get $tile levels] low middle

    # D: mcon on its gate pad, pad between the GATE_N and store wires
    set rects {}
    set dy $middle
    lappend rects [list mcon 1.005 [expr {$dy - $contact / 2.0}] 1.175 [expr {$dy + $contact / 2.0}]]
    lappend rects [list m1 0.945 [expr {$dy - 0.13}] 1.31 [expr {$dy + 0.13}]]

    # Q: mcon on the output strap, via on the latch track nearest to it
    variable trackPitch
    variable trackFirst
    variable nRowBottom
    variable pRowTop
    set qy [round5 [expr {($nRowBottom + $pRowTop) / 2.0}]]
    set qx [lindex $at(Q) 0]
    set qTrack [round5 [expr {$trackFirst + round(($qx - $trackFirst) / $trackPitch) * $trackPitch}]]
    lappend rects [list mcon [expr {$qx - $contact / 2.0}] [expr {$qy - $contact / 2.0}] \
                       [expr {$qx + $contact / 2.0}] [expr {$qy + $contact / 2.0}]]
    lappend rects [list m1 [round5 [expr {min($qTrack - 0.13, $qx - $contact / 2.0 - 0.03)}]] [expr {$qy - 0.16}] \
                       [round5 [expr {max($qTrack + 0.13, $qx + $contact / 2.0 + 0.03)}]] [expr {$qy + 0.16}]]

    # GATE_N: a wider piece of its met1 bar
    set gy $low
    lappend rects [list m1 1.94 [expr {$gy - 0.16}] 2.20 [expr {$gy + 0.16}]]

    return [dict create rects $rects pins [dict create D [list 1.15 $dy] Q [list $qTrack $qy] GATE_N [list 2.07 $gy]]]
}

# ----------------------------------------------------------------
# Pieces of routing
# ----------------------------------------------------------------
proc hustl::paint::via1At {x y} {
    variable via1Size
    variable via1Extend
    set half [expr {$via1Size / 2.0}]
    return [list \
        [list via1 [round5 [expr {$x - $half}]] [round5 [expr {$y - $half}]] [round5 [expr {$x + $half}]] [round5 [expr {$y + $half}]]] \
        [list m2 [round5 [expr {$x - $half}]] [round5 [expr {$y - $half - $via1Extend}]] \
             [round5 [expr {$x + $half}]] [round5 [expr {$y + $half + $via1Extend}]]]]
}

proc hustl::paint::via2At {x y} {
    variable via2Size
    variable via2Extend
    variable via3Cover
    set half [expr {$via2Size / 2.0}]
    set cover [expr {$half + $via3Cover}]
    return [list \
        [list via2 [round5 [expr {$x - $half}]] [round5 [expr {$y - $half}]] [round5 [expr {$x + $half}]] [round5 [expr {$y + $half}]]] \
        [list m2 [round5 [expr {$x - $half}]] [round5 [expr {$y - $half - $via2Extend}]] \
             [round5 [expr {$x + $half}]] [round5 [expr {$y + $half + $via2Extend}]]] \
        [list m3 [round5 [expr {$x - $cover}]] [round5 [expr {$y - $cover}]] [round5 [expr {$x + $cover}]] [round5 [expr {$y + $cover}]]]]
}

# A vertical met2 wire on a track between two heights, by default of
# the least width.
proc hustl::paint::wire2 {x y0 y1 {width ""}} {
    variable wire2
    if {$width eq ""} {
        set width $wire2
    }
    set half [expr {$width / 2.0}]
    return [list [list m2 [round5 [expr {$x - $half}]] [round5 [expr {min($y0, $y1) - $half}]] \
                      [round5 [expr {$x + $half}]] [round5 [expr {max($y0, $y1) + $half}]]]]
}

# A met2 jog from one via place to another: across at the first one's
# height, then along the second one's track as wide as its via, so that
# no notch is left beside the via.
proc hustl::paint::jog {from to} {
    variable wire2
    variable via1Size
    lassign $from x0 y0
    lassign $to x1 y1
    set half [expr {$wire2 / 2.0}]
    set rects [concat [via1At $x0 $y0] [via1At $x1 $y1]]
    lappend rects [list m2 [round5 [expr {min($x0, $x1) - $half}]] [round5 [expr {$y0 - $half}]] \
                       [round5 [expr {max($x0, $x1) + $half}]] [round5 [expr {$y0 + $half}]]]
    lappend rects {*}[wire2 $x1 $y0 $y1 $via1Size]
    return $rects
}

# ----------------------------------------------------------------
# Lanes
# ----------------------------------------------------------------
# Each net spans from its leftmost to its rightmost point. Nets are given
# tracks by the left edge rule, in the order of their left ends; a net
# whose span meets no earlier one on a track takes the lowest such track.
proc hustl::paint::laneTracks {spans} {
    variable laneGap
    set laneCount [laneCount]
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends [lrepeat $laneCount -1e9]
    set tracks [dict create]
    foreach entry $order {
        lassign $entry net left right
        set chosen -1
        for {set track 0} {$track < $laneCount} {incr track} {
            if {[lindex $ends $track] + $laneGap <= $left + 1e-9} {
                set chosen $track
                break
            }
        }
        if {$chosen < 0} {
            set crossing [lmap {other span} $spans {
                expr {[lindex $span 0] < $left + 1e-9 && [lindex $span 1] > $left - 1e-9 ? $other : [continue]}
            }]
            error "more than $laneCount lanes cross x [format %.2f $left] um: [join $crossing {, }]"
        }
        lset ends $chosen $right
        dict set tracks $net $chosen
    }
    return $tracks
}

proc hustl::paint::laneCount {} {
    variable height
    variable lanePitch
    return [expr {int(floor($height / $lanePitch + 1e-9))}]
}

proc hustl::paint::laneY {track} {
    variable lanePitch
    return [round5 [expr {($track + 0.5) * $lanePitch}]]
}

# ----------------------------------------------------------------
# Elements
# ----------------------------------------------------------------
# The parts of an element left to right, each as a tile and whether it is
# mirrored. An even gang ends on its clear side, so a spacer of one met2
# track keeps its output diffusion from the tag MUX2's supply diffusion.
proc hustl::paint::elementParts {vector element} {
    variable trackPitch
    set cell [hustl::slice::mux $element]
    set parts [list [list [tile $cell $vector] 0]]
    if {[llength [hustl::slice::inputs $element]] % 2 == 0} {
        lappend parts [list [spacer $trackPitch] 0]
    }
    lappend parts [list [tile hustl_tagmux $vector] 0] [list [tile hustl_latch $vector] 0]
    return $parts
}

# Two tiles whose supply sides meet are legal beside each other as long
# as their rows are, but a poly contact near one tile's edge between its
# rows can face a taller row of the other. Such a junction is crowded
# when a poly contact comes closer to the other tile's diffusion than
# licon.9 with psdm.5a (p) or licon.14 (n) allow; the slice then puts a
# spacer track between the two.
proc hustl::paint::crowded {left right edge} {
    variable contactToPdiff
    variable contactToNdiff
    set reach [expr {max($contactToPdiff, $contactToNdiff)}]
    set near {}
    foreach {mine theirs} [list $left $right $right $left] {
        set contacts {}
        set diffusions {}
        foreach rect $mine {
            lassign $rect layer x0 y0 x1 y1
            if {$layer eq "pc" && $x1 > $edge - $reach && $x0 < $edge + $reach} {
                lappend contacts [lrange $rect 1 end]
            }
        }
        foreach rect $theirs {
            lassign $rect layer x0 y0 x1 y1
            if {$layer in {ndiff pdiff} && $x1 > $edge - $reach && $x0 < $edge + $reach} {
                lappend diffusions $rect
            }
        }
        foreach contact $contacts {
            lassign $contact cx0 cy0 cx1 cy1
            foreach diffusion $diffusions {
                lassign $diffusion layer dx0 dy0 dx1 dy1
                set limit [expr {$layer eq "pdiff" ? $contactToPdiff : $contactToNdiff}]
                set gapX [expr {max($dx0 - $cx1, $cx0 - $dx1, 0)}]
                set gapY [expr {max($dy0 - $cy1, $cy0 - $dy1, 0)}]
                if {$gapX < $limit - 1e-9 && $gapY < $limit - 1e-9} {
                    return 1
                }
            }
        }
    }
    return 0
}

proc hustl::paint::spacer {tileWidth} {
    return [dict create cell spacer width $tileWidth rects [frame $tileWidth] labels {}]
}

# ----------------------------------------------------------------
# Stretches
# ----------------------------------------------------------------
# The stretch of an element is the slice from the tap track before it
# to the next one, as entries of a row in slice order. The tiles that the
# slice puts beyond the two tracks are given as beyond entries, so each
# track steps as it does in the slice.
proc hustl::paint::stretch {vector element} {
    set elements [hustl::slice::elementList]
    set index [lsearch -exact $elements $element]
    if {$index < 0} {
        error "the slice has no element $element"
    }
    set entries {}
    if {$index > 0} {
        lappend entries beyond:[lindex [stretchParts $vector [lindex $elements $index-1]] end]
    }
    lappend entries tap {*}[stretchParts $vector $element] tap
    if {$index < [llength $elements] - 1} {
        lappend entries beyond:[lindex [stretchParts $vector [lindex $elements $index+1]] 0]
    }
    return $entries
}

# The last element is mirrored whole, so that its multiplexer faces DN.
proc hustl::paint::mirroredElement {element} {
    return [expr {$element == [lindex [hustl::slice::elementList] end]}]
}

# Parts of an element as row entries, with the spacer tracks that the
# slice adds at crowded junctions.
proc hustl::paint::stretchParts {vector element} {
    variable trackPitch
    set parts [elementParts $vector $element]
    set mirrored [mirroredElement $element]
    if {$mirrored} {
        set parts [lreverse $parts]
    }
    set entries {}
    set previous {}
    set offset 0
    foreach part $parts {
        lassign $part tile
        set cell [dict get $tile cell]
        set partWidth [dict get $tile width]
        set placed [place [dict get $tile rects] $offset $partWidth $mirrored]
        if {[crowded $previous $placed $offset]} {
            lappend entries spacer
            set offset [round5 [expr {$offset + $trackPitch}]]
            set placed [place [dict get $tile rects] $offset $partWidth $mirrored]
        }
        if {$cell eq "spacer"} {
            if {abs($partWidth - $trackPitch) > 1e-9} {
                error "a spacer of $partWidth um is no row entry"
            }
            lappend entries spacer
        } else {
            lappend entries [expr {$mirrored ? "$cell:mirrored" : $cell}]
        }
        set previous $placed
        set offset [round5 [expr {$offset + $partWidth}]]
    }
    return $entries
}

# ----------------------------------------------------------------
# hustl_slice
# ----------------------------------------------------------------
# Labels of the signal ports in port order; the rails are labelled apart.
proc hustl::paint::portLabels {cell ports pins} {
    set labels {}
    foreach port $ports {
        if {$port in {VPWR VGND}} continue
        if {![dict exists $pins $port]} {
            error "$cell: port $port has no pin"
        }
        lappend labels [dict get $pins $port]
    }
    return $labels
}

proc hustl::paint::slice {vector} {
    variable trackPitch
    variable height
    variable laneWidth
    variable laneLeast
    variable wire2
    variable via2Size

    set rects {}
    set points [dict create]
    set columns {}
    set jogs {}
    set offset 0
    set elementOffsets {}
    set previous {}
    pitch $vector
    foreach element [hustl::slice::elementList] {
        # e7 is mirrored whole, so its parts run right to left
        set parts [elementParts $vector $element]
        set mirrored [mirroredElement $element]
        if {$mirrored} {
            set parts [lreverse $parts]
        }

        # a tap track before every element
        lassign [lindex $parts 0] firstTile
        set firstRects [place [dict get $firstTile rects] 0 [dict get $firstTile width] $mirrored]
        set tap [tapTrack [edgeRows $previous $offset] [edgeRows $firstRects 0]]
        lappend rects {*}[place [dict get $tap rects] $offset [dict get $tap width] 0]
        set offset [round5 [expr {$offset + [dict get $tap width]}]]
        set previous {}

        # places of each part's pins, in slice coordinates
        set first 1
        foreach part $parts {
            lassign $part tile -
            set cell [dict get $tile cell]
            set partWidth [dict get $tile width]
            set placed [place [dict get $tile rects] $offset $partWidth $mirrored]
            if {[crowded $previous $placed $offset]} {
                lappend rects {*}[place [frame $trackPitch] $offset $trackPitch 0]
                set offset [round5 [expr {$offset + $trackPitch}]]
                set placed [place [dict get $tile rects] $offset $partWidth $mirrored]
            }
            lappend rects {*}$placed
            if {$first} {
                lappend elementOffsets $offset
                set first 0
            }
            set previous $placed
            set pins [dict create]
            if {$cell eq "hustl_latch"} {
                set extra [latchVias $tile]
                lappend rects {*}[place [dict get $extra rects] $offset $partWidth $mirrored]
                dict for {name point} [dict get $extra pins] {
                    dict set pins $name $point
                }
            } else {
                foreach label [dict get $tile labels] {
                    lassign $label name layer x y
                    if {$layer eq "m1" && $name ni {VPWR VGND}} {
                        dict set pins $name [list $x $y]
                    }
                }
            }
            dict for {name point} $pins {
                lassign $point x y
                set x [placeX $x $offset $partWidth $mirrored]
                set key [switch -- $cell {
                    hustl_latch  {string cat latch. $name}
                    hustl_tagmux {string cat tag. $name}
                    default      {string cat mux. $name}
                }]
                set pin($element,$key) [list $x $y]
            }
            set offset [round5 [expr {$offset + $partWidth}]]
        }

        # columns and stubs of the element
        set inputs [hustl::slice::inputs $element]
        for {set index 0} {$index < [llength $inputs]} {incr index} {
            lappend columns [list [hustl::slice::select $element $index] $pin($element,mux.S$index)]
            lappend columns [list [hustl::slice::selectBar $element $index] $pin($element,mux.SB$index)]
            dict lappend points [lindex $inputs $index] $pin($element,mux.D$index)
        }
        lappend columns [list T$element $pin($element,tag.T)] [list TB$element $pin($element,tag.TB)] \
            [list GATE_N$element $pin($element,latch.GATE_N)]
        dict lappend points CDB $pin($element,tag.D1)
        dict lappend points Q$element $pin($element,latch.Q)
        lappend jogs [list $pin($element,mux.Y) $pin($element,tag.D0)] \
            [list $pin($element,tag.Y) $pin($element,latch.D)]
    }

    # and one after e7
    set tap [tapTrack [edgeRows $previous $offset] {}]
    lappend rects {*}[place [dict get $tap rects] $offset [dict get $tap width] 0]
    set offset [round5 [expr {$offset + [dict get $tap width]}]]
    set sliceWidth $offset

    # ------------------------------------------------------------
    # Control columns through the whole height
    # ------------------------------------------------------------
    set half [expr {$wire2 / 2.0}]
    foreach column $columns {
        lassign $column port point
        lassign $point x y
        lappend rects {*}[via1At $x $y]
        lappend rects [list m2 [round5 [expr {$x - $half}]] 0 [round5 [expr {$x + $half}]] $height]
        set pinLabel($port) [list $port m2 $x [round5 [expr {$height - 0.1}]]]
    }
    foreach pair $jogs {
        lappend rects {*}[jog {*}$pair]
    }

    # ------------------------------------------------------------
    # Data lanes
    # ------------------------------------------------------------
    set sides {MF left CDB left Q0 left DN right Q6 right Q7 right}
    set spans {}
    dict for {net list} $points {
        set xs [lmap point $list {lindex $point 0}]
        if {[dict exists $sides $net]} {
            lappend xs [expr {[dict get $sides $net] eq "left" ? 0 : $sliceWidth}]
        }
        lappend spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set tracks [laneTracks $spans]
    set laneHalf [expr {$laneWidth / 2.0}]
    foreach {net span} $spans {
        set y [laneY [dict get $tracks $net]]
        lassign $span left right
        set x0 [expr {$left == 0 ? 0 : $left - $laneHalf}]
        set x1 [expr {$right == $sliceWidth ? $sliceWidth : $right + $laneHalf}]

        # a short lane at an edge runs inward to met3's least area
        if {$x1 - $x0 < $laneLeast} {
            if {$x0 == 0} {
                set x1 $laneLeast
            } else {
                set x0 [expr {$x1 - $laneLeast}]
            }
        }
        lappend rects [list m3 [round5 $x0] [round5 [expr {$y - $laneHalf}]] [round5 $x1] [round5 [expr {$y + $laneHalf}]]]
        foreach point [dict get $points $net] {
            lassign $point x pinY
            # a stub as wide as its via2 leaves no notch between the vias
            lappend rects {*}[via1At $x $pinY] {*}[wire2 $x $pinY $y $via2Size] {*}[via2At $x $y]
        }
        if {[dict exists $sides $net]} {
            set edgeX [expr {[dict get $sides $net] eq "left" ? 0.04 : $sliceWidth - 0.04}]
            set pinLabel($net) [list $net m3 [round5 $edgeX] $y]
        } else {
            # inner latch outputs are named for benches
            set pinLabel($net) [list $net m3 [round5 [expr {($left + $right) / 2.0}]] $y]
        }
    }

    set ports [hustl::slice::ports]
    set labels [portLabels hustl_slice $ports [array get pinLabel]]
    set inner {}
    foreach net {Q1 Q2 Q3 Q4 Q5} {
        lappend inner $pinLabel($net)
    }
    return [dict create cell hustl_slice width $sliceWidth height $height rects $rects \
                labels [concat $labels [railLabels $sliceWidth]] inner $inner ports $ports \
                tracks $tracks spans $spans elements $elementOffsets]
}

# ----------------------------------------------------------------
# hustl_slice_x3
# ----------------------------------------------------------------
# Three slices, the middle one mirrored about its horizontal axis, so the
# word holds a VPWR seam (bits 0 and 1) and a VGND seam (bits 1 and 2).
# The control columns run on through every bit; each bit keeps its own
# data ports. VPWR and VGND are each in two pieces, which the level above
# joins.
proc hustl::paint::word {vector} {
    variable height
    set slice [slice $vector]
    set bits $hustl::slice::bits
    set rects {}
    set data [concat $hustl::slice::dataInputs $hustl::slice::dataOutputs]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set flipped [expr {$bit % 2 == 1}]
        set base [expr {$bit * $height}]
        foreach rect [dict get $slice rects] {
            lassign $rect layer x0 y0 x1 y1
            if {$flipped} {
                lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
            }
            lappend rects [list $layer $x0 [round5 [expr {$y0 + $base}]] $x1 [round5 [expr {$y1 + $base}]]]
        }
        foreach label [dict get $slice labels] {
            lassign $label name layer x y
            if {$flipped} {
                set y [expr {$height - $y}]
            }
            set y [round5 [expr {$y + $base}]]
            if {$name in $data} {
                set pinLabel([hustl::slice::bitPort $bit $name]) [list [hustl::slice::bitPort $bit $name] $layer $x $y]
            } elseif {$bit == 0 && $name ni {VPWR VGND}} {
                set pinLabel($name) [list $name $layer $x $y]
            }
        }
    }

    # rails: the outer ones and the seams
    set width [dict get $slice width]
    set rails [list [list VPWR m1 0.46 $height] [list VPWR m1 0.46 [round5 [expr {3 * $height - 0.12}]]] \
                   [list VGND m1 0.46 0.12] [list VGND m1 0.46 [expr {2 * $height}]]]
    set ports [hustl::slice::wordPorts]
    set labels [portLabels hustl_slice_x3 $ports [array get pinLabel]]
    return [dict create cell hustl_slice_x3 width $width height [round5 [expr {$bits * $height}]] \
                rects $rects labels [concat $labels $rails] inner {} ports $ports]
}

namespace eval hustl::paint {
    dict set painters hustl_slice slice
    dict set painters hustl_slice_x3 word
}
