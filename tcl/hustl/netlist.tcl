# ----------------------------------------------------------------
# netlist.tcl   schematic netlists at a width vector
# ----------------------------------------------------------------
namespace eval hustl::netlist {}

# xschem needs a folder of its own under HOME, or parallel runs exit 1.
proc hustl::netlist::xschem {cell folder} {
    set schematic [hustl::path xschem $cell.sch]
    if {![file exists $schematic]} {
        error "cell $cell has no schematic $schematic"
    }
    file mkdir $folder [file join $::env(HOME) .xschem]
    set raw [file join $folder $cell.xschem.spice]
    set log [file join $folder $cell.xschem.log]
    file delete $raw $log
    set command [list xschem -n -s -q -x --rcfile [hustl::path xschem xschemrc] \
                     --tcl {set undo_type memory; set lvs_netlist 1; set top_subckt 1} \
                     -o $folder -N [file tail $raw] -l $log $schematic]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "xschem failed on $cell: [string trim "$output\n[complaints $log]"]"
    }
    if {![file exists $raw]} {
        error "xschem wrote no netlist for $cell: $output"
    }
    set text [hustl::readFile $raw "xschem netlist"]
    if {![regexp -line "^\\.subckt $cell " $text] || ![regexp -line {^\.ends} $text]} {
        error "xschem netlist of $cell is cut off"
    }
    return $text
}

# With -q xschem prints nothing, and its reasons for a failure (a
# missing symbol, a symbol pin with no schematic pin) are in its log.
proc hustl::netlist::complaints {log} {
    if {[catch {open $log} handle]} {
        return "(no xschem log)"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(Error|Warning):|not found} $line] && [llength $lines] < 6} {
            lappend lines $line
        }
    }
    close $handle
    return [join $lines \n]
}

# Replace each W=<device> by its width; every one must be found. The
# path comments of xschem are dropped because they name the checkout.
proc hustl::netlist::substitute {text vector} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\*\* s(ch|ym)_path:} $line]} continue
        if {[regexp {\sW=([A-Za-z_]\w*)(\s|$)} $line - device]} {
            if {![dict exists $vector $device]} {
                error "device $device has no width in the width vector"
            }
            regsub {\sW=[A-Za-z_]\w*} $line " W=[dict get $vector $device]" line
        }
        lappend out $line
    }
    return [join $out \n]
}

proc hustl::netlist::schematic {cell vector folder} {
    set text [substitute [xschem $cell $folder] $vector]
    set header "* $cell schematic netlist, written by hustl netlist from xschem/$cell.sch"
    return [hustl::writeFile [file join $folder $cell.spice] "$header\n$text"]
}
