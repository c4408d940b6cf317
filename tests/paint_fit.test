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
set default [hustl::widths::read [file join $root widths default.tcl]]

# ----------------------------------------------------------------
# Fit case table
# ----------------------------------------------------------------
# Rows of case, device, width, pitch and reason. A row that can't be
# read stops the suite, because a case dropped without notice would
# leave its limit untested.
proc limits {path} {
    set devices [dict keys [dict remove $::default pitch]]
    set text [hustl::readFile $path "fit limits"]
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set where "[file tail $path] line $number"
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line - name device width pitch reason]} {
            error "$where: expected case, device, width, pitch and reason"
        }
        if {[dict exists $rows $name]} {
            error "$where: case $name is named twice"
        }
        if {$device ni $devices} {
            error "$where: device $device is not in widths/default.tcl"
        }
        if {[catch {hustl::widths::check $device $width} message]} {
            error "$where: $message"
        }
        if {[catch {hustl::widths::checkPitch $pitch} pitch]} {
            error "$where: $pitch"
        }
        dict set rows $name [dict create device $device width $width pitch $pitch \
                                 reason [string trimright $reason]]
    }
    if {[dict size $rows] == 0} {
        error "[file tail $path]: no case"
    }
    return $rows
}

set limits [limits [file join $cases fit_limits.txt]]

# widths/default.tcl with the device and pitch of one case
proc vector {name} {
    set row [dict get $::limits $name]
    set vector $::default
    dict set vector [dict get $row device] [dict get $row width]
    dict set vector pitch [dict get $row pitch]
    return $vector
}

# Outcome of painting one vector: the cell that refused it, the width
# and pitch that the refusal gives for the device, and the most of it
# that fits; or "paints" and the cell of the tile.
set outcomeBody {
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
proc outcome {vector device cell} $::outcomeBody

# An interpreter with the painters, the latch's from the file given.
proc painters {latch} {
    set child [interp create]
    $child eval [list lappend auto_path [file join $::root tcl]]
    $child eval {package require hustl}
    foreach file [list [file join $::root paint tiles.tcl] $latch [file join $::root paint gang.tcl]] {
        $child eval [list source $file]
    }
    $child eval [list proc outcome {vector device cell} $::outcomeBody]
    return $child
}

# ----------------------------------------------------------------
# Limits at pitch 10
# ----------------------------------------------------------------
# Case, the cell that refuses it, and the most of its device that fits
# with the other widths of widths/default.tcl. Each limit comes from the
# rows at pitch 10: 0.99 um of n and 1.42 um of p in one finger, 1.795 um
# that the tri-state rows share, 2.22 um that a gate contact between the
# rows leaves (ginv, the gang output inverter and the latch's F and K
# pads), and 1.495 um under the latch's three levels.
set past {
    tinv_mna      hustl_tinv    0.795
    tinv_mns      hustl_tinv    0.795
    tinv_mpa      hustl_tinv    1.145
    tinv_mpsb     hustl_tinv    1.145
    ginv_mn       hustl_ginv    1.980
    ginv_mp       hustl_ginv    1.420
    mux3_mna      hustl_mux3    0.795
    mux3_mns      hustl_mux3    0.795
    mux3_mpa      hustl_mux3    1.145
    mux3_mpsb     hustl_mux3    1.145
    mux3_mno      hustl_mux3    0.990
    mux3_mpo      hustl_mux3    1.420
    mux4_mna      hustl_mux4    0.795
    mux4_mns      hustl_mux4    0.795
    mux4_mpa      hustl_mux4    1.145
    mux4_mpsb     hustl_mux4    1.145
    mux4_mno      hustl_mux4    0.990
    mux4_mpo      hustl_mux4    1.420
    mux5_mna      hustl_mux5    0.795
    mux5_mns      hustl_mux5    0.795
    mux5_mpa      hustl_mux5    1.145
    mux5_mpsb     hustl_mux5    1.145
    mux5_mno      hustl_mux5    0.990
    mux5_mpo      hustl_mux5    1.420
    tagmux_mna    hustl_tagmux  0.665
    tagmux_mns    hustl_tagmux  0.665
    tagmux_mpa    hustl_tagmux  1.245
    tagmux_mpsb   hustl_tagmux  1.245
    tagmux_mno    hustl_tagmux  0.990
    tagmux_mpo    hustl_tagmux  1.420
    latch_mne     hustl_latch   0.655
    latch_mpe     hustl_latch   1.075
    latch_mnd     hustl_latch   0.655
    latch_mpd     hustl_latch   1.075
    latch_mnc     hustl_latch   0.655
    latch_mpc     hustl_latch   1.075
    latch_mnh     hustl_latch   0.655
    latch_mph     hustl_latch   1.075
    latch_mnf     hustl_latch   0.655
    latch_mpf     hustl_latch   1.075
    latch_mnk     hustl_latch   0.990
    latch_mpk     hustl_latch   1.420
    latch_mnq     hustl_latch   1.980
    latch_mpq     hustl_latch   1.420
}

# At pitch 10 and 11 the three levels hold the n of E, D, C, H and F
# below their row, so only at pitch 12 (1.265 um of n against 1.335 um
# under the levels) does the one-finger check decide.
lappend past \
    latch_mne_pitch12  hustl_latch  1.265 \
    latch_mnd_pitch12  hustl_latch  1.265 \
    latch_mnc_pitch12  hustl_latch  1.265 \
    latch_mnh_pitch12  hustl_latch  1.265 \
    latch_mnf_pitch12  hustl_latch  1.265

set inside {
    tinv_mna_inside           hustl_tinv
    ginv_mn_inside            hustl_ginv
    mux4_mpsb_inside          hustl_mux4
    tagmux_mna_inside         hustl_tagmux
    latch_mnc_inside          hustl_latch
    latch_mpd_inside          hustl_latch
    latch_mnk_inside          hustl_latch
    latch_mnq_inside          hustl_latch
    latch_mnd_pitch12_inside  hustl_latch
}

# ----------------------------------------------------------------
# Reading the table
# ----------------------------------------------------------------
proc limitsOf {text} {
    set path [makeFile $text fit_limits_case.txt]
    try {
        return [limits $path]
    } finally {
        removeFile fit_limits_case.txt
    }
}

test fit-limits-read {rows after comments and blank lines, each with the rest of its line as reason} -body {
    limitsOf "# case device width pitch reason\n\n  tinv_mna  tinv_mna  0.80  10  over the rows\nlatch_mnd_pitch12 latch_mnd 1.27 12 over the n row  "
} -result {tinv_mna {device tinv_mna width 0.80 pitch 10 reason {over the rows}} latch_mnd_pitch12 {device latch_mnd width 1.27 pitch 12 reason {over the n row}}}

test fit-limits-field {a row without its reason fails} -body {
    limitsOf "tinv_mna  tinv_mna  0.80  10  over the rows\ntinv_mns  tinv_mns  0.80  10"
} -returnCodes error -result {fit_limits_case.txt line 2: expected case, device, width, pitch and reason}

test fit-limits-width {a width that is not a number fails} -body {
    limitsOf "tinv_mna  tinv_mna  0.8O  10  over the rows"
} -returnCodes error -result {fit_limits_case.txt line 1: device tinv_mna: width '0.8O' is not a number}

test fit-limits-pitch {a pitch that is not a whole number fails} -body {
    limitsOf "tinv_mna  tinv_mna  0.80  10.5  over the rows"
} -returnCodes error -result {fit_limits_case.txt line 1: entry pitch: '10.5' is not a whole number of met1 tracks}

test fit-limits-device {a device outside the width vector fails} -body {
    limitsOf "tinv_mna  tinv_mnx  0.80  10  over the rows"
} -returnCodes error -result {fit_limits_case.txt line 1: device tinv_mnx is not in widths/default.tcl}

test fit-limits-twice {a case named twice fails at its second row} -body {
    limitsOf "tinv_mna  tinv_mna  0.80  10  over the rows\ntinv_mna  tinv_mns  0.80  10  over the rows"
} -returnCodes error -result {fit_limits_case.txt line 2: case tinv_mna is named twice}

test fit-limits-empty {a table of comments only fails} -body {
    limitsOf "# case device width pitch reason"
} -returnCodes error -result {fit_limits_case.txt: no case}

test fit-limits-missing {a missing table fails} -body {
    limits [file join [temporaryDirectory] fit_limits_none.txt]
} -returnCodes error -match glob -result {fit limits * can't be read: *}

# Every row has an expected outcome and every expected outcome a row.
# A case past its limit is 0.005 um over the most that fits, and a case
# at its limit has that most as its width.
test fit-every-case {the table and the expected outcomes name the same cases} -body {
    set expected [concat [lmap {name - -} $past {set name}] [lmap {name -} $inside {set name}]]
    list [lmap name [dict keys $limits] {if {$name in $expected} continue; set name}] \
         [lmap name $expected {if {[dict exists $limits $name]} continue; set name}]
} -result {{} {}}

test fit-past-step {each case past its limit is 0.005 um over the most that fits} -body {
    set off {}
    foreach {name - most} $past {
        if {round(([dict get $limits $name width] - $most) * 1000) != 5} {
            lappend off $name
        }
    }
    set off
} -result {}

test fit-inside-limit {each case at its limit has the device, pitch and most of its case past the limit} -body {
    set mosts {}
    foreach {name - most} $past {
        dict set mosts $name $most
    }
    set off {}
    foreach {name -} $inside {
        set row [dict get $limits $name]
        set pastName [regsub {_inside$} $name {}]
        set pastRow [dict get $limits $pastName]
        if {[dict get $row device] ne [dict get $pastRow device]
            || [dict get $row pitch] != [dict get $pastRow pitch]
            || round(([dict get $row width] - [dict get $mosts $pastName]) * 1000) != 0} {
            lappend off $name
        }
    }
    set off
} -result {}

# ----------------------------------------------------------------
# Each device just past its limit, and some at it
# ----------------------------------------------------------------
test fit-every-device {every device of the width vector has a case just past its limit at pitch 10} -body {
    set missing {}
    foreach device [dict keys [dict remove $default pitch]] {
        set found 0
        foreach {name - -} $past {
            if {[dict exists $limits $name] && [dict get $limits $name device] eq $device
                && [dict get $limits $name pitch] == 10} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing $device
        }
    }
    set missing
} -result {}

# A case without a row is left to fit-every-case.
foreach {name cell most} $past {
    if {![dict exists $limits $name]} continue
    set row [dict get $limits $name]
    set device [dict get $row device]
    test fit-$name "$device 0.005 um past its limit is refused by $cell, naming it, the pitch and $most um" -body {
        outcome [vector $name] $device $cell
    } -result [list $cell [dict get $row width] [dict get $row pitch] $most]
}

foreach {name cell} $inside {
    if {![dict exists $limits $name]} continue
    set device [dict get $limits $name device]
    test fit-$name "$device at its limit is painted by $cell" -body {
        outcome [vector $name] $device $cell
    } -result [list paints $cell]
}

# Whole refusals: one device over its row; a shared budget that names
# the widest of each row, all of them where widths are equal; and a
# device too narrow to split that fits again when wider.
proc refusal {cell name} {
    catch {hustl::paint::tile $cell [vector $name]} message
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
foreach {name cell -} $past {
    if {$cell eq "hustl_latch"} {
        lappend latchCases $name
    }
}
foreach {name cell} $inside {
    if {$cell eq "hustl_latch"} {
        lappend latchCases $name
    }
}
set outcomes {}
foreach name $latchCases {
    dict set outcomes $name [outcome [vector $name] [dict get $limits $name device] hustl_latch]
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
        foreach name $latchCases {
            set found [$child eval [list outcome [vector $name] [dict get $limits $name device] hustl_latch]]
            if {$found ne [dict get $outcomes $name]} {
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
