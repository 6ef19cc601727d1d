# Interactive ngspice session
package provide welkin::session 1.0

namespace eval session {
    variable marker "@@welkin-done@@"
    variable init [file join [file dirname [file dirname [file normalize [info script]]]] ngspice]
}

# Start ngspice in pipe mode on a deck, copying all it prints to a log
#
# Without a start-up folder of its own (the sign-off gives one), ngspice takes the project's,
# which holds the kit's start-up lines. Without them it simulates another circuit.
proc session::start {deck log} {
    variable init
    if {[auto_execok ngspice] eq ""} {
        error "session: ngspice is not on the PATH"
    }
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set ::env(SPICE_USERINIT_DIR) $init
    }
    if {![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "session: no .spiceinit in $::env(SPICE_USERINIT_DIR)"
    }
    set channel [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $channel -buffering line -blocking 1
    set logfile [open $log w]
    set session [dict create channel $channel log $logfile]

    # refuse a deck that loaded with an error or an ignored model parameter
    set loaded [command $session "set num_threads=1"]
    if {[catch {verify $loaded} message] || [regexp -nocase {unrecognized parameter[^\n]*} $loaded message]} {
        stop $session
        error "session: $deck did not load cleanly: $message"
    }
    return $session
}

# Send one command and return what ngspice printed for it
proc session::command {session text} {
    variable marker
    set channel [dict get $session channel]
    set logfile [dict get $session log]
    puts $channel $text
    puts $channel "echo $marker"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            error "session: ngspice stopped during '$text'"
        }
        puts $logfile $line
        if {[string trim $line] eq $marker} break
        lappend lines $line
    }
    flush $logfile
    return [join $lines "\n"]
}

# Quit ngspice and close the log
proc session::stop {session} {
    set channel [dict get $session channel]
    catch {puts $channel quit; flush $channel}
    catch {read $channel}
    catch {close $channel}
    close [dict get $session log]
}

# Start a session on a deck, run body in the caller with the session in variable name, then stop
#
# The session is stopped whether body ends normally or with an error, which is passed on.
proc session::with {deck log name body} {
    upvar 1 $name session
    set session [start $deck $log]
    catch {uplevel 1 $body} message options
    stop $session
    return -options $options $message
}

# Refuse simulator output that holds a fallback or an error
proc session::verify {text} {
    if {[regexp -nocase {transient op} $text]} {
        error "session: operating point did not converge (transient op fallback)"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "session: simulator error: [string trim $line]"
        }
    }
    return $text
}

# Send one command and refuse what it printed if it holds a fallback or an error
proc session::checked {session text} {
    return [verify [command $session $text]]
}

# Read "name = number" from simulator output, refusing a fallback or an error
proc session::value {text name} {
    verify $text
    set pattern "(?n)^\\s*[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+)\\s*$"
    if {![regexp $pattern $text -> value]} {
        error "session: no value of $name in the simulator output"
    }
    if {![string is double -strict $value]} {
        error "session: value of $name is not a number: $value"
    }
    return $value
}
