# ----------------------------------------------------------------
# extract_rc.tcl   flat extraction with wire resistance in Magic
# ----------------------------------------------------------------
# Environment as for kit/extract.tcl: HUSTL_GDS, HUSTL_TOP, HUSTL_OUT
# and HUSTL_KIT_GDS when the layout places kit cells. HUSTL_PORTS
# lists labels that become ports, in order, for a layout whose labels
# are not ports. HUSTL_REFERENCE and HUSTL_NAMES give a netlist of the
# same layout and the names of its nets to label here, for a layout
# that does not carry them. The extraction files go in a folder beside
# HUSTL_OUT, and the netlist as ext2spice writes it before the
# capacitance is spread goes beside it (.raw.spice).
source [file join [file dirname [file normalize [info script]]] rc.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] kit layout.tcl]

proc fail {message} {
    puts "extract_rc: $message"
    exit 1
}

proc setting {name} {
    return [expr {[info exists ::env($name)] ? $::env($name) : ""}]
}

foreach name {HUSTL_GDS HUSTL_TOP HUSTL_OUT} {
    if {[setting $name] eq ""} {
        fail "$name is not set"
    }
}
set top $env(HUSTL_TOP)
set gds [file normalize $env(HUSTL_GDS)]
set out [file normalize $env(HUSTL_OUT)]
set kitGds [setting HUSTL_KIT_GDS]
set ports [setting HUSTL_PORTS]
set reference [setting HUSTL_REFERENCE]
set names [setting HUSTL_NAMES]
if {($reference eq "") != ($names eq "")} {
    fail "HUSTL_REFERENCE and HUSTL_NAMES go together"
}
if {$reference ne ""} {
    set reference [file normalize $reference]
}
file delete $out
set work [file rootname $out].extraction
file delete -force $work
file mkdir $work
cd $work

# ================================================================
# Layout
# ================================================================
if {[catch {
    layout::flat $top $gds [expr {$kitGds eq "" ? "" : [file normalize $kitGds]}]
    layout::ports $ports
} message]} {
    fail $message
}

extract style ngspice()
extract do capacitance
extract no resistance
extract do local

# ================================================================
# Net names from the reference
# ================================================================
# A first extraction without resistance finds the nets that carry
# the reference's names; a label on each names it in the second.
if {$reference ne ""} {
    extract all
    ext2spice lvs
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -o names.spice
    if {[catch {
        rcstudy::carryNames [rcstudy::readText names.spice "first extraction"] \
            [rcstudy::readText $reference reference] $names
    } found]} {
        fail $found
    }
    dict for {name node} $found {
        if {[string equal -nocase $name $node]} continue
        select top cell
        set layer [goto $node]
        if {$layer eq ""} {
            fail "net $node of the first extraction is not in the layout"
        }
        label $name center $layer
        puts "extract_rc: $node labelled $name on $layer"
    }
    select top cell
}

# ================================================================
# Resistance
# ================================================================
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

ext2spice lvs
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o [file rootname $out].raw.spice

# capacitance once, spread over the resistor nodes
if {[catch {
    lassign [rcstudy::spread [rcstudy::readText $top.ext extraction] \
                 [rcstudy::readText $top.res.ext "resistance extraction"]] ext res
    hustl::writeFile $top.ext $ext
    hustl::writeFile $top.res.ext $res
} message]} {
    fail $message
}

ext2spice -o $out
if {![file exists $out]} {
    fail "ext2spice wrote no $out"
}
puts "extract_rc: wrote $out"
quit -noprompt
