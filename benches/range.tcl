#!/usr/bin/env tclsh
# Largest clean PRBS7 amplitude
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {simlog prbs eye} {
    source [file join $root lib $library.tcl]
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "range: SIGNOFF_DIR is not set"
    exit 2
}
set folder $env(SIGNOFF_DIR)

# measure the second period of every amplitude's run
if {[catch {
    simlog::check [file join $folder run.log]
    set eyes [dict create]
    foreach path [glob -nocomplain -directory $folder range_*.dat] {
        if {![regexp {range_([0-9]+)\.dat$} $path -> amplitude]} {
            error "no amplitude in the name of $path"
        }
        dict set eyes $amplitude [lindex [eye::measure_window $folder [file tail $path]] 1]
    }
    set largest [eye::largest_clean $eyes 0.6]
} message]} {
    puts stderr "range: $message"
    exit 1
}

foreach amplitude [lsort -integer [dict keys $eyes]] {
    set eye [dict get $eyes $amplitude]
    puts [format "range: %d uA, eye %.1f mV by %.3f UI, %d bit errors" $amplitude \
        [expr {1000.0 * [dict get $eye height]}] [dict get $eye width] [dict get $eye errors]]
}
if {$largest == [lindex [lsort -real [dict keys $eyes]] end]} {
    puts "range: every amplitude run is clean, so the largest clean one lies higher"
}
puts "largest_clean_ua = $largest"
