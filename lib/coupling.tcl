# Coupling capacitance in an extracted netlist
package provide welkin::coupling 1.0

namespace eval coupling {}

# Convert a SPICE number with an optional scale suffix to a plain number
proc coupling::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} \
            $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Join continuation lines and drop comments
proc coupling::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "continuation line with nothing before it"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Read the capacitors and MIM devices of a netlist file
#
# Returns a dict: caps, a list of {a b farads}; mims, a list of {top bottom w l} in um; and nets,
# every net name that the file mentions, all in lower case.
proc coupling::parse {path} {
    if {![file readable $path]} {
        error "no extracted netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set caps {}
    set mims {}
    set seen [dict create]
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] eq "."} {
            foreach field [lrange $fields 1 end] {
                dict set seen [string tolower $field] 1
            }
            continue
        }
        foreach node [lrange $fields 1 end-1] {
            dict set seen [string tolower $node] 1
        }
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind eq "c"} {
            if {[llength $fields] < 4} {
                error "capacitor line too short: $line"
            }
            lassign [lmap node [lrange $fields 1 2] {string tolower $node}] a b
            set value [string tolower [lindex $fields 3]]
            regsub {^c=} $value {} value
            lappend caps [list $a $b [number $value]]
        } elseif {$kind eq "x" && [lsearch -nocase $fields *cap_mim_m3_1] == 3} {
            set size [dict create]
            foreach field [lrange $fields 4 end] {
                if {[regexp -nocase {^([wl])=(.*)$} $field -> key value]} {
                    dict set size [string tolower $key] [number $value]
                }
            }
            if {![dict exists $size w] || ![dict exists $size l]} {
                error "MIM capacitor without w and l: $line"
            }
            lappend mims [list [string tolower [lindex $fields 1]] [string tolower [lindex $fields 2]] \
                [dict get $size w] [dict get $size l]]
        }
    }
    return [dict create caps $caps mims $mims nets $seen]
}

# Fail unless every net is in the netlist, so a renamed net cannot read as zero
proc coupling::require {netlist path nets} {
    foreach net $nets {
        if {![dict exists [dict get $netlist nets] $net]} {
            error "net $net is not in $path"
        }
    }
}

# Sum, in farads, every capacitor between two nets of a netlist file
proc coupling::between {path first second} {
    set netlist [parse $path]
    require $netlist $path [list $first $second]
    set total 0.0
    foreach cap [dict get $netlist caps] {
        lassign $cap a b farads
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# Sum, in farads, the wiring capacitance of a net to every other net, and its MIM capacitors to vss
#
# A MIM is counted at the kit's typical area capacitance, 2 fF/um2 on its drawn size grown by 0.15 um.
proc coupling::node {path net} {
    set netlist [parse $path]
    require $netlist $path [list $net]
    set total 0.0
    foreach cap [dict get $netlist caps] {
        lassign $cap a b farads
        if {($a eq $net) != ($b eq $net)} {
            set total [expr {$total + $farads}]
        }
    }
    foreach mim [dict get $netlist mims] {
        lassign $mim top bottom w l
        if {[lsort [list $top $bottom]] eq [lsort [list $net vss]]} {
            set total [expr {$total + 2e-15 * ($w + 0.15) * ($l + 0.15)}]
        }
    }
    return $total
}
