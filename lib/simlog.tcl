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
