# ----------------------------------------------------------------
# slice.tcl   elements, nets and ports of the slice cells
# ----------------------------------------------------------------
namespace eval hustl::slice {
    # element, multiplexer cell, inputs in select order
    variable elements {
        0 hustl_mux3 {MF Q0 Q1}
        1 hustl_mux3 {Q0 Q1 Q2}
        2 hustl_mux3 {Q1 Q2 Q3}
        3 hustl_mux3 {Q2 Q3 Q4}
        4 hustl_mux5 {Q3 Q4 Q5 Q6 Q7}
        5 hustl_mux4 {Q4 Q5 Q6 Q7}
        6 hustl_mux4 {Q4 Q5 Q6 Q7}
        7 hustl_mux5 {Q4 Q5 Q6 Q7 DN}
    }
    variable dataInputs {CDB DN MF}
    variable dataOutputs {Q0 Q6 Q7}
    variable bits 3
}

proc hustl::slice::elementList {} {
    variable elements
    set list {}
    foreach {element - -} $elements {
        lappend list $element
    }
    return $list
}

proc hustl::slice::mux {element} {
    variable elements
    foreach {index cell -} $elements {
        if {$index eq $element} {
            return $cell
        }
    }
    error "the slice has no element $element"
}

proc hustl::slice::inputs {element} {
    variable elements
    foreach {index - inputs} $elements {
        if {$index eq $element} {
            return $inputs
        }
    }
    error "the slice has no element $element"
}

proc hustl::slice::zone {element} {
    mux $element
    return [expr {$element < 4 ? "tidal" : "hot"}]
}

# ----------------------------------------------------------------
# Nets of an element
# ----------------------------------------------------------------
# The multiplexer of element e drives m<e>, its tag MUX2 d<e>, and its
# latch Q<e>; the instances are xm<e>, xt<e> and xl<e>.
proc hustl::slice::select {element input} {
    return S${element}_$input
}

proc hustl::slice::selectBar {element input} {
    return SB${element}_$input
}

proc hustl::slice::controls {element} {
    set count [llength [inputs $element]]
    set ports {}
    for {set input 0} {$input < $count} {incr input} {
        lappend ports [select $element $input]
    }
    for {set input 0} {$input < $count} {incr input} {
        lappend ports [selectBar $element $input]
    }
    return $ports
}

# ----------------------------------------------------------------
# Ports
# ----------------------------------------------------------------
# Every control port, in port order: the select pairs of each element,
# then the tag selects, then the latch enables.
proc hustl::slice::controlPorts {} {
    set ports {}
    foreach element [elementList] {
        lappend ports {*}[controls $element]
    }
    foreach kind {T TB GATE_N} {
        foreach element [elementList] {
            lappend ports $kind$element
        }
    }
    return $ports
}

proc hustl::slice::ports {} {
    variable dataInputs
    variable dataOutputs
    return [concat [controlPorts] $dataInputs $dataOutputs VPWR VGND]
}

# The word cell hustl_slice_x3 shares the control ports and has the
# data ports of bit b as B<b>_CDB, B<b>_Q0 and so on.
proc hustl::slice::bitPort {bit port} {
    return B${bit}_$port
}

proc hustl::slice::wordPorts {} {
    variable dataInputs
    variable dataOutputs
    variable bits
    set ports [controlPorts]
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach port [concat $dataInputs $dataOutputs] {
            lappend ports [bitPort $bit $port]
        }
    }
    return [concat $ports VPWR VGND]
}

proc hustl::slice::direction {port} {
    variable dataOutputs
    regsub {^B[0-9]+_} $port {} base
    if {$base in {VPWR VGND}} {
        return inout
    }
    if {$base in $dataOutputs} {
        return output
    }
    return input
}

# ----------------------------------------------------------------
# Legal inputs
# ----------------------------------------------------------------
# One select of each element high with SB its complement, T against TB,
# and at most one latch open, as a product of sums of products.
proc hustl::slice::legal {} {
    set terms {}
    foreach element [elementList] {
        set count [llength [inputs $element]]
        set pairs {}
        set hot {}
        for {set input 0} {$input < $count} {incr input} {
            lappend pairs "([select $element $input] ^ [selectBar $element $input])"
            set product {}
            for {set other 0} {$other < $count} {incr other} {
                lappend product [expr {$other == $input ? "" : "!"}][select $element $other]
            }
            lappend hot [join $product " & "]
        }
        lappend terms {*}$pairs "(([join $hot {) | (}]))"
    }
    foreach element [elementList] {
        lappend terms "(T$element ^ TB$element)"
    }
    lappend terms [latchLegal]
    return [join $terms " & "]
}

# At most one latch open, the part of the legal inputs that signoff is
# given: its logic check looks for a legal start among random inputs
# before it reads the vectors, and one-hot selects of eight elements
# leave it none.
proc hustl::slice::latchLegal {} {
    set closed [lmap element [elementList] {string cat GATE_N $element}]
    set open [list [join $closed " & "]]
    foreach element [elementList] {
        lappend open [join [lmap port $closed {expr {$port eq "GATE_N$element" ? "!$port" : $port}}] " & "]
    }
    return "(([join $open {) | (}]))"
}

# ----------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------
# Ports of the hustl_slice subcircuit of a netlist, in its own order;
# they must be the slice description's.
proc hustl::slice::netlistPorts {netlist} {
    return [hustl::expectedPorts $netlist hustl_slice [ports] "the slice description"]
}

# ----------------------------------------------------------------
# GATE_N pulse window
# ----------------------------------------------------------------
# The window that the race bench found and holds, as a dict of its
# keys; shortest_ps, longest_ps and skew_ps are required.
proc hustl::slice::readWindow {path} {
    set text [hustl::readFile $path "race window"]
    set window {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\w+)\s+(\S+)\s*$} $line - key value]} {
            error "$path line $number: unreadable '$line'"
        }
        if {[dict exists $window $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set window $key $value
    }
    foreach key {shortest_ps longest_ps skew_ps} {
        if {![dict exists $window $key]} {
            error "$path gives no $key"
        }
        set value [dict get $window $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$path: $key '$value' is not a time"
        }
    }
    if {[dict get $window shortest_ps] <= 0 || [dict get $window shortest_ps] >= [dict get $window longest_ps]} {
        error "$path: the window from [dict get $window shortest_ps] to [dict get $window longest_ps] ps is closed"
    }
    return $window
}
