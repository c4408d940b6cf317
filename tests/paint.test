# ----------------------------------------------------------------
# paint.test   tile geometry from width vectors
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl
source [file join $::env(HUSTL_ROOT) paint tiles.tcl]
source [file join $::env(HUSTL_ROOT) paint latch.tcl]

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

test paint-grid {every tile is a whole number of tracks and 4.08 um tall} -body {
    set sizes {}
    foreach kind {tinv ginv latch} {
        set tile [hustl::paint::$kind [vector distinct]]
        set tracks [expr {[dict get $tile width] / 0.46}]
        lappend sizes [expr {abs($tracks - round($tracks)) < 1e-9}] [dict get $tile height]
    }
    set sizes
} -result {1 4.08 1 4.08 1 4.08}

test paint-edges {nothing but wells and implant-free layers cross the tile edges} -body {
    set outside {}
    foreach kind {tinv ginv latch} {
        set tile [hustl::paint::$kind [vector distinct]]
        foreach rect [dict get $tile rects] {
            lassign $rect layer x0 y0 x1 y1
            if {$layer ne "nwell" && ($x0 < -1e-9 || $y0 < -1e-9 || $x1 > [dict get $tile width] + 1e-9 || $y1 > 4.08 + 1e-9)} {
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
} -result {2 {0.495 0.495} {0.560 0.560}}

test paint-ginv-wide {a finger over its row even in two is refused} -body {
    hustl::paint::ginv [vector ginv_wide]
} -returnCodes error -match glob -result {*hustl_ginv: widths * fit no drawing of up to 2 finger(s)*}

test paint-ginv-narrow {a device too narrow to split is refused} -body {
    hustl::paint::ginv [vector ginv_narrow]
} -returnCodes error -match glob -result {*each finger at least 0.42 um*}

test paint-tinv-fits {tinv n and p at exactly the room between the rows are drawn} -body {
    set tile [hustl::paint::tinv [vector tinv_fits]]
    list [heights $tile ndiff] [heights $tile pdiff]
} -result {{0.420 0.900} {0.420 0.780}}

test paint-tinv-crowded {0.005 um more is refused, naming the widths} -body {
    hustl::paint::tinv [vector tinv_crowded]
} -returnCodes error -match glob -result {*hustl_tinv: widths * tinv_mns 0.90, * tinv_mpsb 0.785 um fit no drawing of up to 2 finger(s)*}

test paint-tinv-wide {a tinv finger over its row even in two is refused} -body {
    hustl::paint::tinv [vector tinv_wide]
} -returnCodes error -match glob -result {*a finger is at most 0.995 um (n) and 1.300 um (p)*}

test paint-tinv-narrow {a tinv device too narrow to split is refused} -body {
    hustl::paint::tinv [vector tinv_narrow]
} -returnCodes error -match glob -result {*hustl_tinv: widths tinv_mna 1.00, *each finger at least 0.42 um*}

test paint-tinv-two {a wide tinv is two mirrored fingers} -body {
    set tile [hustl::paint::tinv [vector tinv_two]]
    list [dict get $tile fingers] [dict get $tile width] [heights $tile ndiff] [heights $tile pdiff]
} -result {2 2.76 {0.600 0.425 0.425 0.600} {0.800 0.650 0.650 0.800}}

test paint-tinv-two-fits {two fingers at exactly the room for three tracks are drawn} -body {
    set tile [hustl::paint::tinv [vector tinv_two_fits]]
    list [dict get $tile fingers] [heights $tile pdiff]
} -result {2 {0.420 0.735 0.735 0.420}}

test paint-tinv-two-crowded {0.005 um more is refused} -body {
    hustl::paint::tinv [vector tinv_two_crowded]
} -returnCodes error -match glob -result {*fit no drawing of up to 2 finger(s)*1.680 or 1.435 um together*}

test paint-latch-one {latch rows at exactly the room of one finger are drawn} -body {
    set tile [hustl::paint::latch [vector latch_one]]
    list [dict get $tile fingers] [dict get $tile width] [heights $tile ndiff] [heights $tile pdiff]
} -result {1 4.60 {0.960 0.800 0.960 0.700 0.960 0.840 0.960} {0.420 0.420 0.420 0.420 0.420 0.935 1.145}}

test paint-latch-two {0.005 um more of Q takes two fingers of Q} -body {
    set tile [hustl::paint::latch [vector latch_two]]
    list [dict get $tile fingers] [dict get $tile width] [lrange [heights $tile ndiff] 5 end] [lrange [heights $tile pdiff] 5 end]
} -result {2 5.06 {0.840 0.480 0.480} {0.935 0.575 0.575}}

test paint-latch-keeper {K at exactly the room of the F pad is drawn} -body {
    set tile [hustl::paint::latch [vector latch_keeper]]
    list [dict get $tile fingers] [lindex [heights $tile pdiff] 5]
} -result {1 1.145}

test paint-latch-keeper-wide {0.005 um more of K is refused, naming the widths} -body {
    hustl::paint::latch [vector latch_keeper_wide]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mne 0.96, * latch_mpk 1.15 um fit no drawing: *E, D, C, H, F and K are at most 2.105 um together}

test paint-latch-crowded {latch stack columns past their room are refused, naming the widths} -body {
    hustl::paint::latch [vector latch_crowded]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mne 0.42, * latch_mnc 0.69, latch_mpc 0.695, * um fit no drawing: *1.380 um together}

test paint-latch-wide {a latch Q over its row even in two fingers is refused} -body {
    hustl::paint::latch [vector latch_wide]
} -returnCodes error -match glob -result {hustl_latch: widths latch_mnf 0.42, latch_mpf 0.42, latch_mnk 0.42, latch_mpk 0.42, latch_mnq 2.00, latch_mpq 1.00 um fit no drawing: up to 2 finger(s) of Q, a finger is at most 0.995 um (n)*}

test paint-missing {a vector without the device fails} -body {
    hustl::paint::tinv {tinv_mna 0.42}
} -returnCodes error -match glob -result {*tinv_mns has no width*}

cleanupTests
