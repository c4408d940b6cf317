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

foreach part {widths netlist cells characterise liberty verilog} {
    source [file join $hustl::home $part.tcl]
}

package provide hustl 0.1
