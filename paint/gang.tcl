# ----------------------------------------------------------------
# gang.tcl   ganged multiplexers from the tinv and ginv units
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # met2 tracks of a unit, from its own left edge (um)
    variable trackPitch   0.46
    variable trackFirst   0.23

    # via1 and its met1 enclosure (um)
    variable via          0.15
    variable viaEnclose   0.055
    variable viaEndcap    0.085

    # shared node track, over the p row and clear of the VPWR contact
    # tabs, and the least drop from it to the top of an SB gate pad
    variable gangTrackDown 0.345
    variable gangPadClear  0.095

    # an end unit is one track wider than a tri-state unit
    variable endWidth     1.84
    variable diffSpace    0.27
}

# ----------------------------------------------------------------
# Pieces
# ----------------------------------------------------------------

# A met1 pad over a contact of the given li tap, with room for a via1 at
# a met2 track. The via sits beside the contact when "beside", or below
# it, where no other pin of the unit lies.
proc hustl::paint::pinPad {tap trackX where} {
    variable contact
    variable via
    variable viaEnclose
    variable viaEndcap
    lassign $tap x0 y0 -
    set cy0 [expr {$y0 + 0.08}]
    set cy1 [expr {$cy0 + $contact}]
    set middle [expr {($cy0 + $cy1) / 2.0}]
    set vx0 [expr {$trackX - $via / 2.0}]
    set vx1 [expr {$trackX + $via / 2.0}]

    set rects [list [list mcon $x0 $cy0 [expr {$x0 + $contact}] $cy1]]
    switch -- $where {
        beside {
            set left [expr {min($x0 - 0.03, $vx0 - $viaEnclose)}]
            set right [expr {max($x0 + $contact + 0.03, $vx1 + $viaEnclose)}]
            lappend rects [list m1 $left [expr {$middle - $via / 2.0 - $viaEndcap}] \
                               $right [expr {$middle + $via / 2.0 + $viaEndcap}]]
            set viaY $middle
        }
        below {
            set top [expr {$cy0 - 0.03}]
            lappend rects [list m1 [expr {$x0 - 0.06}] $top [expr {$x0 + $contact + 0.06}] [expr {$cy1 + 0.03}]]
            lappend rects [list m1 [expr {$vx0 - $viaEnclose}] [expr {$top - $via - 2 * $viaEndcap}] \
                               [expr {max($vx1 + $viaEnclose, $x0 + $contact + 0.06)}] $top]
            set viaY [expr {$top - $viaEndcap - $via / 2.0}]
        }
        default {
            error "unknown pin pad placing $where"
        }
    }
    return [dict create rects $rects x $trackX y $viaY]
}

# Tracks of a unit of the given width, left to right.
proc hustl::paint::unitTracks {unitWidth} {
    variable trackPitch
    variable trackFirst
    set tracks {}
    for {set x $trackFirst} {$x < $unitWidth} {set x [expr {$x + $trackPitch}]} {
        lappend tracks [round5 $x]
    }
    return $tracks
}

# A tri-state unit of a gang with its pin pads: D on the first track,
# S on the second with its via below the S contact, SB on the third.
# The end unit of an odd gang stops its output diffusion short of its
# right edge, which lies one track further out. Devices names the
# entries of the widths, for the unit's refusal.
proc hustl::paint::gangUnit {cell devices widths nTop pBottom end} {
    variable contact
    variable diffEnclose
    variable endWidth
    lassign $widths mna mns mpa mpsb
    set unit [tinvUnit $mna $mns $mpa $mpsb $nTop $pBottom 0 $cell $devices]
    set unitWidth [dict get $unit width]
    lassign [unitTracks $unitWidth] dTrack sTrack sbTrack

    set rects {}
    foreach rect [dict get $unit rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$end && $layer in {ndiff pdiff} && $x1 >= $unitWidth - 1e-9} {
            set outputX [lindex [dict get $unit taps Y] 0]
            set x1 [round5 [expr {$outputX + $contact + $diffEnclose}]]
        }
        lappend rects [list $layer $x0 $y0 $x1 $y1]
    }
    if {$end} {
        set unitWidth $endWidth
    }

    set pins [dict create]
    foreach {name track where} [list D $dTrack beside S $sTrack below SB $sbTrack beside] {
        set tap [dict get $unit taps [expr {$name eq "D" ? "A" : $name}]]
        set pad [pinPad $tap $track $where]
        dict set pins $name [list [dict get $pad x] [dict get $pad y] [dict get $pad rects]]
    }
    return [dict create width $unitWidth rects $rects pins $pins taps [dict get $unit taps]]
}

# Rows that a gang's tri-state units are placed against: the top of the
# widest n row, the bottom of the widest p row taken no higher than the SB
# pads' clearance from the shared node track, and that track's height.
proc hustl::paint::unitRows {vector prefix} {
    variable nRowBottom
    variable pRowTop
    variable gangTrackDown
    variable gangPadClear
    set nTop [expr {$nRowBottom + max([width $vector ${prefix}_mna], [width $vector ${prefix}_mns])}]
    set pBottom [expr {$pRowTop - max([width $vector ${prefix}_mpa], [width $vector ${prefix}_mpsb])}]
    set trackY [round5 [expr {$pRowTop - $gangTrackDown}]]
    return [list $nTop [expr {min($pBottom, $trackY - $gangPadClear)}] $trackY]
}

# Height of the A pad of a gang's tri-state units.
proc hustl::paint::unitMiddle {vector prefix} {
    variable padToStrap
    lassign [unitRows $vector $prefix] nTop pBottom
    return [padMiddle $nTop $pBottom $padToStrap $padToStrap]
}

# The gang output inverter, with Y on met1 over its output strap and
# its A contact reached from the shared node track.
proc hustl::paint::gangOutput {mn mp neighbour} {
    variable contact
    set unit [ginvUnit $mn $mp 0 $neighbour]
    set rects [dict get $unit rects]
    lassign [dict get $unit taps A] ax ay0 ay1
    lassign [dict get $unit taps Y] yx -
    set middle [expr {($ay0 + $ay1) / 2.0}]
    set pad [pinPad [list $yx [expr {$middle - $contact / 2.0 - 0.08}] -] [lindex [unitTracks 0.92] 1] beside]
    return [dict create width [dict get $unit width] rects $rects \
                pins [dict create Y [list [dict get $pad x] [dict get $pad y] [dict get $pad rects]]] \
                taps [dict get $unit taps]]
}

proc hustl::paint::byPort {order left right} {
    return [expr {[lsearch $order [lindex $left 0]] - [lsearch $order [lindex $right 0]]}]
}

# x of a point of a placed unit
proc hustl::paint::placeX {x offset unitWidth mirrored} {
    if {$mirrored} {
        set x [expr {$unitWidth - $x}]
    }
    return [round5 [expr {$x + $offset}]]
}

# ----------------------------------------------------------------
# Gang
# ----------------------------------------------------------------

# A gang of count tri-state inverters on the shared node and the gang
# output inverter, every second unit mirrored so that neighbours share
# output or supply diffusion. An even gang ends on the output inverter's
# clear side; an odd one ends in an end unit and the output inverter
# mirrored, which puts supply diffusion on both sides. Pins gives the
# port of the D, S and SB pad of each input: "" paints an unlabelled
# pad, "-" none.
proc hustl::paint::gangTile {cell vector prefix count pins order} {
    variable nRowBottom
    variable pRowTop
    variable contact
    variable metalEnclose

    if {$count < 2 || $count > 8} {
        error "$cell: a gang has 2 to 8 inputs, not $count"
    }
    pitch $vector

    # Fit checks: the tri-state rows and the output inverter's rows, then
    # the output inverter's gate contact beside an even gang's last
    # supply rows. Refusals try other widths with these same checks.
    set checks {{cell vector prefix count} {
        variable nRowBottom
        variable pRowTop
        variable padHeight
        variable padToStrap

        set oneFinger [tinvRoom]
        set between [expr {2 * $padToStrap + $padHeight}]
        set failures {}
        foreach nDevices [list [list ${prefix}_mna ${prefix}_mns] ${prefix}_mno] \
                pDevices [list [list ${prefix}_mpa ${prefix}_mpsb] ${prefix}_mpo] room [list $oneFinger $between] {
            lassign [split $cell $vector $nDevices $pDevices [list $room] 1 0] fits found
            if {!$fits} {
                lappend failures {*}$found
            }
        }
        if {[llength $failures] > 0} {
            return [list $failures {}]
        }

        set mna [width $vector ${prefix}_mna]
        set mpa [width $vector ${prefix}_mpa]
        set mno [width $vector ${prefix}_mno]
        set mpo [width $vector ${prefix}_mpo]
        set neighbour {}
        set nPairs [list ${prefix}_mno $mno]
        set pPairs [list ${prefix}_mpo $mpo]
        if {$count % 2 == 0} {
            set neighbour [list [expr {$nRowBottom + $mna}] [expr {$pRowTop - $mpa}] [unitMiddle $vector $prefix]]
            lappend nPairs ${prefix}_mna $mna
            lappend pPairs ${prefix}_mpa $mpa
        }
        if {[catch {gangOutput $mno $mpo $neighbour} output]} {
            lassign [widest $nPairs] nWidest nNamed
            lassign [widest $pPairs] pWidest pNamed
            set rows [expr {$count % 2 == 0 ? "the output inverter and the last tri-state unit's supply rows" : \
                                "the output inverter"}]
            set text [format "the widest n, %s, with the widest p, %s, of %s are over the %.3f um that the output\
                              inverter's gate contact leaves (%s)" [nameList $nNamed] [nameList $pNamed] $rows \
                          [expr {$pRowTop - $nRowBottom - $between}] $output]
            return [list [list [list $text [concat $nNamed $pNamed]]] {}]
        }
        return [list {} $output]
    } ::hustl::paint}
    lassign [apply $checks $cell $vector $prefix $count] failures output
    if {[llength $failures] > 0} {
        refuse $cell $vector $failures [list apply {{checks cell prefix count vector} {
            expr {[llength [lindex [apply $checks $cell $vector $prefix $count] 0]] == 0}
        }} $checks $cell $prefix $count]
    }

    set devices [lmap name {mna mns mpa mpsb} {string cat $prefix _ $name}]
    set widths [lmap device $devices {width $vector $device}]
    lassign [unitRows $vector $prefix] nTop pBottom trackY

    # units, left to right
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set end [expr {$count % 2 == 1 && $index == $count - 1}]
        lappend units [list [gangUnit $cell $devices $widths $nTop $pBottom $end] [expr {$index % 2}]]
    }
    # an even gang's last unit shares its supply diffusion with the
    # output inverter, drawn by the checks
    lappend units [list $output [expr {$count % 2}]]

    set rects {}
    set labels {}
    set offset 0
    set nodeXs {}
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    foreach entry $units index [concat $indices output] {
        lassign $entry unit mirrored
        set unitWidth [dict get $unit width]
        # an end unit keeps its drawing at the left of its wider frame
        set drawnWidth [expr {$index eq "output" ? $unitWidth : 1.38}]
        set shift [expr {$mirrored ? $unitWidth - $drawnWidth : 0}]
        lappend rects {*}[place [dict get $unit rects] [expr {$offset + $shift}] $drawnWidth $mirrored]
        dict for {name point} [dict get $unit pins] {
            lassign $point x y padRects
            set pin [expr {$index eq "output" ? "Y" : [lindex $pins $index [lsearch {D S SB} $name]]}]
            if {$pin eq "-"} continue
            lappend rects {*}[place $padRects [expr {$offset + $shift}] $drawnWidth $mirrored]
            if {$pin ne ""} {
                lappend labels [list $pin m1 [placeX $x [expr {$offset + $shift}] $drawnWidth $mirrored] $y]
            }
        }
        if {$index eq "output"} {
            lassign [dict get $unit taps A] ax ay0 ay1
            set ax [placeX [expr {$ax + $contact / 2.0}] [expr {$offset + $shift}] $drawnWidth $mirrored]
            set aMiddle [expr {($ay0 + $ay1) / 2.0}]
        } else {
            # a mirrored pair shares its output diffusion, so one contact serves it
            if {$index % 2 == 1} {
                set offset [expr {$offset + $unitWidth}]
                continue
            }
            lassign [dict get $unit taps Y] yx
            lappend nodeXs [placeX [expr {$yx + $contact / 2.0}] [expr {$offset + $shift}] $drawnWidth $mirrored]
        }
        set offset [expr {$offset + $unitWidth}]
    }
    set tileWidth [round5 $offset]

    # shared node: a met1 track over the p row joining every output
    # strap, and a met1 drop to the output inverter's gate contact
    lappend rects {*}[track [lmap x $nodeXs {round5 [expr {$x - $contact / 2.0}]}] $trackY]
    set ax0 [round5 [expr {$ax - $contact / 2.0}]]
    set ay0 [round5 [expr {$aMiddle - $contact / 2.0}]]
    lappend rects [list mcon $ax0 $ay0 [expr {$ax0 + $contact}] [expr {$ay0 + $contact}]]
    lappend rects [list m1 [expr {$ax0 - 0.03}] [expr {$ay0 - 0.06}] [expr {$ax0 + $contact + 0.03}] \
                       [expr {$trackY + $contact / 2.0 + 0.03}]]
    set trackLeft [expr {min([tcl::mathfunc::min {*}$nodeXs], $ax) - $contact / 2.0 - $metalEnclose}]
    set trackRight [expr {max([tcl::mathfunc::max {*}$nodeXs], $ax) + $contact / 2.0 + $metalEnclose}]
    lappend rects [list m1 $trackLeft [expr {$trackY - $contact / 2.0 - 0.03}] $trackRight [expr {$trackY + $contact / 2.0 + 0.03}]]

    set rects [concat [frame $tileWidth] $rects]
    set firstTaps [dict get [lindex $units 0 0] taps]
    set named [lsort -unique [lmap label $labels {lindex $label 0}]]
    if {[lsort $order] ne $named} {
        error "$cell: pins [join $named {, }] are not the ports [join $order {, }]"
    }
    set labels [lsort -command [list hustl::paint::byPort $order] $labels]
    set ports [concat $order VPWR VGND]
    return [dict create cell $cell width $tileWidth height [set [namespace current]::height] \
                rects $rects labels [concat $labels [railLabels $tileWidth]] ports $ports \
                units [llength $units] taps $firstTaps]
}

# ----------------------------------------------------------------
# Library cells
# ----------------------------------------------------------------
# Pins of a multiplexer of count inputs: the pads of each input, and
# the ports in their order.
proc hustl::paint::muxPins {count} {
    set pins {}
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        lappend pins [list D$index S$index SB$index]
    }
    foreach kind {D S SB} {
        for {set index 0} {$index < $count} {incr index} {
            lappend order $kind$index
        }
    }
    return [list $pins [concat $order Y]]
}

proc hustl::paint::mux {vector count} {
    return [gangTile hustl_mux$count $vector mux$count $count {*}[muxPins $count]]
}

proc hustl::paint::mux3 {vector} { mux $vector 3 }
proc hustl::paint::mux4 {vector} { mux $vector 4 }
proc hustl::paint::mux5 {vector} { mux $vector 5 }

# ----------------------------------------------------------------
# hustl_tagmux
# ----------------------------------------------------------------

# A gang of two whose selects cross: x0 is enabled by TB and x1 by T.
# T joins the SB gate of x0 to the S gate of x1 by a poly jog through
# the gap between the rows, and TB joins the S contact of x0 to the SB
# contact of x1 on met1 over it, so each has one pin.
proc hustl::paint::tagmux {vector} {
    variable contact
    variable padHeight
    set tile [gangTile hustl_tagmux $vector tagmux 2 {{D0 TB -} {D1 T -}} {D0 D1 T TB Y}]

    # the first unit is unmirrored at x 0, so its taps are tile places
    set unitWidth 1.38
    lassign [dict get $tile taps S] sx sy0 sy1
    lassign [dict get $tile taps SB] - sby0 sby1
    set sPadTop [expr {($sy0 + $sy1) / 2.0 + $padHeight / 2.0}]
    set sbPadBottom [expr {($sby0 + $sby1) / 2.0 - $padHeight / 2.0}]

    # T in poly: x0's SB pad, down through the middle of the seam, to x1's S pad
    set gateRight 1.07
    set jog0 [round5 [expr {$unitWidth - 0.075}]]
    set jog1 [round5 [expr {$unitWidth + 0.075}]]
    set rects [dict get $tile rects]
    lappend rects [list poly $gateRight $sbPadBottom $jog1 [expr {$sbPadBottom + 0.15}]]
    lappend rects [list poly $jog0 [expr {$sPadTop - 0.15}] $jog1 [expr {$sbPadBottom + 0.15}]]
    lappend rects [list poly $jog0 [expr {$sPadTop - 0.15}] [expr {2 * $unitWidth - $gateRight}] $sPadTop]

    # TB on met1: x0's S contact, up beside the seam, to x1's SB contact
    set sMiddle [expr {($sy0 + $sy1) / 2.0}]
    set sbMiddle [expr {($sby0 + $sby1) / 2.0}]
    set bar0 [round5 [expr {$unitWidth - 0.07}]]
    set bar1 [round5 [expr {$unitWidth + 0.07}]]
    lappend rects [list m1 [expr {$sx + $contact}] [expr {$sMiddle - $contact / 2.0 - 0.03}] $bar1 [expr {$sMiddle + $contact / 2.0 + 0.03}]]
    lappend rects [list m1 $bar0 [expr {$sMiddle - $contact / 2.0 - 0.03}] $bar1 [expr {$sbMiddle + $contact / 2.0 + 0.03}]]
    lappend rects [list m1 $bar0 [expr {$sbMiddle - $contact / 2.0 - 0.03}] [expr {2 * $unitWidth - $sx + 0.06}] [expr {$sbMiddle + $contact / 2.0 + 0.03}]]
    set sbx [expr {2 * $unitWidth - $sx - $contact}]
    lappend rects [list mcon $sbx [expr {$sbMiddle - $contact / 2.0}] [expr {$sbx + $contact}] [expr {$sbMiddle + $contact / 2.0}]]
    dict set tile rects $rects
    return $tile
}

# ----------------------------------------------------------------
# Painters by cell, and rows of tiles
# ----------------------------------------------------------------
namespace eval hustl::paint {
    variable painters {
        hustl_tinv tinv  hustl_ginv ginv  hustl_latch latch
        hustl_mux3 mux3  hustl_mux4 mux4  hustl_mux5 mux5  hustl_tagmux tagmux
    }
}

# The gangs of the gang-size study (gang2 to gang8) are no library cells
# and borrow the widths of hustl_mux5.
proc hustl::paint::tile {cell vector} {
    variable painters
    pitch $vector
    if {[regexp {^gang([0-9]+)$} $cell - count]} {
        return [studyGang $vector $count]
    }
    if {![dict exists $painters $cell]} {
        error "no painter for cell $cell"
    }
    return [[dict get $painters $cell] $vector]
}

# A leaf cell as drawn alone: its tile with a tap track at the left.
proc hustl::paint::cell {name vector} {
    set tile [tile $name $vector]
    if {$name in {hustl_slice hustl_slice_x3}} {
        return $tile
    }
    set tileWidth [dict get $tile width]
    set tap [tapTrack {} [edgeRows [dict get $tile rects] 0]]
    set shift [dict get $tap width]
    set rects [concat [dict get $tap rects] [place [dict get $tile rects] $shift $tileWidth 0]]
    set labels [lmap label [dict get $tile labels] {
        lassign $label name layer x y
        list $name $layer [round5 [expr {$x + $shift}]] $y
    }]
    dict set tile rects $rects
    dict set tile labels $labels
    dict set tile width [round5 [expr {$tileWidth + $shift}]]
    dict set tile tileWidth $tileWidth
    return $tile
}

proc hustl::paint::studyGang {vector count} {
    return [gangTile gang$count $vector mux5 $count {*}[muxPins $count]]
}

# Tiles side by side, each given as its cell name, with ":mirrored" to
# flip it about its vertical axis. "tap" places a tap track that steps
# between the rows of the tiles beside it, as the slice's tracks do, and
# "spacer" one empty met2 track. A row that ends on a tap track can name
# the slice's tile beyond it as "beyond:CELL", which is not painted but
# sets that side of the track. Only the shapes are kept.
proc hustl::paint::row {vector entries} {
    variable trackPitch
    pitch $vector

    # tiles of the entries
    set parts {}
    set last [expr {[llength $entries] - 1}]
    set index -1
    foreach entry $entries {
        incr index
        set painted [expr {![string match beyond:* $entry]}]
        set name [expr {$painted ? $entry : [string range $entry 7 end]}]
        lassign [::split $name :] cell flag extra
        if {$cell in {tap spacer}} {
            if {$flag ne "" || !$painted} {
                error "row entry $entry: a tap track or spacer stands alone"
            }
            set tile [expr {$cell eq "spacer" ? [spacer $trackPitch] : {}}]
            lappend parts [list $cell $tile 0 1]
            continue
        }
        if {$flag ni {"" mirrored} || $extra ne ""} {
            error "row entry $entry: the only flag is mirrored"
        }
        if {!$painted && !($index == 0 && [lindex $entries 1] eq "tap" ||
                           $index == $last && $index > 0 && [lindex $entries end-1] eq "tap")} {
            error "row entry $entry: a tile beyond the row stands at an end, beside a tap track"
        }
        lappend parts [list $cell [tile $cell $vector] [expr {$flag eq "mirrored"}] $painted]
    }

    # shapes, each tap track from the rows on its two sides
    set rects {}
    set offset 0
    set index -1
    foreach part $parts {
        incr index
        lassign $part cell tile mirrored painted
        if {!$painted} continue
        if {$cell eq "tap"} {
            set sides {}
            foreach neighbour [list [lindex $parts $index-1] [lindex $parts $index+1]] side {right left} {
                lassign $neighbour other otherTile otherMirrored
                if {$other in {"" tap spacer}} {
                    lappend sides {}
                    continue
                }
                set otherWidth [dict get $otherTile width]
                set placed [place [dict get $otherTile rects] 0 $otherWidth $otherMirrored]
                lappend sides [edgeRows $placed [expr {$side eq "left" ? 0 : $otherWidth}]]
            }
            set tile [tapTrack {*}$sides]
        }
        set tileWidth [dict get $tile width]
        lappend rects {*}[place [dict get $tile rects] $offset $tileWidth $mirrored]
        set offset [round5 [expr {$offset + $tileWidth}]]
    }
    return [dict create width $offset rects $rects]
}
