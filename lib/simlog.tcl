# Simulator log checks
package provide welkin::simlog 1.0

namespace eval simlog {}

# Return the whole text of a file, or fail naming what was missing
proc simlog::read_text {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Fail on the note that ngspice leaves when its operating point fell back to a transient
proc simlog::check {path} {
    set text [read_text $path "simulator log"]
    if {[regexp -nocase {transient op} $text]} {
        error "the operating point did not converge (transient op fallback in $path)"
    }
}

# Read two columns of numbers written by ngspice wrdata, after an optional header line
#
# Returns the first column and the second as two lists. The first column must not fall.
proc simlog::read_pairs {path what} {
    set text [read_text $path $what]
    set xs {}
    set ys {}
    set header 1
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {$header && ![string is double -strict [lindex $fields 0]]} {
            set header 0
            continue
        }
        set header 0
        if {[llength $fields] < 2} {
            error "short line in $path: $line"
        }
        lassign $fields x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "unreadable line in $path: $line"
        }
        if {[llength $xs] && $x < [lindex $xs end]} {
            error "the first column runs backwards in $path at $x"
        }
        lappend xs $x
        lappend ys $y
    }
    return [list $xs $ys]
}
