# ----------------------------------------------------------------
# char_fabricate.tcl   made-up ngspice values for a cell's plan
# ----------------------------------------------------------------

# Values for every measurement of a plan, with outputs settled on their
# rails. Delays grow with the grid indices and carry the instance number,
# so a slower side state is known by its figures.
proc fabricate {cell corner plan} {
    set vdd [dict get [hustl::characterise::corner $corner] voltage]
    set loads [llength $hustl::characterise::loads]
    set instances [dict create]
    foreach instance [dict get $plan instances] {
        dict set instances [dict get $instance name] $instance
    }
    set values [dict create]
    dict for {lookup key} [dict get $plan lookup] {
        lassign $lookup run subject quantity edge
        set i [expr {($run - 1) / $loads}]
        set j [expr {($run - 1) % $loads}]
        set number [string range $subject 1 end]
        switch -glob -- $quantity {
            leakage {
                set value -1e-12
            }
            level {
                set instance [dict get $instances $subject]
                if {$edge == 0} {
                    set level [lindex [hustl::characterise::edgeLevels $cell $instance 1] 0]
                } else {
                    set level [lindex [hustl::characterise::edgeLevels $cell $instance $edge] 1]
                }
                set value [expr {$level * $vdd}]
            }
            delay {
                set value [expr {(10 * ($i + 1) + $j + $number / 10.0) * 1e-12}]
            }
            transition {
                set value [expr {(20 * ($i + 1) + $j + $number / 10.0) * 1e-12}]
            }
            charge* {
                set value [expr {[string index $quantity end] == 1 ? -2e-15 : 2e-15}]
            }
            default {
                error "fabricate: no value for $quantity"
            }
        }
        dict set values $key $value
    }
    return $values
}

# A .char file from made-up values, written to a folder.
proc fabricateChar {cell corner folder} {
    set netlist [file join $::env(HUSTL_ROOT) build extracted $cell.spice]
    set plan [hustl::characterise::plan $cell $corner $netlist]
    set values [fabricate $cell $corner $plan]
    set figures [hustl::characterise::figures $cell $corner $plan $values $netlist]
    file mkdir $folder
    return [hustl::characterise::write $figures [file join $folder $cell.char]]
}
