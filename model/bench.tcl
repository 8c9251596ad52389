# Kahsep command bench `model`: the behavioural model (model/kahsep.tcl) and its law of supply and
# temperature, fitted from block runs at the corner, against the transistors.
#
#   tclsh model/bench.tcl        (run by signoff, from the project's root, once a corner)
#
# signoff sets SIGNOFF_DIR (this run's folder), SIGNOFF_HEADER (the corner's models, options,
# temperature and .param vdd), SIGNOFF_NETLIST (the four leaf cells, the mixer core as its
# extracted layout), SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP. The corner's
# own point is (V0, T0) = (SIGNOFF_VDD, SIGNOFF_TEMP). Every run below keeps the corner's process
# and passives and sets only vdd and temp (the header's .temp and .param vdd lines); each runs
# as a plain ngspice deck made of that header, the cells and a bench deck, in its own folder
# SIGNOFF_DIR/NAME:
#   at the six fit points of the corner (::kahsep::model::fit_points; the first is its own point)
#     fN_lna   benches/model_lna.sp     the LNA block: operating point, .ac gain, a 20 ns RF
#                                       staircase (its input 1 dB amplitude)
#     fN_mix   benches/model_mixer.sp   the mixer block: a pre-roll whose last window gives the
#                                       small-signal conversion gain, then a staircase (its
#                                       input 1 dB amplitude)
#   at the corner's own point and at the law's check points (check_points below: inside the box,
#   used by no fit)
#     cN_whole benches/frontend.sp      the whole circuit: the transistors' conversion gain,
#                                       measured as the frontend bench measures it
# two runs at a time (the whole circuit's first: they are the longest). From the six block runs
# it fits the law (7), (8) of each block's G0 and A1, and prints:
#   ref_iref_ua, ref_gmr                 the reference at the corner (its LNA block's operating point)
#   lna_g_db, lna_a1_mv, lna_ip1db_dbm   the LNA's gain, its input 1 dB amplitude (Vs/2) and that
#                                        as available power, at the corner
#   mix_g_db, mix_a1_mv                  the mixer's gain and input 1 dB amplitude (gp-gn)
#   cg_model_ss_db                       the model's small-signal conversion gain at the corner
#   cg_model_db, ip1db_model_dbm         the model's conversion gain at -40 dBm (the frontend
#                                        bench's input) and its input 1 dB compression point
#   cg_transistor_db, cg_error_db        the whole circuit's conversion gain at the corner and
#                                        |model - it| (the specification's row)
#   law_pK_model_db, law_pK_transistor_db, law_pK_error_db
#                                        at check point K, the law's conversion gain at -40 dBm,
#                                        the whole circuit's, and |model - it|
#   law_error_db                         the largest law_pK_error_db (the own goal)
# with lines that give each fit point's block figures and each law's coefficients, and writes
# model_law.txt (the corner, its laws, the block figures at each fit point and the check
# points' figures, a Tcl dict; model/records.tcl draws from it). Every failure of a simulation
# (a missing or voided log, a wrong operating point of the reference, a gain that has not
# settled, a raw file that does not read, a fit that fails) exits non-zero with no figure after it.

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
    # the LNA staircase's DFT window: 7 cycles of 3.5 GHz; the pre-roll's three windows start
    # this long before its end: 1-3, 1.5-3.5 and 2-4 ns of its 4 ns (benches/model_lna.sp says why)
    variable lna_window 2e-9
    variable lna_windows {3e-9 2.5e-9 2e-9}
    # the LNA's transient small-signal gain (the pre-roll's) may differ from its .ac gain by this
    # much, dB: more says the pre-roll has not settled or the windows are misplaced
    variable lna_ac_match_db 0.2
    # the law's check points {vdd temp}: inside the box, off every fit point of every corner
    # (fit points lie on the box's edges or on the lines through tt's 1.2 V and 27 C)
    variable check_points {{1.1 60} {1.0 -10}}
    # the mixer's pre-roll windows (10 ns each) start this long before its end: 30-40, 35-45 and
    # 40-50 ns of its 50 ns (benches/model_mixer.sp says why)
    variable mix_windows {20e-9 15e-9 10e-9}
    # ngspice runs at once (one thread each)
    variable max_jobs 2
    # the RF input of the whole circuit and of the model's conversion gain, dBm (frontend bench)
    variable pin_dbm -40.0
}

proc ::kahsep::mbench::fail {msg} {
    puts stderr "model: $msg"
    exit 1
}

proc ::kahsep::mbench::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: the model bench runs under signoff"
    }
    return $::env($name)
}

# The corner's header text at another point: its one '.temp' line and its one '.param vdd=' line
# set to temp and vdd; nothing else changes (process, passives, options stay the corner's).
proc ::kahsep::mbench::header_at {text vdd temp} {
    set out {}
    set ntemp 0
    set nvdd 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temp"
            incr ntemp
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            incr nvdd
        }
        lappend out $line
    }
    if {$ntemp != 1 || $nvdd != 1} {
        error "the corner's header has $ntemp '.temp' and $nvdd '.param vdd=' lines, one of each needed"
    }
    return [join $out \n]
}

# Write DIR/NAME.sp: a title line, the header and the cells, then the bench deck with its
# .include of the project's SPICE levels made absolute.
proc ::kahsep::mbench::compose {deck dir name header} {
    set fh [open [file join $::root benches $deck] r]
    set text [read $fh]
    close $fh
    set out [list "* Kahsep model bench: $deck at corner [env SIGNOFF_CORNER], $name" \
        ".include $header" ".include [env SIGNOFF_NETLIST]"]
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+(spice/\S+)\s*$} $line -> path]} {
            set line ".include [file join $::root $path]"
        }
        lappend out $line
    }
    set path [file join $dir $name.sp]
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
    return $path
}

# A run: {name deck vdd temp}. Makes its folder SIGNOFF_DIR/NAME with its header and deck;
# returns the shell command that runs it.
proc ::kahsep::mbench::prepare {job} {
    lassign $job name deck vdd temp
    set dir [file join [env SIGNOFF_DIR] $name]
    file delete -force $dir
    file mkdir $dir
    set fh [open [env SIGNOFF_HEADER] r]
    set text [read $fh]
    close $fh
    set header [file join $dir header.spice]
    set fh [open $header w]
    puts $fh [header_at $text $vdd $temp]
    close $fh
    set sp [compose $deck $dir $name $header]
    # the shell prints ngspice's process id, waits for it, and prints its exit code: its output
    # (this pipe) ends when ngspice does
    return "cd '$dir' || exit 1; ngspice -b '$sp' > '[file join $dir $name.log]' 2>&1 & echo \$!; wait \$!; echo rc=\$?"
}

# Judge a finished run: its log's faults (a failed or fallback operating point, an error) and
# the reference's operating point (check_op). Returns the figures that it printed.
proc ::kahsep::mbench::judge {name} {
    set dir [file join [env SIGNOFF_DIR] $name]
    set log [file join $dir $name.log]
    set text [::kahsep::log::read_file $log]
    set bad [::kahsep::log::faults $text]
    if {[llength $bad] > 0} {
        error "$name: the run is void: [join $bad {; }] (see $log)"
    }
    set figs [::kahsep::log::figures $text]
    if {[catch {::kahsep::fig::check_op $figs} msg]} {
        error "$name: $msg (see $log)"
    }
    return $figs
}

# Run jobs ({name deck vdd temp} each), max_jobs at a time, in the order given. Returns a dict
# name -> the figures it printed. The first run that fails stops the rest (those running are
# ended by their process ids) and is the error.
proc ::kahsep::mbench::run_jobs {jobs} {
    variable max_jobs
    variable state
    set state(queue) $jobs
    set state(running) {}
    set state(error) {}
    set state(figs) {}
    while {([llength $state(queue)] > 0 && $state(error) eq "") || [dict size $state(running)] > 0} {
        while {$state(error) eq "" && [llength $state(queue)] > 0 && [dict size $state(running)] < $max_jobs} {
            set job [lindex $state(queue) 0]
            set state(queue) [lrange $state(queue) 1 end]
            lassign $job name deck vdd temp
            if {[catch {prepare $job} cmd]} {
                set state(error) "$name: $cmd"
                break
            }
            set chan [open [list | sh -c $cmd] r]
            fconfigure $chan -blocking 0 -buffering line
            dict set state(running) $name [list $chan [clock seconds] $deck $vdd $temp {}]
            fileevent $chan readable [list ::kahsep::mbench::job_event $name]
        }
        if {[dict size $state(running)] == 0} {
            break
        }
        vwait ::kahsep::mbench::state(tick)
    }
    if {$state(error) ne ""} {
        error $state(error)
    }
    return $state(figs)
}

proc ::kahsep::mbench::job_event {name} {
    variable state
    set info [dict get $state(running) $name]
    lassign $info chan t0 deck vdd temp out
    append out [read $chan]
    dict set state(running) $name [lreplace $info 5 5 $out]
    if {![eof $chan]} {
        return
    }
    catch {close $chan}
    dict unset state(running) $name
    # the shell's two lines: ngspice's process id, then rc=its exit code
    set lines [split [string trim $out] \n]
    if {$state(error) eq ""} {
        set log [file join [env SIGNOFF_DIR] $name $name.log]
        if {![regexp {^rc=(\d+)$} [lindex $lines end] -> rc]} {
            set state(error) "$name: ngspice did not report its end ('$out'); see $log"
        } elseif {$rc != 0} {
            set state(error) "$name: ngspice failed (exit $rc); see $log"
        } elseif {[catch {judge $name} figs]} {
            set state(error) $figs
        } else {
            dict set state(figs) $name $figs
            puts "$name: $deck at $vdd V, $temp C ran in [expr {[clock seconds] - $t0}] s"
        }
        if {$state(error) ne ""} {
            # end the other runs, by the process ids their shells printed: their figures would
            # not be used
            dict for {other oinfo} $state(running) {
                set pid [lindex [split [lindex $oinfo 5] \n] 0]
                if {[string is integer -strict $pid]} {
                    catch {exec kill $pid}
                }
            }
        }
    }
    set state(tick) 1
}

# The transient of a finished run (its tran.raw).
proc ::kahsep::mbench::tran {name} {
    set path [file join [env SIGNOFF_DIR] $name tran.raw]
    if {![file isfile $path]} {
        error "$name: the deck wrote no tran.raw"
    }
    return [::kahsep::raw::read_plot $path "*transient*"]
}

# The LNA block from its run's figures and transient: {g_db iref_ua gmr steps g0_tran_db}.
proc ::kahsep::mbench::lna {name figs} {
    variable lna_window
    variable lna_ac_match_db
    ::kahsep::bench::need $figs {glna_db iref_ua gmr preroll_ns step_ns}
    set out [dict create g_db [dict get $figs glna_db] iref_ua [dict get $figs iref_ua] \
        gmr [dict get $figs gmr]]
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set st [expr {[dict get $figs step_ns] * 1e-9}]
    set plot [tran $name]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set gd [::kahsep::fig::diff [::kahsep::raw::vec $plot v(gp)] [::kahsep::raw::vec $plot v(gn)]]
    set tend [lindex $t end]
    set f $::kahsep::bench::f_rf
    # pre-roll: its last three windows, settled
    set pg {}
    foreach back $::kahsep::mbench::lna_windows {
        set t0 [expr {$pre - $back}]
        set a [expr {[::kahsep::dft::amplitude $t $src $f $t0 $lna_window] / 2.0}]
        set b [::kahsep::dft::amplitude $t $gd $f $t0 $lna_window]
        lappend pg [expr {20.0 * log10($b / $a)}]
    }
    set settle [::kahsep::fig::settle $pg]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "$name: the staircase's pre-roll gain has not settled ($settle dB to move)"
    }
    set g0 [lindex $pg end]
    if {abs($g0 - [dict get $out g_db]) > $lna_ac_match_db} {
        error "$name: the pre-roll's gain $g0 dB differs from the .ac gain [dict get $out g_db] dB by more than $lna_ac_match_db dB"
    }
    set n [expr {int(floor(($tend - $pre) / $st + 1e-6))}]
    if {$n < 2} {
        error "$name: the staircase ends at $tend s with $n steps"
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

# The mixer block from its run's figures and transient: {g_db iref_ua steps settle_db}.
proc ::kahsep::mbench::mix {name figs} {
    ::kahsep::bench::need $figs {iref_ua preroll_ns step_ns}
    set pre [expr {[dict get $figs preroll_ns] * 1e-9}]
    set st [expr {[dict get $figs step_ns] * 1e-9}]
    set w $::kahsep::bench::window
    set plot [tran $name]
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
    foreach back $::kahsep::mbench::mix_windows {
        lappend pg [lindex [apply $gain [expr {$pre - $back}]] 1]
    }
    set settle [::kahsep::fig::settle $pg]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "$name: the pre-roll's gain has not settled ($settle dB to move)"
    }
    set tend [lindex $t end]
    set n [expr {int(floor(($tend - $pre) / $st + 1e-6))}]
    if {$n < 2} {
        error "$name: the staircase ends at $tend s with $n steps"
    }
    set steps {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend steps [apply $gain [expr {$pre + $k * $st - $w}]]
    }
    return [dict create g_db [lindex $pg end] iref_ua [dict get $figs iref_ua] steps $steps settle_db $settle]
}

# The whole circuit, as the frontend bench measures it: {cg_db settle_db}, the last window's
# conversion gain.
proc ::kahsep::mbench::whole {name} {
    set plot [tran $name]
    set t [::kahsep::raw::vec $plot time]
    set src [::kahsep::raw::vec $plot v(src)]
    set ifp [::kahsep::raw::vec $plot v(if_p)]
    set ifn [::kahsep::raw::vec $plot v(if_n)]
    lassign [::kahsep::bench::gain_windows $t $src 1.0 $ifp $ifn] cgs
    set settle [::kahsep::fig::settle $cgs]
    if {$settle > $::kahsep::bench::settle_max_db} {
        error "$name: the conversion gain has not settled ($settle dB to move)"
    }
    return [list [lindex $cgs end] $settle]
}

# The block parameters at one fit point, from its two runs: the model's parameter dict (lna,
# mix, ref), checked, with the staircases kept beside it (lna_steps, mix_steps).
proc ::kahsep::mbench::point_params {l m} {
    set p [dict create \
        lna [dict create g_db [dict get $l g_db] \
            a1_v [::kahsep::model::a1_from_steps [dict get $l steps] [dict get $l g0_tran_db]]] \
        mix [dict create g_db [dict get $m g_db] \
            a1_v [::kahsep::model::a1_from_steps [dict get $m steps] [dict get $m g_db]]] \
        ref [dict create iref_ua [dict get $l iref_ua] gmr [dict get $l gmr] iref_mix_ua [dict get $m iref_ua]]]
    ::kahsep::model::check $p
    return $p
}

proc ::kahsep::mbench::main {} {
    variable check_points
    variable pin_dbm
    set dir [env SIGNOFF_DIR]
    env SIGNOFF_HEADER
    env SIGNOFF_NETLIST
    set v0 [::kahsep::model::number SIGNOFF_VDD [env SIGNOFF_VDD]]
    set t0 [::kahsep::model::number SIGNOFF_TEMP [env SIGNOFF_TEMP]]
    set fits [::kahsep::model::fit_points $v0 $t0]
    foreach c $check_points {
        foreach p $fits {
            if {abs([lindex $c 0] - [lindex $p 0]) < 1e-9 && abs([lindex $c 1] - [lindex $p 1]) < 1e-9} {
                error "check point $c is a fit point: the law's check would not be a check"
            }
        }
    }
    set checks [concat [list [list $v0 $t0]] $check_points]
    # the longest runs first: the whole circuit's, then the mixer's, then the LNA's
    set jobs {}
    set k 0
    foreach c $checks {
        lappend jobs [list c${k}_whole frontend.sp {*}$c]
        incr k
    }
    foreach blk {mix lna} deck {model_mixer.sp model_lna.sp} {
        set k 1
        foreach p $fits {
            lappend jobs [list f${k}_$blk $deck {*}$p]
            incr k
        }
    }
    set figs [run_jobs $jobs]

    # the block figures at each fit point, and the laws
    set runs {}
    set blocks {}
    set k 1
    foreach p $fits {
        set l [lna f${k}_lna [dict get $figs f${k}_lna]]
        set m [mix f${k}_mix [dict get $figs f${k}_mix]]
        if {[catch {point_params $l $m} par]} {
            error "fit point $k ([lindex $p 0] V, [lindex $p 1] C): $par"
        }
        lappend runs [list {*}$p $par]
        lappend blocks [list {*}$p $par [dict get $l steps] [dict get $m steps]]
        puts [format "fit point %d, %s V, %s C: LNA %.4f dB, A1 %.3f mV; mixer %.4f dB, A1 %.3f mV (settle %.4f dB); reference %.3f uA, gm*R %.5f" \
            $k {*}$p [dict get $par lna g_db] [expr {1e3 * [dict get $par lna a1_v]}] \
            [dict get $par mix g_db] [expr {1e3 * [dict get $par mix a1_v]}] [dict get $m settle_db] \
            [dict get $par ref iref_ua] [dict get $par ref gmr]]
        if {$k == 1} {
            set own $par
            set own_l $l
            set own_m $m
        }
        incr k
    }
    set laws [::kahsep::model::laws_fit $runs $v0 $t0]
    foreach blk {lna mix} {
        foreach fig {g_db a1_db} {
            set law [dict get $laws $blk $fig]
            set u [expr {$fig eq "g_db" ? "dB" : "dBV"}]
            puts [format "law %s %s about %s V, %s C: y0 %.4f %s, a_T %.4e %s/C, b_T %.4e %s/C^2, a_V %.4f %s/V, b_V %.4f %s/V^2, c_VT %.4e %s/(V C)" \
                $blk $fig $v0 $t0 [dict get $law y0] $u [dict get $law a_t] $u [dict get $law b_t] $u \
                [dict get $law a_v] $u [dict get $law b_v] $u [dict get $law c_vt] $u]
        }
    }

    # the corner: the blocks' own figures, and the model from the law at its point
    set i 0
    foreach s [dict get $own_l steps] {
        puts [format "lna_step_%d: Vs/2 %.4f V, gain %.4f dB" $i {*}$s]
        incr i
    }
    set i 0
    foreach s [dict get $own_m steps] {
        puts [format "mix_step_%d: gp-gn %.4f V, gain %.4f dB" $i {*}$s]
        incr i
    }
    puts [format "ref_iref_ua = %.4f" [dict get $own ref iref_ua]]
    puts [format "ref_gmr = %.5f" [dict get $own ref gmr]]
    puts [format "lna_g_db = %.4f" [dict get $own lna g_db]]
    puts [format "mix_g_db = %.4f" [dict get $own mix g_db]]
    puts [format "cg_model_ss_db = %.4f" [expr {[dict get $own lna g_db] + [dict get $own mix g_db]}]]
    puts [format "lna_a1_mv = %.3f" [expr {1e3 * [dict get $own lna a1_v]}]]
    puts [format "lna_ip1db_dbm = %.3f" [::kahsep::model::power_dbm [dict get $own lna a1_v]]]
    puts [format "mix_a1_mv = %.3f" [expr {1e3 * [dict get $own mix a1_v]}]]
    set cgm [::kahsep::model::law_cg_db $laws $v0 $t0 $pin_dbm]
    puts [format "cg_model_db = %.4f" $cgm]
    puts [format "ip1db_model_dbm = %.3f" [::kahsep::model::law_ip1db_dbm $laws $v0 $t0]]
    lassign [whole c0_whole] cgt settle
    puts [format "cg_transistor_db = %.4f" $cgt]
    puts [format "cg_error_db = %.4f" [expr {abs($cgm - $cgt)}]]
    set own_rec [list $v0 $t0 $cgm $cgt]

    # the law at the check points
    set worst 0.0
    set out {}
    set k 1
    foreach c $check_points {
        lassign [whole c${k}_whole] cgt settle
        set cgm [::kahsep::model::law_cg_db $laws {*}$c $pin_dbm]
        set err [expr {abs($cgm - $cgt)}]
        puts [format "law check point %d: %s V, %s C (no fit used it)" $k {*}$c]
        puts [format "law_p%d_model_db = %.4f" $k $cgm]
        puts [format "law_p%d_transistor_db = %.4f" $k $cgt]
        puts [format "law_p%d_error_db = %.4f" $k $err]
        set worst [expr {max($worst, $err)}]
        lappend out [list {*}$c $cgm $cgt]
        incr k
    }
    puts [format "law_error_db = %.4f" $worst]

    set rec [dict create corner [env SIGNOFF_CORNER] process [env SIGNOFF_PROCESS] v0 $v0 t0 $t0 \
        pin_dbm $pin_dbm laws $laws blocks $blocks \
        own $own_rec \
        checks $out]
    set fh [open [file join $dir model_law.txt] w]
    puts $fh "# Kahsep model law at corner [env SIGNOFF_CORNER] ([env SIGNOFF_PROCESS], $v0 V, $t0 C), written by model/bench.tcl: a Tcl dict"
    puts $fh $rec
    close $fh
}

# Run as a command (not when a test sources this file for its procedures).
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::kahsep::mbench::main} msg]} {
        ::kahsep::mbench::fail $msg
    }
}
