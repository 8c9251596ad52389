# Kahsep measurement code: what `post` checks and prints for each bench.

namespace eval ::kahsep::bench {}

# Bench-specific work after the log checks; figs holds what the deck printed.
proc ::kahsep::bench::run {bench dir figs} {
    switch -- $bench {
        reference - lna - enable - supply {
            # Log and reference-current checks only (done by the caller); the deck prints
            # its own figures.
        }
        startup {
            ::kahsep::bench::startup $figs
        }
        frontend {
            ::kahsep::bench::frontend $dir $figs
        }
        compression {
            ::kahsep::bench::compression $dir $figs
        }
        default {
            error "post: unknown bench '$bench'"
        }
    }
}

# Whether a bench's operating point holds the reference, so that iref_ua is checked.
proc ::kahsep::bench::needs_iref {bench} {
    return [expr {$bench ni {startup}}]
}

# startup: the deck prints startup_us, iref_final_ua (the reference current at 60 us) and
# istart_final_ua (the start-up branch's current at 60 us). No figure for a dead, wrong or
# still-injecting reference (review finding R5): the run fails instead.
proc ::kahsep::bench::startup {figs} {
    foreach name {startup_us iref_final_ua istart_final_ua} {
        if {![dict exists $figs $name]} {
            error "startup: the run printed no $name"
        }
    }
    set ifin [dict get $figs iref_final_ua]
    set design $::kahsep::design::iref_ua
    if {abs($ifin / $design - 1.0) > 0.10} {
        error "startup: final reference current $ifin uA is outside +-10% of $design uA"
    }
    set ist [dict get $figs istart_final_ua]
    if {abs($ist) >= 1.0} {
        error "startup: the start-up branch still carries $ist uA at the end (limit 1 uA)"
    }
}
