# Kahsep measurement code: the figures made from DFT bins and runs (Kahsep architecture,
# "Bench conventions").

namespace eval ::kahsep::fig {
    # Window-to-window moves under this share of the settle criterion (::kahsep::bench::
    # settle_max_db, meas/benches.tcl) are the noise of the integration and the DFT, whatever
    # their signs: see settle.
    variable settle_noise_share 0.1
}

proc ::kahsep::fig::db20 {x} {
    if {!($x > 0)} {
        error "fig: the dB of a non-positive amplitude ($x)"
    }
    return [expr {20.0 * log10($x)}]
}

# The reference's operating point, judged from what the run printed (design review C2):
# gmr (gm*R of the reference device), ota_mv (the regulating amplifier's input difference) and
# istart_ua (the start-up injector's current). Each must be a number; gm*R within the band
# about its design value, the amplifier balanced, the injector off. Returns nothing; an error
# names every way in which the point is wrong. The reference current itself is not judged: it
# moves with process, temperature and mismatch, as a constant-gm reference's must.
proc ::kahsep::fig::check_op {figs {prefix ""}} {
    set why {}
    foreach name {gmr ota_mv istart_ua} {
        set key $prefix$name
        if {![dict exists $figs $key]} {
            error "the run printed no $key: its operating point can't be judged"
        }
        set v [dict get $figs $key]
        if {![string is double -strict $v]} {
            error "$key is not a number: '$v'"
        }
        set val($name) $v
    }
    set g0 $::kahsep::design::gmr
    set band $::kahsep::design::gmr_band
    if {abs($val(gmr) / $g0 - 1.0) > $band} {
        lappend why "${prefix}gmr = $val(gmr) is outside +-[expr {100 * $band}]% of its design value $g0 (the reference is not running)"
    }
    set omax $::kahsep::design::ota_max_mv
    if {abs($val(ota_mv)) > $omax} {
        lappend why "${prefix}ota_mv = $val(ota_mv): the regulating amplifier's inputs differ by more than $omax mV (it is not regulating)"
    }
    set imax $::kahsep::design::istart_max_ua
    if {abs($val(istart_ua)) >= $imax} {
        lappend why "${prefix}istart_ua = $val(istart_ua): the start-up injector still carries $imax uA or more"
    }
    if {[llength $why] > 0} {
        error "wrong operating point: [join $why {; }]"
    }
}

# The worst of a list of values: the least for "min" (a floor is the limit), the greatest for
# "max". Returns {value index}; the first such index where values tie.
proc ::kahsep::fig::worst {values sense} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    if {$sense ni {min max}} {
        error "worst: sense must be min or max, got '$sense'"
    }
    set best [lindex $values 0]
    set at 0
    set i 0
    foreach v $values {
        if {![string is double -strict $v]} {
            error "worst: '$v' is not a number"
        }
        if {($sense eq "min" && $v < $best) || ($sense eq "max" && $v > $best)} {
            set best $v
            set at $i
        }
        incr i
    }
    return [list $best $at]
}

# Differential waveform p - n on the same time points.
proc ::kahsep::fig::diff {p n} {
    if {[llength $p] != [llength $n]} {
        error "diff: [llength $p] and [llength $n] points"
    }
    set out {}
    foreach a $p b $n {
        lappend out [expr {$a - $b}]
    }
    return $out
}

# Conversion gain, dB: the IF's differential amplitude at f_if over the RF source's EMF over 2.
proc ::kahsep::fig::cg_db {t ifp ifn f_if t0 T vs} {
    if {!($vs > 0)} {
        error "cg: the source amplitude must be positive, got $vs"
    }
    set a [::kahsep::dft::amplitude $t [::kahsep::fig::diff $ifp $ifn] $f_if $t0 $T]
    return [expr {[::kahsep::fig::db20 $a] - [::kahsep::fig::db20 [expr {$vs / 2.0}]]}]
}

# IF purity, dB: the line at f_if over the largest other line on the grid f_step, 2*f_step,
# ... up to f_hi (the window is 1/f_step long, so each is a bin).
proc ::kahsep::fig::purity_db {t x f_if f_step f_hi t0 T} {
    set main [::kahsep::dft::amplitude $t $x $f_if $t0 $T]
    set others {}
    set nmax [expr {int(round($f_hi / $f_step))}]
    for {set k 1} {$k <= $nmax} {incr k} {
        set f [expr {$k * $f_step}]
        if {abs($f - $f_if) < 1e-3 * $f_step} {
            continue
        }
        lappend others [::kahsep::dft::amplitude $t $x $f $t0 $T]
    }
    if {[llength $others] == 0} {
        error "purity: no other line between $f_step and $f_hi Hz"
    }
    lassign [::kahsep::fig::worst $others max] top
    if {!($top > 0)} {
        # No other line at all: the ratio is unbounded; report a large, finite value.
        return 200.0
    }
    return [expr {[::kahsep::fig::db20 $main] - [::kahsep::fig::db20 $top]}]
}

# One line of a waveform against another, dB: the amplitude at f over the amplitude at f_ref,
# both from the same window (the LO's line at the IF against the IF line, design review C9).
proc ::kahsep::fig::line_dbc {t x f f_ref t0 T} {
    set a [::kahsep::dft::amplitude $t $x $f $t0 $T]
    set ref [::kahsep::dft::amplitude $t $x $f_ref $t0 $T]
    return [expr {[db20 $a] - [db20 $ref]}]
}

# One line of a waveform as a power, dBm: the line at f of a voltage x (V) across a resistance
# r_ohm, from its peak amplitude A over the window, P = A^2 / (2 r_ohm), in dB over 1 mW.
proc ::kahsep::fig::line_dbm {t x f t0 T r_ohm} {
    if {!($r_ohm > 0)} {
        error "line_dbm: the load must be a positive resistance, got $r_ohm"
    }
    set a [::kahsep::dft::amplitude $t $x $f $t0 $T]
    if {!($a > 0)} {
        error "line_dbm: no line at $f Hz: its power has no dBm"
    }
    return [expr {10.0 * log10($a * $a / (2.0 * $r_ohm) / 1e-3)}]
}

# Mean of a waveform over [t0, t0+T] (the DFT's bin at 0 Hz).
proc ::kahsep::fig::mean {t x t0 T} {
    lassign [::kahsep::dft::bin $t $x 0 $t0 $T] re
    return $re
}

# The noise floor of settle, dB: a tenth of the settle criterion. Moves under it are the scatter
# of the integration and the DFT, not a trend: a settled frontend's windows scatter by 1 to
# 1.6 mdB over the box (at fast, -40 C, 0.9 V: 19.93655, 19.93748, 19.93624 dB, moves of +0.9
# and -1.2 mdB; Kahsep design review, "Review of the drawn core", D1). The price: a steady drift
# of less than the floor a window also reads as settled, its rest given as its last move. The
# criterion must be loaded (meas/benches.tcl).
proc ::kahsep::fig::settle_floor_db {} {
    variable settle_noise_share
    if {![info exists ::kahsep::bench::settle_max_db]} {
        error "settle: no settle criterion (::kahsep::bench::settle_max_db, meas/benches.tcl) is loaded"
    }
    return [expr {$settle_noise_share * $::kahsep::bench::settle_max_db}]
}

# The remaining change of a figure, extrapolated from its last three windows' values
# g1, g2, g3 as a geometric series: d1 = g2 - g1, d2 = g3 - g2, r = d2/d1,
# rest = d2*r/(1 - r). Returns |rest|; a series that does not shrink (|r| >= 0.999) has no finite
# rest, and that is an error, as is a list of fewer than three values. Where both moves are
# under the noise floor (settle_floor_db, a tenth of the settle criterion), whatever their signs,
# the larger of them is returned: the ratio of two noise values is noise. Where only one is under
# it, the extrapolation decides: a large move then a small one converges (18.0, 18.04, 18.0405
# leaves 6 udB), a small move then a large one is a drift that has started (18.0, 18.0005,
# 18.04 is refused).
proc ::kahsep::fig::settle {values} {
    if {[llength $values] < 3} {
        error "settle: [llength $values] windows, three needed"
    }
    lassign [lrange $values end-2 end] g1 g2 g3
    set d1 [expr {$g2 - $g1}]
    set d2 [expr {$g3 - $g2}]
    # Both moves under the noise floor: settled, to within them. One over it: the extrapolation.
    set floor [settle_floor_db]
    if {abs($d1) < $floor && abs($d2) < $floor} {
        return [expr {max(abs($d1), abs($d2))}]
    }
    if {$d1 == 0.0} {
        error "settle: the figure moved after standing still ($g1, $g2, $g3): not settling"
    }
    set r [expr {$d2 / $d1}]
    if {abs($r) >= 0.999} {
        error "settle: the figure is not settling ($g1, $g2, $g3; ratio $r)"
    }
    return [expr {abs($d2 * $r / (1.0 - $r))}]
}

# Input 1 dB compression point, dBm: steps is a list of {pin_dbm cg_db} in rising power order;
# ref is the small-signal gain (the pre-roll's, at -45 dBm). The point is where the gain first
# falls 1 dB below ref, by straight-line interpolation of gain against power between the two
# steps around it. No crossing is an error: there is no figure.
proc ::kahsep::fig::ip1db {steps ref} {
    if {[llength $steps] < 2} {
        error "ip1db: [llength $steps] steps, two or more needed"
    }
    set target [expr {$ref - 1.0}]
    set prev {}
    foreach step $steps {
        lassign $step p g
        if {$prev ne {}} {
            lassign $prev p0 g0
            if {!($p > $p0)} {
                error "ip1db: input power does not rise ($p0, $p dBm)"
            }
            if {$g0 > $target && $g <= $target} {
                return [expr {$p0 + ($g0 - $target) * ($p - $p0) / ($g0 - $g)}]
            }
        } elseif {$g <= $target} {
            error "ip1db: the gain is already 1 dB compressed at the first step ($p dBm)"
        }
        set prev $step
    }
    error "ip1db: the gain never falls 1 dB below $ref dB up to [lindex $steps end 0] dBm"
}
