#!/usr/bin/env tclsh
# PRBS eye figures
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {simlog prbs eye} {
    source [file join $root lib $library.tcl]
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "eye: SIGNOFF_DIR is not set"
    exit 2
}
set folder $env(SIGNOFF_DIR)

# check the run, then measure the second period
if {[catch {
    simlog::check [file join $folder run.log]
    lassign [eye::read_waveform [file join $folder eye.dat]] times values
    set first [expr {$prbs::start + 127 * $prbs::ui}]
    set eye [eye::measure $times $values [prbs::prbs7] $first $prbs::ui]
} message]} {
    puts stderr "eye: $message"
    exit 1
}

puts [format "eye_height_mv = %.3f" [expr {1000.0 * [dict get $eye height]}]]
puts [format "eye_width_ui = %.3f" [dict get $eye width]]
puts [format "bit_errors = %d" [dict get $eye errors]]
