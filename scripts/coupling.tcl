#!/usr/bin/env tclsh
# Print the input coupling and balance of the extracted core
source [file join [file dirname [info script]] .. lib coupling.tcl]

set netlist [lindex $argv 0]
if {$netlist eq ""} {
    set netlist build/extracted/core.spice
}

if {[catch {
    # report both cross-side pairs, each input with its feedback end
    foreach {output input end} {out inr fbr outr in fb} {
        set farads [expr {[coupling::between $netlist $output $input] + [coupling::between $netlist $output $end]}]
        puts [format "C(%s, %s) = %.3f fF, %s and %s (extracted layout)" $output $input [expr {$farads * 1e15}] $input $end]
    }

    # compare both inputs, each with its feedback end
    # The dummy on inr stands for the photodiode's 200 fF on in, which the core does not hold.
    set main [expr {[coupling::node $netlist in] + [coupling::node $netlist fb]}]
    set replica [expr {[coupling::node $netlist inr] + [coupling::node $netlist fbr] - 200e-15}]
    puts [format "C(in) = %.2f fF, in and fb (extracted layout)" [expr {$main * 1e15}]]
    puts [format "C(inr) = %.2f fF, inr and fbr with the dummy at typical, less the 200 fF photodiode (extracted layout)" \
        [expr {$replica * 1e15}]]
    puts [format "C(inr) - C(in) = %.2f fF" [expr {($replica - $main) * 1e15}]]
} message]} {
    puts stderr "coupling: $message"
    exit 1
}
