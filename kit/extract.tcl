# ----------------------------------------------------------------
# extract.tcl   flat extraction of a routed block in Magic
# ----------------------------------------------------------------
# Environment: HUSTL_GDS (routed GDS), HUSTL_TOP (its top cell),
# HUSTL_KIT_GDS (the kit's cell GDS, read first), HUSTL_OUT (the
# SPICE netlist to write) and HUSTL_PORTS (labels to make ports). The
# widths come out in microns, as the kit's combined models take them.
source [file join [file dirname [file normalize [info script]]] layout.tcl]

foreach name {HUSTL_GDS HUSTL_TOP HUSTL_OUT} {
    if {![info exists env($name)]} {
        puts "extract: $name is not set"
        exit 1
    }
}
set top $env(HUSTL_TOP)
set gds [file normalize $env(HUSTL_GDS)]
set out [file normalize $env(HUSTL_OUT)]
set kitGds [expr {[info exists env(HUSTL_KIT_GDS)] ? [file normalize $env(HUSTL_KIT_GDS)] : ""}]
file mkdir [file dirname $out]
cd [file dirname $out]

if {[catch {
    layout::flat $top $gds $kitGds
    if {[info exists env(HUSTL_PORTS)] && $env(HUSTL_PORTS) ne ""} {
        layout::ports $env(HUSTL_PORTS)
    }
} message]} {
    puts "extract: $message"
    exit 1
}

extract style ngspice()
extract do capacitance
extract no resistance
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice subcircuit top on

# one netlist with capacitance for the benches, one without for netgen
ext2spice cthresh 0
ext2spice -o $out
puts "extract: wrote $out"
set lvs [file rootname $out].lvs.spice
ext2spice cthresh infinite
ext2spice -o $lvs
puts "extract: wrote $lvs"
quit -noprompt
