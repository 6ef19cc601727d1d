#!/usr/bin/env tclsh
# PRBS eye figures
#
# Each argument is a window, FILE@FIRST@PREFIX (see eye::window). With none, the second period of
# eye.dat is measured.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {simlog prbs eye} {
    source [file join $root lib $library.tcl]
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "eye: SIGNOFF_DIR is not set"
    exit 2
}
set folder $env(SIGNOFF_DIR)
set specs [expr {[llength $argv] ? $argv : {eye.dat}}]

# check the run, then measure each window
if {[catch {
    simlog::check [file join $folder run.log]
    set results {}
    foreach spec $specs {
        lappend results {*}[eye::measure_window $folder $spec]
    }
} message]} {
    puts stderr "eye: $message"
    exit 1
}

foreach {prefix eye} $results {
    puts [format "%seye_height_mv = %.3f" $prefix [expr {1000.0 * [dict get $eye height]}]]
    puts [format "%seye_width_ui = %.3f" $prefix [dict get $eye width]]
    puts [format "%sbit_errors = %d" $prefix [dict get $eye errors]]
}
