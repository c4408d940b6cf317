# ----------------------------------------------------------------
# tiles.tcl   geometry of the hustl tiles from a width vector
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # ------------------------------------------------------------
    # Tile grid (um)
    # ------------------------------------------------------------
    # The pitch of the width vector sets the height and the rows (see
    # pitch below); these are the values at the default of 10 tracks.
    variable height       3.40
    variable rail         0.24
    variable railContact  0.095

    # The rows stop short of the rails by the poly end cap and half the
    # poly spacing, so that a bit mirrored about either rail is legal.
    variable rowMargin    0.235
    variable nRowBottom   0.235
    variable pRowTop      3.165
    variable nwellBottom  1.565

    # share of the room between the rows, less the well spacings, that
    # the n row takes
    variable nShare       0.41

    # tap track: one met2 track, a p tap under VGND and an n tap under VPWR
    variable tapPitch     0.46
    variable tapReach     0.325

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
    # the most that a tri-state unit's SB pad stands above its S pad, the
    # gap to which it closes in when just over npcMerge, and the offset
    # under which a gang's output inverter takes the units' A height (all
    # against gaps in Magic's NPC that npc.2 refuses)
    variable npcCluster   0.40
    variable npcMerge     0.29
    variable npcAlign     0.03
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
# Pitch, rails and well
# ----------------------------------------------------------------

# Height and rows from the vector's pitch. Every painter calls this
# first, so the rows of one run follow one pitch.
proc hustl::paint::pitch {vector} {
    variable height
    variable rowMargin
    variable nRowBottom
    variable pRowTop
    variable nwellBottom
    variable nShare
    variable wellOverhang
    set height [hustl::widths::height $vector]
    set nRowBottom $rowMargin
    set pRowTop [round5 [expr {$height - $rowMargin}]]
    set room [expr {$pRowTop - $nRowBottom - 0.34 - $wellOverhang}]
    set nwellBottom [round5 [expr {$nRowBottom + 0.34 + $nShare * $room}]]
    return $height
}

# Well and half rails of a tile; the supply straps bring their own
# contacts to the rails.
proc hustl::paint::frame {tileWidth} {
    variable height
    variable rail
    variable nwellBottom
    variable wellOverhang
    set rects {}
    lappend rects [list nwell -$wellOverhang $nwellBottom [expr {$tileWidth + $wellOverhang}] $height]
    lappend rects [list m1 0 0 $tileWidth $rail]
    lappend rects [list m1 0 [expr {$height - $rail}] $tileWidth $height]
    return $rects
}

# A supply strap on li from its contacts to the rail on the given side
# (VGND or VPWR), with a met1 contact in the rail. Its met1 tab reaches
# 0.06 um into the tile, because the half rail covers the contact by
# less than that on the other side.
proc hustl::paint::railStrap {x contacts side} {
    variable height
    variable contact
    variable railContact
    if {$side eq "VGND"} {
        set y0 $railContact
        set rects [list [strap $x $contacts 0]]
        set tab [list m1 [expr {$x - 0.03}] 0 [expr {$x + $contact + 0.03}] [expr {$y0 + $contact + 0.06}]]
    } else {
        set y0 [expr {$height - $railContact - $contact}]
        set rects [list [strap $x $contacts "" $height]]
        set tab [list m1 [expr {$x - 0.03}] [expr {$y0 - 0.06}] [expr {$x + $contact + 0.03}] $height]
    }
    lappend rects [list mcon $x $y0 [expr {$x + $contact}] [expr {$y0 + $contact}]] $tab
    return $rects
}

# Diffusion of a tile's rows that reaches the edge at x, as the n and p
# ranges in y on the grid, so that equal rows compare equal; a row that
# stops short of the edge is left out.
proc hustl::paint::edgeRows {rects x} {
    set rows [dict create]
    foreach rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ni {ndiff pdiff}} continue
        if {abs($x0 - $x) < 1e-6 || abs($x1 - $x) < 1e-6} {
            dict set rows [string index $layer 0] [list [round5 $y0] [round5 $y1]]
        }
    }
    return $rows
}

# A tap track: a p tap under VGND and an n tap in the well under VPWR,
# each contacted to its rail. A tap that butts a tile's supply row must
# match its height (psd.5 and nsd.5) and reach 0.29 um from it
# (diff/tap.4), so where the rows on the two sides differ the track is
# two met2 tracks wide and steps in its middle. A side with no diffusion
# at its edge follows the other side; with neither, the tap is of the
# least width. Returns the track's width and shapes.
proc hustl::paint::tapTrack {{left {}} {right {}}} {
    variable height
    variable tapPitch
    variable contact
    variable nRowBottom
    variable pRowTop
    variable minimumWidth
    set defaults [dict create n [list $nRowBottom [expr {$nRowBottom + $minimumWidth}]] \
                      p [list [expr {$pRowTop - $minimumWidth}] $pRowTop]]
    set spans [dict create]
    foreach row {n p} {
        foreach sideRows [list $left $right] other [list $right $left] {
            if {[dict exists $sideRows $row]} {
                dict lappend spans $row [dict get $sideRows $row]
            } elseif {[dict exists $other $row]} {
                dict lappend spans $row [dict get $other $row]
            } else {
                dict lappend spans $row [dict get $defaults $row]
            }
        }
    }
    set stepped [expr {[lindex [dict get $spans n] 0] ne [lindex [dict get $spans n] 1] ||
                       [lindex [dict get $spans p] 0] ne [lindex [dict get $spans p] 1]}]
    set trackWidth [expr {$stepped ? 2 * $tapPitch : $tapPitch}]
    set half [round5 [expr {$trackWidth / 2.0}]]
    set x0 [round5 [expr {($trackWidth - $contact) / 2.0}]]

    set rects [frame $trackWidth]
    foreach row {n p} layer {psd nsd} contactLayer {psc nsc} side {VGND VPWR} {
        lassign [dict get $spans $row] leftSpan rightSpan
        if {$leftSpan eq $rightSpan} {
            lappend rects [list $layer 0 [lindex $leftSpan 0] $trackWidth [lindex $leftSpan 1]]
        } else {
            lappend rects [list $layer 0 [lindex $leftSpan 0] $half [lindex $leftSpan 1]]
            lappend rects [list $layer $half [lindex $rightSpan 0] $trackWidth [lindex $rightSpan 1]]
        }

        # one contact column where both halves are, strapped to the rail
        set low [expr {max([lindex $leftSpan 0], [lindex $rightSpan 0])}]
        set high [expr {min([lindex $leftSpan 1], [lindex $rightSpan 1])}]
        set contacts [contactColumn $x0 $low $high $contactLayer]
        lappend rects {*}$contacts {*}[railStrap $x0 $contacts $side]
    }
    set rects [lmap rect $rects {
        lassign $rect layer a b c d
        list $layer [round5 $a] [round5 $b] [round5 $c] [round5 $d]
    }]
    return [dict create width $trackWidth rects $rects]
}

# Rail labels between two rail contacts.
proc hustl::paint::railLabels {tileWidth} {
    variable height
    variable tapPitch
    return [list [list VPWR m1 $tapPitch [expr {$height - 0.12}]] [list VGND m1 $tapPitch 0.12]]
}

# ----------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------

# Names joined as in a sentence: "a", "a and b", "a, b and c".
proc hustl::paint::nameList {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# The greatest of name and value pairs, and every name that has it.
proc hustl::paint::widest {pairs} {
    set greatest [tcl::mathfunc::max {*}[dict values $pairs]]
    set names {}
    foreach {name value} $pairs {
        if {$value >= $greatest - 1e-9} {
            lappend names $name
        }
    }
    return [list $greatest $names]
}

# Refusal of a vector that a painter can't draw. Each failure is a
# sentence and the devices whose widths broke that check. Every device
# named is tried at each width on the 0.005 um grid below its own with
# the painter's own checks (fits, a command that takes a vector and
# gives 1 when it can be drawn), so the most that fits is exact for the
# other widths as given. A device that the painter can split (one of
# splits) can fit again when wider, in more fingers, so its widths up to
# top um are tried too.
proc hustl::paint::refuse {cell vector failures fits {splits {}} {top 0}} {
    variable minimumWidth

    set named {}
    foreach failure $failures {
        foreach device [lindex $failure 1] {
            if {$device ni $named} {
                lappend named $device
            }
        }
    }
    set listed [lmap device $named {format "%s %s" $device [dict get $vector $device]}]

    set least [expr {round($minimumWidth * 200)}]
    set highest [expr {round($top * 200)}]
    set mosts {}
    set nones {}
    set wider {}
    foreach device $named {
        set given [expr {round([dict get $vector $device] * 200)}]
        set most ""
        for {set units [expr {$given - 1}]} {$units >= $least} {incr units -1} {
            if {[{*}$fits [dict replace $vector $device [expr {$units / 200.0}]]]} {
                set most $units
                break
            }
        }
        if {$most eq ""} {
            lappend nones $device
        } else {
            lappend mosts [format "%.3f um of %s" [expr {$most / 200.0}] $device]
        }

        set spans {}
        set first ""
        set last [expr {$device in $splits ? $highest : 0}]
        for {set units [expr {$given + 1}]} {$units <= $last + 1} {incr units} {
            set fit [expr {$units <= $last && [{*}$fits [dict replace $vector $device [expr {$units / 200.0}]]]}]
            if {$fit && $first eq ""} {
                set first $units
            } elseif {!$fit && $first ne ""} {
                lappend spans [format "from %.3f to %.3f um" [expr {$first / 200.0}] [expr {($units - 1) / 200.0}]]
                set first ""
            }
        }
        if {[llength $spans] > 0} {
            lappend wider " Wider $device fits [nameList $spans]."
        }
    }
    if {[llength $nones] > 0} {
        lappend mosts "none of [join [lrange $nones 0 end-1] {, }][expr {[llength $nones] > 1 ? " or " : ""}][lindex $nones end]"
    }
    error "$cell: widths [join $listed {, }] um fit no drawing at pitch [dict get $vector pitch] (tracks):\
           [join [lmap failure $failures {lindex $failure 0}] {; }]. With the other widths as given,\
           the most that fits is [nameList $mosts].[join $wider {}]"
}

# Words that open the first failure of a finger count in a refusal.
proc hustl::paint::fingerCount {count} {
    switch -- $count {
        1 {return "in one finger"}
        2 {return "in two fingers"}
    }
    return "in $count fingers"
}

# A device as named in a refusal, with its finger width when it is split.
proc hustl::paint::fingerName {device finger count} {
    if {$count == 1} {
        return $device
    }
    return [format "%s (%.3f um a finger)" $device $finger]
}

# ----------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------

# Finger widths of each device, every device of a tile split into the
# same count so that the units repeat. The count is the least for which
# every finger fits its row and the widest n and p fingers leave the
# room between the rows that the gate contacts need. A mirrored pair of
# units shares its output diffusion, so no output track is needed.
# Unless refusing is 0, a vector that fits no count is refused; with 0
# the count is 0 and the failed checks of every count tried follow it.
proc hustl::paint::split {cell vector nDevices pDevices betweens most {refusing 1}} {
    variable nRowBottom
    variable pRowTop
    variable nwellBottom
    variable wellOverhang
    variable minimumWidth

    set nMaximum [expr {$nwellBottom - 0.34 - $nRowBottom}]
    set pMaximum [expr {$pRowTop - $nwellBottom - $wellOverhang}]
    set failures {}
    for {set count 1} {$count <= $most} {incr count} {
        set budget [expr {$pRowTop - $nRowBottom - [lindex $betweens [expr {min($count, [llength $betweens]) - 1}]]}]
        set widths [dict create]
        set rowFingers {n {} p {}}
        foreach row {n p} devices [list $nDevices $pDevices] {
            foreach device $devices {
                set split [fingers [width $vector $device] $count]
                dict set widths $device $split
                dict set rowFingers $row $device [lindex $split 0]
            }
        }

        # a finger under the least width ends the search
        set narrow {}
        dict for {device split} $widths {
            if {[lindex $split end] < $minimumWidth - 1e-9} {
                lappend narrow $device
            }
        }
        if {[llength $narrow] > 0} {
            lappend failures [list "[fingerCount $count] [nameList $narrow] would be under the least finger of $minimumWidth um" $narrow]
            break
        }

        # each row, then the room that both rows share
        set before [llength $failures]
        foreach row {n p} maximum [list $nMaximum $pMaximum] {
            set over {}
            foreach {device finger} [dict get $rowFingers $row] {
                if {$finger > $maximum + 1e-9} {
                    lappend over $device
                }
            }
            if {[llength $over] > 0} {
                set names [lmap device $over {fingerName $device [dict get $rowFingers $row $device] $count}]
                lappend failures [list [format "%s %s over the %.3f um %s row" [nameList $names] \
                                            [expr {[llength $over] > 1 ? "are" : "is"}] $maximum $row] $over]
            }
        }
        lassign [widest [dict get $rowFingers n]] nWidest nNamed
        lassign [widest [dict get $rowFingers p]] pWidest pNamed
        if {$nWidest + $pWidest > $budget + 1e-9} {
            set nNames [lmap device $nNamed {fingerName $device $nWidest $count}]
            set pNames [lmap device $pNamed {fingerName $device $pWidest $count}]
            lappend failures [list [format "the widest n, %s, with the widest p, %s, are over the %.3f um that the rows share" \
                                        [nameList $nNames] [nameList $pNames] $budget] [concat $nNamed $pNamed]]
        }
        if {[llength $failures] == $before} {
            return [list $count $widths]
        }
        lset failures $before 0 "[fingerCount $count] [lindex $failures $before 0]"
    }
    if {!$refusing} {
        return [list 0 $failures]
    }
    refuse $cell $vector $failures [list apply {{cell nDevices pDevices betweens most vector} {
        expr {[lindex [split $cell $vector $nDevices $pDevices $betweens $most 0] 0] > 0}
    } ::hustl::paint} $cell $nDevices $pDevices $betweens $most] [expr {$most > 1 ? [concat $nDevices $pDevices] : {}}] \
        [expr {$most * max($nMaximum, $pMaximum)}]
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
# and SB contacts. A gang's unit passes the gang's cell and its entries
# for mna, mns, mpa and mpsb, which the unit's refusal names. hustl_tinv
# leaves them at their defaults, so that its call keeps the form that
# the wrong_device_width fault patch edits.
proc hustl::paint::tinvUnit {mna mns mpa mpsb nTop pBottom joined
                             {cell hustl_tinv} {devices {tinv_mna tinv_mns tinv_mpa tinv_mpsb}}} {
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
    variable rail
    variable npcCluster
    variable npcMerge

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
        lassign $devices nameA nameS namePA namePSB
        lassign [widest [list $nameA $mna $nameS $mns]] - nNamed
        lassign [widest [list $namePA $mpa $namePSB $mpsb]] - pNamed
        set widths [dict create $nameA $mna $nameS $mns $namePA $mpa $namePSB $mpsb]
        set listed [lmap device [concat $nNamed $pNamed] {format "%s %s" $device [dict get $widths $device]}]
        error [format "%s: finger widths %s um fit no drawing at pitch %d (tracks): with the widest n, %s,\
                       and the widest p, %s, of this finger the rows end at %.3f and %.3f um, which leaves no room\
                       for the S and SB contacts" \
                   $cell [join $listed {, }] [expr {round($height / $hustl::widths::trackPitch)}] \
                   [nameList $nNamed] [nameList $pNamed] $nTop $pBottom]
    }

    # Magic's NPC reaches 0.02 um past each pad and closes gaps under
    # 0.26 um, while the kit's deck refuses gaps under 0.27 um (npc.2).
    # The S and SB pads of a unit of one finger therefore stand either
    # close enough for their NPC to merge, or clear of that band; and no
    # more than npcCluster apart, because past about 0.4 um the bridges
    # from the A pad's NPC to both leave a notch of 0.265 um.
    if {!$joined} {
        set gap [expr {[lindex $sbPad 0] - [lindex $sPad 1]}]
        if {$gap > $npcCluster + 1e-9} {
            set gap $npcCluster
        } elseif {$gap > $npcMerge + 1e-9 && $gap < $npcMerge + 0.02 - 1e-9} {
            set gap $npcMerge
        }
        set sbBottom [expr {[lindex $sPad 1] + $gap}]
        set sbPad [list $sbBottom [expr {$sbBottom + $padHeight}]]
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
    lappend rects {*}$contacts {*}[railStrap $supplyX $contacts VGND]
    set contacts [contactColumn $supplyX $pBottomA $pRowTop pdiffc]
    lappend rects {*}$contacts {*}[railStrap $supplyX $contacts VPWR]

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
        # the met1 track that joins them keeps its spacing from the rail,
        # so each li strap reaches past the rail's clearance
        set clear [expr {$rail + 0.14 + 0.03}]
        set nTrack [list $clear [expr {$clear + $contact}]]
        set pTrack [list [expr {$height - $clear - $contact}] [expr {$height - $clear}]]
        foreach {name y0 y1 layer span} [list nmid $nRowBottom [expr {$nLow - 0.076}] ndiffc $nTrack \
                                             pmid [expr {$pHigh + 0.076}] $pRowTop pdiffc $pTrack] {
            set contacts [contactColumn $middleX $y0 $y1 $layer]
            lassign $span low high
            set middleStrap [strap $middleX $contacts [expr {$name eq "pmid" ? $low : ""}] \
                                 [expr {$name eq "nmid" ? $high : ""}]]
            lappend rects {*}$contacts $middleStrap
            dict set taps $name [list $middleX $low $high]
        }
    }
    return [dict create width $unitWidth rects $rects labels $labels taps $taps]
}

# Room between the rows that a tri-state unit of one finger needs: the S
# pad above the n row, the SB pad below the p row, the poly spacing
# between them, and the A pad beside.
proc hustl::paint::tinvRoom {} {
    variable padToDiff
    variable padToPdiff
    variable padHeight
    variable polyGap
    return [expr {$padToDiff + 2 * $padHeight + $polyGap + $padToPdiff}]
}

proc hustl::paint::tinv {vector} {
    pitch $vector
    variable nRowBottom
    variable pRowTop
    variable padToPdiff
    variable padHeight

    # room between the rows: S, A and SB contacts, and for two fingers
    # one met1 track on each of them
    set oneFinger [tinvRoom]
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
    variable npcAlign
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
        # Beside a tri-state unit, a gate contact within a few tens of nm
        # of that unit's A height takes it where its rows allow, because
        # Magic bridges two NPC shapes 5 nm apart in height into a notch
        # that npc.2 refuses.
        lassign $neighbour nearTop nearBottom prefer
        set low [expr {max($nTop, $nearTop)}]
        set high [expr {min($pBottom, $nearBottom)}]
        set middle [padMiddle $low $high $padToStrap $padToStrap]
        if {$prefer ne "" && abs($prefer - $middle) < $npcAlign - 1e-9 &&
            $prefer >= $low + $padToStrap + $padHeight / 2.0 - 1e-9 &&
            $prefer <= $high - $padToStrap - $padHeight / 2.0 + 1e-9} {
            set middle $prefer
        }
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
    lappend rects {*}$contacts {*}[railStrap $supplyX $contacts VGND]
    set contacts [contactColumn $supplyX $pBottom $pRowTop pdiffc]
    lappend rects {*}$contacts {*}[railStrap $supplyX $contacts VPWR]

    set contacts [concat [contactColumn $outputX $nRowBottom $nTop ndiffc] \
                      [contactColumn $outputX $pBottom $pRowTop pdiffc]]
    set outputStrap [strap $outputX $contacts]
    lappend rects {*}$contacts $outputStrap
    lappend labels [list Y li [expr {$outputX + $contact / 2.0}] $middle]
    dict set taps Y [list $outputX [lindex $outputStrap 2] [lindex $outputStrap 4]]
    return [dict create width $unitWidth rects $rects labels $labels taps $taps]
}

proc hustl::paint::ginv {vector} {
    pitch $vector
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
