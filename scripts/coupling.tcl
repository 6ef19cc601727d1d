#!/usr/bin/env tclsh
# Print the input-to-output coupling of the extracted core
source [file join [file dirname [info script]] .. lib coupling.tcl]

set netlist [lindex $argv 0]
if {$netlist eq ""} {
    set netlist build/extracted/core.spice
}

# report both cross-side pairs
foreach {output input} {out inr outr in} {
    if {[catch {coupling::between $netlist $output $input} farads]} {
        puts stderr "coupling: $farads"
        exit 1
    }
    puts [format "C(%s, %s) = %.3f fF (extracted layout)" $output $input [expr {$farads * 1e15}]]
}
