# PRBS7 pattern tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib prbs.tcl]

# Print PWL points with four digits
proc points {values} {
    set result {}
    foreach value $values {
        lappend result [format %.4g $value]
    }
    return $result
}

# Longest run of one value in a cyclic pattern
proc longest_run {bits value} {
    set doubled [concat $bits $bits]
    set best 0
    set run 0
    foreach bit $doubled {
        if {$bit == $value} {
            incr run
            set best [expr {max($best, $run)}]
        } else {
            set run 0
        }
    }
    return $best
}

test prbs-length "one period is 127 bits with 64 ones" -body {
    set bits [prbs::prbs7]
    list [llength $bits] [tcl::mathop::+ {*}$bits]
} -result {127 64}

test prbs-runs "the longest runs are seven ones and six zeros" -body {
    set bits [prbs::prbs7]
    list [longest_run $bits 1] [longest_run $bits 0]
} -result {7 6}

test prbs15-length "one period of PRBS15 is 32767 bits with 16384 ones" -body {
    set bits [prbs::prbs15]
    list [llength $bits] [tcl::mathop::+ {*}$bits]
} -result {32767 16384}

test prbs15-runs "the longest runs of PRBS15 are fifteen ones and fourteen zeros" -body {
    set bits [prbs::prbs15]
    list [longest_run $bits 1] [longest_run $bits 0]
} -result {15 14}

test prbs-order "an order that is no whole number from 3 to 31 fails" -body {
    prbs::sequence 2.5
} -returnCodes error -match glob -result "*not a whole number*"

test prbs-period "no shift shorter than the period repeats the pattern" -body {
    set bits [prbs::prbs7]
    set repeats 0
    for {set shift 1} {$shift < 127} {incr shift} {
        if {[concat [lrange $bits $shift end] [lrange $bits 0 [expr {$shift - 1}]]] eq $bits} {
            incr repeats
        }
    }
    set repeats
} -result 0

test prbs-pwl "the source starts at the mean and its time only rises" -body {
    set points [prbs::pwl {0 1 1 0} 2e-9 1e-10 2e-9 0 40e-6 20e-6]
    set rising 1
    set last -1
    foreach {time value} $points {
        if {$time <= $last} { set rising 0 }
        set last $time
    }
    list [points [lrange $points 0 1]] $rising [points [lrange $points end-1 end]]
} -result {{0 2e-05} 1 {1e-08 0}}

test prbs-pwl-edges "each change of bit is one linear edge" -body {
    points [prbs::pwl {1 1 0} 2e-9 1e-10 2e-9 0 40e-6 20e-6]
} -result {0 2e-05 2e-09 2e-05 2.1e-09 4e-05 6e-09 4e-05 6.1e-09 0 8e-09 0}

test prbs-source-current "the committed PRBS7 source is what its generator writes" -body {
    set fresh [file join [makeDirectory prbs_files] prbs7.inc]
    exec tclsh [file join $root scripts prbs7_pwl.tcl] $fresh
    set handle [open $fresh]
    set written [read $handle]
    close $handle
    set handle [open [file join $root benches prbs7.inc]]
    set committed [read $handle]
    close $handle
    expr {$written eq $committed}
} -result 1

test prbs-write-source "a source file holds its header and four points a line" -body {
    set path [makeFile {} source.inc]
    prbs::write_source $path {"first line" "second line"} {0n 1u 1n 2u 2n 3u 3n 4u 4n 5u}
    set handle [open $path]
    set text [read $handle]
    close $handle
    removeFile source.inc
    set text
} -result "* first line\n* second line\nIph 0 in pwl(\n+ 0n 1u 1n 2u 2n 3u 3n 4u \n+ 4n 5u )\n"

cleanupTests
