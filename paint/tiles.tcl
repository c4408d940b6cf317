# ----------------------------------------------------------------
# tiles.tcl   geometry of the hustl tiles from a width vector
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # ------------------------------------------------------------
    # Tile grid (um)
    # ------------------------------------------------------------
    variable height       4.08
    variable rail         0.24

    # Rail taps and rows. Every shape keeps at least half of its spacing
    # rule from the tile edges, so a tile mirrored about any edge is legal.
    variable tapPitch     0.46
    variable ptapTop      0.295
    variable ntapBottom   3.65
    variable ntapTop      3.90
    variable nwellBottom  1.90
    variable nRowBottom   0.565
    variable pRowTop      3.38

    # ------------------------------------------------------------
    # Rules used in placement (um)
    # ------------------------------------------------------------
    variable contact      0.17
    variable contactGap   0.17
    variable diffEnclose  0.06
    variable polyEndcap   0.13
    variable polyGap      0.21
    variable padHeight    0.33
    variable padToDiff    0.11
    variable padToPdiff   0.155
    # The A contact sits over the supply straps in x, so its li keeps
    # 0.17 um from them: 0.19 um from either diffusion to its pad.
    variable padToStrap   0.19
    variable wellOverhang 0.18
    variable mconToEdge   0.095
    variable metalEnclose 0.06
    variable minimumWidth 0.42
}

# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
proc hustl::paint::round5 {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc hustl::paint::width {vector device} {
    if {![dict exists $vector $device]} {
        error "device $device has no width in the width vector"
    }
    return [dict get $vector $device]
}

# Split a width into fingers on the 0.005 um grid, the first ones
# taking the remainder.
proc hustl::paint::fingers {total count} {
    set units [expr {round($total * 200)}]
    set base  [expr {$units / $count}]
    set extra [expr {$units % $count}]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend widths [expr {($base + ($index < $extra ? 1 : 0)) / 200.0}]
    }
    return $widths
}

# Contacts stacked along a strip of diffusion, centred.
proc hustl::paint::contactColumn {x0 y0 y1 layer} {
    variable contact
    variable contactGap
    variable diffEnclose
    set room [expr {$y1 - $y0 - 2 * $diffEnclose}]
    set count [expr {int(floor(($room + $contactGap) / ($contact + $contactGap) + 1e-9))}]
    if {$count < 1} {
        error "diffusion from $y0 to $y1 is too short for a contact"
    }
    set span [expr {$count * $contact + ($count - 1) * $contactGap}]
    set start [round5 [expr {($y0 + $y1 - $span) / 2.0}]]
    set rects {}
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$start + $index * ($contact + $contactGap)}]
        lappend rects [list $layer $x0 $bottom [expr {$x0 + $contact}] [expr {$bottom + $contact}]]
    }
    return $rects
}

# Centre of a gate contact between the rows, its pad at least the given
# distances from the n and p diffusions.
proc hustl::paint::padMiddle {nTop pBottom below above} {
    variable padHeight
    set low [expr {$nTop + $below + $padHeight / 2.0}]
    set high [expr {$pBottom - $above - $padHeight / 2.0}]
    if {$high < $low - 1e-9} {
        error "rows end at $nTop and $pBottom um, which leaves no room for a gate contact"
    }
    return [round5 [expr {($low + $high) / 2.0}]]
}

# A vertical li strap over contacts, reaching from y0 to y1 at least.
proc hustl::paint::strap {x contacts {y0 ""} {y1 ""}} {
    variable contact
    set low {}
    set high {}
    foreach rect $contacts {
        lassign $rect - - bottom - top
        lappend low [expr {$bottom - 0.08}]
        lappend high [expr {$top + 0.08}]
    }
    if {$y0 ne ""} {lappend low $y0}
    if {$y1 ne ""} {lappend high $y1}
    set low [tcl::mathfunc::min {*}$low]
    set high [tcl::mathfunc::max {*}$high]
    return [list li $x $low [expr {$x + $contact}] $high]
}

# ----------------------------------------------------------------
# Rails, taps and well, common to every tile
# ----------------------------------------------------------------
proc hustl::paint::frame {tileWidth} {
    variable height
    variable rail
    variable tapPitch
    variable ptapTop
    variable ntapBottom
    variable ntapTop
    variable nwellBottom
    variable contact
    variable mconToEdge
    variable metalEnclose

    variable wellOverhang
    set rects {}
    lappend rects [list nwell -$wellOverhang $nwellBottom [expr {$tileWidth + $wellOverhang}] $height]

    # substrate and well taps
    lappend rects [list psd 0 0 $tileWidth $ptapTop]
    lappend rects [list nsd 0 $ntapBottom $tileWidth $ntapTop]
    lappend rects [list li 0 0 $tileWidth $ptapTop]
    lappend rects [list li 0 [expr {$ntapBottom - 0.04}] $tileWidth $height]

    # half rails with one tab round each rail contact
    lappend rects [list m1 0 0 $tileWidth $rail]
    lappend rects [list m1 0 [expr {$height - $rail}] $tileWidth $height]
    set columns [expr {int(round($tileWidth / $tapPitch))}]
    for {set column 0} {$column < $columns} {incr column} {
        set x0 [round5 [expr {($column + 0.5) * $tapPitch - $contact / 2.0}]]
        set x1 [expr {$x0 + $contact}]
        lappend rects [list psc $x0 0.085 $x1 [expr {0.085 + $contact}]]
        lappend rects [list nsc $x0 [expr {$ntapTop - 0.04 - $contact}] $x1 [expr {$ntapTop - 0.04}]]
        set low $mconToEdge
        set high [expr {$height - $mconToEdge}]
        lappend rects [list mcon $x0 $low $x1 [expr {$low + $contact}]]
        lappend rects [list mcon $x0 [expr {$high - $contact}] $x1 $high]
        lappend rects [list m1 [expr {$x0 - $metalEnclose}] 0 [expr {$x1 + $metalEnclose}] [expr {$low + $contact + 0.03}]]
        lappend rects [list m1 [expr {$x0 - $metalEnclose}] [expr {$high - $contact - 0.03}] [expr {$x1 + $metalEnclose}] $height]
    }
    return $rects
}

# Rail labels between two rail contacts.
proc hustl::paint::railLabels {tileWidth} {
    variable height
    variable tapPitch
    return [list [list VPWR m1 $tapPitch [expr {$height - 0.12}]] [list VGND m1 $tapPitch 0.12]]
}

# ----------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------

# Finger widths of each device, every device of a tile split into the
# same count so that the units repeat. The count is the least for which
# every finger fits its row and the widest n and p fingers leave the
# room between the rows that the gate contacts need. A mirrored pair of
# units shares its output diffusion, so no output track is needed.
proc hustl::paint::split {cell vector nDevices pDevices betweens most} {
    variable nRowBottom
    variable pRowTop
    variable nwellBottom
    variable wellOverhang
    variable minimumWidth

    set nMaximum [expr {$nwellBottom - 0.34 - $nRowBottom}]
    set pMaximum [expr {$pRowTop - $nwellBottom - $wellOverhang}]
    for {set count 1} {$count <= $most} {incr count} {
        set budget [expr {$pRowTop - $nRowBottom - [lindex $betweens [expr {min($count, [llength $betweens]) - 1}]]}]
        set widths [dict create]
        set widest {n 0 p 0}
        foreach row {n p} devices [list $nDevices $pDevices] {
            foreach device $devices {
                set split [fingers [width $vector $device] $count]
                dict set widths $device $split
                dict set widest $row [tcl::mathfunc::max [dict get $widest $row] {*}$split]
            }
        }
        set least [tcl::mathfunc::min {*}[concat {*}[dict values $widths]]]
        if {$least < $minimumWidth - 1e-9} {
            break
        }
        if {[dict get $widest n] <= $nMaximum + 1e-9 && [dict get $widest p] <= $pMaximum + 1e-9 &&
            [dict get $widest n] + [dict get $widest p] <= $budget + 1e-9} {
            return [list $count $widths]
        }
    }
    set listed [lmap device [concat $nDevices $pDevices] {format "%s %s" $device [width $vector $device]}]
    set budgets [lmap between $betweens {format %.3f [expr {$pRowTop - $nRowBottom - $between}]}]
    error "$cell: widths [join $listed {, }] um fit no drawing of up to $most finger(s):\
           a finger is at most [format %.3f $nMaximum] um (n) and [format %.3f $pMaximum] um (p),\
           the widest n and p fingers at most [join $budgets { or }] um together, each finger at least $minimumWidth um"
}

# Move a unit's shapes to its place, mirrored about its own centre when asked.
proc hustl::paint::place {rects offset unitWidth mirrored} {
    set out {}
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$mirrored} {
            lassign [list [expr {$unitWidth - $x1}] [expr {$unitWidth - $x0}]] x0 x1
        }
        lappend out [list $layer [round5 [expr {$x0 + $offset}]] $y0 [round5 [expr {$x1 + $offset}]] $y1]
    }
    return $out
}

# A horizontal met1 track joining contacts placed on li at the given x.
proc hustl::paint::track {xs yMiddle} {
    variable contact
    variable metalEnclose
    set rects {}
    set y0 [round5 [expr {$yMiddle - $contact / 2.0}]]
    set y1 [expr {$y0 + $contact}]
    foreach x $xs {
        lappend rects [list mcon $x $y0 [expr {$x + $contact}] $y1]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - $metalEnclose}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $contact + $metalEnclose}]
    lappend rects [list m1 $left [expr {$y0 - 0.03}] $right [expr {$y1 + 0.03}]]
    return $rects
}

# Units placed side by side, every second one mirrored, so that a pair
# shares its output diffusion. A pair joins the nets of its tracks on
# met1 and bridges its output straps on li. Each unit gives the li piece
# of every such net as x, low y and high y; a track or bridge runs where
# the pieces of both units are.
proc hustl::paint::assemble {cell units tracks bridge ports} {
    variable height
    variable contact

    set rects {}
    set placed {}
    set offset 0
    foreach unit $units {
        set unitWidth [dict get $unit width]
        set mirrored [expr {[llength $placed] % 2}]
        lappend rects {*}[place [dict get $unit rects] $offset $unitWidth $mirrored]
        lappend placed [list $unit $offset $mirrored]
        set offset [expr {$offset + $unitWidth}]
    }
    set tileWidth $offset

    if {[llength $units] == 2} {
        foreach name [concat $tracks $bridge] {
            set xs {}
            set low -1e9
            set high 1e9
            foreach entry $placed {
                lassign $entry unit offset mirrored
                lassign [dict get $unit taps $name] x y0 y1
                if {$mirrored} {
                    set x [expr {[dict get $unit width] - $x - $contact}]
                }
                lappend xs [round5 [expr {$x + $offset}]]
                set low [expr {max($low, $y0)}]
                set high [expr {min($high, $y1)}]
            }
            if {$high - $low < $contact - 1e-9} {
                error "$cell: the $name contacts of the two fingers do not line up"
            }
            set middle [round5 [expr {($low + $high) / 2.0}]]
            if {$name eq $bridge} {
                lassign $xs left right
                lappend rects [list li $left [expr {$middle - $contact / 2.0}] [expr {$right + $contact}] [expr {$middle + $contact / 2.0}]]
            } else {
                lappend rects {*}[track $xs $middle]
            }
        }
    }

    set rects [concat [frame $tileWidth] $rects]
    set labels [concat [dict get [lindex $units 0] labels] [railLabels $tileWidth]]
    return [dict create cell $cell width $tileWidth height $height rects $rects labels $labels \
                fingers [llength $units] ports $ports]
}

# ----------------------------------------------------------------
# hustl_tinv
# ----------------------------------------------------------------

# Supply contacts on the left, output contacts on the right. The gate
# contacts are placed against the rows given (the widest of every finger),
# so that the fingers of a tile line up. A joined unit also contacts its
# middle nodes, low in the n row and high in the p row, clear of the S
# and SB contacts.
proc hustl::paint::tinvUnit {mna mns mpa mpsb nTop pBottom joined} {
    variable padToStrap
    variable nRowBottom
    variable pRowTop
    variable contact
    variable polyEndcap
    variable polyGap
    variable padToDiff
    variable padToPdiff
    variable padHeight
    variable height

    set unitWidth 1.38
    set supplyX 0.125
    set gateA   {0.35 0.50}
    set split   0.71
    set gateS   {0.92 1.07}
    set outputX 1.125
    set middleX 0.555

    set nTopA [expr {$nRowBottom + $mna}]
    set nTopS [expr {$nRowBottom + $mns}]
    set pBottomA [expr {$pRowTop - $mpa}]
    set pBottomS [expr {$pRowTop - $mpsb}]

    # Diffusion, each device at its own width. The step between the two
    # widths sits 0.25 um past the wider gate, as poly.7 asks on that side.
    set nSplit [expr {$mna >= $mns ? 0.75 : 0.67}]
    set pSplit [expr {$mpa >= $mpsb ? 0.75 : 0.67}]
    set rects {}
    lappend rects [list ndiff 0 $nRowBottom $nSplit $nTopA]
    lappend rects [list ndiff $nSplit $nRowBottom $unitWidth $nTopS]
    lappend rects [list pdiff 0 $pBottomA $pSplit $pRowTop]
    lappend rects [list pdiff $pSplit $pBottomS $unitWidth $pRowTop]

    # gates and their contact pads, clear of the taller diffusion
    set sPad [list [expr {$nTop + $padToDiff}] [expr {$nTop + $padToDiff + $padHeight}]]
    set sbPad [list [expr {$pBottom - $padToPdiff - $padHeight}] [expr {$pBottom - $padToPdiff}]]
    if {[lindex $sbPad 0] - [lindex $sPad 1] < $polyGap - 1e-9} {
        error "hustl_tinv: rows of $mna and $mns um (tinv_mna, tinv_mns) and of $mpa and $mpsb um (tinv_mpa, tinv_mpsb) leave no room for the S and SB contacts"
    }
    set aMiddle [padMiddle $nTop $pBottom $padToStrap $padToStrap]
    set aPad [list [expr {$aMiddle - $padHeight / 2.0}] [expr {$aMiddle + $padHeight / 2.0}]]

    lassign $gateA ax0 ax1
    lassign $gateS sx0 sx1
    lappend rects [list poly $ax0 [expr {$nRowBottom - $polyEndcap}] $ax1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly 0.23 [lindex $aPad 0] $ax1 [lindex $aPad 1]]
    lappend rects [list poly $sx0 [expr {$nRowBottom - $polyEndcap}] $sx1 [lindex $sPad 1]]
    lappend rects [list poly $split [lindex $sPad 0] $sx1 [lindex $sPad 1]]
    lappend rects [list poly $sx0 [lindex $sbPad 0] $sx1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly $split [lindex $sbPad 0] $sx1 [lindex $sbPad 1]]

    set labels {}
    set taps [dict create]
    foreach {name x0 span} [list A 0.28 $aPad S 0.76 $sPad SB 0.76 $sbPad] {
        lassign $span y0 y1
        set cy0 [round5 [expr {($y0 + $y1 - $contact) / 2.0}]]
        lappend rects [list pc $x0 $cy0 [expr {$x0 + $contact}] [expr {$cy0 + $contact}]]
        lappend rects [list li $x0 [expr {$cy0 - 0.08}] [expr {$x0 + $contact}] [expr {$cy0 + $contact + 0.08}]]
        lappend labels [list $name li [expr {$x0 + $contact / 2.0}] [expr {$cy0 + $contact + 0.04}]]
        dict set taps $name [list $x0 [expr {$cy0 - 0.08}] [expr {$cy0 + $contact + 0.08}]]
    }

    # source contacts strapped to the rails
    set contacts [contactColumn $supplyX $nRowBottom $nTopA ndiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts 0]
    set contacts [contactColumn $supplyX $pBottomA $pRowTop pdiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts "" $height]

    # output contacts and strap
    set contacts [concat [contactColumn $outputX $nRowBottom $nTopS ndiffc] \
                      [contactColumn $outputX $pBottomS $pRowTop pdiffc]]
    set outputStrap [strap $outputX $contacts]
    lappend rects {*}$contacts $outputStrap
    lappend labels [list Y li [expr {$outputX + $contact / 2.0}] [round5 [expr {($nTopS + $pBottomS) / 2.0}]]]
    dict set taps Y [list $outputX [lindex $outputStrap 2] [lindex $outputStrap 4]]

    # middle nodes, for joining to another finger
    if {$joined} {
        set nLow [expr {min($nTopA, $nTopS)}]
        set pHigh [expr {max($pBottomA, $pBottomS)}]
        foreach {name y0 y1 layer} [list nmid $nRowBottom [expr {$nLow - 0.076}] ndiffc \
                                        pmid [expr {$pHigh + 0.076}] $pRowTop pdiffc] {
            set contacts [contactColumn $middleX $y0 $y1 $layer]
            set middleStrap [strap $middleX $contacts]
            lappend rects {*}$contacts $middleStrap
            dict set taps $name [list $middleX [lindex $middleStrap 2] [lindex $middleStrap 4]]
        }
    }
    return [dict create width $unitWidth rects $rects labels $labels taps $taps]
}

proc hustl::paint::tinv {vector} {
    variable nRowBottom
    variable pRowTop
    variable padToDiff
    variable padToPdiff
    variable padHeight
    variable polyGap

    # room between the rows: S, A and SB contacts, and for two fingers
    # one met1 track on each of them
    set oneFinger [expr {$padToDiff + 2 * $padHeight + $polyGap + $padToPdiff}]
    set twoFingers [expr {2 * ($padToPdiff + $padHeight / 2.0 + 0.37)}]
    lassign [split hustl_tinv $vector {tinv_mna tinv_mns} {tinv_mpa tinv_mpsb} [list $oneFinger $twoFingers] 2] count widths

    set nWidest [tcl::mathfunc::max {*}[dict get $widths tinv_mna] {*}[dict get $widths tinv_mns]]
    set pWidest [tcl::mathfunc::max {*}[dict get $widths tinv_mpa] {*}[dict get $widths tinv_mpsb]]
    set nTop [expr {$nRowBottom + $nWidest}]
    set pBottom [expr {$pRowTop - $pWidest}]

    set units {}
    for {set index 0} {$index < $count} {incr index} {
        lappend units [tinvUnit {*}[lmap device {tinv_mna tinv_mns tinv_mpa tinv_mpsb} {
            lindex [dict get $widths $device] $index}] $nTop $pBottom [expr {$count > 1}]]
    }
    return [assemble hustl_tinv $units {nmid S A SB pmid} Y {A S SB Y VPWR VGND}]
}

# ----------------------------------------------------------------
# hustl_ginv
# ----------------------------------------------------------------

# One unit; the output diffusion reaches the right edge only when a
# mirrored unit shares it. The gate contact sits near the supply side,
# so a neighbour that shares that diffusion gives its rows (n top and
# p bottom) to keep the contact clear of them too.
proc hustl::paint::ginvUnit {mn mp shared {neighbour ""}} {
    variable padToStrap
    variable nRowBottom
    variable pRowTop
    variable contact
    variable polyEndcap
    variable padHeight

    set unitWidth 0.92
    set supplyX 0.125
    set gate    {0.35 0.50}
    set outputX 0.555
    set diffRight [expr {$shared ? $unitWidth : 0.785}]

    set nTop [expr {$nRowBottom + $mn}]
    set pBottom [expr {$pRowTop - $mp}]

    set rects {}
    lappend rects [list ndiff 0 $nRowBottom $diffRight $nTop]
    lappend rects [list pdiff 0 $pBottom $diffRight $pRowTop]

    lassign $gate gx0 gx1
    if {$neighbour eq ""} {
        set middle [padMiddle $nTop $pBottom $padToStrap $padToStrap]
    } else {
        lassign $neighbour nearTop nearBottom
        set middle [padMiddle [expr {max($nTop, $nearTop)}] [expr {min($pBottom, $nearBottom)}] $padToStrap $padToStrap]
    }
    set pad [list [expr {$middle - $padHeight / 2.0}] [expr {$middle + $padHeight / 2.0}]]
    lappend rects [list poly $gx0 [expr {$nRowBottom - $polyEndcap}] $gx1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly 0.105 [lindex $pad 0] $gx1 [lindex $pad 1]]
    set cy0 [round5 [expr {$middle - $contact / 2.0}]]
    lappend rects [list pc 0.155 $cy0 [expr {0.155 + $contact}] [expr {$cy0 + $contact}]]
    lappend rects [list li 0.155 [expr {$cy0 - 0.08}] [expr {0.155 + $contact}] [expr {$cy0 + $contact + 0.08}]]
    set labels [list [list A li [expr {0.155 + $contact / 2.0}] [expr {$cy0 + $contact + 0.04}]]]
    set taps [dict create A [list 0.155 [expr {$cy0 - 0.08}] [expr {$cy0 + $contact + 0.08}]]]

    set contacts [contactColumn $supplyX $nRowBottom $nTop ndiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts 0]
    set contacts [contactColumn $supplyX $pBottom $pRowTop pdiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts "" [set ::hustl::paint::height]]

    set contacts [concat [contactColumn $outputX $nRowBottom $nTop ndiffc] \
                      [contactColumn $outputX $pBottom $pRowTop pdiffc]]
    set outputStrap [strap $outputX $contacts]
    lappend rects {*}$contacts $outputStrap
    lappend labels [list Y li [expr {$outputX + $contact / 2.0}] $middle]
    dict set taps Y [list $outputX [lindex $outputStrap 2] [lindex $outputStrap 4]]
    return [dict create width $unitWidth rects $rects labels $labels taps $taps]
}

proc hustl::paint::ginv {vector} {
    variable padHeight
    variable padToStrap

    set between [expr {2 * $padToStrap + $padHeight}]
    lassign [split hustl_ginv $vector ginv_mn ginv_mp $between 2] count widths
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        lappend units [ginvUnit [lindex [dict get $widths ginv_mn] $index] \
                           [lindex [dict get $widths ginv_mp] $index] [expr {$count > 1}]]
    }
    return [assemble hustl_ginv $units A Y {A Y VPWR VGND}]
}
