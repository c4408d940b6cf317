# ----------------------------------------------------------------
# layout.tcl   reading and flattening a layout in Magic
# ----------------------------------------------------------------
namespace eval layout {}

# Reads the kit's cell GDS (when given) and then the layout, whose own
# copies of those cells are not read, and flattens its top cell under
# the same name, keeping the top cell's labels only.
proc layout::flat {top gds kitGds} {
    gds readonly true
    gds rescale false
    if {$kitGds ne ""} {
        gds read $kitGds
        gds noduplicates true
    }
    gds read $gds
    if {[lsearch [cellname list allcells] $top] < 0} {
        error "$gds has no cell $top"
    }
    load $top
    select top cell
    flatten -nolabels -dotoplabels ${top}_flat
    load ${top}_flat
    cellname delete $top
    cellname rename ${top}_flat $top
    load $top
    select top cell
}

# A layout that Magic wrote to GDS brings its labels back without their
# port marks, so the named labels become ports, in the order given.
proc layout::ports {names} {
    set index 0
    foreach name $names {
        select top cell
        findlabel $name
        select clear
        select area label
        set labels [lindex [what -list] 1]
        if {[llength $labels] != 1 || [lindex $labels 0 0] ne $name} {
            error "the layout has no single label $name to make a port"
        }
        port make [incr index]
    }
    select top cell
}
