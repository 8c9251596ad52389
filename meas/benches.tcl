# Kahsep measurement code: what `post` checks and prints for each bench.

namespace eval ::kahsep::bench {}

# Bench-specific work after the log checks; figs holds what the deck printed.
proc ::kahsep::bench::run {bench dir figs} {
    switch -- $bench {
        reference - lna - enable - supply - op {
            # Log and reference-current checks only (done by the caller); the deck prints
            # its own figures.
        }
        power_down {
            ::kahsep::bench::power_down $figs
        }
        startup {
            ::kahsep::bench::startup $figs
        }
        frontend {
            ::kahsep::bench::frontend $dir $figs
        }
        mixer {
            ::kahsep::bench::mixer $dir $figs
        }
        compression {
            ::kahsep::bench::compression $dir $figs
        }
        iip3 {
            ::kahsep::bench::iip3 $dir $figs
        }
        cascade_nf {
            ::kahsep::bench::cascade_nf $dir $figs
        }
        default {
            error "post: unknown bench '$bench'"
        }
    }
}

# Whether a bench's operating point holds the reference, so that it is judged (check_op).
# The start-up bench judges its final state instead (startup below). The power-down bench holds
# en low: no reference runs, and its log checks alone judge the run (power_down below).
proc ::kahsep::bench::needs_op {bench} {
    return [expr {$bench ni {startup power_down}}]
}

# power_down: the whole circuit with en low. The deck prints its own figures, ioff_ua (the
# supply's current over the transient's last microsecond) and ioff_op_ua (at the operating
# point); the caller's log checks void a fallback, failed or erroneous operating point. Both
# figures must be there, as finite numbers: a NaN or an infinity is no off current.
proc ::kahsep::bench::power_down {figs} {
    need $figs {ioff_ua ioff_op_ua}
    foreach name {ioff_ua ioff_op_ua} {
        set v [dict get $figs $name]
        if {[string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "power_down: $name is not a finite number: '$v'"
        }
    }
}

# startup: the deck prints settle_us (when the reference current last entered +-2% of its
# value at the end of the run), run_us (the run's length) and the reference's state at the end:
# final_gmr, final_ota_mv and final_istart_ua, the figures of check_op. startup_us is settle_us
# only for a reference that has started: a right operating point at the end, judged as every
# other bench's is (design review R5 and C2). Otherwise the reference has not started within
# the run, and startup_us is the run's length: a lower bound that fails the row, never a
# start-up time read off a dead, latched or still-injecting reference.
proc ::kahsep::bench::startup {figs} {
    need $figs {settle_us run_us final_gmr final_ota_mv final_istart_ua}
    if {[catch {::kahsep::fig::check_op $figs final_} why]} {
        puts "startup: not started within the run: $why; startup_us is the run's length"
        puts [format "startup_us = %.4f" [dict get $figs run_us]]
    } else {
        puts [format "startup_us = %.4f" [dict get $figs settle_us]]
    }
}

# Shared by the transient benches: the deck wrote tran.raw into the run folder.
namespace eval ::kahsep::bench {
    # Tones of the bench conventions: coherent on 10 ns.
    variable f_rf 3.5e9
    variable f_if 300e6
    variable f_lo 3.2e9
    variable window 10e-9
    # Transients settle at least 20 ns before the first window that counts.
    variable settle_time 20e-9
    # The IF load of the bench conventions, the next stage's input: 2 kohm of rppd across if_p and
    # if_n (and 200 fF from each to vss, which takes no power). lo_if_dbm is a line's power in it.
    variable if_load_ohm 2000.0
    # The RF source's resistance, for its available power Vs^2 / (8 R).
    variable rf_source_ohm 50.0
    # A figure that would still move by more than this is not settled: no figure. A tenth of it
    # is settle's noise floor (::kahsep::fig::settle_floor_db, meas/figures.tcl).
    variable settle_max_db 0.05
}

proc ::kahsep::bench::tran {dir} {
    return [::kahsep::raw::read_plot [file join $dir tran.raw] "*transient*"]
}

# Windows [t, t + 10 ns] from the settle time to the end of the run, whole windows only.
proc ::kahsep::bench::windows {tend} {
    variable window
    variable settle_time
    set n [expr {int(floor(($tend - $settle_time) / $window + 1e-6))}]
    if {$n < 3} {
        error "the run ends at $tend s: [expr {max($n, 0)}] whole windows after the settle time, three needed"
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {$settle_time + $i * $window}]
    }
    return $out
}

proc ::kahsep::bench::need {figs names} {
    foreach name $names {
        if {![dict exists $figs $name]} {
            error "the run printed no $name"
        }
    }
}

# The gain in each whole window after the settle time: the IF's differential amplitude at f_if
# over half of (scale times the amplitude of ref at f_rf). Returns {gains last-window-start}.
proc ::kahsep::bench::gain_windows {t ref scale ifp ifn} {
    variable f_rf
    variable f_if
    variable window
    set cgs {}
    set last {}
    foreach t0 [windows [lindex $t end]] {
        set a [expr {$scale * [::kahsep::dft::amplitude $t $ref $f_rf $t0 $window]}]
        lappend cgs [::kahsep::fig::cg_db $t $ifp $ifn $f_if $t0 $window $a]
        set last $t0
    }
    return [list $cgs $last]
}

# Print settle_db of a list of window gains, and fail a gain that has not settled.
proc ::kahsep::bench::settled {what cgs} {
    variable settle_max_db
    set settle [::kahsep::fig::settle $cgs]
    puts [format "settle_db = %.4f" $settle]
    if {$settle > $settle_max_db} {
        error "$what: gain not settled: $settle dB still to move (limit $settle_max_db dB)"
    }
}

# frontend: cg_db, settle_db, if_purity_db, lo_if_dbc, lo_if_dbm, rf_dbm, power_mw, i_quad_ma,
# if_cm_v from tran.raw, which holds time, v(src) (the RF source's EMF), v(if_p), v(if_n), i(vdd)
# and the currents of T2's two secondary halves (see tail_current). The deck prints vdd_v. All
# from the last whole window.
#   lo_if_dbc  the LO's 3.2 GHz line of the differential IF over its 300 MHz line (design review
#              C9): a ratio, which moves with the RF level
#   lo_if_dbm  the same 3.2 GHz line as a power: its peak amplitude Vpk in v(if_p) - v(if_n),
#              in the 2 kohm IF load (if_load_ohm), Vpk^2 / (2 * 2 kohm), in dBm; taken at the
#              bench's RF of -40 dBm available (design review D5: the leak's own size)
#   rf_dbm     the RF source's available power, Vs^2 / (8 * 50 ohm) from the 3.5 GHz line of its
#              EMF v(src): the level at which the other figures are taken (-40 dBm in the deck)
proc ::kahsep::bench::frontend {dir figs} {
    variable f_rf
    variable f_if
    variable f_lo
    variable window
    variable if_load_ohm
    variable rf_source_ohm
    need $figs {vdd_v}
    set plot [tran $dir]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    lassign [gain_windows $t $src 1.0 $ifp $ifn] cgs last
    settled frontend $cgs
    puts [format "cg_db = %.4f" [lindex $cgs end]]
    set ifd [::kahsep::fig::diff $ifp $ifn]
    puts [format "if_purity_db = %.3f" [::kahsep::fig::purity_db $t $ifd $f_if 100e6 1e9 $last $window]]
    puts [format "lo_if_dbc = %.3f" [::kahsep::fig::line_dbc $t $ifd $f_lo $f_if $last $window]]
    puts [format "lo_if_dbm = %.3f" [::kahsep::fig::line_dbm $t $ifd $f_lo $last $window $if_load_ohm]]
    set vs [::kahsep::dft::amplitude $t $src $f_rf $last $window]
    puts [format "rf_dbm = %.3f" [expr {10.0 * log10($vs * $vs / (8.0 * $rf_source_ohm) / 1e-3)}]]
    set idd [::kahsep::fig::mean $t [::kahsep::raw::vec $plot i(vdd)] $last $window]
    # ngspice's source current flows into the source's positive node: the supply's is negative.
    puts [format "power_mw = %.4f" [expr {-1e3 * [dict get $figs vdd_v] * $idd}]]
    puts [format "i_quad_ma = %.4f" [expr {1e3 * [tail_current $plot $t $last $window]}]]
    set cm [expr {([::kahsep::fig::mean $t $ifp $last $window] + [::kahsep::fig::mean $t $ifn $last $window]) / 2.0}]
    puts [format "if_cm_v = %.4f" $cm]
}

# The quad's tail current (A, mean over a window): the two halves of T2's secondary carry the
# quad's whole DC current to the centre tap. In spice/coils.spice's xfmr_ct, LS1 runs from the
# end s1 to the tap and LS2 from the tap to the end s2, so the current into the tap is
# i(LS1) - i(LS2).
proc ::kahsep::bench::tail_current {plot t t0 T} {
    set found {}
    foreach half {ls1 ls2} {
        set names {}
        foreach name [dict get $plot names] {
            if {[string match -nocase "i(*xt2.$half)" $name]} {
                lappend names $name
            }
        }
        if {[llength $names] != 1} {
            error "tran.raw holds [llength $names] currents of T2's secondary half $half, one needed (has: [dict get $plot names])"
        }
        lappend found [::kahsep::fig::mean $t [::kahsep::raw::vec $plot [lindex $names 0]] $t0 $T]
    }
    lassign $found i1 i2
    return [expr {$i1 - $i2}]
}

# mixer: the mixer alone, driven at gp/gn. The deck printed lo_sweep and wrote tran.raw (LO at
# 0 dBm) and, when lo_sweep is 1, tran_m3.raw and tran_p3.raw (LO -3 and +3 dBm; design review
# R1); the LO-off state is the operating point's, whose i_quad_off_ma and if_cm_off_v it printed. Prints, from the 0 dBm run: mix_cg_db (IF differential at 300 MHz over
# gp-gn differential at 3.5 GHz), i_quad_ma, lo_if_dbc (the 3.2 GHz line of the differential IF
# over its 300 MHz line, same window; review C9), lo_if_dbm (that 3.2 GHz line as a power in the
# 2 kohm IF load, Vpk^2 / (2 * 2 kohm), in dBm, as the frontend's; review D5) and rf_gpgn_mv
# (the 3.5 GHz amplitude of gp - gn, mV: the RF level at which lo_if_dbm is taken; the deck's
# sources give 4 mV of differential EMF, 2 mV a side behind 25 ohm each, -44 dBm available from
# that 50 ohm differential source, and gp - gn is 3.87 mV at tt under the gates' load, about
# 14 dB under what the LNA gives the mixer in the frontend bench at -40 dBm); from every
# run: settle_db (the least settled gain) and if_cm_v (the lowest IF common mode); with the
# sweep: mix_lo_spread_db (the gain at -3 or +3 dBm furthest from the 0 dBm gain) and
# i_quad_lo_spread_pct (the tail current at -3, +3 dBm or off furthest from its 0 dBm value, in
# percent of it).
proc ::kahsep::bench::mixer {dir figs} {
    need $figs {lo_sweep}
    mixer_margins $dir
    set sweep [dict get $figs lo_sweep]
    if {![string is double -strict $sweep]} {
        error "mixer: lo_sweep is not a number: '$sweep'"
    }
    set r0 [mixer_run $dir tran.raw 1]
    set cgs [list [dict get $r0 cg]]
    set settles [list [dict get $r0 settle]]
    set cms [list [dict get $r0 cm]]
    if {$sweep > 0.5} {
        set dcg {}
        set diq {}
        foreach file {tran_m3.raw tran_p3.raw} {
            set r [mixer_run $dir $file 1]
            lappend dcg [expr {abs([dict get $r cg] - [dict get $r0 cg])}]
            lappend settles [dict get $r settle]
            lappend diq [expr {100.0 * abs([dict get $r iq] / [dict get $r0 iq] - 1.0)}]
            lappend cms [dict get $r cm]
        }
        # LO off: the operating point (both LO legs at 0 V) is that state; the deck printed its
        # tail current (mA) and IF common mode (V)
        need $figs {i_quad_off_ma if_cm_off_v}
        foreach name {i_quad_off_ma if_cm_off_v} {
            if {![string is double -strict [dict get $figs $name]]} {
                error "mixer: $name is not a number: '[dict get $figs $name]'"
            }
        }
        set iq_off [expr {[dict get $figs i_quad_off_ma] * 1e-3}]
        lappend diq [expr {100.0 * abs($iq_off / [dict get $r0 iq] - 1.0)}]
        lappend cms [dict get $figs if_cm_off_v]
    }
    lassign [::kahsep::fig::worst $settles max] settle
    puts [format "settle_db = %.4f" $settle]
    puts [format "mix_cg_db = %.4f" [dict get $r0 cg]]
    puts [format "i_quad_ma = %.4f" [expr {1e3 * [dict get $r0 iq]}]]
    puts [format "lo_if_dbc = %.2f" [dict get $r0 lo_dbc]]
    puts [format "lo_if_dbm = %.2f" [dict get $r0 lo_dbm]]
    puts [format "rf_gpgn_mv = %.4f" [expr {1e3 * [dict get $r0 rf]}]]
    lassign [::kahsep::fig::worst $cms min] cm
    puts [format "if_cm_v = %.4f" $cm]
    if {$sweep > 0.5} {
        lassign [::kahsep::fig::worst $dcg max] spread
        puts [format "mix_lo_spread_db = %.4f" $spread]
        lassign [::kahsep::fig::worst $diq max] ispread
        puts [format "i_quad_lo_spread_pct = %.3f" $ispread]
    }
}

# The current-setting devices of mixer_core, picked from the deck's core_op.txt (show and print
# at the operating point, LO off; meas/devices.tcl) by their nets, never by their names: the gm
# pair's sink MGS (gate gsh, drain cs), its replica MGR0 + MGR1 (gl, cr), the quad's tail sink MT
# (gt, tail) and its replica MTQ0 + MTQ1 (gt, tq), each an NMOS of L 1 um with its source at
# vss, and the drawn width of each class's fingers together (xschem/mixer_core.sch; the test
# mixer-classes-schematic holds this table to it). The line diodes DG (gl, gl) and DQ (gt, gt)
# are classes too, not judged: a diode whose nets sat at a sink's voltages would join that
# sink, and the widths must still add up.
namespace eval ::kahsep::bench {
    variable core_prefix n.xmix.xcore.
    variable core_nets {
        gsh xmix.xcore.gsh gl xmix.xcore.gl gt xmix.xcore.gt cs xmix.xcore.cs
        cr xmix.xcore.cr tq xmix.xcore.tq tail xmix.tail
    }
    #                   class gate drain  width      length
    variable core_sinks {
        {MGS gsh cs   5100e-6 1e-6}
        {MGR gl  cr   200e-6  1e-6}
        {MT  gt  tail 1008e-6 1e-6}
        {MTQ gt  tq   48e-6   1e-6}
        {DG  gl  gl   4e-6    1e-6}
        {DQ  gt  gt   4e-6    1e-6}
    }
    variable core_judged {MGS MGR MT MTQ}
}

# Prints margin_mgs_mv and margin_mt_mv (each sink's least Vds - Vdsat over its fingers) and
# vdsat_margin_mv (the least over MGS, MGR, MT, MTQ; design review C4, C10), mV, and one line of
# text a class (devices found, their width, the worst finger).
proc ::kahsep::bench::mixer_margins {dir} {
    variable core_prefix
    variable core_nets
    variable core_sinks
    variable core_judged
    set listing [::kahsep::dev::read_show [file join $dir core_op.txt]]
    set found [::kahsep::dev::pick $listing $core_prefix $core_nets $core_sinks]
    set margins {}
    foreach name $core_judged {
        set c [dict get $found $name]
        puts [format "mixer_core %s: %d devices, W %.6g um, least Vds - Vdsat %.3f mV at %s" $name \
            [dict get $c n] [expr {[dict get $c w] * 1e6}] [expr {[dict get $c margin] * 1e3}] [dict get $c worst]]
        lappend margins [expr {[dict get $c margin] * 1e3}]
    }
    puts [format "margin_mgs_mv = %.4f" [expr {[dict get $found MGS margin] * 1e3}]]
    puts [format "margin_mt_mv = %.4f" [expr {[dict get $found MT margin] * 1e3}]]
    lassign [::kahsep::fig::worst $margins min] least
    puts [format "vdsat_margin_mv = %.4f" $least]
}

# One transient of the mixer bench: a dict of iq (the tail current, A), cm (IF common mode, V),
# both over the last whole window, and, for a run with an LO (with_gain), cg (dB, last window),
# settle (dB; a gain not settled is an error), lo_dbc and lo_dbm (the LO line at the IF, dBc and
# dBm in the IF load) and rf (the 3.5 GHz amplitude of gp - gn, V).
proc ::kahsep::bench::mixer_run {dir file with_gain} {
    variable f_rf
    variable f_if
    variable window
    variable if_load_ohm
    set plot [::kahsep::raw::read_plot [file join $dir $file] "*transient*"]
    set t [::kahsep::raw::vec $plot time]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    set last [lindex [windows [lindex $t end]] end]
    set out [dict create]
    dict set out iq [tail_current $plot $t $last $window]
    dict set out cm [expr {([::kahsep::fig::mean $t $ifp $last $window] + [::kahsep::fig::mean $t $ifn $last $window]) / 2.0}]
    if {$with_gain} {
        set gd [::kahsep::fig::diff [::kahsep::raw::vec $plot v(gp)] [::kahsep::raw::vec $plot v(gn)]]
        # cg_db divides by half the reference's amplitude: twice the gp-gn amplitude makes the
        # gain the IF's over the gm pair's differential input.
        lassign [gain_windows $t $gd 2.0 $ifp $ifn] cgs
        variable settle_max_db
        set settle [::kahsep::fig::settle $cgs]
        if {$settle > $settle_max_db} {
            error "mixer: gain of $file not settled: $settle dB still to move (limit $settle_max_db dB)"
        }
        dict set out cg [lindex $cgs end]
        dict set out settle $settle
        variable f_lo
        set ifd [::kahsep::fig::diff $ifp $ifn]
        dict set out lo_dbc [::kahsep::fig::line_dbc $t $ifd $f_lo $f_if $last $window]
        dict set out lo_dbm [::kahsep::fig::line_dbm $t $ifd $f_lo $last $window $if_load_ohm]
        dict set out rf [::kahsep::dft::amplitude $t $gd $f_rf $last $window]
    }
    return $out
}

# compression: the deck printed preroll_ns and step_ns; tran.raw holds time, v(src), v(if_p),
# v(if_n). The pre-roll at -45 dBm gives the reference gain (windows 10-20, 20-30 and 30-40 ns
# for its settle check when the pre-roll is 40 ns; always its last three whole windows); each
# following step's gain is taken over its second half; the last step returns to the pre-roll's
# level and must agree with it within 0.1 dB (review R7). Prints ip1db_dbm.
proc ::kahsep::bench::compression {dir figs} {
    variable f_rf
    variable f_if
    variable window
    variable settle_max_db
    need $figs {preroll_ns step_ns}
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set step [expr {[dict get $figs step_ns] * 1e-9}]
    if {$pre < 3 * $window || $step < 2 * $window} {
        error "compression: pre-roll $pre s and steps $step s are too short for their windows"
    }
    set plot [tran $dir]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    set tend [lindex $t end]
    # Pre-roll: its last three windows.
    set cgs {}
    foreach k {3 2 1} {
        set t0 [expr {$pre - $k * $window}]
        set vs [::kahsep::dft::amplitude $t $src $f_rf $t0 $window]
        lappend cgs [::kahsep::fig::cg_db $t $ifp $ifn $f_if $t0 $window $vs]
    }
    set settle [::kahsep::fig::settle $cgs]
    puts [format "settle_db = %.4f" $settle]
    if {$settle > $settle_max_db} {
        error "compression: pre-roll gain not settled: $settle dB still to move"
    }
    set ref [lindex $cgs end]
    set ref_vs [::kahsep::dft::amplitude $t $src $f_rf [expr {$pre - $window}] $window]
    puts [format "cg_ref_db = %.4f" $ref]
    set nsteps [expr {int(floor(($tend - $pre) / $step + 1e-6))}]
    if {$nsteps < 3} {
        error "compression: the run ends at $tend s, with $nsteps steps after the pre-roll"
    }
    set steps {}
    for {set k 0} {$k < $nsteps} {incr k} {
        set t0 [expr {$pre + $k * $step + $step - $window}]
        set vs [::kahsep::dft::amplitude $t $src $f_rf $t0 $window]
        set p [expr {10.0 * log10($vs * $vs / (8.0 * 50.0) / 1e-3)}]
        set g [::kahsep::fig::cg_db $t $ifp $ifn $f_if $t0 $window $vs]
        lappend steps [list $p $g]
        puts [format "step_%d_dbm = %.3f" $k $p]
        puts [format "step_%d_cg_db = %.4f" $k $g]
    }
    # The return step: back at the pre-roll's level, same gain within 0.1 dB.
    lassign [lindex $steps end] pret gret
    set vs_ret [::kahsep::dft::amplitude $t $src $f_rf [expr {$pre + $nsteps * $step - $window}] $window]
    if {abs($vs_ret / $ref_vs - 1.0) > 0.01} {
        error "compression: the last step is not back at the pre-roll's level ($pret dBm)"
    }
    set moved [expr {$gret - $ref}]
    puts [format "return_db = %.4f" $moved]
    if {abs($moved) > 0.1} {
        error "compression: the gain after the staircase moved $moved dB from the pre-roll's (limit 0.1 dB)"
    }
    puts [format "ip1db_dbm = %.3f" [::kahsep::fig::ip1db [lrange $steps 0 end-1] $ref]]
}

# iip3: two tones of equal available power from one 50 ohm source, f1 < f2 (the deck prints
# f1_mhz and f2_mhz), mixed by the bench conventions' LO (f_lo) to IF lines at f1 - f_lo and
# f2 - f_lo, with third-order products at 2*f1 - f2 and 2*f2 - f1 (IF 2*if1 - if2 and
# 2*if2 - if1). The deck printed preroll_ns and step_ns; tran.raw holds time, v(src), v(if_p),
# v(if_n). The pre-roll at the lowest level has the settle check of compression on the f1 line's
# gain (its last three windows); its last window is the first step, and each later step is
# measured on its last window. Each step's input is the mean available power of the two tones,
# read off the source's EMF (they must agree within iip3_tone_match_db). Two sides:
#   lower: the f1 line and the 2*f1 - f2 product; upper: the f2 line and the 2*f2 - f1 product.
# Over the steps inside [iip3_fit_lo_dbm, iip3_fit_hi_dbm] (each side): least-squares slopes of
# the IF lines in dB against the input in dBm, which must lie within iip3_fund_slope and
# iip3_im3_slope, or there is no figure; then the intercept of the lines of slope 1 and 3
# through those steps, IIP3 = mean over the steps of (Pin + (P_fund - P_im3)/2). Prints the
# steps, the slopes, the fitted range and iip3_lo_dbm, iip3_hi_dbm and iip3_dbm, the lower of
# the two (docs/notes/bench-iip3.md).
namespace eval ::kahsep::bench {
    # Steps whose input lies in this range (dBm a tone, +-0.5 dB) make the fit: the products
    # 16 dB or more over the transient's own error (about -72 dBc at the IF), the fundamentals
    # under 0.4 dB compressed, at tt on the schematic.
    variable iip3_fit_lo_dbm -42.0
    variable iip3_fit_hi_dbm -34.0
    variable iip3_fund_slope {0.9 1.1}
    variable iip3_im3_slope {2.5 3.5}
    variable iip3_tone_match_db 0.1
}

proc ::kahsep::bench::iip3 {dir figs} {
    variable f_lo
    variable window
    variable settle_max_db
    variable iip3_fit_lo_dbm
    variable iip3_fit_hi_dbm
    variable iip3_tone_match_db
    need $figs {preroll_ns step_ns f1_mhz f2_mhz}
    foreach name {preroll_ns step_ns f1_mhz f2_mhz} {
        if {![string is double -strict [dict get $figs $name]]} {
            error "iip3: $name is not a number: '[dict get $figs $name]'"
        }
    }
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set step [expr {[dict get $figs step_ns] * 1e-9}]
    if {$pre < 3 * $window || $step < 2 * $window} {
        error "iip3: pre-roll $pre s and steps $step s are too short for their windows"
    }
    set f1 [expr {[dict get $figs f1_mhz] * 1e6}]
    set f2 [expr {[dict get $figs f2_mhz] * 1e6}]
    if {!($f_lo < $f1 && $f1 < $f2)} {
        error "iip3: the tones must lie above the LO, f1 below f2: f_lo $f_lo, f1 $f1, f2 $f2 Hz"
    }
    set lines [dict create if1 [expr {$f1 - $f_lo}] if2 [expr {$f2 - $f_lo}] \
        im3_lo [expr {2.0 * $f1 - $f2 - $f_lo}] im3_hi [expr {2.0 * $f2 - $f1 - $f_lo}]]
    foreach f [list $f1 $f2 {*}[dict values $lines]] {
        if {abs($f * $window - round($f * $window)) > 1e-6 || !($f > 0)} {
            error "iip3: $f Hz is not a positive multiple of 1/$window s: the tones are not coherent on the window"
        }
    }
    if {[llength [lsort -unique -real [dict values $lines]]] != 4} {
        error "iip3: the IF lines [dict values $lines] Hz are not four distinct lines"
    }
    set plot [tran $dir]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set ifd [::kahsep::fig::diff [::kahsep::raw::vec $plot v(if_p)] [::kahsep::raw::vec $plot v(if_n)]]
    set tend [lindex $t end]
    # Pre-roll: the f1 line's gain over its last three windows.
    set cgs {}
    foreach k {3 2 1} {
        set t0 [expr {$pre - $k * $window}]
        lassign [::kahsep::dft::slice $t $src $t0 $window] ts ss
        lassign [::kahsep::dft::slice $t $ifd $t0 $window] ti xi
        set vs [::kahsep::dft::amplitude $ts $ss $f1 $t0 $window]
        set a [::kahsep::dft::amplitude $ti $xi [dict get $lines if1] $t0 $window]
        lappend cgs [expr {[::kahsep::fig::db20 $a] - [::kahsep::fig::db20 [expr {$vs / 2.0}]]}]
    }
    set settle [::kahsep::fig::settle $cgs]
    puts [format "settle_db = %.4f" $settle]
    if {$settle > $settle_max_db} {
        error "iip3: pre-roll gain not settled: $settle dB still to move"
    }
    set nsteps [expr {int(floor(($tend - $pre) / $step + 1e-6))}]
    if {$nsteps < 2} {
        error "iip3: the run ends at $tend s, with $nsteps steps after the pre-roll"
    }
    # Each step: {pin_dbm if1_db if2_db im3_lo_db im3_hi_db}.
    set steps {}
    for {set k 0} {$k <= $nsteps} {incr k} {
        set t0 [expr {$pre + $k * $step - $window}]
        lassign [::kahsep::dft::slice $t $src $t0 $window] ts ss
        lassign [::kahsep::dft::slice $t $ifd $t0 $window] ti xi
        set p {}
        foreach f [list $f1 $f2] {
            set vs [::kahsep::dft::amplitude $ts $ss $f $t0 $window]
            if {!($vs > 0)} {
                error "iip3: step $k has no tone at $f Hz in the source"
            }
            lappend p [expr {10.0 * log10($vs * $vs / (8.0 * 50.0) / 1e-3)}]
        }
        lassign $p p1 p2
        if {abs($p1 - $p2) > $iip3_tone_match_db} {
            error [format "iip3: step %d's tones are not of equal power: %.3f and %.3f dBm" $k $p1 $p2]
        }
        set row [list [expr {($p1 + $p2) / 2.0}]]
        foreach name {if1 if2 im3_lo im3_hi} {
            lappend row [::kahsep::fig::db20 [::kahsep::dft::amplitude $ti $xi [dict get $lines $name] $t0 $window]]
        }
        lassign $row pin a1 a2 m1 m2
        puts [format "step_%d_dbm = %.3f" $k $pin]
        puts [format "step_%d_im3_lo_dbc = %.2f" $k [expr {$m1 - $a1}]]
        puts [format "step_%d_im3_hi_dbc = %.2f" $k [expr {$m2 - $a2}]]
        if {$k > 0 && !($pin > [lindex $steps end 0])} {
            error "iip3: the input does not rise from step [expr {$k - 1}] to step $k"
        }
        lappend steps $row
    }
    # The fit's steps.
    set fit {}
    foreach row $steps {
        set pin [lindex $row 0]
        if {$pin >= $iip3_fit_lo_dbm - 0.5 && $pin <= $iip3_fit_hi_dbm + 0.5} {
            lappend fit $row
        }
    }
    if {[llength $fit] < 3} {
        error "iip3: [llength $fit] steps within the fit range $iip3_fit_lo_dbm to $iip3_fit_hi_dbm dBm, three needed"
    }
    puts [format "fit_lo_dbm = %.3f" [lindex $fit 0 0]]
    puts [format "fit_hi_dbm = %.3f" [lindex $fit end 0]]
    puts "fit_steps = [llength $fit]"
    set bad {}
    set res {}
    foreach side {lo hi} fcol {1 2} mcol {3 4} {
        lassign [iip3_side $fit $fcol $mcol] sf sm ip
        puts [format "fund_%s_slope = %.3f" $side $sf]
        puts [format "im3_%s_slope = %.3f" $side $sm]
        set why [iip3_slopes_bad $sf $sm]
        if {$why ne ""} {
            lappend bad "$side side: $why"
        }
        lappend res $ip
    }
    if {[llength $bad] > 0} {
        error "iip3: the lines are not those of a third-order intercept over the fit: [join $bad {; }]"
    }
    lassign $res ip_lo ip_hi
    puts [format "iip3_lo_dbm = %.3f" $ip_lo]
    puts [format "iip3_hi_dbm = %.3f" $ip_hi]
    lassign [::kahsep::fig::worst $res min] ip
    puts [format "iip3_dbm = %.3f" $ip]
}

# One side of the fit: rows {pin ...}, the columns of the fundamental and of the product (dB).
# Returns {fund_slope im3_slope iip3_dbm}: the least-squares slopes of both lines against pin,
# and the intercept of the lines of slope 1 and 3 through the points,
# mean(pin + (fund - im3) / 2).
proc ::kahsep::bench::iip3_side {rows fcol mcol} {
    set n [llength $rows]
    set sx 0.0
    foreach r $rows {
        set sx [expr {$sx + [lindex $r 0]}]
    }
    set mx [expr {$sx / $n}]
    set sxx 0.0
    set sxf 0.0
    set sxm 0.0
    set ip 0.0
    foreach r $rows {
        set dx [expr {[lindex $r 0] - $mx}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxf [expr {$sxf + $dx * [lindex $r $fcol]}]
        set sxm [expr {$sxm + $dx * [lindex $r $mcol]}]
        set ip [expr {$ip + [lindex $r 0] + ([lindex $r $fcol] - [lindex $r $mcol]) / 2.0}]
    }
    if {!($sxx > 0)} {
        error "iip3: the fit's steps all have the same input"
    }
    return [list [expr {$sxf / $sxx}] [expr {$sxm / $sxx}] [expr {$ip / $n}]]
}

# Why a pair of fitted slopes is not that of a fundamental and a third-order product, or "".
proc ::kahsep::bench::iip3_slopes_bad {sf sm} {
    variable iip3_fund_slope
    variable iip3_im3_slope
    set why {}
    lassign $iip3_fund_slope lo hi
    if {$sf < $lo || $sf > $hi} {
        lappend why [format "fundamental slope %.3f outside %s to %s" $sf $lo $hi]
    }
    lassign $iip3_im3_slope lo hi
    if {$sm < $lo || $sm > $hi} {
        lappend why [format "IM3 slope %.3f outside %s to %s" $sm $lo $hi]
    }
    return [join $why ", "]
}
