# Kahsep measurement code: checks of an ngspice log.
#
# A run whose operating point failed, or came from ngspice's transient fallback, leaves a
# self-biased reference at a partial current and must give no figure (Kahsep design review,
# R6). So does a run that printed an error or a time step too small.

namespace eval ::kahsep::log {}

# Lines of an ngspice log that void a run, as glob patterns (case-insensitive).
set ::kahsep::log::fatal {
    "*Transient op started*"
    "*source stepping failed*"
    "*Timestep too small*"
    "*timestep too small*"
    "*simulation(s) aborted*"
    "*error:*"
    "*singular matrix*"
}

# Read a whole file; fail with a clear message if it is missing or empty.
proc ::kahsep::log::read_file {path} {
    if {![file isfile $path]} {
        error "log: no such file: $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} {
        error "log: empty file: $path"
    }
    return $text
}

# Return the list of log lines that void the run (empty when it is clean).
proc ::kahsep::log::faults {text} {
    set bad {}
    foreach line [split $text \n] {
        foreach pat $::kahsep::log::fatal {
            if {[string match -nocase $pat $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    return $bad
}

# Figures printed as "name = number" in a log, as a dict; the last value of a name wins.
# A line "name = text" that is not a number is an error: a figure must never be guessed.
proc ::kahsep::log::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "log: figure $name is not a number: '$value'"
            }
            dict set out $name $value
        }
    }
    return $out
}
