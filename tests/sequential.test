# ----------------------------------------------------------------
# sequential.test   latch searches, pulse picks and grid figures
# ----------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
lappend auto_path [file join $::env(HUSTL_ROOT) tcl]
package require hustl

# A probe that passes at or above a boundary, counting its calls.
proc threshold {boundary trials} {
    incr ::calls
    dict map {name trial} $trials {expr {$trial >= $boundary}}
}

# A probe that fails again in a window above its boundary.
proc window {trials} {
    dict map {name trial} $trials {expr {$trial >= 0.3 && !($trial > 0.6 && $trial < 0.7)}}
}

# ================================================================
# Bisection
# ================================================================
test bisect-boundary {the result lies just on the passing side of the boundary} -body {
    set found [dict get [hustl::sequential::bisect {s {-1.0 1.0}} 12 {threshold 0.0375}] s]
    list [expr {$found >= 0.0375}] [expr {$found - 0.0375 < 2.0 / 4096}]
} -result {1 1}

test bisect-count {the probe runs both ends and then a fixed count of steps} -body {
    set ::calls 0
    hustl::sequential::bisect {a {0 1} b {-2 3}} 7 {threshold 0.25}
    set ::calls
} -result 9

test bisect-side-by-side {searches in one call keep their own brackets} -body {
    set found [hustl::sequential::bisect {low {0 1} high {0 4}} 10 {threshold 0.5}]
    list [expr {abs([dict get $found low] - 0.5) < 1.0 / 1024}] [expr {abs([dict get $found high] - 0.5) < 4.0 / 1024}]
} -result {1 1}

test bisect-flip {a result that flips between two steps is kept at the step that passed} -body {
    # boundary 0.3 lies between the steps 0.25 (fails) and 0.375 (passes)
    hustl::sequential::bisect {s {0 1}} 2 {threshold 0.3}
} -result {s 0.5}

test bisect-flip-last {the last two steps straddle the boundary and the passing one is given} -body {
    hustl::sequential::bisect {s {0 1}} 3 {threshold 0.3}
} -result {s 0.375}

test bisect-window {a probe that fails again above its boundary keeps the result above every failing trial} -body {
    set found [dict get [hustl::sequential::bisect {s {0 1}} 8 window] s]
    expr {$found >= 0.3 && [lindex [window [dict create s $found]] 1]}
} -result 1

test bisect-both-pass {a bracket whose failing end passes holds no boundary} -body {
    hustl::sequential::bisect {s {0.1 1}} 5 {threshold 0.05}
} -returnCodes error -result {search s: bracket 0.1 to 1 holds no boundary, its failing end passes}

test bisect-both-fail {a bracket whose passing end fails holds no boundary} -body {
    hustl::sequential::bisect {s {0 1}} 5 {threshold 1.5}
} -returnCodes error -result {search s: bracket 0 to 1 holds no boundary, its passing end fails}

test bisect-reversed {a hold search may pass at its lower end} -body {
    set found [dict get [hustl::sequential::bisect {s {1 0}} 10 {apply {{trials} {dict map {n t} $trials {expr {$t <= 0.4}}}}}] s]
    expr {$found <= 0.4 && $found > 0.4 - 1.0 / 1024}
} -result 1

test bisect-equal-ends {a bracket of one value fails} -body {
    hustl::sequential::bisect {s {0.5 0.5}} 5 {threshold 0}
} -returnCodes error -match glob -result {search s: bracket '0.5 0.5' is not two different numbers}

test bisect-garbled-bracket {a bracket that is not two numbers fails} -body {
    hustl::sequential::bisect {s {0 wide}} 5 {threshold 0}
} -returnCodes error -match glob -result {search s: bracket * is not two different numbers}

test bisect-steps {a count of steps that is not a whole positive number fails} -body {
    list [catch {hustl::sequential::bisect {s {0 1}} 0 {threshold 0.5}}] \
        [catch {hustl::sequential::bisect {s {0 1}} 2.5 {threshold 0.5}}]
} -result {1 1}

test bisect-missing-result {a probe that leaves a search out fails} -body {
    hustl::sequential::bisect {a {0 1} b {0 1}} 3 {apply {{trials} {dict create a 1}}}
} -returnCodes error -result {search probe gave no result for b}

test bisect-garbled-result {a probe answer that is not 0 or 1 fails} -body {
    hustl::sequential::bisect {a {0 1}} 3 {apply {{trials} {dict create a yes}}}
} -returnCodes error -result {search probe gave 'yes' for a, not 0 or 1}

test bisect-not-dict {a probe answer that is not a dict fails} -body {
    hustl::sequential::bisect {a {0 1}} 3 {apply {{trials} {return "a"}}}
} -returnCodes error -result {search probe answered 'a', not a dict}

# ================================================================
# Pulse width
# ================================================================
test pulse-larger-first {the larger width is taken when it comes first} -body {
    hustl::sequential::pulseWidth {1 0.142 0 0.118}
} -result 0.142

test pulse-larger-second {the larger width is taken when it comes second} -body {
    hustl::sequential::pulseWidth {1 0.118 0 0.142}
} -result 0.142

test pulse-garbled {a width that is not a number fails} -body {
    hustl::sequential::pulseWidth {1 0.118 0 0.14x}
} -returnCodes error -match glob -result {*value '0.14x' is not a number*}

test pulse-missing {a missing width fails} -body {
    hustl::sequential::pulseWidth {1 0.118 0}
} -returnCodes error -match glob -result {*expected pairs*}

test low-pulse-full {a pulse longer than its ramp reaches 0 V, crossings width apart} -body {
    hustl::sequential::lowPulse 1.8 0.2 1.0 0.5
} -result {0.9 1.8 1.1 0.0 1.4 0.0 1.6 1.8}

test low-pulse-triangle {a pulse shorter than its ramp stops short of 0 V} -body {
    lassign [hustl::sequential::lowPulse 1.8 0.2 1.0 0.1] - - - low
    format %.3f $low
} -result 0.450

test low-pulse-negative {a negative width stays above half the supply} -body {
    lassign [hustl::sequential::lowPulse 1.8 0.2 1.0 -0.1] - - - low
    expr {$low > 0.9}
} -result 1

# ================================================================
# Trial criterion
# ================================================================
test judge-end {Q must end within 10 percent of the swing from the new value} -body {
    list [hustl::sequential::judge 1 1.8 1.63] [hustl::sequential::judge 1 1.8 1.61] \
        [hustl::sequential::judge 0 1.8 0.17] [hustl::sequential::judge 0 1.8 0.19]
} -result {1 0 1 0}

test judge-hold-one {a kept 1 fails once Q dips past half the swing} -body {
    list [hustl::sequential::judge 1 1.8 1.8 0.91] [hustl::sequential::judge 1 1.8 1.8 0.89]
} -result {1 0}

test judge-hold-zero {a kept 0 fails once Q rises past half the swing} -body {
    list [hustl::sequential::judge 0 1.8 0 0.89] [hustl::sequential::judge 0 1.8 0 0.91]
} -result {1 0}

# ================================================================
# Grid figures
# ================================================================
set plan [hustl::sequential::gridPlan 1.8 0 0]

# Values for a plan with every Q at its expected level and made-up
# figures elsewhere.
proc planValues {plan} {
    set values [dict create]
    dict for {role keys} [dict get $plan keys] {
        dict for {quantity key} $keys {
            if {[string match level* $quantity]} {
                set mark [string index $quantity end]
                set level [lindex [dict get [hustl::sequential::gridInstances] $role levels] $mark]
                dict set values $key [expr {$level * 1.8}]
            } else {
                dict set values $key 1e-11
            }
        }
    }
    return $values
}

test grid-result {settled levels give the grid figures} -body {
    set result [hustl::sequential::gridResult $plan [planValues $plan] 1.8 test]
    list [dict get $result transparent delay1] [dict get $result open0 level0]
} -result {1e-11 1.8}

test grid-unsettled {a Q away from its level fails, naming the instance} -body {
    set values [planValues $plan]
    dict set values [dict get $plan keys open1 level1] 1.2
    hustl::sequential::gridResult $plan $values 1.8 test
} -returnCodes error -match glob -result {test: Q of open1 at transition 0.01 ns, load 0.0005 pF is at 1.2 V before mark 1, not at 1}

test grid-missing {a missing measurement fails, naming it} -body {
    set values [planValues $plan]
    dict unset values [dict get $plan keys transparent delay2]
    hustl::sequential::gridResult $plan $values 1.8 test
} -returnCodes error -match glob -result {no value for test: delay2 of transparent*}

test grid-garbled {a garbled measurement fails, naming it} -body {
    set values [planValues $plan]
    dict set values [dict get $plan keys clock supply1] 1e-1x
    hustl::sequential::gridResult $plan $values 1.8 test
} -returnCodes error -match glob -result {garbled value '1e-1x' for test: supply1 of clock*}

cleanupTests
