# The behavioural model (model/kahsep.tcl) and the model bench's deck composition
# (model/bench.tcl): known cascade answers, and parameters that are missing or garbled.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root model kahsep.tcl]
source [file join $::root model bench.tcl]

# Parameters with both blocks nearly linear (a1 far above any input used).
proc ::lin {glna gmix} {
    return [list lna [list g_db $glna a1_v 1e3] mix [list g_db $gmix a1_v 1e3] \
        ref {iref_ua 50.0 gmr 1.93 iref_mix_ua 50.2}]
}

test model-amplitude {Vs/2 of a -40 dBm source on 50 ohm: EMF sqrt(8 R P) = 6.325 mV} -body {
    format %.6e [::kahsep::model::amplitude -40]
} -result 3.162278e-03

test model-power {and back: 3.162 mV of Vs/2 is -40 dBm} -body {
    format %.4f [::kahsep::model::power_dbm 3.16227766e-3]
} -result -40.0000

test model-cascade-gain {16 dB and 4 dB in cascade give 20 dB (a factor of 2 would be 6 dB off)} -body {
    format %.4f [::kahsep::model::cg_db [::lin 16.0 4.0] -60]
} -result 20.0000

test model-cascade-gain-2 {the other way round: 4 dB and 16 dB give 20 dB too} -body {
    format %.4f [::kahsep::model::cg_db [::lin 4.0 16.0] -60]
} -result 20.0000

test model-block-1db {a block is 1 dB down at its own a1 (equations 1, 2)} -body {
    set b {g_db 10.0 a1_v 0.05}
    format %.6f [expr {20.0 * log10([::kahsep::model::gain $b 0.05] / [::kahsep::model::gain $b 0.0])}]
} -result -1.000000

test model-ip1db-lna-alone {the LNA the only compressor: the front end's 1 dB point is the LNA's, 17.8 mV of Vs/2: (2 x 17.8 mV)^2 / 400 ohm = 3.168 uW, -24.99 dBm} -body {
    set p [::lin 16.0 4.0]
    dict set p lna a1_v 0.0178
    format %.3f [::kahsep::model::ip1db_dbm $p]
} -result -24.992

test model-ip1db-mix-alone {the mixer the only compressor: its 120 mV at gp-gn over the LNA's 16 dB (6.310) is 19.02 mV of Vs/2 = -24.42 dBm} -body {
    set p [::lin 16.0 4.0]
    dict set p mix a1_v 0.120
    format %.2f [::kahsep::model::ip1db_dbm $p]
} -result -24.42

test model-ip1db-both {two equal compressors referred to the input: 3 dB lower to first order (equation 4), and the exact cascade within 0.5 dB of it} -body {
    set p [::lin 16.0 4.0]
    dict set p lna a1_v 0.0178
    dict set p mix a1_v [expr {0.0178 * pow(10.0, 16.0 / 20.0)}]
    set first [::kahsep::model::ip1db_first_order_dbm $p]
    set exact [::kahsep::model::ip1db_dbm $p]
    list [format %.2f $first] [expr {abs($exact - $first) < 0.5}] [expr {$exact < -24.992}]
} -result {-28.00 1 1}

test model-steps-extrapolate {a staircase of the third-order law that stops short of 1 dB: a1 found exactly} -body {
    # G(A)/G0 = 1 - c A^2 with a1 = 0.1 V: c = (1 - 10^(-1/20)) / 0.01
    set c [expr {(1.0 - pow(10.0, -0.05)) / 0.01}]
    set steps {}
    foreach a {0.02 0.04 0.06} {
        lappend steps [list $a [expr {12.0 + 20.0 * log10(1.0 - $c * $a * $a)}]]
    }
    format %.6f [::kahsep::model::a1_from_steps $steps 12.0]
} -result 0.100000

test model-steps-cross {a staircase that crosses 1 dB: the crossing between the two steps around it} -body {
    # -0.5 dB at 0.05 V, -1.5 dB at 0.1 V: 1 dB at the mean in dB of amplitude, sqrt(0.05*0.1)
    format %.5f [::kahsep::model::a1_from_steps {{0.02 11.9} {0.05 11.5} {0.1 10.5}} 12.0]
} -result 0.07071

test model-steps-falling {a staircase whose amplitude falls is an error} -body {
    ::kahsep::model::a1_from_steps {{0.05 11.8} {0.04 11.9}} 12.0
} -returnCodes error -match glob -result "*does not rise*"

test model-steps-garbled {a step that is not two numbers is an error} -body {
    ::kahsep::model::a1_from_steps {{0.02 11.9} {0.05 x}} 12.0
} -returnCodes error -match glob -result "*not a positive amplitude and a gain*"

test model-steps-flat {a staircase with no compression gives no figure} -body {
    ::kahsep::model::a1_from_steps {{0.02 12.0} {0.05 11.99}} 12.0
} -returnCodes error -match glob -result "*no compression*"

test model-missing-block {parameters without the mixer are an error} -body {
    ::kahsep::model::cg_db {lna {g_db 16 a1_v 1} ref {iref_ua 50 gmr 1.93 iref_mix_ua 50}} -40
} -returnCodes error -match glob -result "*no mix parameters*"

test model-missing-key {a block without its compression amplitude is an error} -body {
    set p [::lin 16.0 4.0]
    dict unset p lna a1_v
    dict set p lna [dict remove [dict get $p lna] a1_v]
    ::kahsep::model::cg_db $p -40
} -returnCodes error -match glob -result "*lna block has no parameter a1_v*"

test model-garbled-value {a gain that is not a number is an error} -body {
    set p [::lin 16.0 4.0]
    dict set p mix g_db 4.0dB
    ::kahsep::model::cg_db $p -40
} -returnCodes error -match glob -result "*mix block's g_db is not a number*"

test model-nan {a gain that is NaN is an error} -body {
    set p [::lin 16.0 4.0]
    dict set p lna g_db NaN
    ::kahsep::model::cg_db $p -40
} -returnCodes error -match glob -result "*not a number*"

test model-negative-a1 {a negative compression amplitude is an error} -body {
    set p [::lin 16.0 4.0]
    dict set p mix a1_v -0.1
    ::kahsep::model::cg_db $p -40
} -returnCodes error -match glob -result "*a1_v must be positive*"

test model-not-a-dict {parameters that are not a dict are an error} -body {
    ::kahsep::model::cg_db {lna} -40
} -returnCodes error -match glob -result "*no * parameters*"

test model-bias-mismatch {blocks measured at different reference currents (5% apart) are an error} -body {
    set p [::lin 16.0 4.0]
    dict set p ref iref_mix_ua 52.5
    ::kahsep::model::cg_db $p -40
} -returnCodes error -match glob -result "*different biases*"

test model-beyond {an input beyond the third-order description is an error, not a gain} -body {
    ::kahsep::model::gain {g_db 10 a1_v 0.01} 0.1
} -returnCodes error -match glob -result "*beyond the third-order*"

# The bench's deck composition: header and cells first, the project's SPICE levels made
# absolute, .param stair set.
test mbench-compose {a block deck composed for a run} -setup {
    set dir [file join [::tcltest::temporaryDirectory] mbench]
    file mkdir $dir
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_HEADER) /x/header.spice
    set ::env(SIGNOFF_NETLIST) /x/cells.spice
    set ::env(SIGNOFF_CORNER) tt
} -body {
    set path [::kahsep::mbench::compose model_lna.sp lna 0]
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    list [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -exact $lines ".include [file join $::root spice/lna.spice]"] >= 0}] \
        [expr {[lsearch -exact $lines ".param stair = 0"] >= 0}] \
        [llength [lsearch -all -regexp $lines {^\.include spice/}]]
} -cleanup {
    file delete -force $dir
    foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} { unset ::env($v) }
} -result {{.include /x/header.spice} {.include /x/cells.spice} 1 1 0}

test mbench-compose-no-env {composing outside signoff is an error} -body {
    ::kahsep::mbench::compose model_lna.sp lna 0
} -returnCodes error -match glob -result "*SIGNOFF_DIR is not set*"

test mbench-flag {stair and whole are 0 or 1: signoff's 0.0 and 1.0 read, anything else is an error} -body {
    set ::env(SIGNOFF_STAIR) 0.0
    set a [::kahsep::mbench::flag SIGNOFF_STAIR]
    set ::env(SIGNOFF_STAIR) 1.0
    set b [::kahsep::mbench::flag SIGNOFF_STAIR]
    unset ::env(SIGNOFF_STAIR)
    set c [::kahsep::mbench::flag SIGNOFF_STAIR]
    set ::env(SIGNOFF_STAIR) 2
    set d [catch {::kahsep::mbench::flag SIGNOFF_STAIR}]
    unset ::env(SIGNOFF_STAIR)
    list $a $b $c $d
} -result {0 1 1 1}

cleanupTests
