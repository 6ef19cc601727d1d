#!/usr/bin/env tclsh
# Project tests
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -file *.test -singleproc 1 -verbose {start pass error}

# count results across files from tcltest's own summary
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
runAllTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
