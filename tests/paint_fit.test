# ----------------------------------------------------------------
# paint_fit.test   fit checks of the painters at each device's limit
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl
source [file join $::env(HUSTL_ROOT) paint tiles.tcl]
source [file join $::env(HUSTL_ROOT) paint latch.tcl]
source [file join $::env(HUSTL_ROOT) paint gang.tcl]

set root $::env(HUSTL_ROOT)
set cases [file join $root tests cases]

# Outcome of painting one case: the cell that refused it, the width and
# pitch that the refusal gives for the device, and the most of it that
# fits; or "paints" and the cell of the tile.
set outcomeBody {
    set vector [hustl::widths::read [file join $cases widths_$name.tcl]]
    if {![catch {hustl::paint::tile $cell $vector} tile]} {
        return [list paints [dict get $tile cell]]
    }
    if {![regexp {^(\S+): widths (.+?) um fit no drawing at pitch (\d+) \(tracks\): (.+)$} $tile \
              - named listed pitch rest]} {
        return [list unread $tile]
    }
    set width none
    foreach entry [split [string map {", " \n} $listed] \n] {
        if {[lindex $entry 0] eq $device} {
            set width [lindex $entry 1]
        }
    }
    set most none
    regexp "(\[0-9.\]+) um of $device\\M" $rest - most
    return [list $named $width $pitch $most]
}
proc outcome {cases name device cell} $::outcomeBody

# An interpreter with the painters, the latch's from the file given.
proc painters {latch} {
    set child [interp create]
    $child eval [list lappend auto_path [file join $::root tcl]]
    $child eval {package require hustl}
    foreach file [list [file join $::root paint tiles.tcl] $latch [file join $::root paint gang.tcl]] {
        $child eval [list source $file]
    }
    $child eval [list proc outcome {cases name device cell} $::outcomeBody]
    return $child
}

# ----------------------------------------------------------------
# Limits at pitch 10
# ----------------------------------------------------------------
# Case, device, cell, its width in the case, the pitch, and the most of
# it that fits with the other widths of widths/default.tcl. Each limit
# comes from the rows at pitch 10: 0.99 um of n and 1.42 um of p in one
# finger, 1.795 um that the tri-state rows share, 2.22 um that a gate
# contact between the rows leaves (ginv, the gang output inverter and the
# latch's F and K pads), and 1.495 um under the latch's three levels.
set past {
    tinv_mna      tinv_mna     hustl_tinv    0.80   10  0.795
    tinv_mns      tinv_mns     hustl_tinv    0.80   10  0.795
    tinv_mpa      tinv_mpa     hustl_tinv    1.15   10  1.145
    tinv_mpsb     tinv_mpsb    hustl_tinv    1.15   10  1.145
    ginv_mn       ginv_mn      hustl_ginv    1.985  10  1.980
    ginv_mp       ginv_mp      hustl_ginv    1.425  10  1.420
    mux3_mna      mux3_mna     hustl_mux3    0.80   10  0.795
    mux3_mns      mux3_mns     hustl_mux3    0.80   10  0.795
    mux3_mpa      mux3_mpa     hustl_mux3    1.15   10  1.145
    mux3_mpsb     mux3_mpsb    hustl_mux3    1.15   10  1.145
    mux3_mno      mux3_mno     hustl_mux3    0.995  10  0.990
    mux3_mpo      mux3_mpo     hustl_mux3    1.425  10  1.420
    mux4_mna      mux4_mna     hustl_mux4    0.80   10  0.795
    mux4_mns      mux4_mns     hustl_mux4    0.80   10  0.795
    mux4_mpa      mux4_mpa     hustl_mux4    1.15   10  1.145
    mux4_mpsb     mux4_mpsb    hustl_mux4    1.15   10  1.145
    mux4_mno      mux4_mno     hustl_mux4    0.995  10  0.990
    mux4_mpo      mux4_mpo     hustl_mux4    1.425  10  1.420
    mux5_mna      mux5_mna     hustl_mux5    0.80   10  0.795
    mux5_mns      mux5_mns     hustl_mux5    0.80   10  0.795
    mux5_mpa      mux5_mpa     hustl_mux5    1.15   10  1.145
    mux5_mpsb     mux5_mpsb    hustl_mux5    1.15   10  1.145
    mux5_mno      mux5_mno     hustl_mux5    0.995  10  0.990
    mux5_mpo      mux5_mpo     hustl_mux5    1.425  10  1.420
    tagmux_mna    tagmux_mna   hustl_tagmux  0.67   10  0.665
    tagmux_mns    tagmux_mns   hustl_tagmux  0.67   10  0.665
    tagmux_mpa    tagmux_mpa   hustl_tagmux  1.25   10  1.245
    tagmux_mpsb   tagmux_mpsb  hustl_tagmux  1.25   10  1.245
    tagmux_mno    tagmux_mno   hustl_tagmux  0.995  10  0.990
    tagmux_mpo    tagmux_mpo   hustl_tagmux  1.425  10  1.420
    latch_mne     latch_mne    hustl_latch   0.66   10  0.655
    latch_mpe     latch_mpe    hustl_latch   1.08   10  1.075
    latch_mnd     latch_mnd    hustl_latch   0.66   10  0.655
    latch_mpd     latch_mpd    hustl_latch   1.08   10  1.075
    latch_mnc     latch_mnc    hustl_latch   0.66   10  0.655
    latch_mpc     latch_mpc    hustl_latch   1.08   10  1.075
    latch_mnh     latch_mnh    hustl_latch   0.66   10  0.655
    latch_mph     latch_mph    hustl_latch   1.08   10  1.075
    latch_mnf     latch_mnf    hustl_latch   0.66   10  0.655
    latch_mpf     latch_mpf    hustl_latch   1.08   10  1.075
    latch_mnk     latch_mnk    hustl_latch   0.995  10  0.990
    latch_mpk     latch_mpk    hustl_latch   1.425  10  1.420
    latch_mnq     latch_mnq    hustl_latch   1.985  10  1.980
    latch_mpq     latch_mpq    hustl_latch   1.425  10  1.420
}

# At pitch 10 and 11 the three levels hold the n of E, D, C, H and F
# below their row, so only at pitch 12 (1.265 um of n against 1.335 um
# under the levels) does the one-finger check decide.
lappend past \
    latch_mne_pitch12  latch_mne  hustl_latch  1.27  12  1.265 \
    latch_mnd_pitch12  latch_mnd  hustl_latch  1.27  12  1.265 \
    latch_mnc_pitch12  latch_mnc  hustl_latch  1.27  12  1.265 \
    latch_mnh_pitch12  latch_mnh  hustl_latch  1.27  12  1.265 \
    latch_mnf_pitch12  latch_mnf  hustl_latch  1.27  12  1.265

set inside {
    tinv_mna_inside           tinv_mna   hustl_tinv
    ginv_mn_inside            ginv_mn    hustl_ginv
    mux4_mpsb_inside          mux4_mpsb  hustl_mux4
    tagmux_mna_inside         tagmux_mna hustl_tagmux
    latch_mnc_inside          latch_mnc  hustl_latch
    latch_mpd_inside          latch_mpd  hustl_latch
    latch_mnk_inside          latch_mnk  hustl_latch
    latch_mnq_inside          latch_mnq  hustl_latch
    latch_mnd_pitch12_inside  latch_mnd  hustl_latch
}

# ----------------------------------------------------------------
# Each device just past its limit, and some at it
# ----------------------------------------------------------------
test fit-every-device {every device of the width vector has a case just past its limit} -body {
    set default [hustl::widths::read [file join $root widths default.tcl]]
    set named [lmap {name - - - - -} $past {set name}]
    set missing {}
    foreach device [dict keys [dict remove $default pitch]] {
        if {$device ni $named || ![file exists [file join $cases widths_fit_$device.tcl]]} {
            lappend missing $device
        }
    }
    set missing
} -result {}

foreach {name device cell width pitch most} $past {
    test fit-$name "$device 0.005 um past its limit is refused by $cell, naming it, the pitch and $most um" -body {
        outcome $cases fit_$name $device $cell
    } -result [list $cell $width $pitch $most]
}

foreach {name device cell} $inside {
    test fit-$name "$device at its limit is painted by $cell" -body {
        outcome $cases fit_$name $device $cell
    } -result [list paints $cell]
}

# Whole refusals: one device over its row; a shared budget that names
# the widest of each row, all of them where widths are equal; and a
# device too narrow to split that fits again when wider.
proc refusal {cell name} {
    catch {hustl::paint::tile $cell [hustl::widths::read [file join $::cases widths_fit_$name.tcl]]} message
    return $message
}

test fit-refusal-row {a device over its row is the only one named} -body {
    refusal hustl_latch latch_mnk
} -result {hustl_latch: widths latch_mnk 0.995 um fit no drawing at pitch 10 (tracks): in one finger latch_mnk is over the 0.990 um n row. With the other widths as given, the most that fits is 0.990 um of latch_mnk.}

test fit-refusal-shared {a shared budget names the widest n and p devices, each with its own width} -body {
    refusal hustl_tinv tinv_mpa
} -result {hustl_tinv: widths tinv_mna 0.65, tinv_mns 0.65, tinv_mpa 1.15 um fit no drawing at pitch 10 (tracks): in one finger the widest n, tinv_mna and tinv_mns, with the widest p, tinv_mpa, are over the 1.795 um that the rows share; in two fingers tinv_mna and tinv_mns would be under the least finger of 0.42 um. With the other widths as given, the most that fits is 1.145 um of tinv_mpa and none of tinv_mna or tinv_mns.}

test fit-refusal-wider {a device too narrow to split is given the wider widths that fit in two fingers} -body {
    refusal hustl_ginv ginv_mp
} -result {hustl_ginv: widths ginv_mp 1.425, ginv_mn 0.65 um fit no drawing at pitch 10 (tracks): in one finger ginv_mp is over the 1.420 um p row; in two fingers ginv_mn would be under the least finger of 0.42 um. With the other widths as given, the most that fits is 1.420 um of ginv_mp and none of ginv_mn. Wider ginv_mn fits from 0.840 to 1.980 um.}

# A tri-state unit refuses rows that leave under 1.135 um between them,
# naming its gang and the gang's own entries.
test fit-unit-names {a tri-state unit of a gang names the gang and its entries} -body {
    hustl::paint::pitch [hustl::widths::read [file join $root widths default.tcl]]
    hustl::paint::tinvUnit 0.65 0.70 1.10 0.90 0.935 2.065 0 hustl_mux3 {mux3_mna mux3_mns mux3_mpa mux3_mpsb}
} -returnCodes error -result {hustl_mux3: finger widths mux3_mns 0.70, mux3_mpa 1.10 um fit no drawing at pitch 10 (tracks): with the widest n, mux3_mns, and the widest p, mux3_mpa, of this finger the rows end at 0.935 and 2.065 um, which leaves no room for the S and SB contacts}

test fit-unit-room {rows 0.005 um further apart leave room for the S and SB contacts} -body {
    hustl::paint::pitch [hustl::widths::read [file join $root widths default.tcl]]
    dict get [hustl::paint::tinvUnit 0.65 0.70 1.095 0.90 0.935 2.07 0 hustl_mux3 {mux3_mna mux3_mns mux3_mpa mux3_mpsb}] width
} -result 1.38

test fit-widest {the widest of unequal widths in either order, and every one of equal widths} -body {
    list [hustl::paint::widest {a 0.50 b 0.60}] [hustl::paint::widest {b 0.60 a 0.50}] \
         [hustl::paint::widest {a 0.60 b 0.60 c 0.42}]
} -result {{0.60 b} {0.60 b} {0.60 {a b}}}

test fit-missing-device {a vector without a device that a fit check reads fails, naming it} -body {
    hustl::paint::tile hustl_latch [dict remove [hustl::widths::read [file join $root widths default.tcl]] latch_mnk]
} -returnCodes error -result {device latch_mnk has no width in the width vector}

test fit-missing-pitch {a vector without its pitch fails} -body {
    hustl::paint::tile hustl_mux3 [dict remove [hustl::widths::read [file join $root widths default.tcl]] pitch]
} -returnCodes error -result {the width vector has no pitch entry}

# ----------------------------------------------------------------
# Wrong-device reads in the latch's fit checks
# ----------------------------------------------------------------
# Each patch makes one check read another device's width; the cases
# that it changes show that the fit cases catch it.
set latchCases {}
foreach {name device cell - - -} $past {
    if {$cell eq "hustl_latch"} {
        lappend latchCases $name $device
    }
}
foreach {name device cell} $inside {
    if {$cell eq "hustl_latch"} {
        lappend latchCases $name $device
    }
}
set outcomes {}
foreach {name device} $latchCases {
    dict set outcomes $name [outcome $cases fit_$name $device hustl_latch]
}

foreach {patch caught} {
    1 latch_mpd
    2 latch_mnc
    3 latch_mnd_pitch12
    4 latch_mnk
} {
    test fit-latch-read-$patch "the fit cases catch latch_read_$patch.patch" -setup {
        set folder [makeDirectory latch_read_$patch]
        file copy -force [file join $root paint latch.tcl] $folder
        exec patch -s -d $folder -p2 -i [file join $cases latch_read_$patch.patch]
        set child [painters [file join $folder latch.tcl]]
    } -body {
        set changed {}
        foreach {name device} $latchCases {
            if {[$child eval [list outcome $cases fit_$name $device hustl_latch]] ne [dict get $outcomes $name]} {
                lappend changed $name
            }
        }
        set changed
    } -cleanup {
        interp delete $child
        removeDirectory latch_read_$patch
    } -result $caught
}

cleanupTests
