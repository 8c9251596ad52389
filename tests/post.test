# The `post` step: a void or wrong run gives no figure and a non-zero exit.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs meas/post.tcl on a case folder; returns {exit-code output}.
proc post {bench case {corner tt} {temp 27}} {
    set ::env(SIGNOFF_DIR) [file join $::cases post $case]
    set ::env(SIGNOFF_CORNER) $corner
    set ::env(SIGNOFF_TEMP) $temp
    set code [catch {exec [info nameofexecutable] [file join $::root meas post.tcl] $bench 2>@1} out]
    return [list $code $out]
}

test post-clean {a clean reference run passes} -body {
    lindex [post reference clean] 0
} -result 0

test post-fallback {a run whose operating point fell back to a transient fails} -body {
    post reference fallback
} -match glob -result {1 *Transient op started*}

test post-iref-low {a reference at a partial current fails} -body {
    post reference iref_low
} -match glob -result {1 *outside*}

test post-no-iref {a run that printed no reference current fails} -body {
    post lna no_iref
} -match glob -result {1 *no iref_ua*}

test post-error {a run with an ngspice error fails} -body {
    post reference error
} -match glob -result {1 *void*}

test post-garbled {a figure that is not a number fails} -body {
    post reference garbled_figure
} -match glob -result {1 *not a number*}

test post-startup-dead {a reference that stayed dead reads the run's length, 60 us, not its settle time} -body {
    lassign [post startup startup_dead] code out
    list $code [regexp -line {^startup_us = 60\.0000$} $out] [regexp {10\.2} $out]
} -result {0 1 0}

test post-startup-injecting {a reference whose injector still carries 3.4 uA has not started either} -body {
    lassign [post startup startup_injecting] code out
    list $code [regexp -line {^startup_us = 60\.0000$} $out]
} -result {0 1}

test post-startup-missing {a start-up run that printed no settle time fails} -body {
    post startup clean
} -match glob -result {1 *no settle_us*}

test post-startup-ok {a good start-up run reads its settle time} -body {
    lassign [post startup startup_ok] code out
    list $code [regexp -line {^startup_us = 8\.7000$} $out]
} -result {0 1}

test post-corner {the clean run's 50.4 uA is a wrong current at the slow corner} -body {
    post reference clean slow -40
} -match glob -result {1 *outside*}

test post-temperature {a run at a temperature the corner's design current does not know fails} -body {
    post reference clean tt 85
} -match glob -result {1 *known at 27 C only*}

test post-unknown-bench {an unknown bench name fails} -body {
    post nokit clean
} -match glob -result {1 *unknown bench*}

test post-no-dir {a missing run folder fails} -body {
    post reference no_such_case
} -match glob -result {1 *no such file*}

cleanupTests
