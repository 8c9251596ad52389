# The chain bench's post (meas/chain.tcl) on synthetic runs with known answers. The main run:
# codes 0 to 7 stepping at the PGA's pins every 62.5 ns (two periods of the 32 MHz clock), each
# with a known gain that settles with a 2 ns time constant after its change, the supply currents
# known, to 500 ns. The off run (the deck's second session): 1 us with en low, the supply's
# current settling within tens of ns, the clock running, the code standing. Each wrong state
# that the post must refuse is one test: a skipped code, a short hold, a line stuck, a weak
# level, gain_now out of step, a gain still moving, the off current still moving, a stopped
# clock, a code moving in the off run, a void log of either run, a logic that took no part and
# the second reference at a wrong operating point. The logs are hand-written in
# tests/cases/chain/; the raw files are written here.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc runchain {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec [info nameofexecutable] [file join $::root meas chain.tcl] 2>@1} out]
    return [list $code $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} {
        return "(no $name)"
    }
    return $v
}

# The synthetic run. Options (dict) change one thing from the clean run:
#   gains    the eight codes' gains, dB
#   changes  the times at which codes 1 to 7 reach the pins
#   codes    the code that stands after each change (default 1 to 7)
#   stuck    a line index (1 to 7) held low throughout
#   weak     {line level}: that line's high level as a share of dvdd
#   now_lag  gain_now shows the code before the one at the pins
#   tau      {code tau}: that code's gain settles with this time constant
#   off_tau  the time constant of vdd's current after en falls
#   tgrid    the time points (default: the coarse grid)
set dvdd 1.2
set vs 6.3246e-4
set tend 500e-9
# Two grids: about 5 ps between points for the runs whose gains are compared, about 20 ps for
# the runs that must be refused (faster to write and to read).
set fine [uneven_grid $tend [expr {int($tend / 5e-12)}]]
set coarse [uneven_grid $tend [expr {int($tend / 20e-12)}]]
proc synth {dir opts} {
    global dvdd vs tend fine coarse
    set tgrid $coarse
    set gains {0 3 6 9 12 15 18 21}
    set changes {}
    for {set k 1} {$k < 8} {incr k} {
        lappend changes [expr {$k * 62.5e-9 + 2e-9}]
    }
    set codes {1 2 3 4 5 6 7}
    set stuck 0
    set weak {0 1.0}
    set now_lag 0
    set tau {-1 2e-9}
    dict with opts {}
    set w [expr {2.0 * acos(-1.0)}]
    set edge 50e-12
    set cols {}
    foreach name {t src outp outn ivdd idvdd g1 g2 g3 g4 g5 g6 g7 n2 n1 n0} {
        set c($name) {}
    }
    # Precompute, per change, the code before and after.
    set before 0
    set seq {}
    foreach e $changes k $codes {
        lappend seq [list $e $before $k]
        set before $k
    }
    foreach x $tgrid {
        # The code at the pins and the last change before x.
        set code 0
        set prev 0
        set since -1
        foreach s $seq {
            lassign $s e b a
            if {$x >= $e} {
                set code $a
                set prev $b
                set since $e
            }
        }
        # Lines: g_i high for i <= code, ramped over a 50 ps edge after their change; before
        # 2 ns the logic is unreset (half of dvdd).
        for {set i 1} {$i <= 7} {incr i} {
            if {$x < 2e-9} {
                set v [expr {0.55 * $dvdd}]
            } else {
                set hi [expr {$i <= $code}]
                set was [expr {$i <= $prev}]
                set v [expr {$hi * $dvdd}]
                if {$since >= 0 && $hi != $was && $x - $since < $edge} {
                    set f [expr {($x - $since) / $edge}]
                    set v [expr {$dvdd * ($was + ($hi - $was) * $f)}]
                }
                if {$i == $stuck} {
                    set v 0.0
                }
                if {$i == [lindex $weak 0] && $v > $dvdd / 2.0} {
                    set v [expr {$v * [lindex $weak 1]}]
                }
            }
            lappend c(g$i) $v
        }
        set ncode [expr {$now_lag ? $prev : $code}]
        if {$x < 2e-9} {
            set nb [list 0.6 0.6 0.6]
        } else {
            set nb [list [expr {(($ncode >> 2) & 1) * $dvdd}] [expr {(($ncode >> 1) & 1) * $dvdd}] [expr {($ncode & 1) * $dvdd}]]
        }
        lappend c(n2) [lindex $nb 0]
        lappend c(n1) [lindex $nb 1]
        lappend c(n0) [lindex $nb 2]
        lappend c(src) [expr {$vs * cos($w * 3.5e9 * $x)}]
        # Out: the code's gain, reached from the one before with its time constant.
        set g1 [lindex $gains $code]
        set a1 [expr {$vs / 2.0 * pow(10, $g1 / 20.0)}]
        if {$since >= 0} {
            set a0 [expr {$vs / 2.0 * pow(10, [lindex $gains $prev] / 20.0)}]
            set tc [expr {[lindex $tau 0] == $code ? [lindex $tau 1] : 2e-9}]
            set a [expr {$a1 + ($a0 - $a1) * exp(-($x - $since) / $tc)}]
        } else {
            set a $a1
        }
        lappend c(outp) [expr {0.6 + $a / 2.0 * cos($w * 300e6 * $x + 0.4)}]
        lappend c(outn) [expr {0.6 - $a / 2.0 * cos($w * 300e6 * $x + 0.4)}]
        # Currents into the sources' positive nodes: the supplies' are negative.
        lappend c(ivdd) -15e-3
        lappend c(idvdd) -2e-9
        lappend c(t) $x
    }
    write_raw [file join $dir tran.raw] \
        {time v(src) v(out_p) v(out_n) i(vdd) i(vdvdd) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(gain_now2) v(gain_now1) v(gain_now0)} \
        [list $c(t) $c(src) $c(outp) $c(outn) $c(ivdd) $c(idvdd) $c(g1) $c(g2) $c(g3) $c(g4) $c(g5) $c(g6) $c(g7) $c(n2) $c(n1) $c(n0)]
}

# The off run, 1 us on a grid of about 50 ps: vdd's current falls from 100 uA to 0.3 uA with
# the time constant off_tau (default 20 ns), dvdd's is 2 nA, the clock runs (until
# clock_stops), the code steps 0 to 7 as in the main run (from 66 ns to 440 ns) and then stands,
# or g7 toggles every 100 ns from 500 ns (g7_toggles). tend: the run's length.
proc synth_off {dir opts} {
    global dvdd
    set off_tau 20e-9
    set clock_stops 1.0
    set g7_toggles 0
    set tend 1e-6
    dict with opts {}
    set t [uneven_grid $tend [expr {int($tend / 50e-12)}]]
    foreach name {iv id ck g1 g2 g3 g4 g5 g6 g7} {
        set c($name) {}
    }
    foreach x $t {
        lappend c(iv) [expr {-(0.3e-6 + 100e-6 * exp(-$x / $off_tau))}]
        lappend c(id) -2e-9
        if {$x >= $clock_stops} {
            set ck 0.0
        } else {
            set ph [expr {fmod($x + 15.625e-9, 31.25e-9)}]
            set ck [expr {$ph < 15.625e-9 ? $dvdd : 0.0}]
        }
        lappend c(ck) $ck
        set code [expr {max(0, min(7, int(($x - 4e-9) / 62.5e-9)))}]
        for {set i 1} {$i <= 7} {incr i} {
            set v [expr {$i <= $code ? $dvdd : 0.0}]
            if {$i == 7 && $g7_toggles && $x >= 500e-9 && int(($x - 500e-9) / 100e-9) % 2 == 1} {
                set v 0.0
            }
            lappend c(g$i) $v
        }
    }
    write_raw [file join $dir off.raw] \
        {time i(vdd) i(vdvdd) v(clk) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)} \
        [list $t $c(iv) $c(id) $c(ck) $c(g1) $c(g2) $c(g3) $c(g4) $c(g5) $c(g6) $c(g7)]
}
# The main run's log, and the off run's (default: a clean one).
proc withlog {dir name {off off_clean}} {
    file copy -force [file join $::cases chain $name.log] [file join $dir run.log]
    file copy -force [file join $::cases chain $off.log] [file join $dir off.log]
}
# A run folder with the clean run's raw files, written once.
proc clean_copy {dir} {
    foreach f {tran.raw off.raw} {
        file copy -force [file join $::clean $f] [file join $dir $f]
    }
}

# One clean run serves several tests.
set clean [makeDirectory chain_clean]
synth $clean [list tgrid $fine]
synth_off $clean {}
withlog $clean clean
lassign [runchain $clean] ccode cout

# The gains within 0.02 dB: the straight lines between the grid's points (about 5 ps apart)
# read the 3.5 GHz source about 0.01 dB low, the same in every window, so the steps are exact.
test chain-clean {a clean run: each code's gain, the steps, the holds, the power and the off currents} -body {
    set err 0.0
    for {set k 0} {$k < 8} {incr k} {
        set err [expr {max($err, abs([fig $cout gain_${k}_db] - 3.0 * $k))}]
    }
    list $ccode [expr {$err < 0.02}] [format %.3f [fig $cout step_min_db]] [format %.2f [fig $cout hold_3_ns]] \
        [format %.1f [fig $cout hold_0_ns]] [format %.1f [fig $cout hold_7_ns]] [format %.3f [fig $cout power_mw]] \
        [format %.3f [fig $cout power_vdd_mw]] [format %.4f [fig $cout power_dvdd_uw]] \
        [format %.3f [fig $cout ioff_vdd_ua]] [format %.4f [fig $cout ioff_dvdd_ua]]
} -result {0 1 3.000 62.50 62.5 60.5 18.000 18.000 0.0024 0.300 0.0020}

test chain-off-code {the off run's idle code is printed} -body {
    fig $cout off_code
} -result 7

test chain-clean-steps {every step printed, each 3 dB} -body {
    set s {}
    for {set k 1} {$k < 8} {incr k} {
        lappend s [format %.3f [fig $cout step_${k}_db]]
    }
    set s
} -result {3.000 3.000 3.000 3.000 3.000 3.000 3.000}

test chain-settle {each code's settle figure is printed, and the worst of them as settle_db} -body {
    list [expr {[fig $cout settle_db] < 0.005}] [expr {[fig $cout settle_5_db] <= [fig $cout settle_db]}]
} -result {1 1}

test chain-falling-step {a gain that falls from code 3 to 4 prints a negative step; the row judges it} -setup {
    set dir [makeDirectory chain_fall]
    synth $dir [list gains {0 3 6 9 8.5 15 18 21} tgrid $fine]
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    lassign [runchain $dir] code out
    list $code [format %.2f [fig $out step_4_db]] [format %.2f [fig $out step_min_db]]
} -cleanup {
    removeDirectory chain_fall
} -result {0 -0.50 -0.50}

test chain-skipped {a code skipped (2 to 4) gives no figure} -setup {
    set dir [makeDirectory chain_skip]
    synth $dir {codes {1 2 4 4 5 6 7} changes {64.5e-9 127e-9 189.5e-9 189.6e-9 314.5e-9 377e-9 439.5e-9}}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_skip
} -match glob -result {1 *not the codes*}

test chain-short-hold {a code held one clock period (31.25 ns) gives no figure} -setup {
    set dir [makeDirectory chain_short]
    synth $dir {changes {64.5e-9 127e-9 189.5e-9 252e-9 283.25e-9 377e-9 439.5e-9}}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_short
} -match glob -result {1 *code 4 stood 31.2? ns, under 40 ns*}

test chain-stuck {a line stuck low (g3) leaves no thermometer code from code 3 on} -setup {
    set dir [makeDirectory chain_stuck]
    synth $dir {stuck 3}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_stuck
} -match glob -result {1 *no thermometer code from*}

test chain-weak {a g line that reaches only 80% of dvdd is no logic level} -setup {
    set dir [makeDirectory chain_weak]
    synth $dir {weak {5 0.8}}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_weak
} -match glob -result {1 *v(xdut.g5) is at 0.9600 V*high rail*}

test chain-now-lag {gain_now one code behind the pins gives no figure} -setup {
    set dir [makeDirectory chain_lag]
    synth $dir {now_lag 1}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_lag
} -match glob -result {1 *gain_now at code 1*}

test chain-unsettled {a code whose gain moves with a 25 ns time constant has not settled} -setup {
    set dir [makeDirectory chain_slow]
    synth $dir {tau {6 25e-9}}
    file copy -force [file join $clean off.raw] [file join $dir off.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_slow
} -match glob -result {1 *code 6*not settled*}

test chain-off-moving {an off current still falling (time constant 300 ns) gives no figure} -setup {
    set dir [makeDirectory chain_off]
    file copy -force [file join $clean tran.raw] [file join $dir tran.raw]
    synth_off $dir {off_tau 300e-9}
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_off
} -match glob -result {1 *vdd's off current still moves*}

test chain-clock-stopped {a clock that stops in the off run fails it} -setup {
    set dir [makeDirectory chain_clk]
    file copy -force [file join $clean tran.raw] [file join $dir tran.raw]
    synth_off $dir {clock_stops 500e-9}
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_clk
} -match glob -result {1 *clock does not run*}

test chain-off-code-moves {a g line toggling in the off windows: the logic is not idle} -setup {
    set dir [makeDirectory chain_toggle]
    file copy -force [file join $clean tran.raw] [file join $dir tran.raw]
    synth_off $dir {g7_toggles 1}
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_toggle
} -match glob -result {1 *do not hold one code through the off windows (read: 6, 7;*}

test chain-off-short {an off run of 300 ns has no two 200 ns windows} -setup {
    set dir [makeDirectory chain_offshort]
    file copy -force [file join $clean tran.raw] [file join $dir tran.raw]
    synth_off $dir {tend 300e-9}
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_offshort
} -match glob -result {1 *off run ends at 300.00 ns*}

test chain-off-void {an off run whose operating point fell back to a transient gives no figure} -setup {
    set dir [makeDirectory chain_offvoid]
    clean_copy $dir
    withlog $dir clean off_fallback
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_offvoid
} -match glob -result {1 *the off run is void*Transient op started*}

test chain-no-off {a run whose off run wrote no off.raw gives no figure} -setup {
    set dir [makeDirectory chain_nooff]
    file copy -force [file join $clean tran.raw] [file join $dir tran.raw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_nooff
} -match glob -result {1 *no such file*off.raw*}

test chain-fallback {a run whose operating point fell back to a transient gives no figure} -setup {
    set dir [makeDirectory chain_fb]
    clean_copy $dir
    withlog $dir fallback
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_fb
} -match glob -result {1 *the run is void*Transient op started*}

test chain-cosim-void {a run in which the logic took no part (its compiled file missing) gives no figure} -setup {
    set dir [makeDirectory chain_cosim]
    clean_copy $dir
    withlog $dir cosim_missing
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_cosim
} -match glob -result {1 *void*Unable to open input file*mismatched XSPICE/co-simulator input counts*}

test chain-pga-reference {the PGA's reference at a partial current (gm*R 1.52) gives no figure} -setup {
    set dir [makeDirectory chain_ref]
    clean_copy $dir
    withlog $dir pga_partial
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_ref
} -match glob -result {1 *pga_gmr = 1.52 is outside*}

test chain-no-raw {a run that wrote no tran.raw gives no figure} -setup {
    set dir [makeDirectory chain_noraw]
    withlog $dir clean
} -body {
    runchain $dir
} -cleanup {
    removeDirectory chain_noraw
} -match glob -result {1 *no such file*}

removeDirectory chain_clean
cleanupTests
