# Offset trim search
package provide welkin::trim 1.0

namespace eval trim {
    variable full_scale 31
}

# Map a signed code to pin levels: trim_s high for negative codes, m4 the MSB
proc trim::pins {code} {
    variable full_scale
    if {![string is integer -strict $code] || abs($code) > $full_scale} {
        error "trim: code $code is outside -$full_scale..$full_scale"
    }
    set magnitude [expr {abs($code)}]
    set levels [dict create trim_s [expr {$code < 0 ? 1 : 0}]]
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        dict set levels trim_m$bit [expr {($magnitude >> $bit) & 1}]
    }
    return $levels
}

# Tighten the tolerances of an open ngspice session for reading offsets
#
# The sign-off's reltol of 1e-4 leaves about 85 uV of error on the output nodes, which is half an
# LSB of the trim. The session keeps its mismatch draw across this command.
proc trim::tighten {session} {
    session::checked $session "option reltol=1e-6 vntol=1e-8"
}

# Settle an open ngspice session at one signed code and return the output offset in volts
#
# The session's deck drives each trim pin from a source named v<pin>. Needs the session library.
proc trim::offset {session vdd code} {
    dict for {pin level} [pins $code] {
        session::checked $session "alter v$pin dc=[expr {$level * $vdd}]"
    }
    session::checked $session "op"
    return [session::value [session::checked $session "print v(outp)-v(outn)"] "v(outp)-v(outn)"]
}

# Find the code with the smallest offset by successive approximation
#
# measure is a command prefix that takes a signed code and returns the offset in mV.
# The end codes are measured first, which gives the reach and the slope's sign, so the
# search does not rely on the DAC's polarity.
proc trim::search {measure} {
    variable full_scale
    set table [dict create]
    foreach code [list 0 $full_scale -$full_scale] {
        dict set table $code [{*}$measure $code]
    }
    set untrimmed [dict get $table 0]
    set top [dict get $table $full_scale]
    set bottom [dict get $table -$full_scale]
    set reach [expr {min(abs($top - $untrimmed), abs($bottom - $untrimmed))}]
    if {$reach == 0} {
        error "trim: the trim code does not move the offset"
    }

    # step toward zero, keeping each bit that does not cross it
    set slope [expr {$top > $bottom ? 1 : -1}]
    set direction [expr {$untrimmed > 0 ? -$slope : $slope}]
    set magnitude 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$magnitude | (1 << $bit)}]
        set code [expr {$direction * $trial}]
        if {![dict exists $table $code]} {
            dict set table $code [{*}$measure $code]
        }
        set offset [dict get $table $code]
        if {$offset != 0 && ($offset > 0) == ($untrimmed > 0)} {
            set magnitude $trial
        } elseif {$offset == 0} {
            set magnitude $trial
            break
        }
    }

    # compare the last code before zero with the first past it
    set best [expr {$direction * $magnitude}]
    if {$magnitude < $full_scale} {
        set next [expr {$direction * ($magnitude + 1)}]
        if {![dict exists $table $next]} {
            dict set table $next [{*}$measure $next]
        }
        if {abs([dict get $table $next]) < abs([dict get $table $best])} {
            set best $next
        }
    }
    return [dict create code $best offset [dict get $table $best] \
        untrimmed $untrimmed reach $reach table $table]
}

# Derive the step and the residual from a search result
#
# The LSB is the reach over full scale, the reach being the smaller side, so the residual in LSB
# is never flattered by the stronger half of the DAC.
proc trim::figures {result} {
    variable full_scale
    foreach name {untrimmed offset reach} {
        if {![dict exists $result $name]} {
            error "trim: the search result has no $name"
        }
        set value [dict get $result $name]
        if {![string is double -strict $value]} {
            error "trim: $name '$value' is not a number"
        }
        set $name $value
    }
    if {$reach <= 0} {
        error "trim: reach $reach mV is not positive"
    }
    set lsb [expr {double($reach) / $full_scale}]
    return [dict create lsb_mv $lsb residual_lsb [expr {$offset / $lsb}] \
        untrimmed_per_reach [expr {double($untrimmed) / $reach}]]
}

# Write the model header for a run by hand, as the sign-off writes it
#
# The header is the kit's mismatch section written out with whole paths. The kit pairs its
# passive corners with typical transistors only, so the passive files are swapped in here.
proc trim::hand_header {path kit corner temp seed vdd {res typical} {cap typical}} {
    set library [file join $kit libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "trim: no SKY130 model library at $library"
    }
    if {$corner ni {tt ss ff sf fs}} {
        error "trim: unknown process corner '$corner'"
    }
    foreach {name value} [list RES $res CAP $cap] {
        if {$value ni {typical low high}} {
            error "trim: $name '$value' is not typical, low or high"
        }
    }
    if {($res eq "typical") != ($cap eq "typical")} {
        error "trim: the kit moves resistors and capacitors together, so RES and CAP are both typical or neither"
    }
    foreach {name value} [list TEMP $temp SEED $seed VDD $vdd] {
        if {![string is double -strict $value]} {
            error "trim: $name '$value' is not a number"
        }
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "trim: SEED '$seed' is not a positive whole number"
    }

    # write out the section, then swap the passive corner
    set text [join [section $library ${corner}_mm] "\n"]
    if {$res ne "typical"} {
        if {[string first res_nom $text] < 0} {
            error "trim: section ${corner}_mm names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }

    set handle [open $path w]
    puts $handle "* $corner, $temp C, seed $seed, $vdd V, resistors $res, capacitors $cap"
    puts $handle $text
    puts $handle ".option seed=$seed reltol=1e-4"
    puts $handle ".temp $temp"
    puts $handle ".param vdd=$vdd"
    close $handle
}

# Return the dot cards of a library section, with its calls written out and whole paths
proc trim::section {library name} {
    set handle [open $library]
    set lines [split [read $handle] "\n"]
    close $handle
    set folder [file dirname $library]
    set inside 0
    set cards {}
    foreach line $lines {
        set words [string map {\" "" ' ""} [string trim $line]]
        if {!$inside} {
            set inside [expr {[lindex $words 0] eq ".lib" && [lindex $words 1] eq $name && [llength $words] == 2}]
            continue
        }
        if {[lindex $words 0] eq ".endl"} {
            return $cards
        }
        switch -- [lindex $words 0] {
            .lib {
                lappend cards {*}[section [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend cards ".include [file join $folder [lindex $words 1]]"
            }
            default {
                if {[string match .* $words]} {
                    lappend cards $words
                }
            }
        }
    }
    error "trim: no complete section $name in $library"
}
