# The transient benches' post, on synthetic runs with known answers.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc runpost {bench dir} {
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec [info nameofexecutable] [file join $::root meas post.tcl] $bench 2>@1} out]
    return [list $code $out]
}
proc fig {out name} {
    regexp -line "^$name = (\\S+)\$" $out -> v
    return $v
}

# 60 ns at about 2 ps steps: the frontend's windows are 20-30 ... 50-60 ns.
set t [uneven_grid 60e-9 30000]
set vs 6.3246e-3
set src [tone $t $vs 3.5e9 0.0]
# IF: 8 times Vs/2 differential (18.06 dB), a spur 30 dB under it at 600 MHz, common mode 0.8 V.
set a [expr {8.0 * $vs / 2.0 / 2.0}]
set spur [expr {$a / pow(10, 1.5)}]
set ifp [add [tone $t $a 300e6 0.3 0.8] [tone $t $spur 600e6 0.0]]
set ifn [add [tone $t [expr {-$a}] 300e6 0.3 0.8] [tone $t [expr {-$spur}] 600e6 0.0]]
# Supply current 12 mA (into the source: negative); the tail's 2 mA splits into 1 mA from each
# end of T2's secondary to its tap: +1 mA in LS1 (end to tap), -1 mA in LS2 (tap to end).
set idd [const $t -12e-3]
set ls1 [const $t 1.0e-3]
set ls2 [const $t -1.0e-3]

test frontend-1 {conversion gain, purity, power, quad current and IF common mode of a known run} -setup {
    set dir [makeDirectory fe]
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n) i(vdd) i(l.xdut.xmix.xt2.ls1) i(l.xdut.xmix.xt2.ls2)} \
        [list $t $src $ifp $ifn $idd $ls1 $ls2]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.2\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\nvdd_v = 1.2"
    close $fh
} -body {
    lassign [runpost frontend $dir] code out
    list $code [format %.2f [fig $out cg_db]] [format %.1f [fig $out if_purity_db]] \
        [format %.2f [fig $out power_mw]] [format %.3f [fig $out i_quad_ma]] [format %.3f [fig $out if_cm_v]]
} -cleanup {
    removeDirectory fe
} -result {0 18.06 30.0 14.40 2.000 0.800}

# The LO at the IF as a power (design review D5): a 3.2 GHz line of 0.63246 mV peak in the
# differential IF (0.31623 mV on each leg in antiphase) is -70.00 dBm in the 2 kohm IF load,
# Vpk^2 / (2 * 2 kohm); a 5 mV common-mode 3.2 GHz line on both legs is no part of it. Over the
# 300 MHz line of 25.30 mV it is -32.04 dBc; the source's 6.3246 mV EMF is -40.00 dBm available.
# One leg alone would read -76.02 dBm, Vpk^2 / R -73.01, a 1 kohm load -66.99.
test frontend-lo-if {the LO line at the IF in dBm in the 2 kohm load, and in dBc, at -40 dBm of RF} -setup {
    set dir [makeDirectory fe4]
    set lo [expr {sqrt(2.0 * 2000.0 * 1e-10)}]
    set ifp4 [add [add $ifp [tone $t [expr {$lo / 2.0}] 3.2e9 0.9]] [tone $t 5e-3 3.2e9 0.2]]
    set ifn4 [add [add $ifn [tone $t [expr {-$lo / 2.0}] 3.2e9 0.9]] [tone $t 5e-3 3.2e9 0.2]]
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n) i(vdd) i(l.xdut.xmix.xt2.ls1) i(l.xdut.xmix.xt2.ls2)} \
        [list $t $src $ifp4 $ifn4 $idd $ls1 $ls2]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.2\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\nvdd_v = 1.2"
    close $fh
} -body {
    lassign [runpost frontend $dir] code out
    list $code [format %.2f [fig $out lo_if_dbm]] [format %.2f [fig $out lo_if_dbc]] \
        [format %.2f [fig $out rf_dbm]] [format %.2f [fig $out cg_db]]
} -cleanup {
    removeDirectory fe4
} -result {0 -70.00 -32.04 -40.00 18.06}

test frontend-unsettled {a gain still rising 0.1 dB a window gives no figure} -setup {
    set dir [makeDirectory fe2]
    # The IF amplitude grows by a factor that halves its rise each window: about 0.2 dB to go.
    set grow {}
    foreach x $t {
        lappend grow [expr {1.0 - 0.09 * pow(0.5, ($x - 20e-9) / 10e-9)}]
    }
    set ifp2 {}
    set ifn2 {}
    foreach g $grow p $ifp n $ifn {
        lappend ifp2 [expr {0.8 + ($p - 0.8) * $g}]
        lappend ifn2 [expr {0.8 + ($n - 0.8) * $g}]
    }
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n) i(vdd) i(l.xt2.ls1) i(l.xt2.ls2)} \
        [list $t $src $ifp2 $ifn2 $idd $ls1 $ls2]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.2\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\nvdd_v = 1.2"
    close $fh
} -body {
    runpost frontend $dir
} -cleanup {
    removeDirectory fe2
} -match glob -result {1 *not settled*}

test frontend-no-raw {a run that wrote no tran.raw fails} -setup {
    set dir [makeDirectory fe3]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.2\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\nvdd_v = 1.2"
    close $fh
} -body {
    runpost frontend $dir
} -cleanup {
    removeDirectory fe3
} -match glob -result {1 *no such file*}

# Compression: 40 ns pre-roll at -45 dBm, then 20 ns steps -36 ... -15 dBm, then -45 dBm.
set levels {-36 -33 -30 -27 -24 -21 -18 -15 -45}
set tc [uneven_grid 220e-9 55000]
# The gain curve of figures.test: 1 dB down at -26 dBm (the curve's own point).
set p0 [expr {-26.0 - 10 * log10(pow(10, 0.1) - 1)}]
proc gain {p} {
    global p0
    expr {18.0 - 10 * log10(1 + pow(10, ($p - $p0) / 10.0))}
}
proc emf {p} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10, $p / 10.0))}
}
set srcc {}
set ifpc {}
set ifnc {}
foreach x $tc {
    if {$x < 40e-9} {
        set p -45
    } else {
        set p [lindex $levels [expr {min(int(($x - 40e-9) / 20e-9), 8)}]]
    }
    set v [emf $p]
    set w [expr {2.0 * acos(-1.0)}]
    lappend srcc [expr {$v * cos($w * 3.5e9 * $x)}]
    set amp [expr {$v / 2.0 * pow(10, [gain $p] / 20.0) / 2.0}]
    lappend ifpc [expr {0.8 + $amp * cos($w * 300e6 * $x)}]
    lappend ifnc [expr {0.8 - $amp * cos($w * 300e6 * $x)}]
}

test compression-1 {the staircase's 1 dB point is the straight line between -27 and -24 dBm} -setup {
    set dir [makeDirectory cp]
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n)} [list $tc $srcc $ifpc $ifnc]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 49.9\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\npreroll_ns = 40\nstep_ns = 20"
    close $fh
} -body {
    lassign [runpost compression $dir] code out
    set ref [gain -45]
    set g0 [gain -27]
    set g1 [gain -24]
    set want [expr {-27 + ($g0 - ($ref - 1)) * 3.0 / ($g0 - $g1)}]
    list $code [expr {abs([fig $out ip1db_dbm] - $want) < 0.01}] [format %.2f [fig $out return_db]]
} -cleanup {
    removeDirectory cp
} -result {0 1 0.00}

test compression-moved {a return step 0.3 dB off the pre-roll's gain gives no figure} -setup {
    set dir [makeDirectory cp2]
    set ifp2 {}
    set ifn2 {}
    foreach x $tc p $ifpc n $ifnc {
        set g [expr {$x >= 200e-9 ? pow(10, -0.3 / 20) : 1.0}]
        lappend ifp2 [expr {0.8 + ($p - 0.8) * $g}]
        lappend ifn2 [expr {0.8 + ($n - 0.8) * $g}]
    }
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n)} [list $tc $srcc $ifp2 $ifn2]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 49.9\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\npreroll_ns = 40\nstep_ns = 20"
    close $fh
} -body {
    runpost compression $dir
} -cleanup {
    removeDirectory cp2
} -match glob -result {1 *moved*}

# Mixer: four runs (LO 0, -3, +3 dBm and off) with known gains, tail currents, common modes and
# an LO line 40 dB under the IF line in the 0 dBm run.
set tm [uneven_grid 60e-9 30000]
set gp [tone $tm 2.0e-3 3.5e9 0.0 0.7]
set gn [tone $tm -2.0e-3 3.5e9 0.0 0.7]
# one run: gain (dB, over the 4 mV gp-gn amplitude), tail current (A), common mode (V), LO line (dBc)
proc mixer_raw {path gain iq cm {lo_dbc ""}} {
    global tm gp gn
    set a [expr {4.0e-3 * pow(10, $gain / 20.0)}]
    set ifp [tone $tm [expr {$a / 2.0}] 300e6 0.2 $cm]
    set ifn [tone $tm [expr {-$a / 2.0}] 300e6 0.2 $cm]
    if {$lo_dbc ne ""} {
        set l [expr {$a * pow(10, $lo_dbc / 20.0)}]
        set ifp [add $ifp [tone $tm [expr {$l / 2.0}] 3.2e9 0.4]]
        set ifn [add $ifn [tone $tm [expr {-$l / 2.0}] 3.2e9 0.4]]
    }
    write_raw $path {time v(if_p) v(if_n) v(gp) v(gn) i(vdd) i(l.xmix.xt2.ls1) i(l.xmix.xt2.ls2)} \
        [list $tm $ifp $ifn $gp $gn [const $tm -5e-3] [const $tm [expr {$iq / 2.0}]] [const $tm [expr {-$iq / 2.0}]]]
}
# The run's log, and the core's operating-point listing (the schematic's at tt) unless told not
proc mixer_log {dir sweep {listing 1} {off {}}} {
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\nvdd_v = 1.2\nlo_sweep = $sweep"
    # the LO-off state from the operating point: tail current (mA) and IF common mode (V)
    if {$off ne {}} {
        lassign $off iq_ma cm
        puts $fh "i_quad_off_ma = $iq_ma\nif_cm_off_v = $cm"
    }
    close $fh
    if {$listing} {
        file copy -force [file join $::cases devices mixer_tt_schematic.txt] [file join $dir core_op.txt]
    }
}

# The LO line 40 dB under an IF line of 5.6504 mV (3 dB over the 4 mV gp-gn amplitude) is
# 56.504 uV peak: -90.98 dBm in the 2 kohm IF load (design review D5).
test mixer-1 {gain, LO line in dBc and dBm, RF level, common mode and the spreads over the LO level of a known run} -setup {
    set dir [makeDirectory mx]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_raw [file join $dir tran_m3.raw] 2.7 1.9e-3 1.01
    mixer_raw [file join $dir tran_p3.raw] 3.4 2.1e-3 0.95
    mixer_log $dir 1 1 {1.82 1.02}
} -body {
    lassign [runpost mixer $dir] code out
    list $code [format %.2f [fig $out mix_cg_db]] [format %.3f [fig $out i_quad_ma]] \
        [format %.2f [fig $out lo_if_dbc]] [format %.2f [fig $out lo_if_dbm]] [format %.2f [fig $out rf_gpgn_mv]] \
        [format %.3f [fig $out if_cm_v]] \
        [format %.2f [fig $out mix_lo_spread_db]] [format %.2f [fig $out i_quad_lo_spread_pct]] \
        [fig $out margin_mgs_mv] [fig $out margin_mt_mv] [fig $out vdsat_margin_mv]
} -cleanup {
    removeDirectory mx
} -result {0 3.00 2.000 -40.00 -90.98 4.00 0.950 0.40 9.00 75.4890 91.2710 72.5020}

test mixer-no-listing {a run without the core's operating-point listing gives no figure} -setup {
    set dir [makeDirectory mx5]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_log $dir 0 0
} -body {
    runpost mixer $dir
} -cleanup {
    removeDirectory mx5
} -match glob -result {1 *no such file*core_op.txt*}

test mixer-2 {the spreads pick the worst run whichever LO level it is} -setup {
    set dir [makeDirectory mx2]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_raw [file join $dir tran_m3.raw] 2.5 1.8e-3 1.01
    mixer_raw [file join $dir tran_p3.raw] 3.2 2.02e-3 1.0
    mixer_log $dir 1 1 {1.95 1.02}
} -body {
    lassign [runpost mixer $dir] code out
    list $code [format %.2f [fig $out mix_lo_spread_db]] [format %.2f [fig $out i_quad_lo_spread_pct]] \
        [format %.3f [fig $out if_cm_v]]
} -cleanup {
    removeDirectory mx2
} -result {0 0.50 10.00 1.000}

test mixer-missing-run {a sweep without its +3 dBm run fails} -setup {
    set dir [makeDirectory mx3]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_raw [file join $dir tran_m3.raw] 2.7 1.9e-3 1.01
    mixer_log $dir 1 1 {1.82 1.02}
} -body {
    runpost mixer $dir
} -cleanup {
    removeDirectory mx3
} -match glob -result {1 *tran_p3.raw*}

test mixer-no-off-state {a sweep whose log lacks the LO-off operating point gives no figure} -setup {
    set dir [makeDirectory mx6]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_raw [file join $dir tran_m3.raw] 2.7 1.9e-3 1.01
    mixer_raw [file join $dir tran_p3.raw] 3.4 2.1e-3 0.95
    mixer_log $dir 1
} -body {
    runpost mixer $dir
} -cleanup {
    removeDirectory mx6
} -match glob -result {1 *i_quad_off_ma*}

test mixer-off-state-worst {the LO-off operating point's tail current counts in the spread, and its common mode in the lowest} -setup {
    set dir [makeDirectory mx7]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_raw [file join $dir tran_m3.raw] 2.9 1.98e-3 1.0
    mixer_raw [file join $dir tran_p3.raw] 3.1 2.02e-3 1.0
    mixer_log $dir 1 1 {1.7 0.9}
} -body {
    lassign [runpost mixer $dir] code out
    list $code [format %.2f [fig $out i_quad_lo_spread_pct]] [format %.3f [fig $out if_cm_v]]
} -cleanup {
    removeDirectory mx7
} -result {0 15.00 0.900}

test mixer-no-sweep {with lo_sweep 0 the 0 dBm run alone gives the gain and no spread} -setup {
    set dir [makeDirectory mx4]
    mixer_raw [file join $dir tran.raw] 3.0 2.0e-3 1.0 -40.0
    mixer_log $dir 0
} -body {
    lassign [runpost mixer $dir] code out
    list $code [format %.2f [fig $out mix_cg_db]] [regexp -line {^mix_lo_spread_db} $out]
} -cleanup {
    removeDirectory mx4
} -result {0 3.00 0}

# The power-down bench: en low, no reference runs, so its operating point is not judged by
# check_op (needs_op says no); its log checks alone void a run, and both off currents must be
# there as finite numbers.
proc pdpost {bench case} {
    runpost $bench [file join $::cases post $case]
}

test needs-op-power-down {the power-down bench's operating point is not judged; the frontend's is, the start-up's is not} -body {
    list [::kahsep::bench::needs_op power_down] [::kahsep::bench::needs_op frontend] \
        [::kahsep::bench::needs_op startup] [::kahsep::bench::needs_op reference]
} -result {0 1 0 1}

test power-down-clean {a clean power-down run passes as power_down, and would fail as a bench that judges the reference} -body {
    lassign [pdpost power_down power_down_clean] code out
    lassign [pdpost reference power_down_clean] rcode rout
    list $code $rcode [string match {*no gmr*} $rout]
} -result {0 1 1}

test power-down-fallback {a power-down run whose operating point fell back to a transient fails} -body {
    pdpost power_down power_down_fallback
} -match glob -result {1 *void*Transient op started*}

test power-down-timestep {a power-down run whose transient stopped on a time step too small fails} -body {
    pdpost power_down power_down_timestep
} -match glob -result {1 *void*Timestep too small*}

test power-down-no-ioff {a power-down run that printed no ioff_ua fails} -body {
    pdpost power_down power_down_no_ioff
} -match glob -result {1 *no ioff_ua*}

test power-down-nan {a power-down run whose ioff_ua is nan fails} -body {
    pdpost power_down power_down_nan
} -match glob -result {1 *ioff_ua is not a*number*}

test power-down-no-run {a missing power-down run folder fails} -body {
    pdpost power_down no_such_case
} -match glob -result {1 *no such file*}

cleanupTests
