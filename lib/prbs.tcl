# PRBS7 pattern
package provide welkin::prbs 1.0

namespace eval prbs {
    # bit time at 500 Mb/s and the time the pattern starts
    variable ui 2e-9
    variable start 2e-9
}

# Return one period (127 bits) of PRBS7, x^7 + x^6 + 1, from the all-ones state
proc prbs::prbs7 {} {
    set state 0x7f
    set bits {}
    for {set n 0} {$n < 127} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Write a PWL photocurrent for the given bits, each bit one UI, linear edges
proc prbs::pwl {bits ui edge start low high mean} {
    set points [list 0 $mean]
    set level $mean
    set time $start
    foreach bit $bits {
        set next [expr {$bit ? $high : $low}]
        if {$next != $level} {
            lappend points $time $level [expr {$time + $edge}] $next
            set level $next
        }
        set time [expr {$time + $ui}]
    }
    lappend points $time $level
    return $points
}
