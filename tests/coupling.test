# Coupling reader tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib coupling.tcl]
set cases [file join $root tests cases]

test coupling-sum "capacitors in either order add up" -body {
    format %.3e [coupling::between [file join $cases coupling.spice] out inr]
} -result 4.000e-15

test coupling-order "the nets can be asked in either order" -body {
    format %.3e [coupling::between [file join $cases coupling.spice] inr out]
} -result 4.000e-15

test coupling-continuation "a value on a continuation line is read" -body {
    format %.3e [coupling::between [file join $cases coupling.spice] in outr]
} -result 2.500e-16

test coupling-none "nets with no capacitor between them give zero" -body {
    coupling::between [file join $cases coupling.spice] in vss
} -result 0.0

test coupling-missing-net "a net that is not in the netlist fails" -body {
    coupling::between [file join $cases coupling.spice] out inx
} -returnCodes error -match glob -result "net inx is not in*"

test coupling-missing-file "a missing netlist fails" -body {
    coupling::between [file join $cases absent.spice] out inr
} -returnCodes error -match glob -result "no extracted netlist*"

test coupling-garbled "a garbled value fails" -body {
    coupling::between [file join $cases coupling_garbled.spice] out inr
} -returnCodes error -match glob -result "not a number*"

test coupling-suffix "scale suffixes are read" -body {
    lmap text {2.2p 3meg 1e-15 4m} {format %.3e [coupling::number $text]}
} -result {2.200e-12 3.000e+06 1.000e-15 4.000e-03}

test coupling-node "every capacitor touching a net adds up once" -body {
    format %.3e [coupling::node [file join $cases coupling.spice] out]
} -result 1.400e-14

test coupling-node-mim "a MIM to vss counts at the typical area capacitance" -body {
    format %.4e [coupling::node [file join $cases coupling_mim.spice] inr]
} -result 2.1200e-13

test coupling-node-mim-signal "a MIM between two signal nets is not counted" -body {
    format %.3e [coupling::node [file join $cases coupling_mim.spice] fb]
} -result 1.000e-15

test coupling-node-self "a net with only its own capacitors reads them" -body {
    format %.3e [coupling::node [file join $cases coupling_mim.spice] in]
} -result 1.100e-14

test coupling-node-missing "a net that is not in the netlist fails" -body {
    coupling::node [file join $cases coupling_mim.spice] inx
} -returnCodes error -match glob -result "net inx is not in*"

test coupling-node-garbled-mim "a MIM without its length fails" -body {
    coupling::node [file join $cases coupling_mim_garbled.spice] inr
} -returnCodes error -match glob -result "MIM capacitor without w and l*"

cleanupTests
