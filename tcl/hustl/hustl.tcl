# ----------------------------------------------------------------
# hustl.tcl   package loader and project paths
# ----------------------------------------------------------------
namespace eval hustl {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

proc hustl::root {} {
    variable root
    return $root
}

proc hustl::path {args} {
    variable root
    return [file join $root {*}$args]
}

# Read a whole file; what names it in the error.
proc hustl::readFile {path what} {
    if {[catch {open $path} handle]} {
        error "$what $path can't be read: $handle"
    }
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file, making its folder; returns the path.
proc hustl::writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

foreach part {widths netlist cells session characterise sequential liberty verilog compare} {
    source [file join $hustl::home $part.tcl]
}

package provide hustl 0.1
