#!/usr/bin/env tclsh
# Operating point check of a bench run
source [file join [file dirname [info script]] .. lib simlog.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "checklog: SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {simlog::check [file join $env(SIGNOFF_DIR) run.log]} message]} {
    puts stderr "checklog: $message"
    exit 1
}
puts "checklog: operating point converged"
