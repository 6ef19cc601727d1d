# ngspice session tests
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib session.tcl]
set cases [file join $root tests cases]
set scratch [makeDirectory session_files]

test session-divider "an operating point reads back through the session" -body {
    set session [session::start [file join $cases divider.sp] [file join $scratch divider.log]]
    session::command $session "op"
    set value [session::value [session::command $session "print v(middle)"] "v(middle)"]
    session::stop $session
    format %.4f $value
} -result 0.6000

test session-alter "an altered source moves the next operating point" -body {
    set session [session::start [file join $cases divider.sp] [file join $scratch alter.log]]
    session::command $session "alter vsupply dc=0.9"
    session::command $session "op"
    set value [session::value [session::command $session "print v(middle)"] "v(middle)"]
    session::stop $session
    format %.4f $value
} -result 0.3000

test session-with "a session given to a body is stopped after it, and its error passed on" -body {
    set caught [catch {
        session::with [file join $cases divider.sp] [file join $scratch with.log] session {
            session::command $session "op"
            error "inside"
        }
    } message]
    list $caught $message [catch {session::command $session "op"}]
} -result {1 inside 1}

test session-unknown-parameter "a deck whose model card names an unknown parameter fails to start" -body {
    session::start [file join $cases unknown_parameter.sp] [file join $scratch unknown.log]
} -returnCodes error -match glob -result "*unrecognized parameter (speling)*"

test session-log "the log keeps what ngspice printed" -body {
    set log [file join $scratch logged.log]
    set session [session::start [file join $cases divider.sp] $log]
    session::command $session "op"
    session::command $session "print v(middle)"
    session::stop $session
    set handle [open $log]
    set text [read $handle]
    close $handle
    regexp {v\(middle\) = 6\.0+e-01} $text
} -result 1

test session-floating "a floating node fails the reader" -body {
    set session [session::start [file join $cases broken.sp] [file join $scratch broken.log]]
    set text [session::command $session "op"]
    append text "\n" [session::command $session "print v(middle)"]
    session::stop $session
    session::value $text "v(middle)"
} -returnCodes error -match glob -result "session: *"

test session-startup "a session by hand takes the kit's start-up lines" -setup {
    set saved [array get ::env SPICE_USERINIT_DIR]
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
} -body {
    set session [session::start [file join $cases divider.sp] [file join $scratch startup.log]]
    set text [session::command $session {echo $ngbehavior $num_threads}]
    session::stop $session
    regexp -line {^\s*hsa 1\s*$} $text
} -cleanup {
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
} -result 1

test session-no-startup "a start-up folder without its file fails" -setup {
    set saved [array get ::env SPICE_USERINIT_DIR]
    set ::env(SPICE_USERINIT_DIR) $scratch
} -body {
    session::start [file join $cases divider.sp] [file join $scratch nostartup.log]
} -cleanup {
    unset -nocomplain ::env(SPICE_USERINIT_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result "*no .spiceinit*"

# Value reader
set printed "ngspice 7 -> print v(outp)-v(outn)\nv(outp)-v(outn) = -1.234500e-03"

test read-value "a printed value reads back" -body {
    session::value "Doing analysis at TEMP = 27\n$printed" "v(outp)-v(outn)"
} -result -1.234500e-03

test read-fallback "a transient op note fails" -body {
    session::value "Note: Transient op started\n$printed" "v(outp)-v(outn)"
} -returnCodes error -match glob -result "*did not converge*"

test read-missing "no printed value fails" -body {
    session::value "Doing analysis at TEMP = 27" "v(outp)-v(outn)"
} -returnCodes error -match glob -result "*no value*"

test read-garbled "a value that is no number fails" -body {
    session::value "v(outp)-v(outn) = 1.2e-0x3" "v(outp)-v(outn)"
} -returnCodes error -match glob -result "*not a number*"

test read-error "a simulator error fails" -body {
    session::value "Error: no such vector outp\n$printed" "v(outp)-v(outn)"
} -returnCodes error -match glob -result "*simulator error*"

cleanupTests
