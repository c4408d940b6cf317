# ----------------------------------------------------------------
# paint.test   tile geometry from width vectors
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl
source [file join $::env(HUSTL_ROOT) paint tiles.tcl]
source [file join $::env(HUSTL_ROOT) paint latch.tcl]
source [file join $::env(HUSTL_ROOT) paint gang.tcl]

set cases [file join $::env(HUSTL_ROOT) tests cases]
proc vector {name} {
    hustl::widths::read [file join $::cases widths_$name.tcl]
}

# Heights of the diffusion pieces of one layer, left to right.
proc heights {tile layer} {
    set pieces {}
    foreach rect [dict get $tile rects] {
        lassign $rect kind x0 y0 x1 y1
        if {$kind eq $layer} {
            lappend pieces [list $x0 [format %.3f [expr {$y1 - $y0}]]]
        }
    }
    return [lmap piece [lsort -real -index 0 $pieces] {lindex $piece 1}]
}

# ----------------------------------------------------------------
# Each device at its own width
# ----------------------------------------------------------------
test paint-tinv-widths {the tinv rows take A-side then S-side widths} -body {
    set tile [hustl::paint::tinv [vector distinct]]
    list [heights $tile ndiff] [heights $tile pdiff]
} -result {{0.450 0.600} {0.700 0.950}}

test paint-ginv-widths {the ginv rows take their own widths} -body {
    set tile [hustl::paint::ginv [vector distinct]]
    list [heights $tile ndiff] [heights $tile pdiff]
} -result {0.550 0.850}

# The rows run E D C H F, then K Q, each left to right.
test paint-latch-widths {the latch rows take each device's own width} -body {
    set tile [hustl::paint::latch [vector distinct]]
    list [heights $tile ndiff] [heights $tile pdiff]
} -result {{0.430 0.470 0.480 0.460 0.490 0.440 0.620} {0.510 0.520 0.530 0.560 0.570 0.540 0.900}}

test paint-grid {every tile is a whole number of tracks and 3.40 um tall} -body {
    set sizes {}
    foreach kind {tinv ginv latch} {
        set tile [hustl::paint::$kind [vector distinct]]
        set tracks [expr {[dict get $tile width] / 0.46}]
        lappend sizes [expr {abs($tracks - round($tracks)) < 1e-9}] [dict get $tile height]
    }
    set sizes
} -result {1 3.4 1 3.4 1 3.4}

test paint-edges {nothing but wells and implant-free layers cross the tile edges} -body {
    set outside {}
    foreach kind {tinv ginv latch} {
        set tile [hustl::paint::$kind [vector distinct]]
        foreach rect [dict get $tile rects] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer ne "nwell" && ($x0 < -1e-9 || $y0 < -1e-9 || $x1 > [dict get $tile width] + 1e-9 || $y1 > [dict get $tile height] + 1e-9)} {
                lappend outside $kind $rect
            }
        }
    }
    set outside
} -result {}

# ----------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------
test paint-fingers-split {a width splits on the grid, remainder first} -body {
    list [hustl::paint::fingers 1.305 2] [hustl::paint::fingers 0.99 1] [hustl::paint::fingers 0.995 2]
} -result {{0.655 0.65} 0.99 {0.5 0.495}}

test paint-ginv-two {a wide ginv is two mirrored fingers} -body {
    set tile [hustl::paint::ginv [vector two_fingers]]
    list [dict get $tile fingers] [dict get $tile width] [heights $tile ndiff] [heights $tile pdiff]
} -result {2 1.84 {0.750 0.750} {1.000 1.000}}

test paint-ginv-limit-one {n and p at exactly the room between the rows take one finger} -body {
    dict get [hustl::paint::ginv [vector ginv_one]] fingers
} -result 1

test paint-ginv-limit-two {0.005 um more takes two fingers} -body {
    set tile [hustl::paint::ginv [vector ginv_two]]
    list [dict get $tile fingers] [heights $tile ndiff] [heights $tile pdiff]
} -result {2 {0.495 0.495} {0.620 0.615}}

test paint-ginv-wide {a finger over its row even in two is refused} -body {
    hustl::paint::ginv [vector ginv_wide]
} -returnCodes error -match glob -result {hustl_ginv: widths ginv_mn 1.985, * fit no drawing at pitch 10 (tracks): *in two fingers ginv_mn (0.995 um a finger) is over the 0.990 um n row*}

test paint-ginv-narrow {a device too narrow to split is refused} -body {
    hustl::paint::ginv [vector ginv_narrow]
} -returnCodes error -match glob -result {*in two fingers ginv_mn would be under the least finger of 0.42 um*}

test paint-tinv-fits {tinv n and p at exactly the room between the rows are drawn} -body {
    set tile [hustl::paint::tinv [vector tinv_fits]]
    list [heights $tile ndiff] [heights $tile pdiff]
} -result {{0.420 0.900} {0.420 0.895}}

test paint-tinv-crowded {0.005 um more is refused, naming the widths} -body {
    hustl::paint::tinv [vector tinv_crowded]
} -returnCodes error -match glob -result {hustl_tinv: widths tinv_mns 0.90, tinv_mpsb 0.90, * fit no drawing at pitch 10 (tracks): in one finger the widest n, tinv_mns, with the widest p, tinv_mpsb, are over the 1.795 um that the rows share;*}

test paint-tinv-wide {a tinv finger over its row even in two is refused} -body {
    hustl::paint::tinv [vector tinv_wide]
} -returnCodes error -match glob -result {*in two fingers tinv_mna (0.995 um a finger) is over the 0.990 um n row*}

test paint-tinv-narrow {a tinv device too narrow to split is refused} -body {
    hustl::paint::tinv [vector tinv_narrow]
} -returnCodes error -match glob -result {hustl_tinv: widths tinv_mna 1.00, *in two fingers tinv_mns, tinv_mpa and tinv_mpsb would be under the least finger of 0.42 um*}

test paint-tinv-two {a wide tinv is two mirrored fingers} -body {
    set tile [hustl::paint::tinv [vector tinv_two]]
    list [dict get $tile fingers] [dict get $tile width] [heights $tile ndiff] [heights $tile pdiff]
} -result {2 2.76 {0.600 0.425 0.425 0.600} {0.800 0.650 0.650 0.800}}

test paint-tinv-two-fits {two fingers at exactly the room for three tracks are drawn} -body {
    set tile [hustl::paint::tinv [vector tinv_two_fits]]
    list [dict get $tile fingers] [heights $tile pdiff]
} -result {2 {0.420 0.850 0.850 0.420}}

test paint-tinv-two-crowded {0.005 um more is refused} -body {
    hustl::paint::tinv [vector tinv_two_crowded]
} -returnCodes error -match glob -result {*in two fingers the widest n, tinv_mns (0.700 um a finger), with the widest p, tinv_mpsb (0.855 um a finger), are over the 1.550 um that the rows share*}

test paint-latch-one {latch rows at exactly the room of one finger are drawn} -body {
    set tile [hustl::paint::latch [vector latch_one]]
    list [dict get $tile fingers] [dict get $tile width] [heights $tile ndiff] [heights $tile pdiff]
} -result {1 4.60 {0.960 0.800 0.960 0.700 0.960 0.840 0.960} {0.420 0.420 0.535 0.420 0.420 0.935 1.260}}

test paint-latch-two {0.005 um more of Q takes two fingers of Q} -body {
    set tile [hustl::paint::latch [vector latch_two]]
    list [dict get $tile fingers] [dict get $tile width] [lrange [heights $tile ndiff] 5 end] [lrange [heights $tile pdiff] 5 end]
} -result {2 5.06 {0.840 0.480 0.480} {0.935 0.630 0.635}}

test paint-latch-keeper {K at exactly the room of the F pad is drawn} -body {
    set tile [hustl::paint::latch [vector latch_keeper]]
    list [dict get $tile fingers] [lindex [heights $tile pdiff] 5]
} -result {1 1.260}

test paint-latch-keeper-wide {0.005 um more of K is refused, naming the widths} -body {
    hustl::paint::latch [vector latch_keeper_wide]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mne 0.96, latch_mpk 1.265 um fit no drawing at pitch 10 (tracks): the widest n of E, D, C, H, F and K, latch_mne, with the widest p, latch_mpk, are over the 2.220 um that the F pad leaves.*}

test paint-latch-crowded {latch stack columns past their room are refused, naming the widths} -body {
    hustl::paint::latch [vector latch_crowded]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mnc 0.745, latch_mpc 0.755 um fit no drawing at pitch 10 (tracks): the widest n of E, D, C, H and F, latch_mnc, with the widest p, latch_mpc, are over the 1.495 um that the three levels leave.*}

test paint-latch-wide {a latch Q over its row even in two fingers is refused} -body {
    hustl::paint::latch [vector latch_wide]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mnq 1.985, latch_mpq 1.00 um fit no drawing at pitch 10 (tracks): in one finger latch_mnq is over the 0.990 um n row;*in two fingers latch_mnq (0.995 um a finger) is over the 0.990 um n row.*}

test paint-missing {a vector without the device fails} -body {
    hustl::paint::tinv {pitch 10 tinv_mna 0.42}
} -returnCodes error -match glob -result {*tinv_mns has no width*}

# ----------------------------------------------------------------
# Gangs
# ----------------------------------------------------------------

# Clearance of diffusion from each side of a tile: 0 where it touches.
proc edges {tile} {
    set width [dict get $tile width]
    set left 9
    set right 9
    foreach rect [dict get $tile rects] {
        lassign $rect layer x0 - x1 -
        if {$layer ni {ndiff pdiff}} continue
        set left [expr {min($left, $x0)}]
        set right [expr {min($right, $width - $x1)}]
    }
    return [list [format %.3f $left] [format %.3f $right]]
}

# Diffusion heights of the units of a gang, unit by unit.
proc unitHeights {tile layer unitWidth count} {
    set units {}
    for {set unit 0} {$unit < $count} {incr unit} {
        set pieces {}
        foreach rect [dict get $tile rects] {
            lassign $rect kind x0 y0 x1 y1
            if {$kind eq $layer && $x0 >= $unit * $unitWidth - 1e-9 && $x1 <= ($unit + 1) * $unitWidth + 1e-9} {
                lappend pieces [list $x0 [format %.3f [expr {$y1 - $y0}]]]
            }
        }
        lappend units [lmap piece [lsort -real -index 0 $pieces] {lindex $piece 1}]
    }
    return $units
}

test paint-gang-own-widths {every input of a gang is drawn at the gang's own widths (R21)} -body {
    set vector [vector distinct]
    set found {}
    foreach cell {mux3 mux4 tagmux} count {3 4 2} {
        set tile [hustl::paint::tile hustl_$cell $vector]
        set want [lmap name {mna mns} {format %.3f [dict get $vector ${cell}_$name]}]
        set index 0
        foreach unit [unitHeights $tile ndiff 1.38 [expr {$count - 1}]] {
            lappend found [expr {([incr index] % 2 ? $want : [lreverse $want]) eq $unit}]
        }
    }
    lsort -unique $found
} -result 1

test paint-gang-sizes {gangs of 2 to 8 inputs and the library cells are whole tracks} -body {
    set sizes {}
    foreach cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux gang2 gang3 gang4 gang5 gang6 gang7 gang8} {
        set tile [hustl::paint::tile $cell [vector distinct]]
        set tracks [expr {[dict get $tile width] / 0.46}]
        lappend sizes [expr {abs($tracks - round($tracks)) < 1e-9 ? round($tracks) : $tracks}]
    }
    set sizes
} -result {12 14 18 8 8 12 14 18 20 24 26}

test paint-gang-count {a gang of one or of nine inputs is refused} -body {
    list [catch {hustl::paint::tile gang1 [vector distinct]} one] $one \
         [catch {hustl::paint::tile gang9 [vector distinct]} nine] $nine
} -result {1 {gang1: a gang has 2 to 8 inputs, not 1} 1 {gang9: a gang has 2 to 8 inputs, not 9}}

# Supply diffusion touches both sides of an odd gang; an even gang ends
# on the clear side of its output inverter (R22).
test paint-gang-edges {edge clearance of every tile side} -body {
    set edges {}
    foreach cell {hustl_tinv hustl_ginv hustl_latch hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux gang6 gang7} {
        lappend edges $cell [edges [hustl::paint::tile $cell [vector distinct]]]
    }
    set edges
} -result {hustl_tinv {0.000 0.000} hustl_ginv {0.000 0.135} hustl_latch {0.270 0.000} hustl_mux3 {0.000 0.000} hustl_mux4 {0.000 0.135} hustl_mux5 {0.000 0.000} hustl_tagmux {0.000 0.135} gang6 {0.000 0.135} gang7 {0.000 0.000}}

test paint-gang-end-unit {the end unit of an odd gang stops its diffusion half a spacing short} -body {
    set clear {}
    foreach cell {hustl_mux3 hustl_mux5 gang7} count {3 5 7} {
        set tile [hustl::paint::tile $cell [vector distinct]]
        set start [expr {($count - 1) * 1.38}]
        set end [expr {$start + 1.84}]
        set right 0
        foreach rect [dict get $tile rects] {
            lassign $rect layer x0 - x1 -
            if {$layer in {ndiff pdiff} && $x0 >= $start - 1e-9 && $x1 <= $end + 1e-9} {
                set right [expr {max($right, $x1)}]
            }
        }
        lappend clear [expr {$end - $right >= 0.135 - 1e-9}]
    }
    set clear
} -result {1 1 1}

# Every pin lies on a met2 track, and the pins of one gang each have a
# track of their own, so select columns run straight through the tile.
test paint-gang-pin-tracks {pins sit on met2 tracks of their own} -body {
    set report {}
    foreach cell {hustl_mux3 hustl_mux4 hustl_mux5 hustl_tagmux} {
        set tile [hustl::paint::tile $cell [vector distinct]]
        set tracks {}
        set off 0
        foreach label [dict get $tile labels] {
            lassign $label name layer x y
            if {$name in {VPWR VGND}} continue
            set track [expr {($x - 0.23) / 0.46}]
            if {abs($track - round($track)) > 1e-6 || $layer ne "m1"} {
                incr off
            }
            lappend tracks [expr {round($track)}]
        }
        lappend report $cell $off [expr {[llength $tracks] == [llength [lsort -unique $tracks]]}]
    }
    set report
} -result {hustl_mux3 0 1 hustl_mux4 0 1 hustl_mux5 0 1 hustl_tagmux 0 1}

test paint-gang-ports {gang ports come in the schematic order} -body {
    list [dict get [hustl::paint::tile hustl_mux3 [vector distinct]] ports] \
         [dict get [hustl::paint::tile hustl_tagmux [vector distinct]] ports]
} -result {{D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND} {D0 D1 T TB Y VPWR VGND}}

test paint-gang-fits {gang n and p at exactly the room of one finger are drawn} -body {
    set tile [hustl::paint::tile hustl_mux4 [vector gang_fits]]
    lindex [unitHeights $tile pdiff 1.38 1] 0
} -result {1.000 1.375}

test paint-gang-crowded {0.005 um more is refused, naming the widths} -body {
    hustl::paint::tile hustl_mux4 [vector gang_crowded]
} -returnCodes error -match glob -result {hustl_mux4: widths mux4_mns 0.425, mux4_mpsb 1.375 um fit no drawing at pitch 10 (tracks): in one finger the widest n, mux4_mns, with the widest p, mux4_mpsb, are over the 1.795 um that the rows share.*}

test paint-gang-output-fits {an output inverter just clear of its neighbour's supply rows is drawn} -body {
    dict get [hustl::paint::tile hustl_mux4 [vector gang_output_fits]] width
} -result 6.44

test paint-gang-output-crowded {0.005 um more of the output inverter is refused} -body {
    hustl::paint::tile hustl_mux4 [vector gang_output_crowded]
} -returnCodes error -match glob -result {hustl_mux4: widths mux4_mno 0.85, mux4_mpa 1.375 um fit no drawing at pitch 10 (tracks): the widest n, mux4_mno, with the widest p, mux4_mpa, of the output inverter and the last tri-state unit's supply rows are over the 2.220 um that the output inverter's gate contact leaves (*no room for a gate contact)*}

test paint-row-flag {a row entry with an unknown flag is refused} -body {
    hustl::paint::row [vector distinct] {hustl_latch hustl_mux3:upside}
} -returnCodes error -result {row entry hustl_mux3:upside: the only flag is mirrored}

# ----------------------------------------------------------------
# Gate pads against gaps in Magic's NPC
# ----------------------------------------------------------------
# Poly contacts of a tile at one x, bottom to top, as their bottom y.
proc contactsAt {tile x} {
    set ys {}
    foreach rect [dict get $tile rects] {
        lassign $rect layer x0 y0
        if {$layer eq "pc" && abs($x0 - $x) < 1e-6} {
            lappend ys $y0
        }
    }
    return [lsort -real $ys]
}

# Gap between the S and SB pads of a one-finger tinv (pads reach 0.08 um
# past their contacts), for the default widths with some replaced.
proc padGap {args} {
    set vector [dict replace [hustl::widths::read [file join $::env(HUSTL_ROOT) widths default.tcl]] {*}$args]
    lassign [contactsAt [hustl::paint::tinv $vector] 0.76] s sb
    format %.3f [expr {$sb - $s - 0.17 - 0.16}]
}

test paint-npc-default {the default tinv keeps its pads 0.355 um apart} -body {
    padGap tinv_mna 0.65
} -result 0.355

# 0.30 and 0.305 would leave 0.26 to 0.265 um of NPC between the pads,
# which Magic keeps and npc.2 refuses; 0.45 and more would let the A pad's
# bridges leave a notch.
test paint-npc-gaps {every pad gap is at most 0.40 um and outside 0.29 to 0.31 um} -body {
    set bad {}
    foreach device {tinv_mna tinv_mns tinv_mpa tinv_mpsb} top {0.79 0.79 1.14 1.14} {
        for {set units 84} {$units <= round($top * 200)} {incr units} {
            set gap [padGap $device [expr {$units / 200.0}]]
            if {$gap > 0.40 + 1e-9 || ($gap > 0.29 + 1e-9 && $gap < 0.31 - 1e-9)} {
                lappend bad $device [expr {$units / 200.0}] $gap
            }
        }
    }
    set bad
} -result {}

test paint-npc-moved {pad gaps that would fall in the band or past 0.40 um are moved} -body {
    list [padGap tinv_mna 0.70] [padGap tinv_mna 0.42 tinv_mns 0.42] [padGap tinv_mpa 0.42 tinv_mpsb 0.42]
} -result {0.290 0.400 0.400}

# The output inverter of an even gang takes the units' A height when it
# would be within 0.03 um of it.
test paint-npc-aligned {an even gang's output gate contact is level with the units' or 0.03 um clear} -body {
    set bad {}
    foreach mno {0.42 0.45 0.50 0.55 0.60 0.65 0.70 0.80 0.90} {
        set vector [dict replace [vector distinct] tagmux_mno $mno]
        set tile [hustl::paint::tile hustl_tagmux $vector]
        set unit [lindex [contactsAt $tile [expr {2 * 1.38 - 0.28 - 0.17}]] 0]
        set output [lindex [contactsAt $tile [expr {2 * 1.38 + 0.155}]] 0]
        set offset [expr {abs($unit - $output)}]
        if {$offset > 1e-6 && $offset < 0.03 - 1e-9} {
            lappend bad $mno $offset
        }
    }
    set bad
} -result {}

# The latch's middle level is centred between its low and high ones until
# they stand 1.06 um apart, and from there one level pitch above the low.
test paint-npc-latch-levels {the latch's middle level leaves the centre at 1.06 um between low and high} -body {
    lmap width {0.84 0.855 0.86 0.90} {
        dict get [hustl::paint::latch [dict replace [hustl::widths::read [file join $::env(HUSTL_ROOT) widths default.tcl]] latch_mpd $width]] levels
    }
} -result {{0.93 1.35 2.005} {0.93 1.35 1.99} {0.93 1.455 1.985} {0.93 1.435 1.945}}

cleanupTests
