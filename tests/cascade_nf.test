# The cascade_nf bench's estimate (meas/noise.tcl) on inputs with known answers, and on missing
# or garbled ones, which must fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root meas noise.tcl]

set here_cases [file join $::cases cascade_nf]
set pi [expr {acos(-1.0)}]
set f_lo 3.2e9
set T [expr {1.0 / $f_lo}]

proc near {a b tol} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tol}
}
proc fails {script pattern} {
    if {![catch {uplevel 1 $script} msg]} {
        return "no error"
    }
    if {![string match $pattern $msg]} {
        return "wrong error: $msg"
    }
    return ok
}

# A binary ngspice raw file of one real plot: names (may hold spaces, as ngspice's per-source
# noise vectors do) and their columns.
proc write_plot {path plotname names cols} {
    set n [llength [lindex $cols 0]]
    set fh [open $path wb]
    puts -nonewline $fh "Title: * a synthetic run written by the tests\nPlotname: $plotname\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: $n\nVariables:\n"
    set i 0
    foreach name $names {
        puts -nonewline $fh "\t$i\t$name\tvoltage\n"
        incr i
    }
    puts -nonewline $fh "Binary:\n"
    set flat {}
    for {set p 0} {$p < $n} {incr p} {
        foreach col $cols {
            lappend flat [lindex $col $p]
        }
    }
    puts -nonewline $fh [binary format q* $flat]
    close $fh
}

# ---- the switching function from a dc sweep ----

# p(v) = clip(v / 0.2): the common source's slope a * p(v) integrates to a * v^2 / 0.4 inside
# +-0.2 V and a * (|v| - 0.1) outside (a = 0.42, the run's slope with one switch off). The grid
# steps 10 mV from -0.705 V, off the kinks.
proc clip_sweep {a {sign 1}} {
    set v {}
    set s {}
    for {set k 0} {$k <= 141} {incr k} {
        set x [expr {-0.705 + 0.01 * $k}]
        lappend v $x
        if {abs($x) <= 0.2} {
            lappend s [expr {$sign * $a * $x * $x / 0.4}]
        } else {
            lappend s [expr {$sign * $a * (abs($x) - 0.1)}]
        }
    }
    return [list $v $s]
}

test nf-switching-clip {the switching function of a known sweep: +-1 outside, v/0.2 inside} -body {
    lassign [clip_sweep 0.42] v s
    set sw [::kahsep::noise::switching $v $s]
    list [format %.4f [dict get $sw slope_full]] [format %.4f [::kahsep::noise::p_at $sw 0.1]] \
        [format %.4f [::kahsep::noise::p_at $sw -0.05]] [format %.4f [::kahsep::noise::p_at $sw 0.5]] \
        [format %.4f [::kahsep::noise::p_at $sw -0.6]]
} -result {0.4200 0.5000 -0.2500 1.0000 -1.0000}

test nf-switching-order {a sweep given from high to low vgd gives the same function} -body {
    lassign [clip_sweep 0.42] v s
    set sw [::kahsep::noise::switching [lreverse $v] [lreverse $s]]
    format %.4f [::kahsep::noise::p_at $sw 0.15]
} -result 0.7500

test nf-switching-sign {a common source that follows the lower gate is refused} -body {
    lassign [clip_sweep 0.42 -1] v s
    fails {::kahsep::noise::switching $v $s} "*does not follow the higher gate*"
} -result ok

test nf-switching-not-flat {a sweep that ends before the switches are fully switched is refused} -body {
    # p = tanh(v / 0.5): at 0.7 V 12% under 1, its slope still 2% apart over the outer points
    set v {}
    set s {}
    for {set k 0} {$k <= 140} {incr k} {
        set x [expr {-0.7 + 0.01 * $k}]
        lappend v $x
        lappend s [expr {0.42 * 0.5 * log(cosh($x / 0.5))}]
    }
    fails {::kahsep::noise::switching $v $s} "*not flat*"
} -result ok

test nf-switching-garbled {a sweep with a non-number or too few points is refused} -body {
    lassign [clip_sweep 0.42] v s
    list [fails {::kahsep::noise::switching $v [lreplace $s 7 7 nan]} "*not a number*"] \
        [fails {::kahsep::noise::switching [lrange $v 0 9] [lrange $s 0 9]} "*21 at least*"] \
        [fails {::kahsep::noise::p_at [::kahsep::noise::switching $v $s] 0.9} "*outside the dc sweep*"]
} -result {ok ok ok}

# ---- the weights from vgd(t) ----

# vgd(t): a trapezoid between -0.5 and +0.5 V with ramps of tau = 0.1 T, high for hi T and low
# for lo T between ramps (lo = 1 - 0.2 - hi: the period is T), sampled 3001 times a period
# (with p's ramp 120 samples long, the sampling's own error is under 1e-5; the transient's
# 2 ps steps on ramps of about 20 ps leave about 1e-4). With p = clip(vgd / 0.2), p ramps over
# tau_p = 0.4 tau = 0.04 T in
# the middle of each vgd ramp, so
#   w_bal = 2 * (2/3) * tau_p / T, w_a = (hi + tau - tau_p + tau_p/3) / T, w_b likewise with lo;
#   c1 = (2/pi) sin(pi D) * sin(pi tau_p/T) / (pi tau_p/T), D = hi + tau (between the ramps'
#   middles), the first Fourier coefficient of a trapezoid of +-1.
proc trapezoid {t0 hi lo {nper 16} {steps 3001}} {
    set T $::T
    set tau [expr {0.1 * $T}]
    set t {}
    set v {}
    set n [expr {$nper * $steps}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$t0 + $i * $nper * $T / $n}]
        set ph [expr {fmod($x - $t0, $T)}]
        if {$ph < $tau} {
            set y [expr {-0.5 + $ph / $tau}]
        } elseif {$ph < $tau + $hi * $T} {
            set y 0.5
        } elseif {$ph < 2 * $tau + $hi * $T} {
            set y [expr {0.5 - ($ph - $tau - $hi * $T) / $tau}]
        } else {
            set y -0.5
        }
        lappend t $x
        lappend v $y
    }
    return [list $t $v]
}
proc clip_table {} {
    dict create v {-0.7 -0.2 0.2 0.7} p {-1.0 -1.0 1.0 1.0} slope_full 0.42
}

test nf-weights-symmetric {balanced time and commutation of a symmetric trapezoid} -body {
    lassign [trapezoid 0.0 0.4 0.4] t v
    set w [::kahsep::noise::weights $t $v [clip_table] $f_lo 8]
    set tp 0.04
    set cw [expr {2.0 / $pi * sin($pi * 0.5) * sin($pi * $tp) / ($pi * $tp)}]
    list [near [dict get $w w_bal] [expr {4.0 / 3.0 * $tp}] 1e-5] \
        [near [dict get $w w_a] [dict get $w w_b] 1e-6] \
        [near [dict get $w c1] $cw 1e-5] [near [dict get $w p_mean] 0.0 1e-5] \
        [format %.5f [dict get $w c1]]
} -result {1 1 1 1 0.63495}

test nf-weights-asymmetric {high 0.5 T, low 0.3 T: w_a and w_b apart, each where it belongs} -body {
    # the window's start falls between samples (time offset), and is interpolated
    lassign [trapezoid 1.37e-12 0.5 0.3] t v
    set w [::kahsep::noise::weights $t $v [clip_table] $f_lo 8]
    set tp 0.04
    set cw [expr {2.0 / $pi * sin($pi * 0.6) * sin($pi * $tp) / ($pi * $tp)}]
    list [near [dict get $w w_a] [expr {0.5 + 0.1 - $tp + $tp / 3.0}] 1e-5] \
        [near [dict get $w w_b] [expr {0.3 + 0.1 - $tp + $tp / 3.0}] 1e-5] \
        [near [dict get $w w_bal] [expr {4.0 / 3.0 * $tp}] 1e-5] \
        [near [dict get $w c1] $cw 1e-5]
} -result {1 1 1 1}

test nf-weights-short {a transient too short for 8 periods after 8 of settling is refused} -body {
    lassign [trapezoid 0.0 0.4 0.4 12] t v
    fails {::kahsep::noise::weights $t $v [clip_table] $f_lo 8} "*settling need*"
} -result ok

test nf-weights-garbled {a vgd that is not a number or a time that does not rise is refused} -body {
    lassign [trapezoid 0.0 0.4 0.4] t v
    set n [llength $t]
    list [fails {::kahsep::noise::weights $t [lreplace $v end-5 end-5 x] [clip_table] $f_lo 8} "*not a number*"] \
        [fails {::kahsep::noise::weights [lreplace $t end-5 end-5 [lindex $t end-7]] $v [clip_table] $f_lo 8} "*does not rise*"]
} -result {ok ok}

# ---- the combination ----

# States of known noise powers (V^2/Hz): K = (c1/p)^2 X_if/X_f = 0.36 * 4 = 1.44 for both held
# states at both sidebands.
#   direct = 0.5 * 4 + 0.4 * 2 + 0.1 * 9 = 3.7
#   RF band = 1/2 * 1.44 * ((10 - 1) + (12 - 1)) + 1/2 * 1.44 * ((6 - 1) + (6 - 1)) = 21.6
#   source  = 1/2 * 1.44 * (4 + 4) + 1/2 * 1.44 * (1 + 1) = 7.2
#   F = (3.7 + 21.6) / 7.2 = 3.513889, 5.457880 dB; a and b swapped 5.4234, a and bal 5.7883
proc terms {n s l x} {
    dict create n $n s $s l $l x $x
}
proc known_states {} {
    dict create \
        a [dict create if [terms 4 0.01 2.7 2] rf [terms 10 4 1 0.5] im [terms 6 1 1 0.5] p 1.0] \
        b [dict create if [terms 2 0.01 1.5 1] rf [terms 12 4 1 0.25] im [terms 6 1 1 0.25] p -1.0] \
        bal [dict create if [terms 9 0.01 2.7 2] rf [terms 3 0 1 0.5] im [terms 3 0 1 0.5]]
}
set known_w [dict create w_a 0.5 w_b 0.4 w_bal 0.1]

test nf-combine-known {the DSB noise figure and its terms of known states} -body {
    set r [::kahsep::noise::combine [known_states] $known_w 0.6]
    set kt [expr {1.380649e-23 * 290.0 * 50.0}]
    list [near [dict get $r nf_dsb_db] 5.457880 1e-5] [near [dict get $r n_direct] 3.7 1e-9] \
        [near [dict get $r n_rf] 21.6 1e-9] [near [dict get $r n_src] 7.2 1e-9] \
        [near [dict get $r image_share] 0.2 1e-9] [near [dict get $r nf_rf_db] [expr {10 * log10(2.5)}] 1e-9] \
        [near [dict get $r cg_rf_db] [expr {10 * log10(5.76 / $kt)}] 1e-9] \
        [near [dict get $r cg_im_db] [expr {10 * log10(1.44 / $kt)}] 1e-9]
} -result {1 1 1 1 1 1 1 1}

test nf-combine-weights {each weight goes with its own state: a, b and bal swapped give other figures} -body {
    set ab [::kahsep::noise::combine [known_states] [dict create w_a 0.4 w_b 0.5 w_bal 0.1] 0.6]
    set abal [::kahsep::noise::combine [known_states] [dict create w_a 0.1 w_b 0.4 w_bal 0.5] 0.6]
    list [format %.4f [dict get $ab nf_dsb_db]] [format %.4f [dict get $abal nf_dsb_db]]
} -result {5.4234 5.7883}

test nf-combine-commutation {the commutation factor scales the RF band against the IF-band noise} -body {
    # c1 halved: K = 0.36, RF band 5.4, source 1.8: F = (3.7 + 5.4) / 1.8
    set r [::kahsep::noise::combine [known_states] $known_w 0.3]
    near [dict get $r nf_dsb_db] [expr {10 * log10(9.1 / 1.8)}] 1e-9
} -result 1

test nf-combine-missing {a missing state or term is refused} -body {
    set st [known_states]
    list [fails {::kahsep::noise::combine [dict remove $st bal] $known_w 0.6} "*no state 'bal'*"] \
        [fails {::kahsep::noise::combine [dict remove $st b] $known_w 0.6} "*no state 'b'*"] \
        [fails {::kahsep::noise::combine [dict set st a [dict remove [dict get $st a] im]] $known_w 0.6} "*no terms at 'im'*"] \
        [fails {::kahsep::noise::combine [known_states] [dict remove $known_w w_bal] 0.6} "*no weight w_bal*"]
} -result {ok ok ok ok}

test nf-combine-garbled {a non-number, a negative noise power, bad weights or commutation are refused} -body {
    set st [known_states]
    set neg $st
    dict set neg b rf n -12
    set nn $st
    dict set nn a if n "4x"
    set nol $st
    dict set nol a rf l 11
    set unswitched $st
    dict set unswitched b p -0.5
    list [fails {::kahsep::noise::combine $neg $known_w 0.6} "*negative*"] \
        [fails {::kahsep::noise::combine $nn $known_w 0.6} "*not a number*"] \
        [fails {::kahsep::noise::combine $nol $known_w 0.6} "*no RF-band noise left*"] \
        [fails {::kahsep::noise::combine $unswitched $known_w 0.6} "*not switched*"] \
        [fails {::kahsep::noise::combine $st [dict create w_a 0.5 w_b 0.5 w_bal 0.1] 0.6} "*add up*"] \
        [fails {::kahsep::noise::combine $st $known_w 0.7} "*outside*"]
} -result {ok ok ok ok ok ok}

# ---- the IF side from the run's cells ----

test nf-ifside-extracted {the IF side of an extracted core: loads and caps, not switches or wiring} -body {
    lsort [::kahsep::noise::if_side [file join $here_cases cells_extracted.spice] mixer_core]
} -result {x214 x37 x39 x83}

test nf-ifside-schematic {the IF side of the schematic core} -body {
    lsort [::kahsep::noise::if_side [file join $here_cases cells_schematic.spice] mixer_core]
} -result {xcifn xcifp xrl1 xrl2}

test nf-ifside-missing {no IF load resistor, no such cell or no file are refused} -body {
    list [fails {::kahsep::noise::if_side [file join $here_cases cells_noload.spice] mixer_core} "*no IF load resistor*"] \
        [fails {::kahsep::noise::if_side [file join $here_cases cells_extracted.spice] lna_cs1} "*no subcircuit*"] \
        [fails {::kahsep::noise::if_side [file join $here_cases no_such.spice] mixer_core} "*no such file*"]
} -result {ok ok ok}

# ---- the whole post on a synthetic run ----

# The noise runs: at each frequency of each state, the powers of the terms of known_states split
# over devices (the IF side: x37, x39, xrif, xcifp, xcifn of the extracted excerpt and the bench;
# the RF source rrf; the rest on a switch finger x5), written as ngspice does: amplitudes in
# V/rtHz, each device's total and its sources' parts (the parts, large, must not be added).
proc noise_run {path state} {
    set st [dict get [known_states] $state]
    set freqs {3e8 1.1e9 2.9e9 3.5e9}
    set keys {if none im rf}
    set names {frequency onoise_spectrum onoise_rrf onoise_rrf_thermal onoise_n.xdut.xmix.xcore.x37.nr1
        {onoise_n.xdut.xmix.xcore.x37.nr1_body thermal noise} onoise_n.xdut.xmix.xcore.x39.nr1
        onoise_n.xrif.nr1 {onoise_n.xrif.nr1_body 1/f noise} onoise_r.xcifp.r1 onoise_r.xcifp.r1_thermal
        onoise_r.xcifn.r1 onoise_r.xdut.xmix.xcore.x83.r1 onoise_r.xdut.xmix.xcore.x214.r1
        onoise_n.xdut.xmix.xcore.x5.nsg13_lv_nmos onoise_n.xdut.xmix.xcore.x5.nsg13_lv_nmos_idid}
    set cols {}
    foreach name $names {
        lappend cols {}
    }
    foreach f $freqs key $keys {
        if {$key eq "none"} {
            set tm [terms 5 1 1 1]
        } else {
            set tm [dict get $st $key]
        }
        set n [dict get $tm n]
        set s [dict get $tm s]
        set l [dict get $tm l]
        set x [dict get $tm x]
        # the IF side l: x, and the rest (l - x) in six equal parts over x37, x39, xcifp, xcifn,
        # x83, x214
        set e [expr {($l - $x) / 6.0}]
        set sw [expr {max($n - $l - $s, 0.0)}]
        set row [list $f [expr {sqrt($n)}] [expr {sqrt($s)}] 100.0 [expr {sqrt($e)}] 100.0 [expr {sqrt($e)}] \
            [expr {sqrt($x)}] 100.0 [expr {sqrt($e)}] 100.0 [expr {sqrt($e)}] [expr {sqrt($e)}] [expr {sqrt($e)}] \
            [expr {sqrt($sw)}] 100.0]
        set i 0
        foreach v $row {
            lset cols $i end+1 $v
            incr i
        }
    }
    write_plot $path "Noise Spectral Density Curves" $names $cols
}
proc synthetic_run {dir {skip {}}} {
    foreach s {a b bal} {
        if {"nz_$s.raw" ni $skip} {
            noise_run [file join $dir nz_$s.raw] $s
        }
    }
    lassign [clip_sweep 0.42] v s
    set isw {}
    foreach x $v {
        lappend isw [expr {$x / 6000.0}]
    }
    if {"dc.raw" ni $skip} {
        write_plot [file join $dir dc.raw] "DC transfer characteristic" {i(i-sweep) vgd v(xdut.xmix.sp) v(xdut.xmix.sn)} \
            [list $isw $v $s $s]
    }
    lassign [trapezoid 0.0 0.5 0.3] t vg
    if {"lotran.raw" ni $skip} {
        write_plot [file join $dir lotran.raw] "Transient Analysis" {time vgd} [list $t $vg]
    }
    file copy -force [file join $::here_cases cells_extracted.spice] [file join $dir cells.spice]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.9315\nota_mv = 1.35\nistart_ua = 8.5e-06\nvdd_v = 1.2\nhold_a_v = 0.5\nhold_b_v = -0.5"
    close $fh
}
proc runpost {dir} {
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec [info nameofexecutable] [file join $::root meas post.tcl] cascade_nf 2>@1} out]
    return [list $code $out]
}
proc fig {out name} {
    if {![regexp -line "^$name = (\\S+)\$" $out -> v]} {
        return "(no $name)"
    }
    return $v
}

test nf-post-known {the post on a synthetic run: the weights, the commutation and the figure} -setup {
    set dir [makeDirectory nfrun]
    synthetic_run $dir
} -body {
    lassign [runpost $dir] code out
    # the trapezoid high 0.5 T, low 0.3 T (nf-weights-asymmetric) and the states of
    # nf-combine-known with its weights and commutation replaced by the trapezoid's
    set tp 0.04
    set wa [expr {0.5 + 0.1 - $tp + $tp / 3.0}]
    set wb [expr {0.3 + 0.1 - $tp + $tp / 3.0}]
    set wbal [expr {4.0 / 3.0 * $tp}]
    set c1 [expr {2.0 / $pi * sin($pi * 0.6) * sin($pi * $tp) / ($pi * $tp)}]
    set k [expr {$c1 * $c1 * 4.0}]
    set direct [expr {$wa * 4 + $wb * 2 + $wbal * 9}]
    set f [expr {($direct + 0.5 * $k * 20 + 0.5 * $k * 10) / (0.5 * $k * 8 + 0.5 * $k * 2)}]
    # the dc sweep's 10 mV steps round p's corners at +-0.2 V (central differences): w_bal
    # reads 0.01 points high, the figure moves under 1e-4 dB
    list $code [near [fig $out nf_dsb_db] [expr {10 * log10($f)}] 2e-4] \
        [near [fig $out w_bal_pct] [expr {100 * $wbal}] 0.03] [near [fig $out w_a_pct] [expr {100 * $wa}] 0.03] \
        [near [fig $out commutation_db] [expr {20 * log10($c1)}] 1e-3] [fig $out p_hold_b_pct] \
        [regexp {nf_dsb_db is an estimate} $out]
} -cleanup {
    removeDirectory nfrun
} -result {0 1 1 1 1 -100.000 1}

test nf-post-missing-state {a run without one state's noise gives no figure} -setup {
    set dir [makeDirectory nfrun2]
    synthetic_run $dir {nz_b.raw}
} -body {
    lassign [runpost $dir] code out
    list $code [fig $out nf_dsb_db] [string match "*nz_b.raw*" $out]
} -cleanup {
    removeDirectory nfrun2
} -result {1 {(no nf_dsb_db)} 1}

test nf-post-no-hold {a run that printed no held level gives no figure} -setup {
    set dir [makeDirectory nfrun3]
    synthetic_run $dir
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.9315\nota_mv = 1.35\nistart_ua = 8.5e-06\nvdd_v = 1.2\nhold_a_v = 0.5"
    close $fh
} -body {
    lassign [runpost $dir] code out
    list $code [fig $out nf_dsb_db] [string match "*hold_b_v*" $out]
} -cleanup {
    removeDirectory nfrun3
} -result {1 {(no nf_dsb_db)} 1}

test nf-post-missing-frequency {a noise run without the image frequency gives no figure} -setup {
    set dir [makeDirectory nfrun4]
    synthetic_run $dir
    # nz_a.raw again without 2.9 GHz: only three points, the image's left out
    set names {frequency onoise_spectrum onoise_rrf onoise_n.xdut.xmix.xcore.x37.nr1 onoise_n.xdut.xmix.xcore.x39.nr1 \
        onoise_n.xrif.nr1 onoise_r.xcifp.r1 onoise_r.xcifn.r1 onoise_r.xdut.xmix.xcore.x83.r1 onoise_r.xdut.xmix.xcore.x214.r1}
    set cols [list {3e8 1.1e9 3.5e9} {2 2 3} {0.1 0.1 2} {0.1 0.1 0.1} {0.1 0.1 0.1} {1 1 0.5} {0.1 0.1 0.1} \
        {0.1 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}]
    write_plot [file join $dir nz_a.raw] "Noise Spectral Density Curves" $names $cols
} -body {
    lassign [runpost $dir] code out
    list $code [fig $out nf_dsb_db] [string match "*no point at 2900000000*" $out]
} -cleanup {
    removeDirectory nfrun4
} -result {1 {(no nf_dsb_db)} 1}

test nf-post-wrong-op {a run whose reference is not running gives no figure} -setup {
    set dir [makeDirectory nfrun5]
    synthetic_run $dir
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 5.0\ngmr = 0.9\nota_mv = 250\nistart_ua = 30\nvdd_v = 1.2\nhold_a_v = 0.5\nhold_b_v = -0.5"
    close $fh
} -body {
    lassign [runpost $dir] code out
    list $code [fig $out nf_dsb_db]
} -cleanup {
    removeDirectory nfrun5
} -result {1 {(no nf_dsb_db)}}

cleanupTests
