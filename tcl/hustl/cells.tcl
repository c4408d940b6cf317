# ----------------------------------------------------------------
# cells.tcl   cell descriptions: ports, logic and legal states
# ----------------------------------------------------------------
namespace eval hustl::cells {
    variable cells [dict create]
    variable keys  {ports inputs output function enable legal liberty three_state groups
        summary verilog kind data clock legs}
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
    if {[get $cell kind] eq "gang"} {
        return [gangStates $cell]
    }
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
# Gangs
# ----------------------------------------------------------------

# A gang is described by its legs, one a tri-state inverter on the shared
# node: {data select complement}. The leg whose select is high drives.
proc hustl::cells::gang {cell ports legs summary} {
    set inputs [lrange $ports 0 end-3]
    set function {}
    set liberty {}
    set selects {}
    set terms {}
    set pairs [dict create]
    foreach leg $legs {
        lassign $leg data select complement
        lappend function "(\$$select && \$$data)"
        lappend liberty "($data&$select)"
        lappend selects $select
        lappend terms "($data & $select)"
        dict set pairs [lsort [list $select $complement]] 1
    }

    # With one pair for all legs (the tag MUX2) one-hot follows from the pair.
    set legal [lmap pair [dict keys $pairs] {format {($%s != $%s)} {*}$pair}]
    set legalVerilog [lmap pair [dict keys $pairs] {format {(%s ^ %s)} {*}$pair}]
    if {[dict size $pairs] > 1} {
        lappend legal "([join [lmap pin $selects {string cat \$ $pin}] { + }] == 1)"
        lappend legalVerilog "([join $selects { + }] == 1)"
    }
    if {[dict size $pairs] > 1} {
        set comment "x unless exactly one select is high and every SB is its complement"
    } else {
        set comment "x unless [lindex $legs 0 2] is the complement of [lindex $legs 0 1]"
    }
    set verilog "
        // $comment
        wire legal = [join $legalVerilog { & }];
        wire selected = [join $terms { | }];

        buf (Y, legal ? selected : 1'bx);
    "
    define $cell [list \
        kind     gang \
        legs     $legs \
        ports    $ports \
        inputs   $inputs \
        output   Y \
        function [join $function " || "] \
        legal    [join $legal " && "] \
        liberty  [join $liberty |] \
        groups   [lmap leg $legs {list [lindex $leg 0]}] \
        summary  $summary \
        verilog  $verilog]
}

# Legal states of a gang: each leg selected in turn, with every set of
# data values, in the order that states gives other cells.
proc hustl::cells::gangStates {cell} {
    set inputs [get $cell inputs]
    set legs [get $cell legs]
    set data [lmap leg $legs {lindex $leg 0}]
    set codes {}
    foreach chosen $legs {
        for {set values 0} {$values < (1 << [llength $data])} {incr values} {
            set state [dict create]
            foreach pin $inputs {
                dict set state $pin 0
            }
            foreach leg $legs {
                lassign $leg pin select complement
                dict set state $select [expr {$leg eq $chosen}]
                dict set state $complement [expr {$leg ne $chosen}]
            }
            foreach pin $data bit [hustl::characterise::range [llength $data]] {
                dict set state $pin [expr {($values >> ([llength $data] - 1 - $bit)) & 1}]
            }
            set code 0
            foreach pin $inputs {
                set code [expr {2 * $code + [dict get $state $pin]}]
            }
            lappend codes [list $code $state]
        }
    }
    return [lmap entry [lsort -integer -index 0 -unique $codes] {lindex $entry 1}]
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

hustl::cells::gang hustl_mux3 {D0 D1 D2 S0 S1 S2 SB0 SB1 SB2 Y VPWR VGND} \
    {{D0 S0 SB0} {D1 S1 SB1} {D2 S2 SB2}} {3:1 ganged multiplexer}
hustl::cells::gang hustl_mux4 {D0 D1 D2 D3 S0 S1 S2 S3 SB0 SB1 SB2 SB3 Y VPWR VGND} \
    {{D0 S0 SB0} {D1 S1 SB1} {D2 S2 SB2} {D3 S3 SB3}} {4:1 ganged multiplexer}
hustl::cells::gang hustl_mux5 {D0 D1 D2 D3 D4 S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4 Y VPWR VGND} \
    {{D0 S0 SB0} {D1 S1 SB1} {D2 S2 SB2} {D3 S3 SB3} {D4 S4 SB4}} {5:1 ganged multiplexer}

# The tag MUX2 is a gang of two on one select pair: TB selects D0 and
# T selects D1 (CDB).
hustl::cells::gang hustl_tagmux {D0 D1 T TB Y VPWR VGND} {{D0 TB T} {D1 T TB}} {tag MUX2}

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
