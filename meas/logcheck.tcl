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
#
# A singular matrix is fatal, with one exception: the kit's rppd model has internal nodes that
# float while source stepping holds every source near zero, and ngspice warns of a singular
# matrix there; when that same stepping then reports that it completed, the operating point
# was found (and the bench's own checks judge it). A singular matrix anywhere else, or in a
# stepping that failed or never finished, voids the run.
proc ::kahsep::log::faults {text} {
    set bad {}
    set lines [split $text \n]
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        foreach pat $::kahsep::log::fatal {
            if {[string match -nocase $pat $line]} {
                lappend bad [string trim $line]
                break
            }
        }
        if {[string match -nocase "*singular matrix*" $line] && ![singular_in_completed_stepping $lines $i]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# Whether the singular-matrix warning at line i lies inside a source or gmin stepping that
# completed: the last stepping started before it, and the next stepping outcome after it says
# completed.
proc ::kahsep::log::singular_in_completed_stepping {lines i} {
    set started 0
    for {set k [expr {$i - 1}]} {$k >= 0} {incr k -1} {
        set l [lindex $lines $k]
        if {[string match -nocase "*Starting*stepping*" $l]} {
            set started 1
            break
        }
        if {[string match -nocase "*stepping completed*" $l] || [string match -nocase "*stepping failed*" $l]} {
            break
        }
    }
    if {!$started} {
        return 0
    }
    for {set k [expr {$i + 1}]} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {[string match -nocase "*stepping completed*" $l]} {
            return 1
        }
        if {[string match -nocase "*stepping failed*" $l] || [string match -nocase "*Starting*stepping*" $l]} {
            return 0
        }
    }
    return 0
}

# Figures printed as "name = number" in a log, as a dict; the last value of a name wins.
# A line "name = text" that is not a finite number (nan and inf too) is an error: a figure
# must never be guessed.
proc ::kahsep::log::figures {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            # Tcl reads nan and inf as doubles: a figure must be a finite number
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "log: figure $name is not a number: '$value'"
            }
            dict set out $name $value
        }
    }
    return $out
}
