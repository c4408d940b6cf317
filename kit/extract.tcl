# ----------------------------------------------------------------
# extract.tcl   flat extraction of a routed block in Magic
# ----------------------------------------------------------------
# Environment: HUSTL_GDS (routed GDS), HUSTL_TOP (its top cell),
# HUSTL_KIT_GDS (the kit's cell GDS, read first) and HUSTL_OUT (the
# SPICE netlist to write). The widths come out in microns, as the
# kit's combined models take them.
foreach name {HUSTL_GDS HUSTL_TOP HUSTL_OUT} {
    if {![info exists env($name)]} {
        puts "extract: $name is not set"
        exit 1
    }
}
set top $env(HUSTL_TOP)
set flat ${top}_flat
set gds [file normalize $env(HUSTL_GDS)]
set out [file normalize $env(HUSTL_OUT)]
set kitGds [expr {[info exists env(HUSTL_KIT_GDS)] ? [file normalize $env(HUSTL_KIT_GDS)] : ""}]
file mkdir [file dirname $out]
cd [file dirname $out]

# kit cells
gds readonly true
gds rescale false
if {$kitGds ne ""} {
    gds read $kitGds
    gds noduplicates true
}
gds read $gds
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "extract: $gds has no cell $top"
    exit 1
}

# flatten, keeping the top cell's labels only
load $top
select top cell
flatten -nolabels -dotoplabels $flat
load $flat
cellname delete $top
cellname rename $flat $top
load $top
select top cell

# A layout that Magic wrote to GDS brings its labels back without their
# port marks, so HUSTL_PORTS can name the ports.
if {[info exists env(HUSTL_PORTS)] && $env(HUSTL_PORTS) ne ""} {
    port makeall
    set index [port first]
    set drop {}
    while {$index >= 0} {
        set name [port $index name]
        if {$name ni $env(HUSTL_PORTS)} {
            lappend drop $name
        }
        set index [port $index next]
    }
    foreach name $drop {
        port $name remove
    }
    foreach name $env(HUSTL_PORTS) {
        if {![port $name exists]} {
            puts "extract: $top has no label $name to make a port"
            exit 1
        }
    }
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
