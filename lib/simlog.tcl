# Simulator log checks
package provide welkin::simlog 1.0

namespace eval simlog {}

# Fail on the note that ngspice leaves when its operating point fell back to a transient
proc simlog::check {path} {
    if {![file readable $path]} {
        error "no simulator log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {transient op} $text]} {
        error "the operating point did not converge (transient op fallback in $path)"
    }
}
