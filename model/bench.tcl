# Kahsep command bench `model`: the behavioural model (model/kahsep.tcl) against the transistors.
#
#   tclsh model/bench.tcl        (run by signoff, from the project's root, once a corner)
#
# signoff sets SIGNOFF_DIR (this run's folder), SIGNOFF_HEADER (the corner's models, options,
# temperature and .param vdd), SIGNOFF_NETLIST (the four leaf cells, the mixer core as its
# extracted layout) and SIGNOFF_CORNER; `--at stair=0` and `--at whole=0` set SIGNOFF_STAIR and
# SIGNOFF_WHOLE (both 1 when unset). At that corner it runs, each as a plain ngspice deck made of
# the header, the cells and a bench deck:
#   benches/model_lna.sp     the LNA block: operating point, .ac gain, an RF staircase (stair)
#   benches/model_mixer.sp   the mixer block: operating point, a transient whose pre-roll gives
#                            the small-signal conversion gain and whose staircase (stair) its
#                            compression
#   benches/frontend.sp      the whole circuit, once (whole): the transistors' conversion gain,
#                            measured as the frontend bench measures it
# feeds the block parameters to the model, and prints:
#   ref_iref_ua, ref_gmr            the reference, from the LNA block's operating point
#   lna_g_db, lna_a1_mv, lna_ip1db_dbm   the LNA's gain, its input 1 dB amplitude (Vs/2) and
#                                   that as available power (with stair)
#   mix_g_db, mix_a1_mv             the mixer's gain and its input 1 dB amplitude (gp-gn)
#   cg_model_ss_db                  the model's small-signal conversion gain
#   cg_model_db, ip1db_model_dbm    the model's conversion gain at -40 dBm (the frontend bench's
#                                   input) and its input 1 dB compression point (with stair)
#   cg_transistor_db, cg_error_db   the whole circuit's conversion gain and |model - it| (with
#                                   whole and stair)
# and writes model_params.txt (the block parameters, a Tcl dict) beside them. Every failure of a
# simulation (a missing or voided log, a wrong operating point of the reference, a gain that has
# not settled, a raw file that does not read) exits non-zero with no figure after it.

# the project's root: signoff starts the command there; a test that sources this file sets it
if {![info exists ::root]} {
    set ::root [pwd]
}
set root $::root
foreach f {design logcheck raw dft figures benches} {
    source [file join $root meas $f.tcl]
}
source [file join $root model kahsep.tcl]

namespace eval ::kahsep::mbench {
    # the LNA staircase's DFT window: 7 cycles of 3.5 GHz
    variable lna_window 2e-9
    # the LNA's transient small-signal gain (the pre-roll's) may differ from its .ac gain by this
    # much, dB: more says the pre-roll has not settled or the windows are misplaced
    variable lna_ac_match_db 0.2
}

proc ::kahsep::mbench::fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

proc ::kahsep::mbench::env {name {default {}}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq {}} {
        error "$name is not set: the model bench runs under signoff"
    }
    return $default
}

# 0 or 1 from a SIGNOFF_ parameter (signoff writes --at values as numbers, 0.0 or 1.0).
proc ::kahsep::mbench::flag {name} {
    set v [env $name 1]
    if {![string is double -strict $v] || ($v != 0 && $v != 1)} {
        error "$name must be 0 or 1, got '$v'"
    }
    return [expr {$v == 1}]
}

# Write DIR/NAME.sp: a title line, the header and the cells, then the bench deck with its
# .include of the project's SPICE levels made absolute and its .param stair set.
proc ::kahsep::mbench::compose {deck name stair} {
    set dir [env SIGNOFF_DIR]
    set fh [open [file join $::root benches $deck] r]
    set text [read $fh]
    close $fh
    set out [list "* Kahsep model bench: $deck at corner [env SIGNOFF_CORNER]" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    set nstair 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(spice/\S+)\s*$} $line -> path]} {
            set line ".include [file join $::root $path]"
        } elseif {[regexp {^\.param\s+stair\s*=} $line]} {
            set line ".param stair = $stair"
            incr nstair
        }
        lappend out $line
    }
    if {$stair ne {} && $nstair != 1} {
        error "benches/$deck has $nstair lines '.param stair = ...', one needed"
    }
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
    return $path
}

# Run a composed deck in SIGNOFF_DIR; its log is NAME.log. Returns the figures that it printed,
# after the log's faults (a failed or fallback operating point, an error) and the reference's
# operating point (check_op) are judged.
proc ::kahsep::mbench::simulate {name deck stair} {
    set dir [env SIGNOFF_DIR]
    set sp [compose $deck $name $stair]
    set log [file join $dir $name.log]
    set t0 [clock seconds]
    set rc [catch {exec -ignorestderr sh -c "cd '$dir' && exec ngspice -b '$sp' > '$log' 2>&1"} msg]
    set text [::kahsep::log::read_file $log]
    if {$rc} {
        error "$name: ngspice failed ($msg); see $log"
    }
    set bad [::kahsep::log::faults $text]
    if {[llength $bad] > 0} {
        error "$name: the run is void: [join $bad {; }] (see $log)"
    }
    set figs [::kahsep::log::figures $text]
    if {[catch {::kahsep::fig::check_op $figs} msg]} {
        error "$name: $msg"
    }
    puts "$name: $deck ran in [expr {[clock seconds] - $t0}] s"
    return $figs
}

# A raw file of the run, renamed after its deck so that the next deck's does not overwrite it.
proc ::kahsep::mbench::take_raw {name} {
    set dir [env SIGNOFF_DIR]
    set from [file join $dir tran.raw]
    set to [file join $dir $name.raw]
    if {![file isfile $from]} {
        error "$name: the deck wrote no tran.raw"
    }
    file rename -force $from $to
    return [::kahsep::raw::read_plot $to "*transient*"]
}

# The LNA block: {g_db iref_ua gmr steps g0_tran_db}; steps only with stair.
proc ::kahsep::mbench::lna {stair} {
    variable lna_window
    variable lna_ac_match_db
    set figs [simulate lna model_lna.sp $stair]
    ::kahsep::bench::need $figs {glna_db iref_ua gmr}
    set out [dict create g_db [dict get $figs glna_db] iref_ua [dict get $figs iref_ua] \
        gmr [dict get $figs gmr]]
    if {!$stair} {
        return $out
    }
    ::kahsep::bench::need $figs {preroll_ns step_ns}
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set st [expr {[dict get $figs step_ns] * 1e-9}]
    set plot [take_raw lna]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set gd [::kahsep::fig::diff [::kahsep::raw::vec $plot v(gp)] [::kahsep::raw::vec $plot v(gn)]]
    set tend [lindex $t end]
    set f $::kahsep::bench::f_rf
    # pre-roll: its last three windows, settled
    set pg {}
    foreach k {3 2 1} {
        set t0 [expr {$pre - $k * $lna_window}]
        set a [expr {[::kahsep::dft::amplitude $t $src $f $t0 $lna_window] / 2.0}]
        set b [::kahsep::dft::amplitude $t $gd $f $t0 $lna_window]
        lappend pg [expr {20.0 * log10($b / $a)}]
    }
    set settle [::kahsep::fig::settle $pg]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "lna: the staircase's pre-roll gain has not settled ($settle dB to move)"
    }
    set g0 [lindex $pg end]
    if {abs($g0 - [dict get $out g_db]) > $lna_ac_match_db} {
        error "lna: the pre-roll's gain $g0 dB differs from the .ac gain [dict get $out g_db] dB by more than $lna_ac_match_db dB"
    }
    set n [expr {int(floor(($tend - $pre) / $st + 1e-6))}]
    if {$n < 2} {
        error "lna: the staircase ends at $tend s with $n steps"
    }
    set steps {}
    for {set k 1} {$k <= $n} {incr k} {
        set t0 [expr {$pre + $k * $st - $lna_window}]
        set a [expr {[::kahsep::dft::amplitude $t $src $f $t0 $lna_window] / 2.0}]
        set b [::kahsep::dft::amplitude $t $gd $f $t0 $lna_window]
        lappend steps [list $a [expr {20.0 * log10($b / $a)}]]
    }
    dict set out steps $steps
    dict set out g0_tran_db $g0
    return $out
}

# The mixer block: {g_db iref_ua steps}; steps only with stair.
proc ::kahsep::mbench::mix {stair} {
    set figs [simulate mixer model_mixer.sp $stair]
    ::kahsep::bench::need $figs {iref_ua preroll_ns step_ns}
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set st [expr {[dict get $figs step_ns] * 1e-9}]
    set w $::kahsep::bench::window
    set plot [take_raw mixer]
    set t [::kahsep::raw::vec $plot time]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    set gd [::kahsep::fig::diff [::kahsep::raw::vec $plot v(gp)] [::kahsep::raw::vec $plot v(gn)]]
    set f $::kahsep::bench::f_rf
    set fi $::kahsep::bench::f_if
    set gain {{t0} {
        upvar t t gd gd ifp ifp ifn ifn w w f f fi fi
        set a [::kahsep::dft::amplitude $t $gd $f $t0 $w]
        # cg_db divides by half its last argument: twice the gp-gn amplitude makes the gain the
        # IF's over the differential input, as the mixer bench's mix_cg_db
        list $a [::kahsep::fig::cg_db $t $ifp $ifn $fi $t0 $w [expr {2.0 * $a}]]
    }}
    set pg {}
    foreach k {3 2 1} {
        lappend pg [lindex [apply $gain [expr {$pre - $k * $w}]] 1]
    }
    set settle [::kahsep::fig::settle $pg]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "mixer: the pre-roll's gain has not settled ($settle dB to move)"
    }
    set out [dict create g_db [lindex $pg end] iref_ua [dict get $figs iref_ua]]
    if {!$stair} {
        return $out
    }
    set tend [lindex $t end]
    set n [expr {int(floor(($tend - $pre) / $st + 1e-6))}]
    if {$n < 2} {
        error "mixer: the staircase ends at $tend s with $n steps"
    }
    set steps {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend steps [apply $gain [expr {$pre + $k * $st - $w}]]
    }
    dict set out steps $steps
    return $out
}

# The whole circuit, as the frontend bench measures it: the last window's conversion gain, dB.
proc ::kahsep::mbench::whole {} {
    set figs [simulate whole frontend.sp {}]
    set plot [take_raw whole]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    lassign [::kahsep::bench::gain_windows $t $src 1.0 $ifp $ifn] cgs
    set settle [::kahsep::fig::settle $cgs]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "whole: the conversion gain has not settled ($settle dB to move)"
    }
    return [lindex $cgs end]
}

proc ::kahsep::mbench::main {} {
    set stair [flag SIGNOFF_STAIR]
    set whole [flag SIGNOFF_WHOLE]
    if {$whole && !$stair} {
        error "whole=1 needs stair=1: the model's gain at the transistors' input level needs both blocks' compression"
    }
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    set l [lna $stair]
    set m [mix $stair]
    set p [dict create \
        lna [dict create g_db [dict get $l g_db]] \
        mix [dict create g_db [dict get $m g_db]] \
        ref [dict create iref_ua [dict get $l iref_ua] gmr [dict get $l gmr] iref_mix_ua [dict get $m iref_ua]]]
    if {$stair} {
        dict set p lna a1_v [::kahsep::model::a1_from_steps [dict get $l steps] [dict get $l g0_tran_db]]
        dict set p mix a1_v [::kahsep::model::a1_from_steps [dict get $m steps] [dict get $m g_db]]
    } else {
        # small signal only: the blocks' compression is not measured, and the model's gain is
        # taken at A -> 0, where (1) needs no c
        dict set p lna a1_v 1e3
        dict set p mix a1_v 1e3
    }
    ::kahsep::model::check $p
    set fh [open [file join $dir model_params.txt] w]
    puts $fh "# Kahsep model parameters at corner [env SIGNOFF_CORNER], [env SIGNOFF_PROCESS] [env SIGNOFF_VDD] V [env SIGNOFF_TEMP] C (stair $stair)"
    puts $fh $p
    if {$stair} {
        puts $fh [list lna_steps [dict get $l steps] mix_steps [dict get $m steps]]
    }
    close $fh
    puts [format "ref_iref_ua = %.4f" [dict get $l iref_ua]]
    puts [format "ref_gmr = %.5f" [dict get $l gmr]]
    puts [format "lna_g_db = %.4f" [dict get $l g_db]]
    puts [format "mix_g_db = %.4f" [dict get $m g_db]]
    puts [format "cg_model_ss_db = %.4f" [expr {[dict get $l g_db] + [dict get $m g_db]}]]
    if {!$stair} {
        puts "model: small signal only (stair=0): no compression, no comparison"
        return
    }
    set i 0
    foreach s [dict get $l steps] {
        puts [format "lna_step_%d: Vs/2 %.4f V, gain %.4f dB" $i {*}$s]
        incr i
    }
    set i 0
    foreach s [dict get $m steps] {
        puts [format "mix_step_%d: gp-gn %.4f V, gain %.4f dB" $i {*}$s]
        incr i
    }
    puts [format "lna_a1_mv = %.3f" [expr {1e3 * [dict get $p lna a1_v]}]]
    puts [format "lna_ip1db_dbm = %.3f" [::kahsep::model::power_dbm [dict get $p lna a1_v]]]
    puts [format "mix_a1_mv = %.3f" [expr {1e3 * [dict get $p mix a1_v]}]]
    set cgm [::kahsep::model::cg_db $p -40.0]
    puts [format "cg_model_db = %.4f" $cgm]
    puts [format "ip1db_model_dbm = %.3f" [::kahsep::model::ip1db_dbm $p]]
    if {!$whole} {
        puts "model: no whole-circuit run (whole=0): no comparison"
        return
    }
    set cgt [whole]
    puts [format "cg_transistor_db = %.4f" $cgt]
    puts [format "cg_error_db = %.4f" [expr {abs($cgm - $cgt)}]]
}

# Run as a command (not when a test sources this file for its procedures).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::kahsep::mbench::main} msg]} {
        ::kahsep::mbench::fail $msg
    }
}
