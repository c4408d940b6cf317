# ----------------------------------------------------------------
# kit.tcl   the slice built from sky130_fd_sc_hd cells
# ----------------------------------------------------------------
namespace eval hustl::kit {
    variable module  hustl_kit_slice
    variable library sky130_fd_sc_hd
    # cells that the flow adds and the instance check passes over
    variable physical {tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8}
}

proc hustl::kit::cell {name} {
    variable library
    return ${library}__$name
}

# ----------------------------------------------------------------
# Instances
# ----------------------------------------------------------------
# Element e: one einvp_1 a gang input on the shared node n<e> (g<e>_<k>),
# the gang output inverter o<e> onto m<e>, the tag MUX2 as tm<e> (m<e>,
# enabled by TB<e>) and tc<e> (CDB, enabled by T<e>) on tn<e> with ti<e>
# onto d<e>, and the latch l<e> onto Q<e>. SPICE does not tell t<e>
# from the port T<e>, hence tn<e>. Each entry is name, cell and a dict
# of pin and net.
proc hustl::kit::instances {} {
    set list {}
    foreach element [hustl::slice::elementList] {
        set input 0
        foreach source [hustl::slice::inputs $element] {
            lappend list g${element}_$input [cell einvp_1] \
                [dict create A $source TE [hustl::slice::select $element $input] Z n$element]
            incr input
        }
        lappend list o$element  [cell inv_1]   [dict create A n$element Y m$element]
        lappend list tm$element [cell einvp_1] [dict create A m$element TE TB$element Z tn$element]
        lappend list tc$element [cell einvp_1] [dict create A CDB TE T$element Z tn$element]
        lappend list ti$element [cell inv_1]   [dict create A tn$element Y d$element]
        lappend list l$element  [cell dlxtn_1] [dict create D d$element GATE_N GATE_N$element Q Q$element]
    }
    return $list
}

# The slice's ports less the select complements, which einvp_1 makes
# inside; supplies come from the flow's power grid.
proc hustl::kit::ports {} {
    set ports {}
    foreach port [hustl::slice::ports] {
        if {[string match SB* $port] || $port in {VPWR VGND}} continue
        lappend ports $port
    }
    return $ports
}

proc hustl::kit::nets {} {
    set nets {}
    foreach {- - pins} [instances] {
        foreach net [dict values $pins] {
            if {$net ni $nets && $net ni [ports]} {
                lappend nets $net
            }
        }
    }
    checkNames [concat [ports] VPWR VGND $nets]
    return $nets
}

# SPICE and netgen do not tell names apart by case, so two such names
# would be one net in the reference and two in the layout.
proc hustl::kit::checkNames {names} {
    set seen {}
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $seen $key] && [dict get $seen $key] ne $name} {
            error "nets [dict get $seen $key] and $name differ only by case"
        }
        dict set seen $key $name
    }
}

# ----------------------------------------------------------------
# Structural Verilog
# ----------------------------------------------------------------
proc hustl::kit::verilog {} {
    variable module
    set ports [ports]
    set text "// $module: the hustl slice from sky130_fd_sc_hd cells\n"
    append text "// written by tclsh bin/hustl kit verilog from tcl/hustl/slice.tcl\n"
    append text "module $module (\n    [join $ports ",\n    "]\n);\n"
    foreach port $ports {
        append text "    [hustl::slice::direction $port] $port;\n"
    }
    foreach net [nets] {
        append text "    wire $net;\n"
    }
    append text \n
    foreach {name cell pins} [instances] {
        set connections [lmap {pin net} $pins {string cat .$pin ( $net )}]
        append text "    $cell $name ([join $connections {, }]);\n"
    }
    append text "endmodule\n"
    return $text
}

# ----------------------------------------------------------------
# Structural SPICE
# ----------------------------------------------------------------
# Each cell's pins in the order of the kit's SPICE library; VPB and VNB
# go to the supplies.
proc hustl::kit::spice {library} {
    variable module
    set instances [instances]
    set cells [lsort -unique [lmap {- cell -} $instances {set cell}]]
    set orders [hustl::subcircuitPorts $library $cells "kit SPICE library"]
    set text "* $module: the hustl slice from sky130_fd_sc_hd cells\n"
    append text "* written by tclsh bin/hustl kit spice from tcl/hustl/slice.tcl\n"
    append text ".subckt $module [join [ports]] VPWR VGND\n"
    foreach {name cell pins} $instances {
        set supplies [dict create VPWR VPWR VPB VPWR VGND VGND VNB VGND]
        set nets {}
        foreach pin [dict get $orders $cell] {
            if {[dict exists $pins $pin]} {
                lappend nets [dict get $pins $pin]
            } elseif {[dict exists $supplies $pin]} {
                lappend nets [dict get $supplies $pin]
            } else {
                error "$library: $cell has a pin $pin that the kit build does not connect"
            }
        }
        append text "X$name [join $nets] $cell\n"
    }
    append text ".ends $module\n"
    return $text
}

proc hustl::kit::library {} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref $library spice $library.spice]
}

# ----------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------
# Ports of the flat extraction in its own order: every port of the kit
# build and the supplies, nothing else.
proc hustl::kit::netlistPorts {netlist} {
    variable module
    return [hustl::expectedPorts $netlist $module [concat [ports] VPWR VGND] "the kit build"]
}

# ----------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------
# Core area (um2): the rows of the DEF, each of count times step sites
# of the kit's unithd site (0.46 by 2.72 um).
proc hustl::kit::coreArea {def} {
    set text [hustl::readFile $def DEF]
    if {![regexp {UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $text - units]} {
        error "$def gives no DEF units"
    }
    set area 0.0
    set rows 0
    foreach line [split $text \n] {
        if {![string match ROW* [string trim $line]]} continue
        if {![regexp {^\s*ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(\d+)\s*;} \
                  $line - site columns lines xstep ystep]} {
            error "$def: unreadable row '[string trim $line]'"
        }
        if {$site ne "unithd" || $lines != 1 || $xstep != round(0.46 * $units)} {
            error "$def: row '[string trim $line]' is not a row of unithd sites"
        }
        set area [expr {$area + $columns * 0.46 * 2.72}]
        incr rows
    }
    if {$rows == 0} {
        error "$def has no rows"
    }
    return $area
}

# Instances of a structural Verilog netlist: name to {cell pins}, with
# pins a dict of pin and net. Escaped names lose their backslash.
proc hustl::kit::readVerilog {path} {
    set text [hustl::readFile $path "Verilog netlist"]
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all -line {//.*$} $text {} text
    if {![regexp {\mmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\mendmodule\M} $text - name - body]} {
        error "$path holds no module"
    }
    set instances {}
    foreach statement [split $body \;] {
        set statement [string trim [regsub -all {\s+} $statement { }]]
        if {$statement eq "" || [regexp {^(input|output|inout|wire)\M} $statement]} continue
        if {[regexp {^assign\M} $statement]} {
            error "$path: '$statement' joins nets outside any instance"
        }
        if {![regexp {^(\S+) (\\?\S+) ?\((.*)\)$} $statement - cell instance connections]} {
            error "$path: unreadable statement '$statement'"
        }
        set instance [string trimleft $instance \\]
        if {[dict exists $instances $instance]} {
            error "$path: instance $instance is given twice"
        }
        set pins {}
        foreach connection [split $connections ,] {
            set connection [string trim $connection]
            if {![regexp {^\.(\w+) ?\( ?(\\?[^ ()]*) ?\)$} $connection - pin net]} {
                error "$path: $instance has an unreadable connection '$connection'"
            }
            dict set pins $pin [string trimleft $net \\]
        }
        dict set instances $instance [list $cell $pins]
    }
    return $instances
}

# The routed netlist must hold exactly the structural instances, with
# their cells and nets; the flow's taps and fill are passed over.
proc hustl::kit::checkInstances {routed structural} {
    variable physical
    set skip [lmap name $physical {cell $name}]
    set want [readVerilog $structural]
    set have [readVerilog $routed]
    set faults {}
    dict for {instance entry} $have {
        lassign $entry cell pins
        if {$cell in $skip} continue
        if {![dict exists $want $instance]} {
            lappend faults "$instance ($cell) is not in the structural netlist"
            continue
        }
        lassign [dict get $want $instance] wantCell wantPins
        if {$cell ne $wantCell} {
            lappend faults "$instance is a $cell, not a $wantCell"
            continue
        }
        foreach pin [lsort -unique [concat [dict keys $pins] [dict keys $wantPins]]] {
            set net [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "nothing"}]
            set wantNet [expr {[dict exists $wantPins $pin] ? [dict get $wantPins $pin] : "nothing"}]
            if {$net ne $wantNet} {
                lappend faults "$instance pin $pin is on $net, not on $wantNet"
            }
        }
    }
    dict for {instance entry} $want {
        if {![dict exists $have $instance]} {
            lappend faults "$instance ([lindex $entry 0]) is missing"
        }
    }
    if {[llength $faults]} {
        error "$routed differs from $structural: [join $faults {; }]"
    }
    return [dict size $want]
}

# Violations left by the router: the last count of the detailed router
# and of the antenna checker in the route log, and the DRC report.
proc hustl::kit::violations {log report} {
    set text [hustl::readFile $log "route log"]
    set found {}
    foreach {key pattern} {
        routing {DRT-0199\]\s+Number of violations = (\d+)}
        antenna_nets {ANT-0002\]\s+Found (\d+) net violations}
        antenna_pins {ANT-0001\]\s+Found (\d+) pin violations}
    } {
        set counts [regexp -all -inline $pattern $text]
        if {[llength $counts] == 0} {
            error "$log reports no $key count"
        }
        dict set found $key [lindex $counts end]
    }
    set drc [string trim [hustl::readFile $report "route DRC report"]]
    dict set found drc_report [regexp -all -line {^\s*violation type} $drc]
    if {$drc ne "" && [dict get $found drc_report] == 0} {
        error "$report: unreadable report"
    }
    set faults {}
    dict for {key count} $found {
        if {$count != 0} {
            lappend faults "$count $key"
        }
    }
    return $faults
}

# ----------------------------------------------------------------
# Flow runs
# ----------------------------------------------------------------
proc hustl::kit::runFolder {build utilisation kind} {
    variable module
    return [file join $build $kind sky130hd $module u$utilisation]
}

proc hustl::kit::checkUtilisation {utilisation} {
    if {![string is integer -strict $utilisation] || $utilisation < 1 || $utilisation > 99} {
        error "utilisation '$utilisation' is not a whole percentage"
    }
}

# One flow run at a utilisation in its own variant folder, then the
# router's violations and the instance check. Returns a dict with the
# outcome (routed or failed), the reason of a failure and the core area.
proc hustl::kit::flow {build utilisation cores} {
    variable module
    checkUtilisation $utilisation
    if {![string is integer -strict $cores] || $cores < 1} {
        error "core count '$cores' is not a positive whole number"
    }
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME does not name OpenROAD-flow-scripts"
    }
    set build [file normalize $build]
    foreach kind {results logs reports objects} {
        file delete -force [runFolder $build $utilisation $kind]
    }
    set log [file join $build flow_u$utilisation.log]
    set command [list env MAKEFLAGS= MAKELEVEL= make -f [file join $::env(FLOW_HOME) Makefile] \
                     DESIGN_CONFIG=[hustl::path kit config.mk] KIT_BUILD=$build \
                     KIT_UTILISATION=$utilisation KIT_CORES=$cores]
    set outcome [dict create utilisation $utilisation outcome failed reason "" core_area_um2 ""]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        set text [hustl::readFile $log "flow log"]
        set errors [regexp -all -inline -line {^\[ERROR [^\]]+\].*$} $text]
        set reason [expr {[llength $errors] ? [lindex $errors end] : "the flow stopped, see $log"}]
        return [dict set outcome reason $reason]
    }
    set results [runFolder $build $utilisation results]
    set faults [violations [file join [runFolder $build $utilisation logs] 5_2_route.log] \
                    [file join [runFolder $build $utilisation reports] 5_route_drc.rpt]]
    if {[llength $faults]} {
        return [dict set outcome reason "routed with [join $faults {, }]"]
    }
    if {[catch {checkInstances [file join $results 6_final.v] [file join $build $module.v]} message]} {
        return [dict set outcome reason $message]
    }
    dict set outcome core_area_um2 [format %.4f [coreArea [file join $results 6_final.def]]]
    return [dict set outcome outcome routed]
}

# ----------------------------------------------------------------
# Utilisation table
# ----------------------------------------------------------------
namespace eval hustl::kit {
    variable tableHeader {utilisation_pct outcome core_area_um2 reason}
}

proc hustl::kit::csvField {value} {
    if {[regexp {[",\n]} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

proc hustl::kit::writeTable {path outcomes command} {
    variable tableHeader
    set lines [list "# written by $command" [join $tableHeader ,]]
    foreach outcome [lsort -integer -index 1 $outcomes] {
        lappend lines [join [lmap field {utilisation outcome core_area_um2 reason} {
            csvField [dict get $outcome $field]
        }] ,]
    }
    return [hustl::writeFile $path [join $lines \n]\n]
}

# Rows of a small CSV file with a header and # comments, as dicts.
proc hustl::kit::readCsv {path what header} {
    package require csv
    set rows {}
    set seen 0
    set number 0
    foreach line [split [string map {"\r" ""} [hustl::readFile $path $what]] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![csv::iscomplete $line]} {
            error "$path line $number: unreadable '$line'"
        }
        set fields [csv::split $line]
        if {!$seen} {
            if {$fields ne $header} {
                error "$path: header '$line' is not '[join $header ,]'"
            }
            set seen 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields, not [llength $header]"
        }
        set row {}
        foreach key $header value $fields {
            dict set row $key $value
        }
        lappend rows $row
    }
    if {!$seen} {
        error "$path has no header"
    }
    return $rows
}

# The highest utilisation of the table that routed.
proc hustl::kit::chosen {path} {
    variable tableHeader
    set best ""
    set tried {}
    foreach row [readCsv $path "utilisation table" $tableHeader] {
        set utilisation [dict get $row utilisation_pct]
        checkUtilisation $utilisation
        if {$utilisation in $tried} {
            error "$path gives $utilisation percent twice"
        }
        lappend tried $utilisation
        switch -- [dict get $row outcome] {
            routed {
                if {$best eq "" || $utilisation > $best} {
                    set best $utilisation
                }
            }
            failed {}
            default {
                error "$path: outcome '[dict get $row outcome]' at $utilisation percent is not routed or failed"
            }
        }
    }
    if {$best eq ""} {
        error "no utilisation of $path routed without violations (tried: [join [lsort -integer $tried] {, }])"
    }
    return $best
}

# ----------------------------------------------------------------
# Layout against the structural netlist
# ----------------------------------------------------------------
# netgen's last verdict must be a unique match of the whole circuit.
proc hustl::kit::lvsResult {log} {
    set text [hustl::readFile $log "netgen log"]
    set verdicts [regexp -all -inline -line {^Final result:\s*$\n^.*$} $text]
    if {[llength $verdicts] == 0} {
        set verdicts [regexp -all -inline {Final result:[^\n]*\n[^\n]*} $text]
    }
    if {[llength $verdicts] == 0} {
        error "$log holds no final result of netgen"
    }
    set verdict [string trim [lindex [split [lindex $verdicts end] \n] end]]
    if {$verdict ne "Circuits match uniquely."} {
        error "$log: netgen's final result is '$verdict'"
    }
    # a device size that differs is reported after the verdict
    set tail [string range $text [string last "Final result:" $text] end]
    if {[regexp -nocase {property errors} $tail]} {
        error "$log: netgen matched the circuits with property errors"
    }
    return $verdict
}

# ----------------------------------------------------------------
# Bound
# ----------------------------------------------------------------
namespace eval hustl::kit {
    variable boundHeader   {corner fo5_cascade_ps energy_select_fj area_um2 utilisation_pct commit command}
    variable boundFigures  {fo5_cascade_ps energy_select_fj area_um2}
    variable driftLimitPct 2.0
}

# Figures printed by the slice bench as "name = number"; a named figure
# must be there once, as a positive number.
proc hustl::kit::benchFigures {path {names ""}} {
    variable boundFigures
    if {$names eq ""} {
        set names $boundFigures
    }
    set figures {}
    foreach line [split [hustl::readFile $path "slice bench output"] \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line - name value] || $name ni $names} continue
        if {[dict exists $figures $name]} {
            error "$path gives $name twice"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $name '$value' is not a positive number"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }
    return $figures
}

# The corner of a bench output named bench_<corner>.txt.
proc hustl::kit::benchCorner {path} {
    if {![regexp {^bench_(\w+)\.txt$} [file tail $path] - corner]} {
        error "$path is not named bench_<corner>.txt"
    }
    hustl::characterise::corner $corner
    return $corner
}

# Rows of the bound file as a dict of corner to row.
proc hustl::kit::readBound {path} {
    variable boundHeader
    variable boundFigures
    set bound {}
    foreach row [readCsv $path "kit bound" $boundHeader] {
        set corner [dict get $row corner]
        if {[dict exists $bound $corner]} {
            error "$path gives the corner $corner twice"
        }
        foreach name $boundFigures {
            set value [dict get $row $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $name '$value' at $corner is not a positive number"
            }
        }
        checkUtilisation [dict get $row utilisation_pct]
        dict set bound $corner $row
    }
    foreach corner {tt ss ff} {
        if {![dict exists $bound $corner]} {
            error "$path has no row for the corner $corner"
        }
    }
    return $bound
}

# The commit that a measurement ran on; a tree with changes to tracked
# files names no commit, so it is refused.
proc hustl::kit::commit {} {
    set here [pwd]
    cd [hustl::root]
    set status [catch {
        set changes [exec git status --porcelain --untracked-files=no]
        set hash [exec git rev-parse --short=7 HEAD]
    } message]
    cd $here
    if {$status} {
        error "the commit can't be read: $message"
    }
    if {$changes ne ""} {
        error "the work tree has changes to tracked files, so no commit made this bound:\n$changes"
    }
    return $hash
}

proc hustl::kit::writeBound {path utilisation commit benches command} {
    variable boundHeader
    checkUtilisation $utilisation
    set lines [list "# written by make kit-bound (tclsh bin/hustl kit bound); one slice bench run a corner" \
                   [join $boundHeader ,]]
    foreach bench $benches {
        set corner [benchCorner $bench]
        set figures [benchFigures $bench]
        set row [list $corner {*}[lmap name {fo5_cascade_ps energy_select_fj area_um2} {dict get $figures $name}] \
                     $utilisation $commit [string map [list %CORNER% $corner] $command]]
        lappend lines [join [lmap field $row {csvField $field}] ,]
    }
    return [hustl::writeFile $path [join $lines \n]\n]
}

# Each remeasured figure within the drift limit of its bound; returns
# the report lines, or fails with the moves past the limit.
proc hustl::kit::drift {boundPath benches} {
    variable boundFigures
    variable driftLimitPct
    set bound [readBound $boundPath]
    set lines {}
    set faults {}
    set seen {}
    foreach bench $benches {
        set corner [benchCorner $bench]
        if {$corner in $seen} {
            error "two bench outputs for the corner $corner"
        }
        lappend seen $corner
        if {![dict exists $bound $corner]} {
            error "$boundPath has no row for the corner $corner"
        }
        set figures [benchFigures $bench]
        foreach name $boundFigures {
            set was [dict get $bound $corner $name]
            set now [dict get $figures $name]
            set move [expr {100.0 * ($now - $was) / $was}]
            set line [format "%-3s %-17s bound %10.3f  now %10.3f  move %+6.2f %%" $corner $name $was $now $move]
            if {abs($move) > $driftLimitPct} {
                lappend faults $line
                append line "  past $driftLimitPct %"
            }
            lappend lines $line
        }
    }
    foreach corner [dict keys $bound] {
        if {$corner ni $seen} {
            error "no bench output for the corner $corner of $boundPath"
        }
    }
    if {[llength $faults]} {
        error "the kit build moved from $boundPath by more than $driftLimitPct percent:\n[join $faults \n]"
    }
    return $lines
}

# Area saved against the kit build's core (percent).
proc hustl::kit::areaSaved {area kitArea} {
    foreach value [list $area $kitArea] {
        if {![string is double -strict $value] || $value <= 0} {
            error "area '$value' is not a positive number"
        }
    }
    return [expr {100.0 * (1.0 - double($area) / $kitArea)}]
}

# ----------------------------------------------------------------
# Extraction agreement
# ----------------------------------------------------------------
namespace eval hustl::kit {
    variable agreementLimitPct 2.0
}

# fo5_cascade_ps of the hustl slice from this project's extraction
# script against that from signoff extract, within the limit.
proc hustl::kit::agreement {own signoff} {
    variable agreementLimitPct
    set mine [dict get [benchFigures $own fo5_cascade_ps] fo5_cascade_ps]
    set theirs [dict get [benchFigures $signoff fo5_cascade_ps] fo5_cascade_ps]
    set move [expr {100.0 * ($mine - $theirs) / $theirs}]
    set line [format "fo5_cascade_ps: own extraction %.3f ps, signoff extract %.3f ps, %+.2f %%" $mine $theirs $move]
    if {abs($move) > $agreementLimitPct} {
        error "$line, past $agreementLimitPct %"
    }
    return $line
}
