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

test model-steps-power-cross {a staircase whose drop is 0.5 dB at 50 mV and 2.0 dB at 100 mV (a power of 2): the 1 dB point at 100 mV / sqrt(2)} -body {
    format %.5f [::kahsep::model::a1_from_steps {{0.02 11.9} {0.05 11.5} {0.1 10.0}} 12.0]
} -result 0.07071

test model-steps-power-law {a staircase of drop = (a / 150 mV)^2.5 dB: the 1 dB point comes back exactly, across the steps or beyond the last} -body {
    set steps {}
    foreach a {0.06 0.1155 0.2376} {
        lappend steps [list $a [expr {3.7 - pow($a / 0.15, 2.5)}]]
    }
    list [format %.6f [::kahsep::model::a1_from_steps $steps 3.7]] \
        [format %.6f [::kahsep::model::a1_from_steps [lrange $steps 0 1] 3.7]]
} -result {0.150000 0.150000}

test model-steps-third-order {a staircase of the third-order law (1), (2) with A1 = 100 mV, steps at 80 and 120 mV: within 0.5% of it} -body {
    set c [expr {(1.0 - pow(10.0, -0.05)) / 0.01}]
    set steps {}
    foreach a {0.04 0.08 0.12} {
        lappend steps [list $a [expr {12.0 + 20.0 * log10(1.0 - $c * $a * $a)}]]
    }
    expr {abs([::kahsep::model::a1_from_steps $steps 12.0] / 0.1 - 1.0) < 0.005}
} -result 1

test model-steps-first-compressed {a staircase already 1 dB down at its first step gives no figure} -body {
    ::kahsep::model::a1_from_steps {{0.12 10.9} {0.25 9.0}} 12.0
} -returnCodes error -match glob -result "*1 dB compressed at the staircase's first step*"

test model-steps-no-rise {drops that do not rise from above zero have no power law through them} -body {
    ::kahsep::model::a1_from_steps {{0.05 12.01} {0.1 10.5}} 12.0
} -returnCodes error -match glob -result "*no power law*"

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

# The bench's decks: the corner's header moved to another point of the box (its temperature and
# supply only), and a block deck composed after it with the project's SPICE levels made absolute.
set ::hdr "* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.option seed=1 method=gear\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2"

test mbench-header-at {a point's header: .temp and .param vdd set, the process, options and dvdd kept} -body {
    split [::kahsep::mbench::header_at $::hdr 0.9 -40] \n
} -result {{* tt} {.lib /kit/cornerMOSlv.lib mos_tt} {.option seed=1 method=gear} {.temp -40} {.param vdd=0.9} {.param dvdd=1.2}}

test mbench-header-no-temp {a header without its .temp line is an error, not a run at the kit's default} -body {
    ::kahsep::mbench::header_at [string map {".temp 27\n" ""} $::hdr] 0.9 -40
} -returnCodes error -match glob -result "*0 '.temp' and 1 '.param vdd=' lines*"

test mbench-header-two-vdd {a header with two .param vdd lines is an error} -body {
    ::kahsep::mbench::header_at "$::hdr\n.param vdd = 1.3" 0.9 -40
} -returnCodes error -match glob -result "*1 '.temp' and 2 '.param vdd=' lines*"

test mbench-compose {a block deck composed for a run: header and cells first, the SPICE levels absolute} -setup {
    set dir [file join [::tcltest::temporaryDirectory] mbench]
    file mkdir $dir
    set ::env(SIGNOFF_NETLIST) /x/cells.spice
    set ::env(SIGNOFF_CORNER) tt
} -body {
    set path [::kahsep::mbench::compose model_lna.sp $dir f1_lna /x/f1_lna/header.spice]
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    list [lindex $lines 1] [lindex $lines 2] \
        [expr {[lsearch -exact $lines ".include [file join $::root spice/lna.spice]"] >= 0}] \
        [llength [lsearch -all -regexp $lines {^\.include spice/}]]
} -cleanup {
    file delete -force $dir
    foreach v {SIGNOFF_NETLIST SIGNOFF_CORNER} { unset ::env($v) }
} -result {{.include /x/f1_lna/header.spice} {.include /x/cells.spice} 1 0}

test mbench-compose-no-env {composing outside signoff is an error} -body {
    ::kahsep::mbench::compose model_lna.sp [::tcltest::temporaryDirectory] f1_lna /x/h.spice
} -returnCodes error -match glob -result "*is not set*"

test mbench-checks-off-fits {the law's check points are no corner's fit point, and lie inside the box} -body {
    set hits 0
    foreach corner {{1.2 27} {0.9 -40} {1.3 105}} {
        foreach p [::kahsep::model::fit_points {*}$corner] {
            foreach c $::kahsep::mbench::check_points {
                if {abs([lindex $c 0] - [lindex $p 0]) < 1e-9 && abs([lindex $c 1] - [lindex $p 1]) < 1e-9} {
                    incr hits
                }
            }
        }
    }
    list $hits [lmap c $::kahsep::mbench::check_points {::kahsep::model::in_box {*}$c}]
} -result {0 {1 1}}

# The block runs' measurement (model/bench.tcl, mix and lna) on synthetic transients with known
# answers: a block whose drop is (A / A1)^n dB on top of a known small-signal gain.
proc ::block_gain {g0 a a1 n} {
    expr {$g0 - pow($a / $a1, $n)}
}
set ::w2pi [expr {2.0 * acos(-1.0)}]

# The mixer block: gp-gn of 10 mV for 50 ns, then 120 and 250 mV for 15 ns each; the IF at 300 MHz
# is 3 dB over gp-gn less (A / 150 mV)^2.5 dB.
proc ::mixer_raw {dir {drift 0.0}} {
    file mkdir $dir
    set t [::uneven_grid 80e-9 48000]
    set gp {}; set gn {}; set ifp {}; set ifn {}
    foreach x $t {
        set a [expr {$x < 50.02e-9 ? 0.010 : ($x < 65.02e-9 ? 0.120 : 0.250)}]
        # drift: dB a ns over the pre-roll's last 20 ns (a gain still moving)
        set g [expr {[::block_gain 3.0 $a 0.15 2.5] + ($x > 30e-9 && $x < 50e-9 ? $drift * ($x - 30e-9) * 1e9 : 0.0)}]
        set b [expr {$a * pow(10.0, $g / 20.0)}]
        lappend gp [expr {0.6 + $a / 2 * sin($::w2pi * 3.5e9 * $x)}]
        lappend gn [expr {0.6 - $a / 2 * sin($::w2pi * 3.5e9 * $x)}]
        lappend ifp [expr {0.9 + $b / 2 * cos($::w2pi * 300e6 * $x + 0.7)}]
        lappend ifn [expr {0.9 - $b / 2 * cos($::w2pi * 300e6 * $x + 0.7)}]
    }
    ::write_raw [file join $dir tran.raw] {time v(if_p) v(if_n) v(gp) v(gn)} [list $t $ifp $ifn $gp $gn]
}

test mbench-mixer-known {a 3 dB mixer with A1 = 150 mV: the pre-roll's gain within 0.002 dB of 2.9989 dB (10 mV is 0.0011 dB down; the DFT's straight lines between points of 1.7 ps read 0.001 dB high) and A1 within 0.5%} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory mbm]
    ::mixer_raw [file join $::env(SIGNOFF_DIR) f1_mix]
} -body {
    set m [::kahsep::mbench::mix f1_mix {iref_ua 50.0 preroll_ns 50 step_ns 15}]
    set a1 [::kahsep::model::a1_from_steps [dict get $m steps] [dict get $m g_db]]
    list [expr {abs([dict get $m g_db] - 2.99885) < 0.002}] [expr {abs($a1 / 0.15 - 1.0) < 0.005}] \
        [lmap s [dict get $m steps] {format %.3f [lindex $s 0]}]
} -cleanup {
    removeDirectory mbm
    unset ::env(SIGNOFF_DIR)
} -result {1 1 {0.120 0.250}}

test mbench-mixer-unsettled {a pre-roll gain still rising 0.01 dB a ns in its last 20 ns has not settled: no figure} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory mbm]
    ::mixer_raw [file join $::env(SIGNOFF_DIR) f1_mix] 0.01
} -body {
    ::kahsep::mbench::mix f1_mix {iref_ua 50.0 preroll_ns 50 step_ns 15}
} -cleanup {
    removeDirectory mbm
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -match glob -result "*settl*"

test mbench-mixer-no-raw {a mixer run that wrote no tran.raw gives no figure} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory mbm]
    file mkdir [file join $::env(SIGNOFF_DIR) f1_mix]
} -body {
    ::kahsep::mbench::mix f1_mix {iref_ua 50.0 preroll_ns 50 step_ns 15}
} -cleanup {
    removeDirectory mbm
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -match glob -result "*wrote no tran.raw*"

# The LNA block: the source's EMF is 2 Vs/2; Vs/2 of -45 dBm for 8 ns, then -29, -25, -21 and
# -17 dBm for 4 ns each; gp-gn is 16 dB over Vs/2 less (Vs/2 / 22 mV)^2.3 dB.
proc ::lna_raw {dir} {
    file mkdir $dir
    set t [::uneven_grid 24e-9 12000]
    set src {}; set gp {}; set gn {}
    foreach x $t {
        set k [expr {$x < 8.02e-9 ? -1 : min(3, int(($x - 8.02e-9) / 4e-9))}]
        set p [expr {$k < 0 ? -45.0 : [lindex {-29.0 -25.0 -21.0 -17.0} $k]}]
        set a [::kahsep::model::amplitude $p]
        set b [expr {$a * pow(10.0, [::block_gain 16.0 $a 0.022 2.3] / 20.0)}]
        lappend src [expr {2.0 * $a * sin($::w2pi * 3.5e9 * $x)}]
        lappend gp [expr {0.5 - $b / 2 * sin($::w2pi * 3.5e9 * $x)}]
        lappend gn [expr {0.5 + $b / 2 * sin($::w2pi * 3.5e9 * $x)}]
    }
    ::write_raw [file join $dir tran.raw] {time v(src) v(gp) v(gn)} [list $t $src $gp $gn]
}

test mbench-lna-known {an LNA of 16 dB with A1 = 22 mV: its pre-roll 15.997 dB (1.778 mV is 0.003 dB down), four steps, their amplitudes (Vs/2 of -29 to -17 dBm) and A1 within 0.5%} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory mbl]
    ::lna_raw [file join $::env(SIGNOFF_DIR) f1_lna]
} -body {
    set l [::kahsep::mbench::lna f1_lna {glna_db 16.01 iref_ua 50.0 gmr 1.93 preroll_ns 8 step_ns 4}]
    set a1 [::kahsep::model::a1_from_steps [dict get $l steps] [dict get $l g0_tran_db]]
    list [format %.3f [dict get $l g0_tran_db]] [expr {abs($a1 / 0.022 - 1.0) < 0.005}] \
        [lmap s [dict get $l steps] {format %.2f [::kahsep::model::power_dbm [lindex $s 0]]}]
} -cleanup {
    removeDirectory mbl
    unset ::env(SIGNOFF_DIR)
} -result {15.997 1 {-29.00 -25.00 -21.00 -17.00}}

test mbench-lna-ac-apart {an .ac gain 0.5 dB from the transient's: the windows or the pre-roll are wrong, no figure} -setup {
    set ::env(SIGNOFF_DIR) [makeDirectory mbl]
    ::lna_raw [file join $::env(SIGNOFF_DIR) f1_lna]
} -body {
    ::kahsep::mbench::lna f1_lna {glna_db 16.5 iref_ua 50.0 gmr 1.93 preroll_ns 8 step_ns 4}
} -cleanup {
    removeDirectory mbl
    unset ::env(SIGNOFF_DIR)
} -returnCodes error -match glob -result "*differs from the .ac gain*"

cleanupTests
