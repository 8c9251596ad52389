# Kahsep measurement code: the cascade DSB noise figure, an estimate from .noise (bench
# cascade_nf; Kahsep note "Bench: the cascade noise estimate").
#
# ngspice has no periodic noise analysis, and its devices are silent in a transient. The bench
# holds the LO still in three states of the quad and runs .noise on the whole circuit in each,
# output the differential IF port v(if_p, if_n):
#   a    the LO one way (the gates' difference vgd at its highest in the LO's transient)
#   b    the other way (vgd at its lowest)
#   bal  balanced, vgd = 0: all four switches conduct
# and takes from the same run the switching function p(vgd) (a DC sweep of vgd) and vgd(t)
# (a transient of the LO alone). The procedures below turn these into the DSB noise figure.
#
# The switching function. The quad's pairs (MQ1, MQ2 on sp; MQ3, MQ4 on sn) each share a
# common source; with gate voltages vbg + vgd/2 and vbg - vgd/2 and a fixed pair current, the
# common source moves as d v(sp) / d vgd = (gm1 - gm2) / (2 (gm1 + gm2 + gmb1 + gmb2)). Its
# slope, scaled by the slope with one switch fully off, is
#   p(vgd) = slope(vgd) / slope_full,  -1 <= p <= 1,
# the share of a small-signal current at sp that the gq_p switch passes less the share that
# the gq_n switch passes: +1 and -1 fully switched, 0 balanced. (gmb over gm taken equal in
# both switches.) The shares are s1 = (1 + p)/2, s2 = (1 - p)/2.
#
# Weights. Over whole LO periods of the transient (time average < >):
#   w_bal = < 1 - p^2 >         = < 4 s1 s2 >: the time the pair spends balanced, each instant
#                                 counted by how much both switches conduct. A pair with a fixed
#                                 transconductance sum sends 4 kT gamma gm1 gm2 / (gm1 + gm2)
#                                 = (1 - p^2) times its balanced noise to the IF port.
#   w_a   = < p^2, where p > 0 >,  w_b = < p^2, where p < 0 >;  w_a + w_b + w_bal = 1.
# Commutation. The RF current at the quad reaches the IF multiplied by p(t); at the IF it is
# the first Fourier coefficient of p:
#   c1 = | < p(t) exp(-j 2 pi f_LO t) > |       (2/pi for a square wave of +-1)
#
# The combination. For state s and frequency f, from the .noise run (V^2/Hz at the IF port):
#   N_s(f) every source;  S_s(f) the RF source's 50 ohm (at 290 K);
#   L_s(f) the IF side: every device whose terminals all sit on if_p, if_n, vdd or vss (the IF
#          loads RL1, RL2 and caps CIFP, CIFN of mixer_core, the bench's IF load);
#   X_s(f) the bench's IF load resistor alone: a white current across the IF port, so
#          X_s(f1) / X_s(f2) = |Z_IF(f1) / Z_IF(f2)|^2, the port's impedance ratio.
# An RF-band source (the RF source, the LNA, the gm pair, T2) at f = f_RF or its image
# f_IM = f_LO - f_IF reaches the IF port in a static state s as N_s(f) - L_s(f) (the IF side's
# noise at f stays at f); mixed down, the same current is scaled by c1 / p_s (p_s = p(vgd_s), the
# static state's own switching) and meets the port's impedance at f_IF:
#   K_s(f) = (c1 / p_s)^2 * X_s(f_IF) / X_s(f)
# The IF-band sources (the loads, the switches, the tail, the LO ports' 50 ohm) reach the port
# directly, at f_IF, in each state for the time it lasts. With states a and b averaged
# (equal by symmetry but for mismatch):
#   N_IF = sum_s w_s N_s(f_IF) + sum_{f = f_RF, f_IM} 1/2 sum_{s = a,b} K_s(f) (N_s(f) - L_s(f))
#   S_IF =                       sum_{f = f_RF, f_IM} 1/2 sum_{s = a,b} K_s(f) S_s(f)
#   F_DSB = N_IF / S_IF,  nf_dsb_db = 10 log10(F_DSB)
# S_IF counts the source's noise at both sidebands, each at its own conversion gain (DSB). The
# conversion gain itself, from the source's EMF to the IF port, is G^2 = K_s(f) |H_s(f)|^2
# with S_s(f) = 4 k T0 R_s |H_s(f)|^2; against the Bench conventions' Vs/2 it is
#   cg_est_db = 10 log10( 1/2 sum_{s = a,b} K_s(f) S_s(f) / (k T0 R_s) ).
#
# Left out (a first cut): noise folded from the LO's harmonics (3 f_LO +- f_IF: T2's tuned
# network passes little there); the RF-band sources' IF-band noise in states a and b counts as
# it would in a static state (T2 couples little at 300 MHz); the pair's transconductance sum
# taken constant through the transition; the LO source's own phase noise.

namespace eval ::kahsep::noise {
    # Boltzmann's constant (J/K), the IEEE reference temperature (K) and the bench's RF source
    # resistance (ohm): only for the printed conversion gain
    variable k_b 1.380649e-23
    variable t0 290.0
    variable r_src 50.0
    # LO periods of the transient that the weights are read over (its last ones)
    variable periods 8
    # A noise run's frequency must match the wanted one within this (Hz)
    variable f_tol 1e3
    # The slope at both ends of the dc sweep (its outer points) must agree within this share:
    # the switches are fully switched there
    variable flat_tol 0.01
    variable flat_points 5
    # The fully switched states must be switched: |p| at their hold at least this
    variable p_hold_min 0.9
    # The switching function may exceed 1 in magnitude by this much before it is an error
    # (the slope's own numerical noise); it is then taken as +-1
    variable p_over 0.02
    # The bench's IF load (the deck's own names) and the mixer core's path in the deck
    variable bench_if_load {xrif xcifp xcifn}
    variable if_load_r xrif
    variable core_path xdut.xmix.xcore
    variable core_cell mixer_core
    variable if_nets {if_p if_n}
    variable rail_nets {vdd vss}
}

# x itself if it is a finite number; an error naming `what` otherwise (NaN and Inf too, which
# Tcl takes for doubles).
proc ::kahsep::noise::num {what x} {
    if {![string is double -strict $x] || [string match -nocase *nan* $x] || [string match -nocase *inf* $x]} {
        error "cascade_nf: $what is not a number: '$x'"
    }
    return $x
}

# The switching function from the dc sweep: vgd (V) and the quad's common-source voltage cs (V)
# at each point. Returns a dict {v p slope_full}: vgd ascending and p at each point (central
# differences inside, one-sided at the ends), slope_full the mean slope of the outer
# flat_points at each end (their magnitudes' mean). Fails on fewer than 21 points, vgd not
# strictly monotonic, a sweep that does not reach both polarities, ends that are not flat
# (the switches not fully switched at the sweep's ends), ends of unequal slope, or |p| over 1.
proc ::kahsep::noise::switching {vgd cs} {
    variable flat_tol
    variable flat_points
    variable p_over
    set n [llength $vgd]
    if {$n != [llength $cs]} {
        error "cascade_nf: the dc sweep has $n vgd points and [llength $cs] source voltages"
    }
    if {$n < 21} {
        error "cascade_nf: the dc sweep has $n points, 21 at least needed"
    }
    foreach x $vgd y $cs {
        num "a dc sweep vgd" $x
        num "a dc sweep source voltage" $y
    }
    set pairs {}
    foreach x $vgd y $cs {
        lappend pairs [list $x $y]
    }
    set pairs [lsort -real -index 0 $pairs]
    set v {}
    set s {}
    foreach pr $pairs {
        lappend v [lindex $pr 0]
        lappend s [lindex $pr 1]
    }
    for {set i 1} {$i < $n} {incr i} {
        if {!([lindex $v $i] > [lindex $v [expr {$i - 1}]])} {
            error "cascade_nf: the dc sweep's vgd repeats a value ([lindex $v $i] V)"
        }
    }
    if {!([lindex $v 0] < 0 && [lindex $v end] > 0)} {
        error "cascade_nf: the dc sweep's vgd runs from [lindex $v 0] to [lindex $v end] V: both polarities needed"
    }
    set slope {}
    for {set i 0} {$i < $n} {incr i} {
        set i0 [expr {max($i - 1, 0)}]
        set i1 [expr {min($i + 1, $n - 1)}]
        lappend slope [expr {([lindex $s $i1] - [lindex $s $i0]) / ([lindex $v $i1] - [lindex $v $i0])}]
    }
    # The ends: the outer flat_points slopes, each end's mean, flat within flat_tol
    set ends {}
    foreach range [list [list 0 [expr {$flat_points - 1}]] [list [expr {$n - $flat_points}] [expr {$n - 1}]]] side {low high} {
        lassign $range a b
        set part [lrange $slope $a $b]
        set sum 0.0
        foreach x $part {
            set sum [expr {$sum + $x}]
        }
        set mean [expr {$sum / [llength $part]}]
        foreach x $part {
            if {$mean == 0.0 || abs($x / $mean - 1.0) > $flat_tol} {
                error "cascade_nf: the dc sweep's $side end is not flat (slopes $part): the switches are not fully switched there"
            }
        }
        lappend ends $mean
    }
    lassign $ends lo hi
    # One switch fully on: the source follows the higher gate, so the slope is negative at the
    # low end and positive at the high end
    if {!($lo < 0 && $hi > 0)} {
        error "cascade_nf: the dc sweep's end slopes are $lo and $hi: the common source does not follow the higher gate"
    }
    if {abs(-$lo / $hi - 1.0) > 0.1} {
        error "cascade_nf: the dc sweep's end slopes $lo and $hi differ by more than 10%"
    }
    set full [expr {($hi - $lo) / 2.0}]
    set p {}
    foreach x $slope vx $v {
        set q [expr {$x / $full}]
        if {abs($q) > 1.0 + $p_over} {
            error [format "cascade_nf: the switching function is %.4f at vgd %.4f V, beyond +-1" $q $vx]
        }
        lappend p [expr {max(-1.0, min(1.0, $q))}]
    }
    return [dict create v $v p $p slope_full $full]
}

# p at vgd x, by straight-line interpolation; outside the sweep is an error.
proc ::kahsep::noise::p_at {sw x} {
    set v [dict get $sw v]
    set p [dict get $sw p]
    if {$x < [lindex $v 0] || $x > [lindex $v end]} {
        error [format "cascade_nf: vgd %.4f V lies outside the dc sweep (%.4f to %.4f V)" $x [lindex $v 0] [lindex $v end]]
    }
    # binary search for v(i) <= x <= v(i+1)
    set lo 0
    set hi [expr {[llength $v] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $v $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set x0 [lindex $v $lo]
    set x1 [lindex $v $hi]
    set y0 [lindex $p $lo]
    set y1 [lindex $p $hi]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# The weights and the commutation factor from vgd(t) over the last `periods` LO periods of the
# transient (times t, s, ascending). The window's first point is interpolated at its start; p
# is taken linear over each step as the transient took it (the integrals of p^2 exact for that,
# the mean and the Fourier coefficient by trapezoids). Returns a dict {w_a w_b w_bal c1 p_mean
# window}.
proc ::kahsep::noise::weights {t vgd sw f_lo periods} {
    set n [llength $t]
    if {$n != [llength $vgd]} {
        error "cascade_nf: the transient has $n times and [llength $vgd] values of vgd"
    }
    if {$n < 2} {
        error "cascade_nf: the transient has $n points"
    }
    set tend [num "the transient's last time" [lindex $t end]]
    set win [expr {$periods / double($f_lo)}]
    set t0 [expr {$tend - $win}]
    # The read window may not start before the transient has run as long again (settling)
    if {$t0 < $win - 1e-15} {
        error [format "cascade_nf: the transient ends at %.4g s: %d LO periods read after %d of settling need %.4g s" \
            $tend $periods $periods [expr {2 * $win}]]
    }
    set ts {}
    set ps {}
    set prev_t {}
    set prev_v {}
    foreach x $t y $vgd {
        num "a transient time" $x
        num "a transient vgd" $y
        if {$prev_t ne {} && !($x > $prev_t)} {
            error "cascade_nf: the transient's time does not rise at $x s"
        }
        if {$x >= $t0} {
            if {[llength $ts] == 0 && $x > $t0} {
                if {$prev_t eq {}} {
                    error "cascade_nf: the transient starts after the read window's start"
                }
                set y0 [expr {$prev_v + ($y - $prev_v) * ($t0 - $prev_t) / ($x - $prev_t)}]
                lappend ts $t0
                lappend ps [p_at $sw $y0]
            }
            lappend ts $x
            lappend ps [p_at $sw $y]
        }
        set prev_t $x
        set prev_v $y
    }
    set two_pi [expr {2.0 * acos(-1.0)}]
    set sa 0.0
    set sb 0.0
    set sbal 0.0
    set sp 0.0
    set re 0.0
    set im 0.0
    set m [llength $ts]
    for {set i 1} {$i < $m} {incr i} {
        set ta [lindex $ts [expr {$i - 1}]]
        set tb [lindex $ts $i]
        set dt [expr {$tb - $ta}]
        set pa [lindex $ps [expr {$i - 1}]]
        set pb [lindex $ps $i]
        # p taken linear over the step, split where it changes sign: each part's integral of
        # p^2 is dt (p0^2 + p0 p1 + p1^2) / 3, exactly
        if {$pa * $pb < 0} {
            set tz [expr {$dt * $pa / ($pa - $pb)}]
            set parts [list [list $tz $pa 0.0] [list [expr {$dt - $tz}] 0.0 $pb]]
        } else {
            set parts [list [list $dt $pa $pb]]
        }
        foreach part $parts {
            lassign $part d p0 p1
            set q [expr {$d * ($p0 * $p0 + $p0 * $p1 + $p1 * $p1) / 3.0}]
            set sbal [expr {$sbal + $d - $q}]
            if {$p0 + $p1 > 0} {
                set sa [expr {$sa + $q}]
            } else {
                set sb [expr {$sb + $q}]
            }
        }
        set sp [expr {$sp + $dt * ($pa + $pb) / 2.0}]
        set re [expr {$re + $dt * ($pa * cos($two_pi * $f_lo * $ta) + $pb * cos($two_pi * $f_lo * $tb)) / 2.0}]
        set im [expr {$im - $dt * ($pa * sin($two_pi * $f_lo * $ta) + $pb * sin($two_pi * $f_lo * $tb)) / 2.0}]
    }
    set span [expr {[lindex $ts end] - [lindex $ts 0]}]
    if {abs($span / $win - 1.0) > 1e-6} {
        error "cascade_nf: the read window spans $span s, not $win s"
    }
    return [dict create w_a [expr {$sa / $span}] w_b [expr {$sb / $span}] w_bal [expr {$sbal / $span}] \
        c1 [expr {hypot($re, $im) / $span}] p_mean [expr {$sp / $span}] window $span]
}

# The IF-side instances of the mixer core in a netlist file (the run's cells): every element
# of the subcircuit `cell` whose nodes all lie on if_nets or rail_nets, one at least on
# if_nets, and that can make noise: X lines (the nodes are the words before the first
# key=value but the last, the model) and R lines (two nodes); C and L lines (the extraction's
# wiring capacitance) are noiseless and left out. Returns the instance names, lower case. Fails on a
# missing file or subcircuit, and on an IF side that holds no resistor (no rppd load found).
proc ::kahsep::noise::if_side {path cell} {
    variable if_nets
    variable rail_nets
    if {![file isfile $path]} {
        error "cascade_nf: no such file: $path (the run's cells)"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    # join continuation lines
    regsub -all {\n\+} $text " " text
    set inside 0
    set found 0
    set names {}
    set loads 0
    foreach line [split [string tolower $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set w0 [lindex $words 0]
        if {$w0 eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$w0 eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match {[*.]*} $w0]} {
            continue
        }
        set kind [string index $w0 0]
        switch -- $kind {
            x {
                set body {}
                foreach w [lrange $words 1 end] {
                    if {[string first = $w] >= 0} {
                        break
                    }
                    lappend body $w
                }
                set nodes [lrange $body 0 end-1]
                set model [lindex $body end]
            }
            r {
                set nodes [lrange $words 1 2]
                set model $kind
            }
            default {
                # capacitors and inductors of the extraction make no noise; other elements do
                # not appear in the cell
                continue
            }
        }
        if {[llength $nodes] == 0} {
            continue
        }
        set on_if 0
        set all 1
        foreach nd $nodes {
            if {$nd in $if_nets} {
                set on_if 1
            } elseif {$nd ni $rail_nets} {
                set all 0
            }
        }
        if {$on_if && $all} {
            lappend names $w0
            if {$kind eq "r" || [string match *rppd* $model] || [string match *rsil* $model] || [string match *rhigh* $model]} {
                incr loads
            }
        }
    }
    if {!$found} {
        error "cascade_nf: $path holds no subcircuit $cell"
    }
    if {$loads == 0} {
        error "cascade_nf: no IF load resistor found in $cell of $path (IF side: $names)"
    }
    return $names
}

# The sum of squares, at point i, of the device-total noise vectors of instance `inst` (a
# path such as xdut.xmix.xcore.x37) in a noise plot's names: onoise_<kind>.<inst>.<element>
# (or onoise_<inst> for an element of the deck's top level, such as its RF source's resistor),
# where <element> is not <other element>_<part> (ngspice lists each source of a device as the
# device's vector name with a suffix). Fails when the instance has no vector.
proc ::kahsep::noise::device_power {plot inst i} {
    # a top-level element (the bench's own resistor): its vector is onoise_<name>
    if {[string first . $inst] < 0} {
        foreach name [dict get $plot names] {
            if {[string equal -nocase $name "onoise_$inst"]} {
                set x [num $name [lindex [::kahsep::raw::vec $plot $name] $i]]
                if {$x < 0} {
                    error "cascade_nf: $name is negative ($x V/rtHz)"
                }
                return [expr {$x * $x}]
            }
        }
    }
    set rests {}
    set full {}
    foreach name [dict get $plot names] {
        set lname [string tolower $name]
        if {[regexp "^onoise_\[a-z\]+\\.[string map {. \\.} $inst]\\.(\[^.\]+)\$" $lname -> rest]} {
            if {$rest ni $rests} {
                lappend rests $rest
                lappend full $name
            }
        }
    }
    if {[llength $rests] == 0} {
        error "cascade_nf: the noise run lists no vector of $inst"
    }
    set sum 0.0
    foreach rest $rests name $full {
        set part 0
        foreach q $rests {
            if {$q ne $rest && [string match "${q}_*" $rest]} {
                set part 1
                break
            }
        }
        if {$part} {
            continue
        }
        set x [num "$name" [lindex [::kahsep::raw::vec $plot $name] $i]]
        if {$x < 0} {
            error "cascade_nf: $name is negative ($x V/rtHz)"
        }
        set sum [expr {$sum + $x * $x}]
    }
    return $sum
}

# One state's terms from its noise plot (a "Noise Spectral Density Curves" plot): at each of
# the frequencies freqs (a dict name -> Hz), a dict {n s l x} of V^2/Hz: every source (the
# onoise_spectrum), the RF source `src` (its device name), the IF side (instances if_insts), the
# IF load resistor (if_r). Fails on a frequency not in the run, a negative or missing value.
proc ::kahsep::noise::state_terms {plot freqs src if_insts if_r} {
    variable f_tol
    if {![string match -nocase "*noise spectral density*" [dict get $plot plotname]]} {
        error "cascade_nf: the plot '[dict get $plot plotname]' is not a noise spectrum"
    }
    set fr [::kahsep::raw::vec $plot frequency]
    set out [dict create]
    dict for {key f} $freqs {
        set at -1
        set i 0
        foreach x $fr {
            if {abs([num "a noise frequency" $x] - $f) <= $f_tol} {
                set at $i
                break
            }
            incr i
        }
        if {$at < 0} {
            error "cascade_nf: the noise run has no point at $f Hz ($key)"
        }
        set tot [num "onoise_spectrum" [lindex [::kahsep::raw::vec $plot onoise_spectrum] $at]]
        if {$tot < 0} {
            error "cascade_nf: onoise_spectrum is negative ($tot V/rtHz) at $f Hz"
        }
        set l 0.0
        foreach inst $if_insts {
            set l [expr {$l + [device_power $plot $inst $at]}]
        }
        dict set out $key [dict create n [expr {$tot * $tot}] s [device_power $plot $src $at] \
            l $l x [device_power $plot $if_r $at]]
    }
    return $out
}

# The combination (see the head of this file). states: a dict with keys a, b, bal; each a dict
# of frequency keys if, rf, im (f_IF, f_RF, f_IM), each a dict {n s l x} (V^2/Hz); a and b
# also p (the switching function at their hold). w: a dict {w_a w_b w_bal}; c1 the commutation
# factor. Returns a dict: n_direct (sum_s w_s N_s(f_IF)), n_rf (the RF band's part at the
# IF), n_src (S_IF), n_if (N_IF), f_dsb, nf_dsb_db, cg_rf_db, cg_im_db (the estimated conversion
# gains against Vs/2), image_share (the image's share of S_IF), nf_rf_db (the RF band's own
# noise figure at f_RF, static: its sources over the RF source's). Every noise power must be a
# number, not negative; N - L and S positive; a missing state or key is an error.
proc ::kahsep::noise::combine {states w c1} {
    variable k_b
    variable t0
    variable r_src
    foreach s {a b bal} {
        if {![dict exists $states $s]} {
            error "cascade_nf: no state '$s' among the noise runs"
        }
        foreach f {if rf im} {
            if {![dict exists $states $s $f]} {
                error "cascade_nf: state $s has no terms at '$f'"
            }
            foreach q {n s l x} {
                if {![dict exists $states $s $f $q]} {
                    error "cascade_nf: state $s at $f has no '$q'"
                }
                set v [num "state $s $f $q" [dict get $states $s $f $q]]
                if {$v < 0} {
                    error "cascade_nf: state $s at $f: the noise power $q is negative ($v V^2/Hz)"
                }
            }
        }
    }
    foreach key {w_a w_b w_bal} {
        if {![dict exists $w $key]} {
            error "cascade_nf: no weight $key"
        }
        set v [num $key [dict get $w $key]]
        if {$v < 0 || $v > 1} {
            error "cascade_nf: the weight $key is $v, outside 0 to 1"
        }
    }
    set wsum [expr {[dict get $w w_a] + [dict get $w w_b] + [dict get $w w_bal]}]
    if {abs($wsum - 1.0) > 1e-6} {
        error "cascade_nf: the weights add up to $wsum, not 1"
    }
    num "the commutation factor" $c1
    if {!($c1 > 0 && $c1 <= 2.0 / acos(-1.0) * 1.0001)} {
        error "cascade_nf: the commutation factor $c1 lies outside (0, 2/pi]"
    }
    set direct 0.0
    foreach s {a b bal} key {w_a w_b w_bal} {
        set direct [expr {$direct + [dict get $w $key] * [dict get $states $s if n]}]
    }
    set n_rf 0.0
    set n_src 0.0
    set src_f [dict create rf 0.0 im 0.0]
    set rfpath_rf 0.0
    foreach s {a b} {
        set ps [num "p of state $s" [dict get $states $s p]]
        if {abs($ps) < $::kahsep::noise::p_hold_min} {
            error "cascade_nf: state $s is not switched: p = $ps at its hold"
        }
        foreach f {rf im} {
            set x_if [dict get $states $s if x]
            set x_f [dict get $states $s $f x]
            if {!($x_if > 0 && $x_f > 0)} {
                error "cascade_nf: state $s: the IF load's noise is zero at $f or at the IF"
            }
            set k [expr {pow($c1 / $ps, 2) * $x_if / $x_f}]
            set rf_part [expr {[dict get $states $s $f n] - [dict get $states $s $f l]}]
            set sf [dict get $states $s $f s]
            if {!($rf_part > 0) || !($sf > 0)} {
                error "cascade_nf: state $s at $f: no RF-band noise left (N - L = $rf_part, S = $sf V^2/Hz)"
            }
            set n_rf [expr {$n_rf + 0.5 * $k * $rf_part}]
            set n_src [expr {$n_src + 0.5 * $k * $sf}]
            dict set src_f $f [expr {[dict get $src_f $f] + 0.5 * $k * $sf}]
            if {$f eq "rf"} {
                set rfpath_rf [expr {$rfpath_rf + 0.5 * $k * $rf_part}]
            }
        }
    }
    set n_if [expr {$direct + $n_rf}]
    set f_dsb [expr {$n_if / $n_src}]
    set ref [expr {$k_b * $t0 * $r_src}]
    return [dict create n_direct $direct n_rf $n_rf n_src $n_src n_if $n_if f_dsb $f_dsb \
        nf_dsb_db [expr {10.0 * log10($f_dsb)}] \
        cg_rf_db [expr {10.0 * log10([dict get $src_f rf] / $ref)}] \
        cg_im_db [expr {10.0 * log10([dict get $src_f im] / $ref)}] \
        image_share [expr {[dict get $src_f im] / $n_src}] \
        nf_rf_db [expr {10.0 * log10($rfpath_rf / [dict get $src_f rf])}]]
}

# cascade_nf: the deck wrote nz_bal.raw, nz_a.raw, nz_b.raw (noise spectra of the three
# states), dc.raw (vgd and v(xdut.xmix.sp), v(xdut.xmix.sn) over the sweep of the hold
# current) and lotran.raw (time, vgd), and printed hold_a_v and hold_b_v (the held gate
# differences); the run's cells.spice names the mixer core's IF side.
proc ::kahsep::bench::cascade_nf {dir figs} {
    variable f_rf
    variable f_if
    variable f_lo
    need $figs {hold_a_v hold_b_v}
    set hold_a [::kahsep::noise::num hold_a_v [dict get $figs hold_a_v]]
    set hold_b [::kahsep::noise::num hold_b_v [dict get $figs hold_b_v]]
    set f_im [expr {$f_lo - $f_if}]
    # the switching function
    set dc [::kahsep::raw::read_plot [file join $dir dc.raw] "*DC transfer*"]
    set cs {}
    foreach a [::kahsep::raw::vec $dc v(xdut.xmix.sp)] b [::kahsep::raw::vec $dc v(xdut.xmix.sn)] {
        lappend cs [expr {($a + $b) / 2.0}]
    }
    set sw [::kahsep::noise::switching [::kahsep::raw::vec $dc vgd] $cs]
    # the weights
    set lotran [::kahsep::raw::read_plot [file join $dir lotran.raw] "*transient*"]
    set w [::kahsep::noise::weights [::kahsep::raw::vec $lotran time] [::kahsep::raw::vec $lotran vgd] \
        $sw $f_lo $::kahsep::noise::periods]
    # the states
    set insts {}
    foreach inst [::kahsep::noise::if_side [file join $dir cells.spice] $::kahsep::noise::core_cell] {
        lappend insts "$::kahsep::noise::core_path.$inst"
    }
    set insts [concat $insts $::kahsep::noise::bench_if_load]
    set freqs [dict create if $f_if rf $f_rf im $f_im]
    set states [dict create]
    foreach s {bal a b} {
        set plot [::kahsep::raw::read_plot [file join $dir nz_$s.raw] "*noise spectral*"]
        dict set states $s [::kahsep::noise::state_terms $plot $freqs rrf $insts $::kahsep::noise::if_load_r]
    }
    dict set states a p [::kahsep::noise::p_at $sw $hold_a]
    dict set states b p [::kahsep::noise::p_at $sw $hold_b]
    set r [::kahsep::noise::combine $states $w [dict get $w c1]]
    puts "nf_dsb_db is an estimate from .noise in the quad's static states (LO held one way, the other, balanced),"
    puts "weighted by the time the LO's transient spends in each and referred to the 50 ohm source at both"
    puts "sidebands through the static gains and the commutation factor (meas/noise.tcl; no periodic noise analysis)"
    puts "IF side: [llength $insts] devices, the mixer core's in this netlist and the bench's IF load"
    puts [format "switch_slope_full = %.5f" [dict get $sw slope_full]]
    puts [format "p_hold_a_pct = %.3f" [expr {100.0 * [dict get $states a p]}]]
    puts [format "p_hold_b_pct = %.3f" [expr {100.0 * [dict get $states b p]}]]
    puts [format "w_a_pct = %.3f" [expr {100.0 * [dict get $w w_a]}]]
    puts [format "w_b_pct = %.3f" [expr {100.0 * [dict get $w w_b]}]]
    puts [format "w_bal_pct = %.3f" [expr {100.0 * [dict get $w w_bal]}]]
    puts [format "p_mean_pct = %.3f" [expr {100.0 * [dict get $w p_mean]}]]
    puts [format "commutation_db = %.4f" [expr {20.0 * log10([dict get $w c1])}]]
    foreach s {a b bal} {
        puts [format "nout_if_%s_nv_rthz = %.4f" $s [expr {1e9 * sqrt([dict get $states $s if n])}]]
    }
    puts [format "nout_direct_nv_rthz = %.4f" [expr {1e9 * sqrt([dict get $r n_direct])}]]
    puts [format "nout_rf_band_nv_rthz = %.4f" [expr {1e9 * sqrt([dict get $r n_rf])}]]
    puts [format "nout_source_nv_rthz = %.4f" [expr {1e9 * sqrt([dict get $r n_src])}]]
    puts [format "nout_total_nv_rthz = %.4f" [expr {1e9 * sqrt([dict get $r n_if])}]]
    puts [format "cg_est_db = %.4f" [dict get $r cg_rf_db]]
    puts [format "cg_image_est_db = %.4f" [dict get $r cg_im_db]]
    puts [format "image_share_pct = %.3f" [expr {100.0 * [dict get $r image_share]}]]
    puts [format "nf_rf_band_db = %.4f" [dict get $r nf_rf_db]]
    puts [format "nf_dsb_db = %.4f" [dict get $r nf_dsb_db]]
}
