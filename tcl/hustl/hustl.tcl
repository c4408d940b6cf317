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

# Port lists of subcircuits of a SPICE file, as a dict of name and
# ports in their own order.
proc hustl::subcircuitPorts {path names {what netlist}} {
    set text [string map {"\r" ""} [readFile $path $what]]
    regsub -all {\n\+} $text { } text
    set found {}
    foreach name $names {
        if {![regexp -line -nocase "^\\s*\\.subckt\\s+$name\\s+(\[^\n\]*)\$" $text - ports]} {
            error "$path has no subcircuit $name"
        }
        dict set found $name [lmap port $ports {if {[string match *=* $port]} break; set port}]
    }
    return $found
}

# Ports of one subcircuit, which must be exactly the expected ones;
# owner names what the expected ones come from.
proc hustl::expectedPorts {netlist module expected owner} {
    set ports [dict get [subcircuitPorts $netlist [list $module]] $module]
    foreach port $ports {
        if {$port ni $expected} {
            error "$netlist: $module has a port $port that $owner lacks"
        }
    }
    foreach port $expected {
        if {$port ni $ports} {
            error "$netlist: $module lacks the port $port"
        }
    }
    return $ports
}

# Width times height of a macro's SIZE in a LEF file (um2).
proc hustl::lefSize {path cell} {
    set text "\n[string map {"\r" ""} [readFile $path "LEF of $cell"]]\n"
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        error "$path: no MACRO $cell"
    }
    set end [string first "\nEND $cell\n" $text $start]
    if {$end < 0} {
        error "$path: MACRO $cell is not closed"
    }
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] - width height]} {
        error "$path: MACRO $cell has no SIZE"
    }
    foreach name {width height} {
        if {![string is double -strict [set $name]]} {
            error "$path: $name of $cell: '[set $name]' is not a number"
        }
    }
    return [list $width $height]
}

proc hustl::lefArea {path cell} {
    lassign [lefSize $path $cell] width height
    return [expr {$width * $height}]
}

foreach part {widths netlist cells session characterise sequential gang liberty verilog compare vectors slice slicemodel lef kit} {
    source [file join $hustl::home $part.tcl]
}

package provide hustl 0.1
