# ----------------------------------------------------------------
# tiles.tcl   geometry of the hustl tiles from a width vector
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # ------------------------------------------------------------
    # Tile grid (um)
    # ------------------------------------------------------------
    variable height     4.08
    variable track      0.46
    variable rail       0.24

    # Rail taps and rows. Every shape keeps at least half of its spacing
    # rule from the tile edges, so a tile mirrored about any edge is legal.
    variable tapPitch   0.46
    variable ptapTop    0.295
    variable ntapBottom 3.65
    variable ntapTop    3.90
    variable nwellBottom 1.90
    variable nRowBottom 0.565
    variable pRowTop    3.38

    # ------------------------------------------------------------
    # Rules used in placement (um)
    # ------------------------------------------------------------
    variable contact    0.17
    variable contactGap 0.17
    variable diffEnclose 0.06
    variable polyEndcap 0.13
    variable polyGap    0.21
    variable padToDiff  0.11
    variable padToPdiff 0.155
    variable wellOverhang 0.18
    variable padHeight  0.33
    variable contactToGate 0.055
    variable mconGap    0.19
    variable mconToEdge 0.095
    variable metalEnclose 0.06
    variable gateLength 0.15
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

# Split a width into the fewest fingers no wider than the row, each on
# the 0.005 um grid, the first ones taking the remainder.
proc hustl::paint::fingers {total maximum} {
    set count [expr {int(ceil($total / $maximum - 1e-9))}]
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

# Centre of a gate contact between the rows, clear of both diffusions.
proc hustl::paint::padMiddle {nTop pBottom} {
    variable padToDiff
    variable padToPdiff
    variable padHeight
    set low [expr {$nTop + $padToDiff + $padHeight / 2.0}]
    set high [expr {$pBottom - $padToPdiff - $padHeight / 2.0}]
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
# hustl_tinv
# ----------------------------------------------------------------
proc hustl::paint::tinv {vector} {
    variable height
    variable nRowBottom
    variable pRowTop
    variable contact
    variable polyEndcap
    variable polyGap
    variable padToDiff
    variable padToPdiff
    variable padHeight

    set tileWidth 1.38
    set mna  [width $vector tinv_mna]
    set mns  [width $vector tinv_mns]
    set mpa  [width $vector tinv_mpa]
    set mpsb [width $vector tinv_mpsb]
    foreach {device value maximum} [list tinv_mna $mna 0.65 tinv_mns $mns 0.65 tinv_mpa $mpa 1.00 tinv_mpsb $mpsb 1.00] {
        if {$value > $maximum + 1e-9} {
            error "device $device: width $value um is wider than its row ($maximum um); fingers of hustl_tinv are not drawn yet"
        }
    }

    # columns along x
    set supplyX 0.125
    set gateA   {0.35 0.50}
    set split   0.71
    set gateS   {0.92 1.07}
    set outputX 1.125

    set nTopA [expr {$nRowBottom + $mna}]
    set nTopS [expr {$nRowBottom + $mns}]
    set pBottomA [expr {$pRowTop - $mpa}]
    set pBottomS [expr {$pRowTop - $mpsb}]

    set rects [frame $tileWidth]

    # diffusion, each device at its own width
    lappend rects [list ndiff 0 $nRowBottom $split $nTopA]
    lappend rects [list ndiff $split $nRowBottom $tileWidth $nTopS]
    lappend rects [list pdiff 0 $pBottomA $split $pRowTop]
    lappend rects [list pdiff $split $pBottomS $tileWidth $pRowTop]

    # gates and their contact pads
    set sPad [list [expr {$nTopS + $padToDiff}] [expr {$nTopS + $padToDiff + $padHeight}]]
    set sbPad [list [expr {$pBottomS - $padToPdiff - $padHeight}] [expr {$pBottomS - $padToPdiff}]]
    if {[lindex $sbPad 0] - [lindex $sPad 1] < $polyGap - 1e-9} {
        error "hustl_tinv: rows of tinv_mns $mns um and tinv_mpsb $mpsb um leave no room for the S and SB contacts"
    }
    set aMiddle [padMiddle $nTopA $pBottomA]
    set aPad [list [expr {$aMiddle - $padHeight / 2.0}] [expr {$aMiddle + $padHeight / 2.0}]]

    lassign $gateA ax0 ax1
    lassign $gateS sx0 sx1
    lappend rects [list poly $ax0 [expr {$nRowBottom - $polyEndcap}] $ax1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly 0.23 [lindex $aPad 0] $ax1 [lindex $aPad 1]]
    lappend rects [list poly $sx0 [expr {$nRowBottom - $polyEndcap}] $sx1 [lindex $sPad 1]]
    lappend rects [list poly $split [lindex $sPad 0] $sx1 [lindex $sPad 1]]
    lappend rects [list poly $sx0 [lindex $sbPad 0] $sx1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly $split [lindex $sbPad 0] $sx1 [lindex $sbPad 1]]

    set pads [list A 0.28 $aPad S 0.76 $sPad SB 0.76 $sbPad]
    set labels {}
    foreach {name x0 span} $pads {
        lassign $span y0 y1
        set cy0 [round5 [expr {($y0 + $y1 - $contact) / 2.0}]]
        lappend rects [list pc $x0 $cy0 [expr {$x0 + $contact}] [expr {$cy0 + $contact}]]
        lappend rects [list li $x0 [expr {$cy0 - 0.08}] [expr {$x0 + $contact}] [expr {$cy0 + $contact + 0.08}]]
        lappend labels [list $name li [expr {$x0 + $contact / 2.0}] [expr {$cy0 + $contact + 0.04}]]
    }

    # source contacts strapped to the rails
    set contacts [contactColumn $supplyX $nRowBottom $nTopA ndiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts 0]
    set contacts [contactColumn $supplyX $pBottomA $pRowTop pdiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts "" $height]

    # output contacts and strap
    set contacts [concat [contactColumn $outputX $nRowBottom $nTopS ndiffc] \
                      [contactColumn $outputX $pBottomS $pRowTop pdiffc]]
    lappend rects {*}$contacts [strap $outputX $contacts]
    lappend labels [list Y li [expr {$outputX + $contact / 2.0}] [round5 [expr {($nTopS + $pBottomS) / 2.0}]]]

    lappend labels {*}[railLabels $tileWidth]
    return [dict create cell hustl_tinv width $tileWidth height $height rects $rects labels $labels \
                ports {A S SB Y VPWR VGND}]
}

# ----------------------------------------------------------------
# hustl_ginv
# ----------------------------------------------------------------
proc hustl::paint::ginv {vector} {
    variable height
    variable nRowBottom
    variable pRowTop
    variable contact
    variable polyEndcap
    variable padHeight

    set tileWidth 0.92
    set mn [width $vector ginv_mn]
    set mp [width $vector ginv_mp]
    foreach {device value maximum} [list ginv_mn $mn 0.99 ginv_mp $mp 1.28] {
        if {$value > $maximum + 1e-9} {
            error "device $device: width $value um is wider than its row ($maximum um); fingers of hustl_ginv are not drawn yet"
        }
    }

    set supplyX 0.125
    set gate    {0.35 0.50}
    set outputX 0.555
    set diffRight 0.785

    set nTop [expr {$nRowBottom + $mn}]
    set pBottom [expr {$pRowTop - $mp}]

    set rects [frame $tileWidth]
    lappend rects [list ndiff 0 $nRowBottom $diffRight $nTop]
    lappend rects [list pdiff 0 $pBottom $diffRight $pRowTop]

    lassign $gate gx0 gx1
    set middle [padMiddle $nTop $pBottom]
    set pad [list [expr {$middle - $padHeight / 2.0}] [expr {$middle + $padHeight / 2.0}]]
    lappend rects [list poly $gx0 [expr {$nRowBottom - $polyEndcap}] $gx1 [expr {$pRowTop + $polyEndcap}]]
    lappend rects [list poly 0.105 [lindex $pad 0] $gx1 [lindex $pad 1]]
    set cy0 [round5 [expr {$middle - $contact / 2.0}]]
    lappend rects [list pc 0.155 $cy0 [expr {0.155 + $contact}] [expr {$cy0 + $contact}]]
    lappend rects [list li 0.155 [expr {$cy0 - 0.08}] [expr {0.155 + $contact}] [expr {$cy0 + $contact + 0.08}]]
    set labels [list [list A li [expr {0.155 + $contact / 2.0}] [expr {$cy0 + $contact + 0.04}]]]

    set contacts [contactColumn $supplyX $nRowBottom $nTop ndiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts 0]
    set contacts [contactColumn $supplyX $pBottom $pRowTop pdiffc]
    lappend rects {*}$contacts [strap $supplyX $contacts "" $height]

    set contacts [concat [contactColumn $outputX $nRowBottom $nTop ndiffc] \
                      [contactColumn $outputX $pBottom $pRowTop pdiffc]]
    lappend rects {*}$contacts [strap $outputX $contacts]
    lappend labels [list Y li [expr {$outputX + $contact / 2.0}] $middle]

    lappend labels {*}[railLabels $tileWidth]
    return [dict create cell hustl_ginv width $tileWidth height $height rects $rects labels $labels \
                ports {A Y VPWR VGND}]
}
