# ----------------------------------------------------------------
# gang_fabricate.tcl   made-up figures of a gang at every grid point
# ----------------------------------------------------------------

# Figures of one move at grid point (i, j). Delays grow with the indices
# and carry the move's place in the candidate list (tenths of a ps), so
# the move found slowest is known; slower adds to the named moves (ns).
proc fabricateMove {cell move i j place vdd slower} {
    set from [dict get $move from]
    set to [dict get $move to]
    set levels [lmap state [list $from $to] {expr {[hustl::cells::output $cell $state] * $vdd}}]
    set name [dict get $move name]
    set extra [expr {[dict exists $slower $name] ? [dict get $slower $name] : 0.0}]
    set figures [dict create direction [dict get $move direction] energy 0.01 levels $levels charges {} move $move]
    if {[dict get $move role] ne "quiet"} {
        dict set figures delay [expr {(10 * ($i + 1) + $j + $place / 10.0) * 1e-3 + $extra}]
        dict set figures transition [expr {(20 * ($i + 1) + $j) * 1e-3}]
    }
    foreach pin [hustl::gang::moving $move] {
        dict set figures charges $pin [expr {[dict get $to $pin] > [dict get $from $pin] ? -2e-3 : 2e-3}]
    }
    return $figures
}

# Leakage, results, candidate delays and picks, as hustl::gang::simulate
# returns them.
proc fabricateGang {cell corner {slower {}}} {
    set vdd [dict get [hustl::characterise::corner $corner] voltage]
    set pickPoint $hustl::gang::pickPoint
    set power [dict create]
    foreach state [hustl::cells::states $cell] {
        dict set power [hustl::cells::label $state] 1e-12
    }
    set candidates [hustl::gang::candidates $cell]
    set names [lmap move $candidates {dict get $move name}]
    set results [dict create]
    lassign $pickPoint pi pj
    foreach move [concat $candidates [hustl::gang::quietAt $cell $pickPoint]] {
        set place [lsearch -exact $names [dict get $move name]]
        dict set results $pickPoint [dict get $move name] [fabricateMove $cell $move $pi $pj $place $vdd $slower]
    }
    set byArc [hustl::gang::byArc $candidates [dict get $results $pickPoint]]
    lassign [hustl::gang::choose $candidates $byArc] picks chosen
    foreach i [hustl::characterise::range [llength $hustl::characterise::transitions]] {
        foreach j [hustl::characterise::range [llength $hustl::characterise::loads]] {
            set point [list $i $j]
            if {$point eq $pickPoint} continue
            foreach move [concat $chosen [hustl::gang::quietAt $cell $point]] {
                set place [lsearch -exact $names [dict get $move name]]
                dict set results $point [dict get $move name] [fabricateMove $cell $move $i $j $place $vdd $slower]
            }
        }
    }
    return [list $power $results $byArc $picks]
}

# A gang .char file from made-up figures, written to a folder.
proc fabricateGangChar {cell corner folder {slower {}}} {
    lassign [fabricateGang $cell $corner $slower] power results byArc picks
    set netlist [file join $::env(HUSTL_ROOT) build extracted $cell.spice]
    set figures [hustl::gang::figures $cell $corner $netlist $power $results $byArc $picks {slots 0 transients 0 seconds 0}]
    file mkdir $folder
    return [hustl::characterise::write $figures [file join $folder $cell.char]]
}
