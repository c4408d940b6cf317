# ----------------------------------------------------------------
# lef_abstract.test   abstract LEF of the slice cells
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

set cases [file join $::env(HUSTL_ROOT) tests cases]
proc abstract {name} {
    hustl::lef::abstract [hustl::readFile [file join $::cases lef_$name.lef] LEF] hustl_case
}

# Rectangles of one layer under a pin or OBS, as {x0 y0 x1 y1}.
proc rects {text section layer} {
    set found {}
    set inside 0
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line - name]} {
            set inside [expr {$name eq $section}]
        } elseif {[regexp {^\s*OBS\s*$} $line]} {
            set inside [expr {$section eq "OBS"}]
        } elseif {[regexp {^\s*LAYER\s+(\S+)} $line - current]} {
        } elseif {$inside && $current eq $layer && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line - x0 y0 x1 y1]} {
            lappend found [list $x0 $y0 $x1 $y1]
        }
    }
    return $found
}

proc within {rect cover} {
    lassign $rect x0 y0 x1 y1
    foreach box $cover {
        lassign $box bx0 by0 bx1 by1
        if {$x0 >= $bx0 - 1e-9 && $y0 >= $by0 - 1e-9 && $x1 <= $bx1 + 1e-9 && $y1 <= $by1 + 1e-9} {
            return 1
        }
    }
    return 0
}

set word [abstract word]
set original [hustl::readFile [file join $cases lef_word.lef] LEF]

test lef-rails {each rail pin keeps only its full-width rectangles} -body {
    list [rects $word VPWR met1] [rects $word VGND met1]
} -result {{{0.000 3.840 1.380 4.320}} {{0.000 0.000 1.380 0.240} {0.000 7.920 1.380 8.160}}}

test lef-bands {met1 is covered by one band between each pair of rails} -body {
    rects $word OBS met1
} -result {{0.000 0.240 1.380 3.840} {0.000 4.320 1.380 7.920}}

test lef-li1 {li1 is covered by one obstruction over the cell} -body {
    rects $word OBS li1
} -result {{0.000 0.000 1.380 8.160}}

test lef-kept {pins on other layers, the n-well and the met2 obstruction stay as written} -body {
    list [rects $word A met2] [rects $word VPWR nwell] [rects $word OBS met2]
} -result {{{0.620 0.000 0.760 8.160}} {{-0.180 1.900 1.560 6.260}} {{1.080 1.200 1.340 1.520}}}

test lef-covered {every li1 and met1 shape of Magic's LEF lies under a pin or an obstruction of the abstract} -body {
    set loose {}
    foreach layer {li1 met1} {
        set cover [concat [rects $word OBS $layer] [rects $word VPWR $layer] [rects $word VGND $layer]]
        foreach section {OBS VPWR VGND} {
            foreach rect [rects $original $section $layer] {
                if {![within $rect $cover]} {
                    lappend loose $layer $rect
                }
            }
        }
    }
    set loose
} -result {}

test lef-rest {the lines outside the macro stay} -body {
    list [string match "VERSION 5.7 ;*" $word] [string match "*END hustl_case\nEND LIBRARY\n" $word]
} -result {1 1}

test lef-no-size {a macro with no SIZE fails} -body {
    abstract no_size
} -returnCodes error -result {MACRO hustl_case has no SIZE that can be read}

test lef-no-rail {a macro whose rails have no full-width rectangle fails} -body {
    abstract no_rail
} -returnCodes error -result {MACRO hustl_case has no full-width rail on met1}

test lef-garbled-rect {a rectangle that is not four numbers fails} -body {
    abstract garbled_rect
} -returnCodes error -result {MACRO hustl_case: 'RECT 0.465 1.625 0.755 wide ;' is not a rectangle}

test lef-unknown-line {a line the abstract does not know fails} -body {
    abstract unknown_line
} -returnCodes error -result {MACRO hustl_case: line 'PROPERTY odd 1 ;' can't be read}

test lef-no-vgnd {a macro without a VGND pin fails} -body {
    abstract no_vgnd
} -returnCodes error -result {MACRO hustl_case has no VGND pin}

test lef-no-met1-obs {a macro with no met1 obstruction fails} -body {
    abstract no_met1_obs
} -returnCodes error -result {MACRO hustl_case has no met1 obstruction}

test lef-other-macro {a LEF without the named macro fails} -body {
    hustl::lef::abstract [hustl::readFile [file join $::cases lef_word.lef] LEF] hustl_slice
} -returnCodes error -result {LEF has no whole MACRO hustl_slice}

cleanupTests
