# ----------------------------------------------------------------
# latch.tcl   geometry of hustl_latch from a width vector
# ----------------------------------------------------------------
namespace eval hustl::paint {
    # ------------------------------------------------------------
    # Latch columns (um, left edges)
    # ------------------------------------------------------------
    # Two chains of diffusion:
    #   en E VGND D (ni) C store H (nf) F VGND  |  fb K VGND Q out [Q VGND]
    # Both keep a whole diffusion spacing from the side edges, so that a
    # neighbour with diffusion on its edge can abut.
    variable latchGate [dict create \
        E 0.66  D 1.14  C 1.62  H 2.30  F 2.78  K 3.73  Q 4.21  Q2 4.69]
    variable latchContact [dict create \
        en 0.31  ground 0.865  store 1.95  feedGround 2.985 \
        fb 3.505  outGround 3.935  out 4.415  outGround2 4.895]
    variable latchChains  {{0.27 3.195} {3.465 4.625 5.105}}
    variable latchTileWidths {5.06 5.52}
    variable gateLength   0.15
    variable polyBottom   0.435
    variable polyTop      3.51

    # ------------------------------------------------------------
    # Room between the rows (um)
    # ------------------------------------------------------------
    # Three levels cross the E, D, C, H and F columns: the n gate pads with
    # the en wire on li and the GATE_N wire on met1 (low), the E and D pads
    # with the store wire on met1 (middle), and the p gate pads with the
    # GATE_N wire on li and the en wire on met1 (high).
    variable levelPitch   0.42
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

proc hustl::paint::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# ----------------------------------------------------------------
# Widths and fingers
# ----------------------------------------------------------------
proc hustl::paint::latchRefuse {vector devices reason} {
    set listed [lmap device $devices {format "%s %s" $device [width $vector $device]}]
    error "hustl_latch: widths [join $listed {, }] um fit no drawing: $reason"
}

# Every device is one finger but the output inverter, which takes the
# least count of fingers (up to fingerMost) that fits its row and the
# room that it shares with the keeper.
proc hustl::paint::latchWidths {vector} {
    variable nRowBottom
    variable pRowTop
    variable nwellBottom
    variable wellOverhang
    variable minimumWidth
    variable levelPitch
    variable lowToDiff
    variable highToDiff
    variable padToRow
    variable padHeight
    variable fingerMost

    set nMaximum [expr {$nwellBottom - 0.34 - $nRowBottom}]
    set pMaximum [expr {$pRowTop - $nwellBottom - $wellOverhang}]
    set rows [expr {$pRowTop - $nRowBottom}]
    set oneLevel [expr {$rows - 2 * $padToRow - $padHeight}]
    set threeLevels [expr {$rows - $lowToDiff - 2 * $levelPitch - $highToDiff}]

    set single {latch_mne latch_mpe latch_mnd latch_mpd latch_mnc latch_mpc
                latch_mnh latch_mph latch_mnf latch_mpf latch_mnk latch_mpk}
    foreach {n p} $single {
        if {[width $vector $n] > $nMaximum + 1e-9 || [width $vector $p] > $pMaximum + 1e-9} {
            latchRefuse $vector [list $n $p] [format "one finger is at most %.3f um (n) and %.3f um (p)" $nMaximum $pMaximum]
        }
    }

    # E, D, C, H and F under the three levels. F is counted because its
    # diffusion, where wider, steps to within 0.08 um of the H gate.
    set stack {latch_mne latch_mpe latch_mnd latch_mpd latch_mnc latch_mpc
               latch_mnh latch_mph latch_mnf latch_mpf}
    set nWidest [tcl::mathfunc::max {*}[lmap {n p} $stack {width $vector $n}]]
    set pWidest [tcl::mathfunc::max {*}[lmap {n p} $stack {width $vector $p}]]
    if {$nWidest + $pWidest > $threeLevels + 1e-9} {
        latchRefuse $vector $stack [format "the widest n and p of E, D, C, H and F are at most %.3f um together" $threeLevels]
    }

    # output inverter
    set nKeeper [width $vector latch_mnk]
    set pKeeper [width $vector latch_mpk]
    for {set count 1} {$count <= $fingerMost} {incr count} {
        set nFingers [fingers [width $vector latch_mnq] $count]
        set pFingers [fingers [width $vector latch_mpq] $count]
        set nFinger [lindex $nFingers 0]
        set pFinger [lindex $pFingers 0]
        if {min([lindex $nFingers end], [lindex $pFingers end]) < $minimumWidth - 1e-9} {
            break
        }
        if {$nFinger <= $nMaximum + 1e-9 && $pFinger <= $pMaximum + 1e-9 &&
            max($nKeeper, $nFinger) + max($pKeeper, $pFinger) <= $oneLevel + 1e-9} {
            return [list $count $nFingers $pFingers]
        }
    }
    latchRefuse $vector {latch_mnk latch_mpk latch_mnq latch_mpq} [format \
        "up to %d finger(s) of Q, a finger is at most %.3f um (n) and %.3f um (p), the widest n and p of K and a Q finger at most %.3f um together, each finger at least %s um" \
        $fingerMost $nMaximum $pMaximum $oneLevel $minimumWidth]
}

# ----------------------------------------------------------------
# hustl_latch
# ----------------------------------------------------------------
proc hustl::paint::latch {vector} {
    variable latchGate
    variable latchContact
    variable latchChains
    variable latchTileWidths
    variable gateLength
    variable polyBottom
    variable polyTop
    variable nRowBottom
    variable pRowTop
    variable height
    variable contact
    variable padHeight
    variable lowToDiff
    variable highToDiff
    variable padToRow
    variable metalEnclose

    lassign [latchWidths $vector] count nFingers pFingers
    foreach name {E D C H F K} device {e d c h f k} {
        set w(n,$name) [width $vector latch_mn$device]
        set w(p,$name) [width $vector latch_mp$device]
    }
    foreach row {n p} fingerList [list $nFingers $pFingers] {
        set w($row,Q) [lindex $fingerList 0]
        set w($row,Q2) [lindex $fingerList end]
    }
    foreach name [dict keys $latchGate] {
        set g($name) [dict get $latchGate $name]
    }
    foreach name [dict keys $latchContact] {
        set c($name) [dict get $latchContact $name]
    }

    # ------------------------------------------------------------
    # Levels between the rows
    # ------------------------------------------------------------
    set nTop [expr {$nRowBottom + max($w(n,E), $w(n,D), $w(n,C), $w(n,H), $w(n,F))}]
    set pBottom [expr {$pRowTop - max($w(p,E), $w(p,D), $w(p,C), $w(p,H), $w(p,F))}]
    set low [round5 [expr {$nTop + $lowToDiff}]]
    set high [round5 [expr {$pBottom - $highToDiff}]]
    set middle [round5 [expr {$low + floor(($high - $low) * 100 + 1e-6) / 200.0}]]

    set outputGates [expr {$count > 1 ? {K Q Q2} : {K Q}}]
    set nOut [tcl::mathfunc::max {*}[lmap name $outputGates {set w(n,$name)}]]
    set pOut [tcl::mathfunc::max {*}[lmap name $outputGates {set w(p,$name)}]]
    set bar [round5 [clamp $middle [expr {$nRowBottom + $nOut + $padToRow}] \
                         [expr {$pRowTop - $pOut - $padToRow}]]]

    # ------------------------------------------------------------
    # Diffusion and contacts
    # ------------------------------------------------------------
    lassign $latchChains first second
    set tileWidth [lindex $latchTileWidths [expr {$count - 1}]]
    set right [lindex $second $count]
    set rects {}
    set nodes [list en E ground {E D} store {C H} feedGround F fb K outGround {K Q}]
    if {$count > 1} {
        lappend nodes out {Q Q2} outGround2 Q2
    } else {
        lappend nodes out Q
    }
    foreach row {n p} {
        lappend rects {*}[latchDiffusion $row [lmap name {E D C H F} {list $g($name) $w($row,$name)}] {*}$first]
        lappend rects {*}[latchDiffusion $row [lmap name $outputGates {list $g($name) $w($row,$name)}] \
                              [lindex $second 0] $right]
        foreach {node beside} $nodes {
            set contacts($row,$node) [latchContacts $row $c($node) [lmap name $beside {set w($row,$name)}]]
            lappend rects {*}$contacts($row,$node)
        }
    }

    # supplies to the rails, signal nodes joined across the rows
    foreach {node -} $nodes {
        if {$node in {en store fb out}} {
            set strap($node) [strap $c($node) [concat $contacts(n,$node) $contacts(p,$node)]]
            lappend rects $strap($node)
        } else {
            lappend rects [strap $c($node) $contacts(n,$node) 0]
            lappend rects [strap $c($node) $contacts(p,$node) "" $height]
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
    lappend rects {*}[latchPad $g(E) $middle] {*}[latchPad $g(D) $middle] {*}[latchPad $g(F) $middle]

    # K and Q share one pad over the ground contact between them
    set last [lindex $outputGates end]
    lappend rects [list poly $g(K) [expr {$bar - $half}] [expr {$g($last) + $gateLength}] [expr {$bar + $half}]]
    lappend rects [list pc $c(outGround) [expr {$bar - $contact / 2.0}] [expr {$c(outGround) + $contact}] [expr {$bar + $contact / 2.0}]]
    lappend rects [list li $c(outGround) [expr {$bar - $half}] [expr {$c(outGround) + $contact}] [expr {$bar + $half}]]

    # ------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------
    set padX(E) [round5 [expr {$g(E) - 0.01}]]
    set padX(C) [round5 [expr {$g(C) - 0.01}]]
    set padX(H) [round5 [expr {$g(H) - 0.01}]]
    set padX(F) [round5 [expr {$g(F) - 0.01}]]
    set track [expr {$contact / 2.0}]

    # en: li to the C pad low, met1 to the H pad high
    lappend rects [list li $c(en) [expr {$low - $track}] [expr {$padX(C) + $contact}] [expr {$low + $track}]]
    lappend rects {*}[track [list $c(en) $padX(H)] $high]

    # GATE_N: li from the E pad to the C pad high, met1 down to the H pad low
    lappend rects [list li $padX(E) [expr {$middle - $half}] [expr {$padX(E) + $contact}] [expr {$high + $track}]]
    lappend rects [list li $padX(E) [expr {$high - $track}] [expr {$padX(C) + $contact}] [expr {$high + $track}]]
    lappend rects {*}[latchMcon $padX(E) $middle] {*}[latchMcon $padX(H) $low]
    lappend rects [list m1 [expr {$padX(E) - 0.03}] [expr {$low - $track - 0.03}] \
                       [expr {$padX(E) + $contact + 0.03}] [expr {$middle + $track + $metalEnclose}]]
    lappend rects [list m1 [expr {$padX(E) - 0.03}] [expr {$low - $track - 0.03}] \
                       [expr {$padX(H) + $contact + $metalEnclose}] [expr {$low + $track + 0.03}]]

    # fb: li from its strap to the F pad
    lappend rects [list li $padX(F) [expr {$middle - $track}] [expr {$c(fb) + $contact}] [expr {$middle + $track}]]

    # store: met1 from its strap to the K and Q pad
    lappend rects {*}[latchMcon $c(store) $middle] {*}[latchMcon $c(outGround) $bar]
    lappend rects [list m1 [expr {$c(store) - $metalEnclose}] [expr {$middle - $track - 0.03}] \
                       [expr {$c(outGround) + $contact + $metalEnclose}] [expr {$middle + $track + 0.03}]]
    if {$bar != $middle} {
        lappend rects [list m1 [expr {$c(outGround) - 0.03}] [expr {min($bar, $middle) - $track - $metalEnclose}] \
                           [expr {$c(outGround) + $contact + 0.03}] [expr {max($bar, $middle) + $track + $metalEnclose}]]
    }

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
                ports {D GATE_N Q VPWR VGND}]
}
