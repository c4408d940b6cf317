# ----------------------------------------------------------------
# latch.tcl   geometry of hustl_latch from a width vector
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # ------------------------------------------------------------
    # Latch columns (um, left edges), by count of Q fingers
    # ------------------------------------------------------------
    # Two chains of diffusion:
    #   en E VGND D (ni) C store H (nf) F VGND K fb  |  out Q VGND
    #   en E VGND D (ni) C store H (nf) F VGND K fb  |  VGND Q2 out Q VGND
    # The first keeps a whole diffusion spacing from the left edge, so that
    # any neighbour abuts there. The second runs its supply diffusion to the
    # right edge, where it merges with a mirrored latch or the supply side of
    # hustl_tinv. Neighbouring gates sit at least 0.48 um apart, so that a
    # width step fits between any two of them.
    variable latchGate [dict create \
        1 {E 0.535  D 1.015  C 1.495  H 2.175  F 2.655  K 3.135  Q 4.085} \
        2 {E 0.535  D 1.015  C 1.495  H 2.175  F 2.655  K 3.135  Q2 4.085  Q 4.565}]
    variable latchContact [dict create \
        1 {en 0.31  ground 0.74  store 1.825  feedGround 2.885  fb 3.34 \
           out 3.86  outGround 4.29} \
        2 {en 0.31  ground 0.74  store 1.825  feedGround 2.885  fb 3.34 \
           outGround2 3.86  out 4.315  outGround 4.77}]
    variable latchChains     {3.55 3.82}
    variable latchTileWidths {4.60 5.06}

    # The en and fb straps step aside between the rows, en to the left of
    # the E pad and fb to the right of the K pad, 0.17 um from each.
    variable latchBands   {en 0.185  fb 3.465}
    variable gateLength   0.15

    # ------------------------------------------------------------
    # Room between the rows (um)
    # ------------------------------------------------------------
    # Three levels cross the E, D, C, H and F columns: the n gate pads with
    # the en wire on li and the GATE_N wire on met1 (low), the E and D pads
    # with the store wire on met1 (middle), and the p gate pads with the
    # GATE_N wire on li and the en wire on met1 (high). The F pad and its fb
    # wire cross the K column at least one level from the K pad.
    variable levelPitch   0.42
    variable npcApart     1.06
    variable lowToDiff    0.275
    variable highToDiff   0.32
    variable padToRow     0.355
    variable fingerMost   2
}

# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

# Diffusion of one chain, each gate at its own width. Between two gates
# the wider diffusion runs 0.25 um past its gate (poly.7) before it steps
# to the narrower one.
proc hustl::paint::latchDiffusion {row gates left right} {
    variable nRowBottom
    variable pRowTop
    variable gateLength

    set edges [list $left]
    foreach gate [lrange $gates 0 end-1] next [lrange $gates 1 end] {
        lassign $gate x width
        lassign $next nextX nextWidth
        if {$width >= $nextWidth} {
            lappend edges [round5 [expr {$x + $gateLength + 0.25}]]
        } else {
            lappend edges [round5 [expr {$nextX - 0.25}]]
        }
    }
    lappend edges $right

    set rects {}
    foreach gate $gates x0 [lrange $edges 0 end-1] x1 [lrange $edges 1 end] {
        set width [lindex $gate 1]
        if {$row eq "n"} {
            lappend rects [list ndiff $x0 $nRowBottom $x1 [expr {$nRowBottom + $width}]]
        } else {
            lappend rects [list pdiff $x0 [expr {$pRowTop - $width}] $x1 $pRowTop]
        }
    }
    return $rects
}

# Contacts of one node, over the narrower of the diffusions beside it.
proc hustl::paint::latchContacts {row x widths} {
    variable nRowBottom
    variable pRowTop
    set width [tcl::mathfunc::min {*}$widths]
    if {$row eq "n"} {
        return [contactColumn $x $nRowBottom [expr {$nRowBottom + $width}] ndiffc]
    }
    return [contactColumn $x [expr {$pRowTop - $width}] $pRowTop pdiffc]
}

# A gate contact pad centred on its gate, as poly, contact and li.
proc hustl::paint::latchPad {gateX y} {
    variable padHeight
    variable contact
    set half [expr {$padHeight / 2.0}]
    set x0 [round5 [expr {$gateX - 0.01}]]
    set x1 [expr {$x0 + $contact}]
    return [list \
        [list poly [expr {$gateX - 0.06}] [expr {$y - $half}] [expr {$gateX + 0.21}] [expr {$y + $half}]] \
        [list pc $x0 [expr {$y - $contact / 2.0}] $x1 [expr {$y + $contact / 2.0}]] \
        [list li $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]]]
}

# A met1 contact on li, its metal reaching 0.06 um past it in x.
proc hustl::paint::latchMcon {x y} {
    variable contact
    variable metalEnclose
    set y0 [round5 [expr {$y - $contact / 2.0}]]
    return [list [list mcon $x $y0 [expr {$x + $contact}] [expr {$y0 + $contact}]] \
                [list m1 [expr {$x - $metalEnclose}] [expr {$y0 - 0.03}] \
                      [expr {$x + $contact + $metalEnclose}] [expr {$y0 + $contact + 0.03}]]]
}

# ----------------------------------------------------------------
# Widths and fingers
# ----------------------------------------------------------------

# Refusal of the latch's widths; other widths are tried with the same
# checks, and Q can fit again in more fingers.
proc hustl::paint::latchRefuse {vector failures} {
    variable nwellBottom
    variable pRowTop
    variable wellOverhang
    variable fingerMost
    refuse hustl_latch $vector $failures {apply {{vector} {
        expr {[lindex [hustl::paint::latchWidths $vector 0] 0] > 0}
    }}} {latch_mnq latch_mpq} [expr {$fingerMost * ($pRowTop - $nwellBottom - $wellOverhang)}]
}

# Levels of the F pad, the K and Q pad and the fb wire that crosses the
# K column between them. A pad keeps padToRow from the diffusion on both
# sides of its gate, so the F pad counts K and the K pad counts F. The
# fb wire passes the shared VGND strap of F and K, and keeps one level
# from the K pad. Returns the levels, or an empty list when none fit;
# then the variable named by why, if any, is set to the check that
# failed: feed (the F pad), bar (the K pad) or wire (the fb wire).
proc hustl::paint::latchRightLevels {stack feed keeper out {why ""}} {
    variable nRowBottom
    variable pRowTop
    variable padToRow
    variable levelPitch
    variable lowToDiff
    if {$why ne ""} {
        upvar 1 $why failed
    }
    lassign $stack nStack pStack
    lassign $feed nFeed pFeed
    lassign $keeper nKeeper pKeeper
    lassign $out nOut pOut

    set feedLow  [expr {$nRowBottom + max($nStack, $nKeeper) + $padToRow}]
    set feedHigh [expr {$pRowTop - max($pStack, $pKeeper) - $padToRow}]
    set barLow   [expr {$nRowBottom + max($nFeed, $nKeeper, $nOut) + $padToRow}]
    set barHigh  [expr {$pRowTop - max($pFeed, $pKeeper, $pOut) - $padToRow}]
    set wireLow  [expr {$nRowBottom + min($nFeed, $nKeeper) + $lowToDiff}]
    set wireHigh [expr {$pRowTop - min($pFeed, $pKeeper) - $lowToDiff}]
    if {$feedHigh < $feedLow - 1e-9} {
        set failed feed
        return {}
    }
    if {$barHigh < $barLow - 1e-9} {
        set failed bar
        return {}
    }
    if {$wireHigh - $barLow >= $barHigh - $wireLow} {
        lassign [list $barLow $wireHigh] bar wire
    } else {
        lassign [list $barHigh $wireLow] bar wire
    }
    if {abs($wire - $bar) < $levelPitch - 1e-9} {
        set failed wire
        return {}
    }
    set pad [expr {min(max($wire, $feedLow), $feedHigh)}]
    return [lmap level [list $pad $bar $wire] {round5 $level}]
}

# Every device is one finger but the output inverter, which takes the
# least count of fingers (up to fingerMost) that fits its row, the room
# that it shares with the keeper, and the level of the F pad. Unless
# refusing is 0, widths that fit no drawing are refused; with 0 the
# count is 0.
proc hustl::paint::latchWidths {vector {refusing 1}} {
    pitch $vector
    variable nRowBottom
    variable pRowTop
    variable nwellBottom
    variable wellOverhang
    variable minimumWidth
    variable levelPitch
    variable lowToDiff
    variable highToDiff
    variable padToRow
    variable fingerMost

    set nMaximum [expr {$nwellBottom - 0.34 - $nRowBottom}]
    set pMaximum [expr {$pRowTop - $nwellBottom - $wellOverhang}]
    set rows [expr {$pRowTop - $nRowBottom}]
    set padRoom [expr {$rows - 2 * $padToRow}]
    set threeLevels [expr {$rows - $lowToDiff - 2 * $levelPitch - $highToDiff}]
    set failures {}

    set single {latch_mne latch_mpe latch_mnd latch_mpd latch_mnc latch_mpc
                latch_mnh latch_mph latch_mnf latch_mpf latch_mnk latch_mpk}
    set over {n {} p {}}
    foreach {n p} $single {
        if {[width $vector $n] > $nMaximum + 1e-9} {
            dict lappend over n $n
        }
        if {[width $vector $p] > $pMaximum + 1e-9} {
            dict lappend over p $p
        }
    }
    foreach row {n p} maximum [list $nMaximum $pMaximum] {
        set devices [dict get $over $row]
        if {[llength $devices] > 0} {
            lappend failures [list [format "in one finger %s %s over the %.3f um %s row" [nameList $devices] \
                                        [expr {[llength $devices] > 1 ? "are" : "is"}] $maximum $row] $devices]
        }
    }

    # E, D, C, H and F under the three levels
    set stack {latch_mne latch_mpe latch_mnd latch_mpd latch_mnc latch_mpc
               latch_mnh latch_mph latch_mnf latch_mpf}
    set nStack [concat {*}[lmap {n p} $stack {list $n [width $vector $n]}]]
    set pStack [concat {*}[lmap {n p} $stack {list $p [width $vector $p]}]]
    lassign [widest $nStack] nWidest nNamed
    lassign [widest $pStack] pWidest pNamed
    if {[llength $failures] == 0 && $nWidest + $pWidest > $threeLevels + 1e-9} {
        lappend failures [list [format "the widest n of E, D, C, H and F, %s, with the widest p, %s, are over the\
                                        %.3f um that the three levels leave" [nameList $nNamed] [nameList $pNamed] \
                                    $threeLevels] [concat $nNamed $pNamed]]
    }

    # F pad, clear of the K diffusion beside it
    set nKeeper [width $vector latch_mnk]
    set pKeeper [width $vector latch_mpk]
    lassign [widest [concat $nStack latch_mnk $nKeeper]] - nNamed
    lassign [widest [concat $pStack latch_mpk $pKeeper]] - pNamed
    set padFailure [list [format "the widest n of E, D, C, H, F and K, %s, with the widest p, %s, are over the %.3f um\
                                  that the F pad leaves" [nameList $nNamed] [nameList $pNamed] $padRoom] \
                        [concat $nNamed $pNamed]]
    if {[llength $failures] == 0 && max($nWidest, $nKeeper) + max($pWidest, $pKeeper) > $padRoom + 1e-9} {
        lappend failures $padFailure
    }
    if {[llength $failures] > 0} {
        if {!$refusing} {
            return {0 {} {}}
        }
        latchRefuse $vector $failures
    }

    # output inverter
    set stackWidths [list $nWidest $pWidest]
    set feed [list [width $vector latch_mnf] [width $vector latch_mpf]]
    set keeper [list $nKeeper $pKeeper]
    for {set count 1} {$count <= $fingerMost} {incr count} {
        set nFingers [fingers [width $vector latch_mnq] $count]
        set pFingers [fingers [width $vector latch_mpq] $count]
        set nFinger [lindex $nFingers 0]
        set pFinger [lindex $pFingers 0]
        set narrow {}
        foreach device {latch_mnq latch_mpq} split [list $nFingers $pFingers] {
            if {[lindex $split end] < $minimumWidth - 1e-9} {
                lappend narrow $device
            }
        }
        if {[llength $narrow] > 0} {
            lappend failures [list "[fingerCount $count] [nameList $narrow] would be under the least finger\
                                    of $minimumWidth um" $narrow]
            break
        }

        set found {}
        foreach device {latch_mnq latch_mpq} finger [list $nFinger $pFinger] row {n p} \
                maximum [list $nMaximum $pMaximum] {
            if {$finger > $maximum + 1e-9} {
                lappend found [list [format "%s is over the %.3f um %s row" [fingerName $device $finger $count] \
                                         $maximum $row] $device]
            }
        }
        set levels [latchRightLevels $stackWidths $feed $keeper [list $nFinger $pFinger] failed]
        if {[llength $levels] == 0} {
            # The F pad check above is the feed level's own, and the fb wire
            # can fail only where the n and p of F together are wider than
            # the three levels allow, so once the checks above pass only the
            # K pad can fail here.
            if {$failed ne "bar"} {
                error "hustl_latch: the $failed level of the K column failed after its checks passed"
            }
            set nRight [list latch_mnf [lindex $feed 0] latch_mnk $nKeeper latch_mnq $nFinger]
            set pRight [list latch_mpf [lindex $feed 1] latch_mpk $pKeeper latch_mpq $pFinger]
            lassign [widest $nRight] nBar nWide
            lassign [widest $pRight] pBar pWide
            set nNames [lmap device $nWide {fingerName $device $nBar [expr {$device eq "latch_mnq" ? $count : 1}]}]
            set pNames [lmap device $pWide {fingerName $device $pBar [expr {$device eq "latch_mpq" ? $count : 1}]}]
            lappend found [list [format "the widest n of F, K and a Q finger, %s, with the widest p, %s, are over the\
                                         %.3f um that the K pad leaves" [nameList $nNames] [nameList $pNames] $padRoom] \
                               [concat $nWide $pWide]]
        }
        if {[llength $found] == 0} {
            return [list $count $nFingers $pFingers]
        }
        lset found 0 0 "[fingerCount $count] [lindex $found 0 0]"
        lappend failures {*}$found
    }
    if {!$refusing} {
        return {0 {} {}}
    }
    latchRefuse $vector $failures
}

# ----------------------------------------------------------------
# hustl_latch
# ----------------------------------------------------------------
proc hustl::paint::latch {vector} {
    variable latchGate
    variable latchContact
    variable latchChains
    variable latchTileWidths
    variable latchBands
    variable gateLength
    variable polyEndcap
    variable nRowBottom
    variable pRowTop
    variable height
    variable contact
    variable padHeight
    variable lowToDiff
    variable highToDiff
    variable metalEnclose
    variable levelPitch
    variable npcApart

    lassign [latchWidths $vector] count nFingers pFingers
    set polyBottom [expr {$nRowBottom - $polyEndcap}]
    set polyTop [expr {$pRowTop + $polyEndcap}]
    foreach name {E D C H F K} device {e d c h f k} {
        set w(n,$name) [width $vector latch_mn$device]
        set w(p,$name) [width $vector latch_mp$device]
    }
    foreach row {n p} fingerList [list $nFingers $pFingers] {
        set w($row,Q) [lindex $fingerList 0]
        set w($row,Q2) [lindex $fingerList end]
    }
    foreach {name x} [dict get $latchGate $count] {
        set g($name) $x
    }
    foreach {name x} [dict get $latchContact $count] {
        set c($name) $x
    }
    foreach {name x} $latchBands {
        set band($name) $x
    }

    # ------------------------------------------------------------
    # Levels between the rows
    # ------------------------------------------------------------
    set nStack [expr {max($w(n,E), $w(n,D), $w(n,C), $w(n,H), $w(n,F))}]
    set pStack [expr {max($w(p,E), $w(p,D), $w(p,C), $w(p,H), $w(p,F))}]
    set low [round5 [expr {$nRowBottom + $nStack + $lowToDiff}]]
    set high [round5 [expr {$pRowTop - $pStack - $highToDiff}]]
    set middle [round5 [expr {$low + floor(($high - $low) * 100 + 1e-6) / 200.0}]]

    # Magic bridges the NPC of the D pad to both C pads when the middle
    # level is centred, and once the levels are far apart the two bridges
    # leave a notch that the kit's KLayout deck refuses (npc.2). There the
    # middle level keeps one level pitch from the low one, so its NPC
    # stays 0.27 um clear of the high pad's.
    if {$high - $low >= $npcApart - 1e-9} {
        set middle [round5 [expr {$low + $levelPitch}]]
    }

    set outputGates [expr {$count > 1 ? {K Q2 Q} : {K Q}}]
    lassign [latchRightLevels [list $nStack $pStack] [list $w(n,F) $w(p,F)] [list $w(n,K) $w(p,K)] \
                 [list $w(n,Q) $w(p,Q)]] feed bar wire

    # ------------------------------------------------------------
    # Diffusion and contacts
    # ------------------------------------------------------------
    lassign $latchChains firstRight secondLeft
    set tileWidth [lindex $latchTileWidths [expr {$count - 1}]]
    set rects {}
    set nodes [list en E ground {E D} store {C H} feedGround {F K} fb K]
    if {$count > 1} {
        lappend nodes outGround2 Q2 out {Q2 Q} outGround Q
    } else {
        lappend nodes out Q outGround Q
    }
    foreach row {n p} {
        lappend rects {*}[latchDiffusion $row [lmap name {E D C H F K} {list $g($name) $w($row,$name)}] \
                              0.27 $firstRight]
        lappend rects {*}[latchDiffusion $row [lmap name [lrange $outputGates 1 end] {list $g($name) $w($row,$name)}] \
                              $secondLeft $tileWidth]
        foreach {node beside} $nodes {
            set contacts($row,$node) [latchContacts $row $c($node) [lmap name $beside {set w($row,$name)}]]
            lappend rects {*}$contacts($row,$node)
        }
    }

    # supplies to the rails, signal nodes joined across the rows
    foreach {node -} $nodes {
        if {$node in {store out}} {
            set strap($node) [strap $c($node) [concat $contacts(n,$node) $contacts(p,$node)]]
            lappend rects $strap($node)
        } elseif {$node in {en fb}} {
            set nStrap [strap $c($node) $contacts(n,$node)]
            set pStrap [strap $c($node) $contacts(p,$node)]
            lappend rects $nStrap $pStrap \
                [list li $band($node) [lindex $nStrap 2] [expr {$band($node) + $contact}] [lindex $pStrap 4]]
        } else {
            lappend rects {*}[railStrap $c($node) $contacts(n,$node) VGND]
            lappend rects {*}[railStrap $c($node) $contacts(p,$node) VPWR]
        }
    }

    # ------------------------------------------------------------
    # Gates
    # ------------------------------------------------------------
    set half [expr {$padHeight / 2.0}]
    foreach name [concat E D F $outputGates] {
        lappend rects [list poly $g($name) $polyBottom [expr {$g($name) + $gateLength}] $polyTop]
    }
    foreach name {C H} {
        lappend rects [list poly $g($name) $polyBottom [expr {$g($name) + $gateLength}] [expr {$low + $half}]]
        lappend rects [list poly $g($name) [expr {$high - $half}] [expr {$g($name) + $gateLength}] $polyTop]
        lappend rects {*}[latchPad $g($name) $low] {*}[latchPad $g($name) $high]
    }
    lappend rects {*}[latchPad $g(E) $middle] {*}[latchPad $g(D) $middle] {*}[latchPad $g(F) $feed]

    # K and Q share one pad on K, its poly running under the fb and out straps
    lappend rects {*}[latchPad $g(K) $bar]
    lappend rects [list poly $g(K) [expr {$bar - $half}] [expr {$g(Q) + $gateLength}] [expr {$bar + $half}]]

    # ------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------
    foreach name {E C H F K} {
        set padX($name) [round5 [expr {$g($name) - 0.01}]]
    }
    set track [expr {$contact / 2.0}]

    # en: li to the C pad low, met1 to the H pad high
    lappend rects [list li $band(en) [expr {$low - $track}] [expr {$padX(C) + $contact}] [expr {$low + $track}]]
    lappend rects {*}[track [list $band(en) $padX(H)] $high]

    # GATE_N: li from the E pad to the C pad high, met1 down to the H pad low
    lappend rects [list li $padX(E) [expr {$middle - $half}] [expr {$padX(E) + $contact}] [expr {$high + $track}]]
    lappend rects [list li $padX(E) [expr {$high - $track}] [expr {$padX(C) + $contact}] [expr {$high + $track}]]
    lappend rects {*}[latchMcon $padX(E) $middle] {*}[latchMcon $padX(H) $low]
    lappend rects [list m1 [expr {$padX(E) - 0.03}] [expr {$low - $track - 0.03}] \
                       [expr {$padX(E) + $contact + 0.03}] [expr {$middle + $track + $metalEnclose}]]
    lappend rects [list m1 [expr {$padX(E) - 0.03}] [expr {$low - $track - 0.03}] \
                       [expr {$padX(H) + $contact + $metalEnclose}] [expr {$low + $track + 0.03}]]

    # fb: li from its band across the K column, then along F to its pad
    lappend rects [list li $padX(F) [expr {$wire - $track}] [expr {$band(fb) + $contact}] [expr {$wire + $track}]]
    lappend rects [list li $padX(F) [expr {min($wire, $feed) - $track}] [expr {$padX(F) + $contact}] \
                       [expr {max($wire, $feed) + $track}]]

    # store: met1 from its strap to the K pad
    lappend rects {*}[latchMcon $c(store) $middle] [lindex [latchMcon $padX(K) $bar] 0]
    lappend rects [list m1 [expr {$c(store) - $metalEnclose}] [expr {$middle - $track - 0.03}] \
                       [expr {$padX(K) + $contact + 0.03}] [expr {$middle + $track + 0.03}]]
    lappend rects [list m1 [expr {$padX(K) - 0.03}] [expr {min($bar, $middle) - $track - $metalEnclose}] \
                       [expr {$padX(K) + $contact + 0.03}] [expr {max($bar, $middle) + $track + $metalEnclose}]]

    # ------------------------------------------------------------
    # Tile
    # ------------------------------------------------------------
    set outStrap $strap(out)
    set labels [list \
        [list D li [expr {$g(D) + $gateLength / 2.0}] [expr {$middle + 0.125}]] \
        [list GATE_N li [expr {$g(E) + $gateLength / 2.0}] [expr {$middle + 0.125}]] \
        [list Q li [expr {$c(out) + $contact / 2.0}] [round5 [expr {([lindex $outStrap 2] + [lindex $outStrap 4]) / 2.0}]]]]
    set rects [concat [frame $tileWidth] [lmap rect $rects {
        lassign $rect layer x0 y0 x1 y1
        list $layer [round5 $x0] [round5 $y0] [round5 $x1] [round5 $y1]
    }]]
    return [dict create cell hustl_latch width $tileWidth height $height rects $rects \
                labels [concat $labels [railLabels $tileWidth]] fingers $count \
                ports {D GATE_N Q VPWR VGND} levels [list $low $middle $high]]
}
