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

test post-error {a run with an ngspice error fails} -body {
    post reference error
} -match glob -result {1 *void*}

test post-garbled {a figure that is not a number fails} -body {
    post reference garbled_figure
} -match glob -result {1 *not a number*}

# The operating point judged from the run itself (design review C2): one case for each way
# that it is wrong, and right points off the corners and under mismatch that must pass.
test post-partial {a reference at a partial current (gm*R at 0.81) fails} -body {
    post reference partial
} -match glob -result {1 *gmr = 0.81 is outside*}

test post-dead {a reference in its zero-current state fails, though its amplifier reads balanced} -body {
    post lna dead
} -match glob -result {1 *gmr = 3.2e-04 is outside*}

test post-latched {a reference latched through its amplifier (inputs 131 mV apart) fails, though its gm*R is in band} -body {
    lassign [post frontend latched] code out
    list $code [string match {*ota_mv = 131*not regulating*} $out] [string match {*gmr*outside*} $out]
} -result {1 1 0}

test post-injecting {a reference whose injector still carries 3.4 uA fails} -body {
    post reference injecting
} -match glob -result {1 *istart_ua = 3.4*injector*}

test post-no-gmr {a run that printed no gm*R fails} -body {
    post lna no_gmr
} -match glob -result {1 *no gmr*}

test post-no-ota {a run that printed no amplifier balance fails} -body {
    post reference no_ota
} -match glob -result {1 *no ota_mv*}

test post-mismatch-right {a mismatch sample whose reference runs at 55.4 uA, 11% over nominal, with gm*R in band passes} -body {
    lindex [post reference mismatch_right] 0
} -result 0

test post-any-corner {the same clean run passes at any corner and temperature: no corner's table is consulted} -body {
    list [lindex [post reference clean slow 105] 0] [lindex [post reference clean fast -40] 0] \
         [lindex [post reference clean nokit 60] 0]
} -result {0 0 0}

test post-startup-dead {a reference that stayed dead reads the run's length, 60 us, not its settle time} -body {
    lassign [post startup startup_dead] code out
    list $code [regexp -line {^startup_us = 60\.0000$} $out] [regexp {10\.2} $out]
} -result {0 1 0}

test post-startup-injecting {a reference whose injector still carries 3.4 uA has not started either} -body {
    lassign [post startup startup_injecting] code out
    list $code [regexp -line {^startup_us = 60\.0000$} $out]
} -result {0 1}

test post-startup-latched {a reference that ended latched (amplifier inputs 131 mV apart) has not started} -body {
    lassign [post startup startup_latched] code out
    list $code [regexp -line {^startup_us = 60\.0000$} $out]
} -result {0 1}

test post-startup-missing {a start-up run that printed no settle time fails} -body {
    post startup clean
} -match glob -result {1 *no settle_us*}

test post-startup-no-injector {a start-up run that printed no injector figure fails, never reads as started} -body {
    post startup startup_no_injector
} -match glob -result {1 *no final_istart_ua*}

test post-startup-ok {a good start-up run reads its settle time} -body {
    lassign [post startup startup_ok] code out
    list $code [regexp -line {^startup_us = 8\.7000$} $out]
} -result {0 1}

# The op bench (benches/op.sp, the whole circuit's operating point alone, make crossings): its
# log and its reference are judged as every other bench's.
test post-op-clean {a clean op run passes} -body {
    lindex [post op op_clean slow -40] 0
} -result 0

test post-op-fallback {an op run whose operating point fell back to a transient fails, though its figures look right} -body {
    post op op_fallback slow -40
} -match glob -result {1 *source stepping failed*Transient op started*}

test post-op-dead {an op run with a dead reference fails} -body {
    post op dead
} -match glob -result {1 *gmr = 3.2e-04 is outside*}

test post-op-garbled {an op run with a figure that is not a number fails} -body {
    post op garbled_figure
} -match glob -result {1 *not a number*}

test post-unknown-bench {an unknown bench name fails} -body {
    post nokit clean
} -match glob -result {1 *unknown bench*}

test post-no-dir {a missing run folder fails} -body {
    post reference no_such_case
} -match glob -result {1 *no such file*}

cleanupTests
