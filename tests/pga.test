# The pga bench's post (meas/pga.tcl): figures from a clean run, and no figure from a void or
# wrong one. The logs are hand-written (tests/cases/pga/); the transients are synthetic raw
# files written here: a 300 MHz tone on an uneven time grid whose amplitude steps as the
# bench's staircase does, the output a known gain times a known compression at each level.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root meas pga.tcl]

# The bench's staircase (Vstair in benches/pga.sp): factors of the first level and the ends of
# the levels.
set ::stair_f {1 2 3 4 5 6 8 10}
set ::stair_end {20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9 90e-9}

# A transient of the bench: the source's first level a (V peak differential at the input), the
# gain g_db, the compression at each level comp (dB, one a level). Writes v(in_p), v(in_n),
# v(out_p), v(out_n) with the input and output split evenly about 0.6 V.
proc ::pga_raw {path a g_db comp} {
    set t [::uneven_grid 90e-9 6000]
    set w [expr {2.0 * acos(-1.0) * 300e6}]
    set g [expr {pow(10.0, $g_db / 20.0)}]
    set inp {}; set inn {}; set outp {}; set outn {}
    foreach x $t {
        set i 0
        while {$i < 7 && $x > [lindex $::stair_end $i]} {
            incr i
        }
        set ai [expr {$a * [lindex $::stair_f $i]}]
        set ao [expr {$ai * $g * pow(10.0, [lindex $comp $i] / 20.0)}]
        set s [expr {sin($w * $x)}]
        lappend inp [expr {0.6 + $ai * $s / 2.0}]
        lappend inn [expr {0.6 - $ai * $s / 2.0}]
        lappend outp [expr {0.6 + $ao * $s / 2.0}]
        lappend outn [expr {0.6 - $ao * $s / 2.0}]
    }
    ::write_raw $path {time v(in_p) v(in_n) v(out_p) v(out_n)} [list $t $inp $inn $outp $outn]
}

# Runs meas/pga.tcl on a case: its run.log, and the two transients (code 7 at 21.7267 dB,
# code 0 at 0.733469 dB: the log's .ac gains) with the compressions c7 and c0.
set ::comp_ok {0 -0.1 -0.3 -0.6 -0.9 -1.3 -2 -3}
proc ::pgapost {case {c7 {}} {c0 {}} {g7 21.7267}} {
    if {$c7 eq {}} { set c7 $::comp_ok }
    if {$c0 eq {}} { set c0 $::comp_ok }
    set dir [makeDirectory pga_$case]
    file copy -force [file join $::cases pga $case run.log] [file join $dir run.log]
    ::pga_raw [file join $dir p1db7.raw] 0.005 $g7 $c7
    ::pga_raw [file join $dir p1db0.raw] 0.05 0.733469 $c0
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec [info nameofexecutable] [file join $::root meas pga.tcl] 2>@1} out]
    removeDirectory pga_$case
    return [list $code $out]
}
proc ::figure {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} {
        return "no $name"
    }
    return $v
}

# The compression crosses 1 dB between the fifth level (-0.9 dB at 5a) and the sixth (-1.3 dB
# at 6a), a quarter of the way in input dB: x = 20 log10(5a) + 0.25 * 20 log10(6/5), so with
# a = 5 mV the input there is 26.166 mV and the output 26.166 mV * 10^((21.7267 - 1) / 20) =
# 284.49 mV; at code 0 (a = 50 mV, 0.733469 dB) 261.66 mV * 10^((0.733469 - 1) / 20) = 253.75 mV.
test pga-clean {a clean run: its steps, common-mode move and the two compression points} -body {
    lassign [pgapost clean] code out
    list $code [format %.4f [figure $out step_db1]] [format %.4f [figure $out step_min_db]] \
        [format %.4f [figure $out step_max_db]] [format %.3f [figure $out cm_move_mv]] \
        [format %.0f [figure $out p1db_mv7]] [format %.0f [figure $out p1db_mv0]]
} -result {0 3.0004 2.9936 3.0011 0.022 284 254}

test pga-fallback {a run whose operating point fell back to a transient gives no figure} -body {
    pgapost fallback
} -match glob -result {1 *void*Transient op started*}

test pga-reference {a reference at a partial current (gm*R 1.70) gives no figure} -body {
    pgapost ref_partial
} -match glob -result {1 *gmr = 1.70 is outside*}

test pga-tail-off {a PGA whose tail line is off (its pair's unit at 2 nA) gives no figure} -body {
    pgapost tail_off
} -match glob -result {1 *tail_err_pct = -99.996*not biased*}

test pga-missing-code {a run that printed no gain for one code gives no figure} -body {
    pgapost missing_code
} -match glob -result {1 *no gain_db5*}

test pga-garbled {a figure that is not a number gives no figure} -body {
    pgapost garbled
} -match glob -result {1 *noise_nv is not a number*}

test pga-nonmonotonic {a code that loses gain shows as a negative step, printed for its row} -body {
    lassign [pgapost nonmonotonic] code out
    list $code [format %.4f [figure $out step_db4]] [format %.4f [figure $out step_min_db]]
} -result {0 -0.1359 -0.1359}

test pga-no-compression {a transient that stays within 1 dB over the whole staircase gives no figure} -body {
    pgapost clean {0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.7 -0.9}
} -match glob -result {1 *no 1 dB compression within the staircase*}

test pga-not-small-signal {a transient whose first level is 1.5 dB off the .ac gain gives no figure} -body {
    pgapost clean {} {} 20.2267
} -match glob -result {1 *did not start in the small-signal state*}

test pga-steps {the steps between eight gains; fewer than eight is an error} -body {
    list [::kahsep::pga::steps {0 3 6 9 12 15 18 21.5}] [catch {::kahsep::pga::steps {0 3 6}} msg] $msg
} -result {{3 3 3 3 3 3 3.5} 1 {steps: 3 gains, expected 8}}

cleanupTests
