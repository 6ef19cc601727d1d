# PRBS patterns
package provide welkin::prbs 1.0

namespace eval prbs {
    # bit time at 500 Mb/s and the time the pattern starts
    variable ui 2e-9
    variable start 2e-9
}

# Return one period (2^order - 1 bits) of the PRBS x^order + x^(order-1) + 1, from the all-ones state
proc prbs::sequence {order} {
    if {![string is integer -strict $order] || $order < 3 || $order > 31} {
        error "prbs: order $order is not a whole number from 3 to 31"
    }
    set mask [expr {(1 << $order) - 1}]
    set state $mask
    set bits {}
    for {set n 0} {$n < $mask} {incr n} {
        set bit [expr {(($state >> ($order - 1)) ^ ($state >> ($order - 2))) & 1}]
        set state [expr {(($state << 1) | $bit) & $mask}]
        lappend bits $bit
    }
    return $bits
}

# One period (127 bits) of PRBS7, x^7 + x^6 + 1, the transistor benches' pattern
proc prbs::prbs7 {} {
    return [sequence 7]
}

# One period (32767 bits) of PRBS15, x^15 + x^14 + 1, the model's long pattern
proc prbs::prbs15 {} {
    return [sequence 15]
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

# Write a photocurrent source into in as a SPICE PWL file, four points a line
#
# header holds the file's comment lines, without their asterisks, and points is a flat list of
# time and value fields already written as SPICE numbers or parameters.
proc prbs::write_source {path header points} {
    set out [open $path w]
    foreach line $header {
        puts $out "* $line"
    }
    puts -nonewline $out "Iph 0 in pwl("
    set count 0
    foreach {time value} $points {
        if {$count % 4 == 0} { puts -nonewline $out "\n+ " }
        puts -nonewline $out "$time $value "
        incr count
    }
    puts $out ")"
    close $out
}
