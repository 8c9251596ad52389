# Known-answer cases for the six slips of the measurement code that its first suite let through
# (Kahsep design review of the first cut, C7): each case has a known answer that the slip would
# change, or a run that the slip would let through.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc runpost {bench dir} {
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_TEMP) 27
    set code [catch {exec [info nameofexecutable] [file join $::root meas post.tcl] $bench 2>@1} out]
    return [list $code $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} {
        return "(no $name)"
    }
    return $v
}
proc writelog {dir text} {
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.7783\nota_mv = -5.1\nistart_ua = 1.4e-05\n$text"
    close $fh
}
set w [expr {2.0 * acos(-1.0)}]
set t [uneven_grid 60e-9 30000]

# 1. The mixer bench's scale: gp-gn of 4 mV amplitude and an IF of 4 mV * 10^(3/20) is a
# 3.00 dB mixer (a slip in the reference's scale read 9.02).
test slip-mixer-scale {a 3.00 dB mixer reads 3.00 dB} -setup {
    set dir [makeDirectory mx]
    set a 4e-3
    set b [expr {$a * pow(10, 3.0 / 20)}]
    set gp {}; set gn {}; set ifp {}; set ifn {}
    foreach x $t {
        lappend gp [expr {0.6 + $a / 2 * sin($w * 3.5e9 * $x)}]
        lappend gn [expr {0.6 - $a / 2 * sin($w * 3.5e9 * $x)}]
        lappend ifp [expr {1.0 + $b / 2 * cos($w * 300e6 * $x + 0.4)}]
        lappend ifn [expr {1.0 - $b / 2 * cos($w * 300e6 * $x + 0.4)}]
    }
    write_raw [file join $dir tran.raw] {time v(if_p) v(if_n) v(gp) v(gn) i(vdd) i(l.xmix.xt2.ls1) i(l.xmix.xt2.ls2)} \
        [list $t $ifp $ifn $gp $gn [const $t -5e-3] [const $t 1e-3] [const $t -1e-3]]
    writelog $dir "vdd_v = 1.2\nlo_sweep = 0"
    # the core's operating-point listing, which the mixer's post reads too (the schematic's, tt)
    file copy [file join $::cases devices mixer_tt_schematic.txt] [file join $dir core_op.txt]
} -body {
    lassign [runpost mixer $dir] code out
    list $code [format %.2f [fig $out mix_cg_db]]
} -cleanup {
    removeDirectory mx
} -result {0 3.00}

# 2. The frontend's gain is the last window's: the IF steps up at each window edge, 17.65,
# 17.97, 18.034 and 18.0468 dB (settled: 0.0032 dB to go); the first window would read 17.65,
# the third 18.034. The run's last point is a rounding short of 60 ns (float rounding either
# way is case 8), and the gain is held within 0.003 dB (it reads 1.6 mdB high on this grid, whose
# straight lines cut the 3.5 GHz source's peaks), under the 12.8 mdB between the last two
# windows: with 3.6 mdB between them and
# a tolerance of 5 mdB, a slip that dropped the last whole window passed (Kahsep design review,
# D7).
test slip-frontend-last-window {the frontend's gain is its last window's, 18.0468 dB within 0.003 dB, not the third's 18.034 nor the first's 17.65} -setup {
    set dir [makeDirectory fl]
    set vs 6.3246e-3
    set src {}; set ifp {}; set ifn {}
    set t [lreplace $t end end [expr {60e-9 * (1 - 4e-16)}]]
    foreach x $t {
        set k [expr {$x < 20e-9 ? 0 : min(int(($x - 20e-9) / 10e-9), 3)}]
        set g [expr {18.05 - 0.4 * pow(0.2, $k)}]
        set a [expr {$vs / 2 * pow(10, $g / 20) / 2}]
        lappend src [expr {$vs * sin($w * 3.5e9 * $x)}]
        lappend ifp [expr {0.8 + $a * cos($w * 300e6 * $x)}]
        lappend ifn [expr {0.8 - $a * cos($w * 300e6 * $x)}]
    }
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n) i(vdd) i(l.xdut.xmix.xt2.ls1) i(l.xdut.xmix.xt2.ls2)} \
        [list $t $src $ifp $ifn [const $t -12e-3] [const $t 1e-3] [const $t -1e-3]]
    writelog $dir "vdd_v = 1.2"
} -body {
    lassign [runpost frontend $dir] code out
    list $code [expr {abs([fig $out cg_db] - 18.0468) < 0.003}]
} -cleanup {
    removeDirectory fl
    set t [uneven_grid 60e-9 30000]
} -result {0 1}

# 3. An unsettled pre-roll: the compression bench's -45 dBm gain still rising, with about
# 0.2 dB to go at 40 ns, gives no figure (a slip that took the pre-roll as settled read IP1dB
# 0.36 dB optimistic).
test slip-preroll-unsettled {a pre-roll whose gain is still rising gives no IP1dB} -setup {
    set dir [makeDirectory pr]
    set tc [uneven_grid 220e-9 55000]
    set levels {-36 -33 -30 -27 -24 -21 -18 -15 -45}
    set src {}; set ifp {}; set ifn {}
    foreach x $tc {
        set p [expr {$x < 40e-9 ? -45 : [lindex $levels [expr {min(int(($x - 40e-9) / 20e-9), 8)}]]}]
        set v [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10, $p / 10.0))}]
        set grow [expr {$x < 40e-9 ? 1.0 - 0.09 * pow(0.5, ($x - 10e-9) / 10e-9) : 1.0}]
        set a [expr {$v / 2 * pow(10, 18.0 / 20) / 2 * $grow}]
        lappend src [expr {$v * cos($w * 3.5e9 * $x)}]
        lappend ifp [expr {0.8 + $a * cos($w * 300e6 * $x)}]
        lappend ifn [expr {0.8 - $a * cos($w * 300e6 * $x)}]
    }
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n)} [list $tc $src $ifp $ifn]
    writelog $dir "preroll_ns = 40\nstep_ns = 20"
} -body {
    runpost compression $dir
} -cleanup {
    removeDirectory pr
} -match glob -result {1 *pre-roll gain not settled*}

# 4. Purity sees a line at 1 GHz, the top of its band: 15 dB under the IF line reads 15.0 dB
# (a slip that stopped the band short read 185.8 dB).
test slip-purity-1ghz {a line at 1 GHz, 15 dB under the IF, reads 15.0 dB of purity} -body {
    set x [add [tone $t 0.02 300e6 0.0] [tone $t [expr {0.02 * pow(10, -15.0 / 20)}] 1e9 0.7]]
    format %.1f [::kahsep::fig::purity_db $t $x 300e6 100e6 1e9 50e-9 10e-9]
} -result {15.0}

# 5. Windows alternating in sign: a gain that swings back and forth by as much or more each
# window is not settling, and settle refuses it (a slip that tested r rather than |r| passed it).
test slip-settle-alternating {windows alternating in sign with a swing that does not shrink are refused} -body {
    list [catch {::kahsep::fig::settle {18.00 18.03 17.99}} m1] [string match {*not settling*} $m1] \
         [catch {::kahsep::fig::settle {18.00 17.96 18.04}} m2] [string match {*not settling*} $m2]
} -result {1 1 1 1}

test slip-settle-alternating-decay {a swing that halves each window is a converging series: 0.0167 dB to go} -body {
    format %.4f [::kahsep::fig::settle {18.00 18.10 18.05}]
} -result {0.0167}

# 6. A start-up run with no injector figure must fail: covered by post.test,
# post-startup-no-injector (a hand-written start-up log without final_istart_ua).

# Known-answer cases for the four slips of the measurement and datasheet code that passed the
# suite in the review of the drawn core (Kahsep design review, D7), and for the settle floor's.

# 7. The DFT window's start interpolated: a ramp x = t on a coarse grid (points at 0, 1, 2 and
# 3 s), window 0.5 to 2.5 s. Straight lines between the points are the ramp itself, so its mean
# over the window is 1.5 exactly. A start taken at the segment's first point (x = 0 at 0.5 s)
# reads 1.375; one integrated from the segment's first time (0 s) reads 1.5625.
test slip-dft-window-start {the mean of a ramp from 0 to 3 over the window 0.5 to 2.5 s on a grid of 1 s is 1.5, not 1.375} -body {
    list [format %.6f [::kahsep::fig::mean {0.0 1.0 2.0 3.0} {0.0 1.0 2.0 3.0} 0.5 2.0]] \
        [format %.6f [::kahsep::fig::mean {0.0 1.0 2.0 3.0} {3.0 2.0 1.0 0.0} 0.5 2.0]]
} -result {1.500000 1.500000}

# 8. The frontend's last whole window counted: a run of 60 ns has four whole windows after the
# 20 ns settle (20, 30, 40 and 50 ns), whether its end time is a rounding under or over 60 ns
# ((60 - 20)/10 is 3.9999999999999996 in doubles, so a floor with no tolerance drops the last
# window, as in case 2); a run of 59.5 ns has three (a tolerance as wide as the half window
# would count a fourth that is not whole).
test slip-frontend-windows-rounding {four whole windows in 60 ns after the 20 ns settle, the end a rounding under, at or over 60 ns} -body {
    lmap tend [list [expr {60e-9 * (1 - 4e-16)}] 60e-9 [expr {60e-9 * (1 + 4e-16)}]] {
        lmap t0 [::kahsep::bench::windows $tend] {format %.1f [expr {$t0 * 1e9}]}
    }
} -result {{20.0 30.0 40.0 50.0} {20.0 30.0 40.0 50.0} {20.0 30.0 40.0 50.0}}

test slip-frontend-windows-partial {a run of 59.5 ns has three whole windows, not four} -body {
    lmap t0 [::kahsep::bench::windows 59.5e-9] {format %.1f [expr {$t0 * 1e9}]}
} -result {20.0 30.0 40.0}

# 9. A binary complex raw file read with its real and imaginary parts in order: ngspice writes
# each vector of a point as the real part, then the imaginary part. tests/cases/raw/
# ok_complex_binary.bin (written by tests/cases/make_cases.tcl) holds the values of
# ok_complex_ascii.txt, and both read the same: a swapped reader gives {-0.25 0.5} for
# {0.5 -0.25}.
test slip-raw-complex-binary {a binary complex raw file reads {re im} in order, the same as its text form} -body {
    set b [::kahsep::raw::read_plot [file join $::cases raw ok_complex_binary.bin]]
    set a [::kahsep::raw::read_plot [file join $::cases raw ok_complex_ascii.txt]]
    set same 1
    foreach pb [::kahsep::raw::vec $b v(out)] pa [::kahsep::raw::vec $a v(out)] {
        foreach x $pb y $pa {
            if {$x != $y} {
                set same 0
            }
        }
    }
    list [dict get $b complex] [::kahsep::raw::vec $b frequency] [::kahsep::raw::vec $b v(out)] $same
} -result {1 {{1000000000.0 0.0} {2000000000.0 0.0}} {{0.5 -0.25} {0.25 -0.5}} 1}

# 10. A layout with no parasitics key is simulated as its schematic (signoff's kind models), and
# the datasheet says "schematic": covered by datasheet.test, ds-sources-layout-no-parasitics.

# 11. The settle floor's "both moves under it" (&&) turned to "either" (||): covered by
# figures.test, settle-one-under (one move under the floor, both ways round: 18.0, 18.04,
# 18.0405 reads 6.33 udB to go and 18.0, 18.0005, 18.04 is refused) and settle-drift-starting.

cleanupTests
