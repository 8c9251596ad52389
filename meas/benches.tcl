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
        mixer {
            ::kahsep::bench::mixer $dir $figs
        }
        compression {
            ::kahsep::bench::compression $dir $figs
        }
        default {
            error "post: unknown bench '$bench'"
        }
    }
}

# Whether a bench's operating point holds the reference, so that it is judged (check_op).
# The start-up bench judges its final state instead (startup below).
proc ::kahsep::bench::needs_op {bench} {
    return [expr {$bench ni {startup}}]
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
    # A figure that would still move by more than this is not settled: no figure.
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

# frontend: cg_db, settle_db, if_purity_db, lo_if_dbc (the LO's 3.2 GHz line at the
# differential IF over the 300 MHz line, design review C9), power_mw, i_quad_ma, if_cm_v from
# tran.raw, which
# holds time, v(src) (the RF source's EMF), v(if_p), v(if_n), i(vdd) and the currents of T2's
# two secondary halves (see tail_current). The deck prints vdd_v.
proc ::kahsep::bench::frontend {dir figs} {
    variable f_if
    variable f_lo
    variable window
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
# 0 dBm) and, when lo_sweep is 1, tran_m3.raw, tran_p3.raw and tran_off.raw (LO -3 dBm, +3 dBm,
# off; design review R1). Prints, from the 0 dBm run: mix_cg_db (IF differential at 300 MHz over
# gp-gn differential at 3.5 GHz), i_quad_ma, lo_if_dbc (the 3.2 GHz line of the differential IF
# over its 300 MHz line, same window; review C9); from every run: settle_db (the least settled
# gain) and if_cm_v (the lowest IF common mode); with the sweep: mix_lo_spread_db (the gain at
# -3 or +3 dBm furthest from the 0 dBm gain) and i_quad_lo_spread_pct (the tail current at -3,
# +3 dBm or off furthest from its 0 dBm value, in percent of it).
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
        foreach file {tran_m3.raw tran_p3.raw tran_off.raw} {
            set r [mixer_run $dir $file [expr {$file ne "tran_off.raw"}]]
            if {[dict exists $r cg]} {
                lappend dcg [expr {abs([dict get $r cg] - [dict get $r0 cg])}]
                lappend settles [dict get $r settle]
            }
            lappend diq [expr {100.0 * abs([dict get $r iq] / [dict get $r0 iq] - 1.0)}]
            lappend cms [dict get $r cm]
        }
    }
    lassign [::kahsep::fig::worst $settles max] settle
    puts [format "settle_db = %.4f" $settle]
    puts [format "mix_cg_db = %.4f" [dict get $r0 cg]]
    puts [format "i_quad_ma = %.4f" [expr {1e3 * [dict get $r0 iq]}]]
    puts [format "lo_if_dbc = %.2f" [dict get $r0 lo_dbc]]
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
# settle (dB; a gain not settled is an error) and lo_dbc (the LO line at the IF, dBc).
proc ::kahsep::bench::mixer_run {dir file with_gain} {
    variable f_if
    variable window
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
