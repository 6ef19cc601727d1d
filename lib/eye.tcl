# Deterministic eye of a PRBS response
package provide welkin::eye 1.0
source [file join [file dirname [info script]] simlog.tcl]

namespace eval eye {}

# Read a two-column waveform (time, value) written by ngspice wrdata
proc eye::read_waveform {path} {
    if {[catch {simlog::read_pairs $path "waveform file"} pairs]} {
        error "eye: $pairs"
    }
    if {[llength [lindex $pairs 0]] < 2} {
        error "eye: no samples in $path"
    }
    return $pairs
}

# Sample the waveform at sorted times by linear interpolation
proc eye::sample {times values instants} {
    set count [llength $times]
    set index 0
    set result {}
    foreach instant $instants {
        if {$instant < [lindex $times 0] || $instant > [lindex $times end]} {
            error "eye: sample time $instant lies outside the waveform"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Measure the eye of the bits that start at first, one UI each
#
# Every delay from -0.5 UI to span UI in steps of 1/phases UI is tried. A bit is read
# as one above a 0 V threshold. The eye is the longest run of delays with no error.
proc eye::measure {times values bits first ui {phases 200} {span 4.0}} {
    if {[llength $bits] == 0} {
        error "eye: empty bit pattern"
    }
    set step [expr {double($ui) / $phases}]
    set start [expr {int(round(-0.5 * $phases))}]
    set stop [expr {int(round($span * $phases))}]

    # resample once on a grid of 1/phases UI
    set instants {}
    set last [expr {[llength $bits] * $phases + $stop - $start}]
    for {set i 0} {$i < $last} {incr i} {
        lappend instants [expr {$first + ($start + $i) * $step}]
    }
    set grid [sample $times $values $instants]

    set errors {}
    set heights {}
    for {set k 0} {$k < $stop - $start} {incr k} {
        set wrong 0
        set lowest_one Inf
        set highest_zero -Inf
        set n 0
        foreach bit $bits {
            set value [lindex $grid [expr {$n * $phases + $k}]]
            if {$bit} {
                if {$value <= 0} { incr wrong }
                if {$value < $lowest_one} { set lowest_one $value }
            } else {
                if {$value > 0} { incr wrong }
                if {$value > $highest_zero} { set highest_zero $value }
            }
            incr n
        }
        lappend errors $wrong
        lappend heights [expr {$lowest_one - $highest_zero}]
    }

    # find the longest error-free run of delays
    set best_length 0
    set best_first -1
    set run_length 0
    for {set i 0} {$i < [llength $errors]} {incr i} {
        if {[lindex $errors $i] == 0} {
            incr run_length
            if {$run_length > $best_length} {
                set best_length $run_length
                set best_first [expr {$i - $run_length + 1}]
            }
        } else {
            set run_length 0
        }
    }

    # take the centre of that run, or the most open delay when the eye is closed
    set best_height [tcl::mathfunc::max {*}$heights]
    if {$best_length > 0} {
        set centre [expr {$best_first + $best_length / 2}]
    } else {
        set centre [lsearch -exact $heights $best_height]
    }
    return [dict create \
        height $best_height \
        width [expr {double($best_length) / $phases}] \
        errors [lindex $errors $centre] \
        delay [expr {($start + $centre) * $step}]]
}

# Read one eye window given as FILE, FILE@FIRST or FILE@FIRST@PREFIX
#
# FIRST is the time in seconds at which the measured PRBS7 period starts, by default the second
# period of the prbs bench. PREFIX goes in front of each figure's name.
proc eye::window {spec} {
    set parts [split $spec @]
    if {[llength $parts] > 3 || [lindex $parts 0] eq ""} {
        error "eye: window '$spec' is not FILE, FILE@FIRST or FILE@FIRST@PREFIX"
    }
    lassign $parts file first prefix
    if {[llength $parts] == 1} {
        set first [expr {$prbs::start + 127 * $prbs::ui}]
    } elseif {![string is double -strict $first] || $first < 0} {
        error "eye: window '$spec' has no start time in seconds"
    }
    if {![regexp {^[a-z_]*$} $prefix]} {
        error "eye: window '$spec' has a prefix that is not lower-case letters and underscores"
    }
    return [dict create file $file first [expr {double($first)}] prefix $prefix]
}

# Measure the PRBS7 eye of one window of a run folder, given as eye::window takes it
#
# Returns the window's prefix and the eye as eye::measure returns it.
proc eye::measure_window {folder spec} {
    set window [window $spec]
    lassign [read_waveform [file join $folder [dict get $window file]]] times values
    set eye [measure $times $values [prbs::prbs7] [dict get $window first] $prbs::ui]
    return [list [dict get $window prefix] $eye]
}

# Return the largest amplitude whose eye is clean, every smaller amplitude being clean too
#
# eyes is a dict from amplitude to an eye as eye::measure returns it. An eye is clean with no bit
# error and at least min_width UI of width. A run that fails at some amplitude and passes above it
# is not counted past the failure.
proc eye::largest_clean {eyes min_width} {
    if {![dict size $eyes]} {
        error "eye: no amplitude to judge"
    }
    dict for {amplitude eye} $eyes {
        if {![string is double -strict $amplitude]} {
            error "eye: amplitude '$amplitude' is not a number"
        }
        foreach key {width errors} {
            if {![dict exists $eye $key] || ![string is double -strict [dict get $eye $key]]} {
                error "eye: the eye at $amplitude has no number for $key"
            }
        }
    }
    set largest {}
    foreach amplitude [lsort -real [dict keys $eyes]] {
        set eye [dict get $eyes $amplitude]
        if {[dict get $eye errors] > 0 || [dict get $eye width] < $min_width} {
            break
        }
        set largest $amplitude
    }
    if {$largest eq ""} {
        error "eye: even the smallest amplitude gives no clean eye"
    }
    return $largest
}
