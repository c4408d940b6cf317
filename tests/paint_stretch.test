# ----------------------------------------------------------------
# paint_stretch.test   slice stretches between tap tracks in Magic
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*

set root $::env(HUSTL_ROOT)
lappend auto_path [file join $root tcl]
package require hustl
foreach part {tiles latch gang slice} {
    source [file join $root paint $part.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set, so Magic can't be run"
}
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set cases [file join $root tests cases]
set work [makeDirectory paint_stretch_work]

set vectors [dict create default [file join $root widths default.tcl]]
foreach name {0420 distinct gang_fits gang_output_fits latch_keeper tinv_fits} {
    dict set vectors $name [file join $cases widths_$name.tcl]
}

# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------
# A vector at another pitch, written into the work folder.
proc atPitch {name pitch} {
    set source [dict get $::vectors $name]
    if {$pitch == 10} {
        return $source
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    set count [regsub -all -line {^pitch\s+\d+\s*$} $text "pitch      $pitch" text]
    if {$count != 1} {
        error "$source has $count pitch lines, not one"
    }
    set path [file join $::work widths_${name}_$pitch.tcl]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Paint rows in one Magic run with the build script of a paint folder;
# returns the run's status and its paint and DRC lines.
proc paintRows {rows widths {paint ""}} {
    if {$paint eq ""} {
        set paint [file join $::root paint]
    }
    set out [file join $::work out]
    set ::env(HUSTL_ROWS) [join [lmap {name entries} $rows {concat $name $entries}] \n]
    set ::env(HUSTL_WIDTHS) $widths
    set ::env(HUSTL_OUT) $out
    set status [catch {
        exec magic -dnull -noconsole -rcfile $::magicrc [file join $paint build.tcl] 2>@1
    } output]
    unset ::env(HUSTL_ROWS)
    file delete -force $out
    set lines [lmap line [split $output \n] {
        if {![regexp {^(paint|DRC): } $line]} continue
        set line
    }]
    return [list $status $lines]
}

# Lines of one row: its painted size, or its DRC errors.
proc rowLines {lines name} {
    set mine [lmap line $lines {
        if {![string match "DRC: $name: *" $line] && ![string match "paint: $name *" $line] &&
            ![string match "paint: $name: *" $line] && ![string match "paint: row $name *" $line]} continue
        set line
    }]
    if {[llength $mine] == 0} {
        return "no line for row $name in: [join $lines { | }]"
    }
    return [join $mine \n]
}

# Rule names of a row's DRC errors, sorted.
proc rules {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^DRC: $name: .*\\((\[^()\]+)\\) \\(\\d+ places" $line - rule]} {
            lappend found $rule
        }
    }
    return [lsort -unique $found]
}

# Every stretch of a vector at a pitch, painted once and kept.
proc stretchLines {name pitch element} {
    if {![info exists ::painted($name,$pitch)]} {
        set ::painted($name,$pitch) {}
        set widths [atPitch $name $pitch]
        set vector [hustl::widths::read $widths]
        set rows {}
        foreach each [hustl::slice::elementList] {
            lappend rows e$each [hustl::paint::stretch $vector $each]
        }
        set ::painted($name,$pitch) [lindex [paintRows $rows $widths] 1]
    }
    return [rowLines $::painted($name,$pitch) e$element]
}

# Shapes of the given layers, each as text on the 0.005 um grid.
proc shapes {rects layers offset} {
    lmap rect $rects {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ni $layers} continue
        format "%s %.3f %.3f %.3f %.3f" $layer [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1
    }
}

# ----------------------------------------------------------------
# Stretches of the slice
# ----------------------------------------------------------------
test stretch-entries-e0 {e0 starts at the slice's edge and ends facing e1's multiplexer} -body {
    hustl::paint::stretch [hustl::widths::read [dict get $vectors default]] 0
} -result {tap hustl_mux3 hustl_tagmux hustl_latch tap beyond:hustl_mux3}

test stretch-entries-e6 {e6 takes the even gang's spacer and faces e7's mirrored latch} -body {
    hustl::paint::stretch [hustl::widths::read [dict get $vectors default]] 6
} -result {beyond:hustl_latch tap hustl_mux4 spacer hustl_tagmux hustl_latch tap beyond:hustl_latch:mirrored}

test stretch-entries-e7 {e7 is mirrored whole and ends at the slice's edge} -body {
    hustl::paint::stretch [hustl::widths::read [dict get $vectors default]] 7
} -result {beyond:hustl_latch tap hustl_latch:mirrored hustl_tagmux:mirrored hustl_mux5:mirrored tap}

test stretch-entries-crowded {a tall tag MUX2 p row takes the slice's spacer before e7's odd gang} -body {
    hustl::paint::stretch [hustl::widths::read [dict get $vectors gang_output_fits]] 7
} -result {beyond:hustl_latch tap hustl_latch:mirrored hustl_tagmux:mirrored spacer hustl_mux5:mirrored tap}

test stretch-no-element {an element outside the slice is refused} -body {
    hustl::paint::stretch [hustl::widths::read [dict get $vectors default]] 8
} -returnCodes error -result {the slice has no element 8}

test stretch-steps {at the distinct vector the tap track before e1 steps between the latch and mux3 rows} -body {
    set vector [hustl::widths::read [dict get $vectors distinct]]
    set row [hustl::paint::row $vector [hustl::paint::stretch $vector 1]]
    lmap rect [dict get $row rects] {
        lassign $rect layer x0 y0 x1 y1
        if {$layer ne "psd" || $x0 > 1} continue
        list $x0 $x1 $y1
    }
} -result {{0.0 0.46 0.855} {0.46 0.92 0.815}}

# Laid end to end, each stretch starting on the previous one's last tap
# track, the stretches give the slice's devices and tap tracks exactly.
foreach name {distinct gang_output_fits} {
    test stretch-slice-$name "the stretches at widths_$name add up to the slice" -body {
        set vector [hustl::widths::read [dict get $vectors $name]]
        set layers {ndiff pdiff psd nsd poly}
        set pieces {}
        set start 0
        foreach element [hustl::slice::elementList] {
            set entries [hustl::paint::stretch $vector $element]
            set row [hustl::paint::row $vector $entries]
            lappend pieces {*}[shapes [dict get $row rects] $layers $start]

            # the next stretch starts where this one's last tap track does
            set fromEnd [lsearch -exact [lreverse $entries] tap]
            set body [hustl::paint::row $vector [lrange $entries 0 end-[expr {$fromEnd + 1}]]]
            set start [expr {$start + [dict get $body width]}]
        }
        set slice [hustl::paint::slice $vector]
        expr {[lsort -unique $pieces] eq [lsort -unique [shapes [dict get $slice rects] $layers 0]]}
    } -result 1
}

# ----------------------------------------------------------------
# Row entries
# ----------------------------------------------------------------
test row-beyond-unpainted {a tile beyond the row sets its tap track but is not painted} -body {
    set row [hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {beyond:hustl_latch tap hustl_mux3}]
    dict get $row width
} -result 6.44

test row-tap-level {a tap track between rows of one height is one met2 track wide} -body {
    set row [hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {hustl_latch tap hustl_latch:mirrored}]
    dict get $row width
} -result 9.66

test row-beyond-inside {a tile beyond the row inside it is refused} -body {
    hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {hustl_mux3 beyond:hustl_latch tap}
} -returnCodes error -result {row entry beyond:hustl_latch: a tile beyond the row stands at an end, beside a tap track}

test row-beyond-no-tap {a tile beyond the row with no tap track beside it is refused} -body {
    hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {beyond:hustl_latch hustl_mux3}
} -returnCodes error -result {row entry beyond:hustl_latch: a tile beyond the row stands at an end, beside a tap track}

test row-two-flags {a tile takes one flag} -body {
    hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {hustl_latch tap hustl_mux3:mirrored:mirrored}
} -returnCodes error -result {row entry hustl_mux3:mirrored:mirrored: the only flag is mirrored}

test row-tap-flag {a tap track takes no flag} -body {
    hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {hustl_latch tap:mirrored hustl_mux3}
} -returnCodes error -result {row entry tap:mirrored: a tap track or spacer stands alone}

test row-beyond-spacer {a spacer is never beyond the row} -body {
    hustl::paint::row [hustl::widths::read [dict get $vectors distinct]] {beyond:spacer tap hustl_mux3}
} -returnCodes error -result {row entry beyond:spacer: a tap track or spacer stands alone}

# ----------------------------------------------------------------
# Stretches painted by Magic
# ----------------------------------------------------------------
# One Magic run paints the eight stretches of a vector at a pitch.
foreach name [dict keys $vectors] {
    foreach pitch {10 11 12} {
        set height [format %.3f [expr {$pitch * 0.34}]]
        foreach element [hustl::slice::elementList] {
            test stretch-$name-p$pitch-e$element "the stretch of e$element at widths_$name, pitch $pitch, has no DRC error" -body {
                stretchLines $name $pitch $element
            } -match glob -result "paint: row e$element * x $height um"
        }
    }
}

# ----------------------------------------------------------------
# Cases that must fail
# ----------------------------------------------------------------
# Rows are checked alone, so the tapped pair stays clean beside the bare one.
test stretch-pair-bare {a tag MUX2 and latch with no tap track break the well-tap and latch-up rules} -body {
    lassign [paintRows {bare {hustl_tagmux hustl_latch} tapped {tap hustl_tagmux hustl_latch tap}} \
                 [dict get $vectors default]] status lines
    list $status [rules $lines bare] [rowLines $lines tapped]
} -match glob -result {1 {LU.2 LU.3 nwell.4} {paint: row tapped * x 3.400 um}}

test stretch-unstepped {a tap track that keeps one height where the sides differ breaks psd.5 and nsd.5} -body {
    set copy [file join $work unstepped]
    file mkdir $copy
    file copy [file join $root paint] $copy
    file link -symbolic [file join $copy tcl] [file join $root tcl]
    # git apply stops at the ceiling, so the checkout around the work folder is left alone
    exec env GIT_CEILING_DIRECTORIES=$work git -C $copy apply [file join $cases tap_unstepped.patch]
    set widths [dict get $vectors distinct]
    set vector [hustl::widths::read $widths]
    lassign [paintRows [list e1 [hustl::paint::stretch $vector 1]] $widths [file join $copy paint]] status lines
    list $status [rules $lines e1]
} -cleanup {
    file delete -force $copy
} -result {1 {nsd.5a psd.5a}}

test stretch-rows-garbled {a row line with no entries stops the run} -body {
    paintRows {lonely {}} [dict get $vectors default]
} -result {1 {{paint: row line 'lonely' is no cell name and entries}}}

test stretch-rows-twice {a row name given twice stops the run} -body {
    paintRows {twice tap twice tap} [dict get $vectors default]
} -result {1 {{paint: row twice is given twice}}}

removeDirectory paint_stretch_work
cleanupTests
