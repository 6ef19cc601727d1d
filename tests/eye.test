# Eye measurement tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach library {prbs eye simlog} {
    source [file join $root lib $library.tcl]
}

# Build an NRZ response from one level a bit, edges held from delay
#
# An edge up takes rise_up UI and an edge down rise_down UI, both linear.
proc nrz {levels ui delay rise_up rise_down {points 40}} {
    set times {}
    set values {}
    set previous [lindex $levels end]
    set n 0
    foreach level $levels {
        set begin [expr {$n * $ui + $delay}]
        set rise [expr {$level > $previous ? $rise_up : $rise_down}]
        for {set p 0} {$p < $points} {incr p} {
            set fraction [expr {double($p) / $points}]
            set edge [expr {min(1.0, $fraction / $rise)}]
            lappend times [expr {$begin + $fraction * $ui}]
            lappend values [expr {$previous + ($level - $previous) * $edge}]
        }
        set previous $level
        incr n
    }
    return [list $times $values]
}

# Map bits to levels
proc levels {bits high low} {
    set result {}
    foreach bit $bits {
        lappend result [expr {$bit ? $high : $low}]
    }
    return $result
}

# Three periods of the pattern, the middle one measured
set pattern [prbs::prbs7]
set bits [concat $pattern $pattern $pattern]
set ui 2e-9
set first [expr {127 * $ui}]

test eye-clean "clean NRZ gives full height and one UI" -body {
    lassign [nrz [levels $bits 0.1 -0.1] $ui 0.3e-9 0.2 0.2] times values
    set eye [eye::measure $times $values $pattern $first $ui]
    list [format %.4f [dict get $eye height]] [expr {[dict get $eye width] >= 0.96 && [dict get $eye width] <= 1.0}] [dict get $eye errors]
} -result {0.2000 1 0}

test eye-late "a late response gives the same eye" -body {
    lassign [nrz [levels $bits 0.1 -0.1] $ui 2.9e-9 0.2 0.2] times values
    set eye [eye::measure $times $values $pattern $first $ui]
    list [format %.4f [dict get $eye height]] [expr {[dict get $eye width] >= 0.96}] [dict get $eye errors]
} -result {0.2000 1 0}

test eye-half-swing "half the swing gives half the height" -body {
    lassign [nrz [levels $bits 0.05 -0.05] $ui 0.3e-9 0.2 0.2] times values
    format %.4f [dict get [eye::measure $times $values $pattern $first $ui] height]
} -result 0.1000

test eye-inverted "an inverted response has no open phase" -body {
    lassign [nrz [levels $bits -0.1 0.1] $ui 0.3e-9 0.2 0.2] times values
    set eye [eye::measure $times $values $pattern $first $ui]
    list [expr {[dict get $eye errors] > 0}] [dict get $eye width] [expr {[dict get $eye height] < 0}]
} -result {1 0.0 1}

test eye-slow-rise "a slow rising edge narrows the eye at 0 V" -body {
    # rising edges cross 0 V half a UI late and falling ones 0.05 UI late
    lassign [nrz [levels $bits 0.1 -0.1] $ui 0.3e-9 1.0 0.1] times values
    set width [dict get [eye::measure $times $values $pattern $first $ui] width]
    expr {$width >= 0.52 && $width <= 0.56}
} -result 1

test eye-slow-fall "a slow falling edge narrows the eye the same way" -body {
    lassign [nrz [levels $bits 0.1 -0.1] $ui 0.3e-9 0.1 1.0] times values
    set width [dict get [eye::measure $times $values $pattern $first $ui] width]
    expr {$width >= 0.52 && $width <= 0.56}
} -result 1

# Change the level of one bit of the measured period
proc one_bit {index level} {
    set values [levels $::bits 0.1 -0.1]
    lset values [expr {127 + $index}] $level
    return $values
}
set ones [lsearch -all -exact $pattern 1]
set zeros [lsearch -all -exact $pattern 0]

test eye-weak-one-early "a weak one early in the period sets the height" -body {
    lassign [nrz [one_bit [lindex $ones 0] 0.03] $ui 0.3e-9 0.2 0.2] times values
    format %.4f [dict get [eye::measure $times $values $pattern $first $ui] height]
} -result 0.1300

test eye-weak-one-late "a weak one late in the period sets the height" -body {
    lassign [nrz [one_bit [lindex $ones end] 0.03] $ui 0.3e-9 0.2 0.2] times values
    format %.4f [dict get [eye::measure $times $values $pattern $first $ui] height]
} -result 0.1300

test eye-weak-zero-early "a weak zero early in the period sets the height" -body {
    lassign [nrz [one_bit [lindex $zeros 0] -0.04] $ui 0.3e-9 0.2 0.2] times values
    format %.4f [dict get [eye::measure $times $values $pattern $first $ui] height]
} -result 0.1400

test eye-weak-zero-late "a weak zero late in the period sets the height" -body {
    lassign [nrz [one_bit [lindex $zeros end] -0.04] $ui 0.3e-9 0.2 0.2] times values
    format %.4f [dict get [eye::measure $times $values $pattern $first $ui] height]
} -result 0.1400

test eye-one-error "a single wrong bit closes the eye and is counted" -body {
    lassign [nrz [one_bit [lindex $ones 10] -0.02] $ui 0.3e-9 0.2 0.2] times values
    set eye [eye::measure $times $values $pattern $first $ui]
    list [dict get $eye errors] [dict get $eye width] [format %.4f [dict get $eye height]]
} -result {1 0.0 0.0800}

test eye-short-waveform "a waveform that ends early fails" -body {
    lassign [nrz [levels [lrange $bits 0 200] 0.1 -0.1] $ui 0.3e-9 0.2 0.2] times values
    eye::measure $times $values $pattern $first $ui
} -returnCodes error -match glob -result "*outside the waveform*"

# Waveform files
set scratch [makeDirectory eye_files]

test eye-read "a wrdata file with its header reads back" -body {
    set path [file join $scratch good.dat]
    set handle [open $path w]
    puts $handle " time            vdiff"
    puts $handle " 0.0e+00  1.0e-03"
    puts $handle " 1.0e-09  -2.0e-03"
    close $handle
    eye::read_waveform $path
} -result {{0.0e+00 1.0e-09} {1.0e-03 -2.0e-03}}

test eye-read-missing "a missing waveform fails" -body {
    eye::read_waveform [file join $scratch none.dat]
} -returnCodes error -match glob -result "*no waveform file*"

test eye-read-garbled "a garbled line fails" -body {
    set path [file join $scratch garbled.dat]
    set handle [open $path w]
    puts $handle " time            vdiff"
    puts $handle " 0.0e+00  1.0e-03"
    puts $handle " 1.0e-09  nan?"
    close $handle
    eye::read_waveform $path
} -returnCodes error -match glob -result "*unreadable line*"

test eye-read-empty "a header with no samples fails" -body {
    set path [file join $scratch empty.dat]
    set handle [open $path w]
    puts $handle " time            vdiff"
    close $handle
    eye::read_waveform $path
} -returnCodes error -match glob -result "*no samples*"

test eye-read-backwards "time that runs backwards fails" -body {
    set path [file join $scratch backwards.dat]
    set handle [open $path w]
    puts $handle " 1.0e-09  1.0e-03"
    puts $handle " 0.0e+00  1.0e-03"
    close $handle
    eye::read_waveform $path
} -returnCodes error -match glob -result "*runs backwards*"

# Simulator logs
test log-clean "a log with a converged operating point passes" -body {
    set path [file join $scratch clean.log]
    set handle [open $path w]
    puts $handle "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    close $handle
    simlog::check $path
} -result {}

test log-fallback "a log with the transient op note fails" -body {
    set path [file join $scratch fallback.log]
    set handle [open $path w]
    puts $handle "Warning: singular matrix"
    puts $handle "Note: Transient op started"
    close $handle
    simlog::check $path
} -returnCodes error -match glob -result "*did not converge*"

test log-missing "a missing log fails" -body {
    simlog::check [file join $scratch none.log]
} -returnCodes error -match glob -result "*no simulator log*"

test eye-measure-window-missing "a window whose waveform file is missing fails" -body {
    eye::measure_window [file join $root tests cases] absent.dat
} -returnCodes error -match glob -result {*absent.dat*}

test eye-window-default "a bare file takes the second period of the prbs bench" -body {
    set window [eye::window eye.dat]
    list [dict get $window file] [format %.4g [dict get $window first]] [dict get $window prefix]
} -result {eye.dat 2.56e-07 {}}

test eye-window-full "file, start and prefix are read in order" -body {
    set window [eye::window floor.dat@1.5e-06@floor_]
    list [dict get $window file] [format %.4g [dict get $window first]] [dict get $window prefix]
} -result {floor.dat 1.5e-06 floor_}

test eye-window-start "a start without a prefix keeps the plain names" -body {
    set window [eye::window rise.dat@7e-06]
    list [format %.4g [dict get $window first]] [dict get $window prefix]
} -result {7e-06 {}}

test eye-window-garbled-start "a start that is not a number fails" -body {
    eye::window floor.dat@soon@floor_
} -returnCodes error -match glob -result {*no start time*}

test eye-window-empty "an empty window fails" -body {
    eye::window @1e-6
} -returnCodes error -match glob -result {*is not FILE*}

test eye-window-extra "a fourth field fails" -body {
    eye::window a.dat@1e-6@a_@b
} -returnCodes error -match glob -result {*is not FILE*}

test eye-window-prefix "a prefix with other characters fails" -body {
    eye::window a.dat@1e-6@Floor-
} -returnCodes error -match glob -result {*prefix*}

test eye-largest-clean "the largest clean amplitude stops at the first failure" -body {
    set eyes [dict create \
        40 {height 0.5 width 0.99 errors 0} \
        100 {height 0.6 width 0.90 errors 0} \
        200 {height 0.6 width 0.55 errors 0} \
        400 {height 0.7 width 0.80 errors 0}]
    eye::largest_clean $eyes 0.6
} -result 100

test eye-largest-clean-order "the answer does not depend on the order of the amplitudes" -body {
    set eyes [dict create \
        300 {height 0.1 width 0.0 errors 12} \
        60 {height 0.5 width 0.95 errors 0} \
        150 {height 0.6 width 0.70 errors 0} \
        40 {height 0.5 width 0.99 errors 0}]
    list [eye::largest_clean $eyes 0.6] [eye::largest_clean [dict create 150 [dict get $eyes 150] 40 [dict get $eyes 40]] 0.6]
} -result {150 150}

test eye-largest-clean-errors "bit errors end the range even with a wide eye" -body {
    eye::largest_clean [dict create 40 {height 0.5 width 0.99 errors 0} 80 {height 0.5 width 0.99 errors 1}] 0.6
} -result 40

test eye-largest-clean-none "no clean amplitude is an error, not a zero" -body {
    eye::largest_clean [dict create 40 {height 0.01 width 0.3 errors 0}] 0.6
} -returnCodes error -match glob -result "*no clean eye*"

test eye-largest-clean-garbled "a garbled eye or amplitude is refused" -body {
    list [catch {eye::largest_clean [dict create 40 {height 0.5 errors 0}] 0.6}] \
        [catch {eye::largest_clean [dict create forty {height 0.5 width 0.9 errors 0}] 0.6}] \
        [catch {eye::largest_clean [dict create 40 {height 0.5 width wide errors 0}] 0.6}] \
        [catch {eye::largest_clean {} 0.6}]
} -result {1 1 1 1}

cleanupTests
