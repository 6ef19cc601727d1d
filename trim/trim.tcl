#!/usr/bin/env tclsh
# Production offset trim
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {session trim} {
    source [file join $root lib $library.tcl]
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# Choose the header, netlist and run folder
if {[info exists env(SIGNOFF_HEADER)]} {
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
} else {
    set corner [setting CORNER tt]
    set temp [setting TEMP 27]
    set seed [setting SEED 1]
    set vdd [setting VDD 1.8]

    # Pair the passives with the process, as the sign-off's corners do
    set pairing {ss high ff low}
    set passives [expr {[dict exists $pairing $corner] ? [dict get $pairing $corner] : "typical"}]
    set res [setting RES $passives]
    set cap [setting CAP $passives]

    set folder [file join $root build trim "${corner}_${temp}C_seed$seed"]
    file mkdir $folder
    set header [file join $folder header.spice]
    # Take the kit from the environment, so that a run by hand works wherever it lies
    if {[setting PDK_ROOT ""] eq ""} {
        puts stderr "trim: PDK_ROOT is not set; set it to the folder that holds sky130A"
        exit 2
    }
    set kit [file join $env(PDK_ROOT) [setting PDK sky130A]]
    trim::hand_header $header $kit $corner $temp $seed $vdd $res $cap
    set netlist ""

    # Start ngspice as the sign-off does, with the project's copy of its start-up lines
    set env(SPICE_USERINIT_DIR) [file join $root ngspice]
}

# Write the deck: models, cells, top cell, fixture, next stage, dark photodiode
set deck [file join $folder trim.sp]
set handle [open $deck w]
puts $handle "* Trim search deck"
puts $handle ".include [file normalize $header]"
if {$netlist ne ""} {
    puts $handle ".include [file normalize $netlist]"
}
puts $handle ".include [file join $root design welkin_rx.spice]"
puts $handle ".include [file join $root benches supply.inc]"
puts $handle ".include [file join $root benches load.inc]"
puts $handle ".include [file join $root benches receiver.inc]"
puts $handle "Iph 0 in dc 0"
puts $handle ".end"
close $handle

# Measure the settled offset at one code, in mV
proc offset_at {session vdd code} {
    puts "trim: code $code"
    return [expr {1000.0 * [trim::offset $session $vdd $code]}]
}

# Read the controlled sink against the fixed one at the chosen code
#
# The loop can add current to in only by turning its sink down, so a part that trims with the
# sink nearly off has no range left. Each sink's current is the voltage on its degeneration
# resistor over that resistor, and the two are of one width, so the lengths give their ratio.
proc sink_share {session} {
    foreach {name net} {controlled nret_s fixed nretr_s} {
        session::command $session "let $name = v(xdut.xoc.$net)"
        set voltage($name) [session::value [session::command $session "print $name"] $name]
    }
    if {$voltage(fixed) <= 0} {
        error "trim: the fixed return sink carries no current"
    }

    # fixed over controlled degeneration length
    return [expr {$voltage(controlled) / $voltage(fixed) * 85.07 / 28.65}]
}

# Read the offset in the low-gain mode at the chosen code
#
# A part is trimmed once, in the high-gain mode, so the low-gain mode must keep that code's null.
proc lowgain_offset {session vdd code} {
    puts "trim: low-gain mode at code $code"
    session::checked $session "alter vgain_lo dc=$vdd"
    return [expr {1000.0 * [trim::offset $session $vdd $code]}]
}

puts "trim: deck $deck"
set status [catch {
    session::with $deck [file join $folder trim.log] session {
        trim::tighten $session
        set result [trim::search [list offset_at $session $vdd]]
        offset_at $session $vdd [dict get $result code]
        set share [sink_share $session]
        set lowgain [lowgain_offset $session $vdd [dict get $result code]]
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
if {$share < 0.25} {
    puts [format "trim: controlled sink nearly off, %.2f of the fixed sink" $share]
}

# Report the choice and the residual
set figures [trim::figures $result]
puts [format "untrimmed_mv = %.4f" [dict get $result untrimmed]]
puts [format "offset_mv = %.4f" [dict get $result offset]]
puts [format "code = %d" [dict get $result code]]
puts [format "reach_mv = %.4f" [dict get $result reach]]
puts [format "lsb_mv = %.5f" [dict get $figures lsb_mv]]
puts [format "residual_lsb = %.4f" [dict get $figures residual_lsb]]
puts [format "untrimmed_per_reach = %.5f" [dict get $figures untrimmed_per_reach]]
puts [format "sink_share = %.3f" $share]
puts [format "lowgain_offset_mv = %.4f" $lowgain]
