# Trim search tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib trim.tcl]

# Offset model: untrimmed plus a slope a side, counting the calls
proc model {untrimmed up down code} {
    incr ::calls
    if {$code >= 0} {
        return [expr {$untrimmed + $up * $code}]
    }
    return [expr {$untrimmed + $down * $code}]
}
proc run {untrimmed up {down {}}} {
    if {$down eq ""} { set down $up }
    set ::calls 0
    set result [trim::search [list model $untrimmed $up $down]]
    return [list [dict get $result code] [format %.2f [dict get $result offset]] [format %.2f [dict get $result reach]]]
}

# Known answers, both slopes and both signs
test trim-rising-negative "offset below zero on a rising DAC" -body {
    run -7.6 1.0
} -result {8 0.40 31.00}

test trim-rising-positive "offset above zero on a rising DAC" -body {
    run 12.2 1.0
} -result {-12 0.20 31.00}

test trim-falling-positive "offset above zero on a falling DAC" -body {
    run 5.3 -1.0
} -result {5 0.30 31.00}

test trim-falling-negative "offset below zero on a falling DAC" -body {
    run -9.7 -1.0
} -result {-10 0.30 31.00}

test trim-double-step "two millivolts a step" -body {
    run 9.4 2.0
} -result {-5 -0.60 62.00}

test trim-past-zero "the first code past zero wins when it is nearer" -body {
    run 3.6 -1.0
} -result {4 -0.40 31.00}

test trim-zero "a part already at zero keeps code 0" -body {
    run 0.0 1.0
} -result {0 0.00 31.00}

test trim-out-of-reach "an offset beyond reach ends at full scale" -body {
    run 50.0 1.0
} -result {-31 19.00 31.00}

test trim-reach-lower-side "reach is the smaller side, lower side short" -body {
    run 0.7 1.0 0.5
} -result {-1 0.20 15.50}

test trim-reach-upper-side "reach is the smaller side, upper side short" -body {
    run 0.7 0.5 1.0
} -result {-1 -0.30 15.50}

test trim-calls "the search takes at most nine operating points" -body {
    run 17.3 -1.0
    expr {$::calls <= 9}
} -result 1

test trim-dead-dac "a DAC that moves nothing fails" -body {
    run 4.0 0.0
} -returnCodes error -match glob -result "*does not move*"

# Step and residual in LSB
proc figures {untrimmed offset reach} {
    set result [trim::figures [dict create untrimmed $untrimmed offset $offset reach $reach]]
    dict map {name value} $result {format %.4f $value}
}

test figures-known "a 6.2 mV reach gives 0.2 mV a step" -body {
    figures -1.3 0.07 6.2
} -result {lsb_mv 0.2000 residual_lsb 0.3500 untrimmed_per_reach -0.2097}

test figures-sign "a negative residual keeps its sign" -body {
    figures 1.3 -0.07 6.2
} -result {lsb_mv 0.2000 residual_lsb -0.3500 untrimmed_per_reach 0.2097}

test figures-short-side-lower "the LSB follows the lower side when it is short" -body {
    set result [trim::search [list model 0.7 0.2 0.1]]
    format %.4f [dict get [trim::figures $result] lsb_mv]
} -result 0.1000

test figures-short-side-upper "the LSB follows the upper side when it is short" -body {
    set result [trim::search [list model 0.7 0.1 0.2]]
    format %.4f [dict get [trim::figures $result] lsb_mv]
} -result 0.1000

test figures-missing "a result without a reach fails" -body {
    trim::figures [dict create untrimmed -1.3 offset 0.07]
} -returnCodes error -match glob -result "*no reach*"

test figures-garbled "a reach that is no number fails" -body {
    figures -1.3 0.07 6.2mV
} -returnCodes error -match glob -result "*not a number*"

test figures-zero-reach "a zero reach fails" -body {
    figures -1.3 0.07 0
} -returnCodes error -match glob -result "*not positive*"

# Pin levels
test pins-negative "a negative code sets the sign and the magnitude bits" -body {
    trim::pins -21
} -result {trim_s 1 trim_m4 1 trim_m3 0 trim_m2 1 trim_m1 0 trim_m0 1}

test pins-positive "a positive code leaves the sign low" -body {
    trim::pins 6
} -result {trim_s 0 trim_m4 0 trim_m3 0 trim_m2 1 trim_m1 1 trim_m0 0}

test pins-range "a code past full scale fails" -body {
    trim::pins 32
} -returnCodes error -match glob -result "*outside*"

test pins-garbled "a code that is no number fails" -body {
    trim::pins 1.5
} -returnCodes error -match glob -result "*outside*"

# Header for runs by hand
set scratch [makeDirectory trim_files]

test header-nokit "a kit that is not there fails" -body {
    trim::hand_header [file join $scratch h.spice] [file join $scratch nokit] ss 105 7 1.8
} -returnCodes error -match glob -result "*no SKY130 model library*"

test header-corner "an unknown process corner fails" -body {
    set kit [file join $scratch kit]
    file mkdir [file join $kit libs.tech combined]
    close [open [file join $kit libs.tech combined sky130.lib.spice] w]
    trim::hand_header [file join $scratch h.spice] $kit xx 105 7 1.8
} -returnCodes error -match glob -result "*unknown process corner*"

# Write a small kit: one mismatch section that calls another section
proc small_kit {kit} {
    file mkdir [file join $kit libs.tech combined]
    set handle [open [file join $kit libs.tech combined sky130.lib.spice] w]
    puts $handle ".lib ss\n.include corners/ss.spice\n.endl ss\n"
    puts $handle ".lib ss_mm\n.param MC_MM_SWITCH=1\n* comment\n.include \"continuous/parameters_res_nom.spice\""
    puts $handle ".include continuous/parameters_cap_nom.spice\n.lib extra.lib inner"
    puts $handle ".include rescap/res_typical__cap_typical.spice\n.endl ss_mm"
    close $handle
    set handle [open [file join $kit libs.tech combined extra.lib] w]
    puts $handle ".lib inner\n.param inner_switch=1\n.endl inner"
    close $handle
}
proc header_lines {args} {
    set path [file join $::scratch h.spice]
    trim::hand_header $path {*}$args
    set handle [open $path]
    set lines [lrange [split [read $handle] "\n"] 1 end-1]
    close $handle
    set folder [file join [lindex $args 0] libs.tech combined]
    string map [list $folder KIT] $lines
}

test header-lines "the header writes out the mismatch section with the passives swapped" -body {
    set kit [file join $scratch small]
    small_kit $kit
    header_lines $kit ss -40 7 1.71 high high
} -result {{.param MC_MM_SWITCH=1} {.include KIT/continuous/parameters_res_high.spice}\
    {.include KIT/continuous/parameters_cap_high.spice} {.param inner_switch=1}\
    {.include KIT/rescap/res_high__cap_high.spice} {.option seed=7 reltol=1e-4} {.temp -40} {.param vdd=1.71}}

test header-typical "typical passives keep the kit's files" -body {
    lrange [header_lines [file join $scratch small] ss 27 3 1.8] 1 4
} -result {{.include KIT/continuous/parameters_res_nom.spice} {.include KIT/continuous/parameters_cap_nom.spice}\
    {.param inner_switch=1} {.include KIT/rescap/res_typical__cap_typical.spice}}

test header-split-passives "resistors moved without the capacitors fail" -body {
    header_lines [file join $scratch small] ss 27 3 1.8 high typical
} -returnCodes error -match glob -result "*together*"

test header-passive-name "a passive corner that is no corner fails" -body {
    header_lines [file join $scratch small] ss 27 3 1.8 hi hi
} -returnCodes error -match glob -result "*not typical, low or high*"

test header-no-section "a kit without the mismatch section fails" -body {
    header_lines [file join $scratch small] ff 27 3 1.8
} -returnCodes error -match glob -result "*no complete section ff_mm*"

test header-seed "a seed that is no whole number fails" -body {
    trim::hand_header [file join $scratch h.spice] [file join $scratch kit] ss 105 seven 1.8
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
