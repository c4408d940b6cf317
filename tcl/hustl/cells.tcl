# ----------------------------------------------------------------
# cells.tcl   cell descriptions: ports, logic and legal states
# ----------------------------------------------------------------
namespace eval hustl::cells {
    variable cells [dict create]
    variable keys  {ports inputs output function enable legal liberty three_state groups
        summary verilog kind data clock}
}

# Logic is written as Tcl expressions over the input pins ($A); the
# Liberty strings of the same logic are given beside them. A group lists
# pins that switch together: the first rises while the others follow the
# legal expression (S rises as SB falls).
proc hustl::cells::define {cell description} {
    variable cells
    variable keys
    set entry [dict create enable 1 legal 1 three_state "" kind combinational]
    foreach {key value} $description {
        if {$key ni $keys} {
            error "cell $cell: unknown key $key"
        }
        dict set entry $key $value
    }
    foreach key {ports inputs output function liberty groups summary verilog} {
        if {![dict exists $entry $key]} {
            error "cell $cell: key $key is missing"
        }
    }
    dict set cells $cell $entry
}

proc hustl::cells::names {} {
    variable cells
    return [dict keys $cells]
}

proc hustl::cells::get {cell {key ""}} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "cell $cell is not described in cells.tcl"
    }
    if {$key eq ""} {
        return [dict get $cells $cell]
    }
    return [dict get $cells $cell $key]
}

# Evaluate one of the cell's expressions at an input state.
proc hustl::cells::evaluate {cell key state} {
    set expression [get $cell $key]
    dict with state {}
    return [expr "($expression) ? 1 : 0"]
}

# Output level at a state: 0, 1 or z.
proc hustl::cells::output {cell state} {
    if {![evaluate $cell enable $state]} {
        return z
    }
    return [evaluate $cell function $state]
}

# Every legal input state, pins in the order of the inputs list.
proc hustl::cells::states {cell} {
    set inputs [get $cell inputs]
    set count [llength $inputs]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach pin $inputs {
            dict set state $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        if {[evaluate $cell legal $state]} {
            lappend states $state
        }
    }
    return $states
}

# Liberty condition for the given pins of a state, e.g. !A&S&!SB.
proc hustl::cells::when {state {pins ""}} {
    if {$pins eq ""} {
        set pins [dict keys $state]
    }
    set terms {}
    foreach pin $pins {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# Label of a state for reports, e.g. A=0 S=1 SB=0.
proc hustl::cells::label {state} {
    set parts {}
    dict for {pin value} $state {
        lappend parts $pin=$value
    }
    return [join $parts " "]
}

proc hustl::cells::flip {state pins} {
    foreach pin $pins {
        dict set state $pin [expr {1 - [dict get $state $pin]}]
    }
    return $state
}

# Every move of a group from a legal state, classified:
#   combinational  output switches between 0 and 1
#   three_state    output is enabled at one end only
#   quiet          output keeps its level or stays z
# The move starts where the first pin of the group is low; for a
# three-state move it starts at the disabled end instead.
proc hustl::cells::moves {cell} {
    set moves {}
    set states [states $cell]
    foreach group [get $cell groups] {
        set first [lindex $group 0]
        foreach from $states {
            if {[dict get $from $first] != 0} continue
            set to [flip $from $group]
            if {$to ni $states} {
                error "cell $cell: moving $group from [label $from] gives an illegal state"
            }
            set before [output $cell $from]
            set after  [output $cell $to]
            set side [dict create]
            dict for {pin value} $from {
                if {$pin ni $group} {
                    dict set side $pin $value
                }
            }
            if {$before ne "z" && $after ne "z" && $before != $after} {
                set kind combinational
            } elseif {($before eq "z") != ($after eq "z")} {
                set kind three_state
                if {$after eq "z"} {
                    lassign [list $to $from] from to
                    lassign [list $after $before] before after
                }
            } else {
                set kind quiet
            }
            lappend moves [dict create group $group kind $kind side $side \
                               from $from to $to before $before after $after]
        }
    }
    return $moves
}

# Direction of a pin or the output across a move: rise or fall.
proc hustl::cells::direction {from to} {
    return [expr {$to > $from ? "rise" : "fall"}]
}

# ----------------------------------------------------------------
# Cells
# ----------------------------------------------------------------
hustl::cells::define hustl_ginv {
    ports     {A Y VPWR VGND}
    inputs    {A}
    output    Y
    function  {!$A}
    liberty   (!A)
    groups    {{A}}
    summary   inverter
    verilog   {
        not (Y, A);
    }
}

hustl::cells::define hustl_tinv {
    ports       {A S SB Y VPWR VGND}
    inputs      {A S SB}
    output      Y
    function    {!$A}
    enable      {$S && !$SB}
    legal       {$S != $SB}
    liberty     (!A)
    three_state (!S)
    groups      {{A} {S SB}}
    summary     {three-state inverter}
    verilog     {
        // x unless SB is the complement of S
        wire enable = (S ^ SB) ? S : 1'bx;

        notif1 (Y, A, enable);
    }
}

# GATE_N makes its own complement inside the cell. While GATE_N is low
# the latch is transparent and Q follows D; it holds from the rising edge.
hustl::cells::define hustl_latch {
    kind      latch
    ports     {D GATE_N Q VPWR VGND}
    inputs    {D GATE_N}
    output    Q
    data      D
    clock     GATE_N
    function  {$D}
    liberty   IQ
    groups    {{D} {GATE_N}}
    summary   {active-low D latch}
    verilog   {
        reg stored;

        always @(D or GATE_N)
            if (!GATE_N)
                stored = D;

        buf (Q, stored);
    }
}

# ----------------------------------------------------------------
# Kit cells, characterised on the same bench for comparison
# ----------------------------------------------------------------
hustl::cells::define sky130_fd_sc_hd__einvp_1 {
    ports       {A TE VGND VNB VPB VPWR Z}
    inputs      {A TE}
    output      Z
    function    {!$A}
    enable      {$TE}
    liberty     (!A)
    three_state (!TE)
    groups      {{A} {TE}}
    summary     {kit three-state inverter}
    verilog     {}
}

hustl::cells::define sky130_fd_sc_hd__inv_1 {
    ports     {A VGND VNB VPB VPWR Y}
    inputs    {A}
    output    Y
    function  {!$A}
    liberty   (!A)
    groups    {{A}}
    summary   {kit inverter}
    verilog   {}
}

hustl::cells::define sky130_fd_sc_hd__dlxtn_1 {
    kind      latch
    ports     {D GATE_N VGND VNB VPB VPWR Q}
    inputs    {D GATE_N}
    output    Q
    data      D
    clock     GATE_N
    function  {$D}
    liberty   IQ
    groups    {{D} {GATE_N}}
    summary   {kit active-low D latch}
    verilog   {}
}
