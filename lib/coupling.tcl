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

# Sum, in farads, every capacitor between two nets of a netlist file
# Both nets must appear in the netlist, so a renamed net cannot read as zero coupling.
proc coupling::between {path first second} {
    if {![file readable $path]} {
        error "no extracted netlist $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set total 0.0
    set seen [dict create]
    foreach line [lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] eq "."} {
            foreach field [lrange $fields 1 end] {
                dict set seen [string tolower $field] 1
            }
            continue
        }
        set nodes [lrange $fields 1 end-1]
        foreach node $nodes {
            dict set seen [string tolower $node] 1
        }
        if {![string match -nocase c* [lindex $fields 0]]} continue
        if {[llength $fields] < 4} {
            error "capacitor line too short: $line"
        }
        lassign [lmap node [lrange $fields 1 2] {string tolower $node}] a b
        set value [string tolower [lindex $fields 3]]
        regsub {^c=} $value {} value
        set farads [number $value]
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set total [expr {$total + $farads}]
        }
    }
    foreach net [list $first $second] {
        if {![dict exists $seen $net]} {
            error "net $net is not in $path"
        }
    }
    return $total
}
