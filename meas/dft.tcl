# Kahsep measurement code: single-bin DFT of a transient waveform.
#
# ngspice's time points are not evenly spaced, so the waveform is taken as the straight lines
# between its points, and its Fourier integral over the window is computed exactly segment by
# segment:
#
#   X(f) = (2/T) * integral from t0 to t0+T of x(t) * exp(-j*2*pi*f*t) dt
#
# For a window of whole periods of f, |X(f)| is the amplitude of the tone at f (at f = 0 the
# factor is 1/T, the mean). The window's ends are interpolated on the same lines.

namespace eval ::kahsep::dft {}

# Amplitude and phase of one bin: returns {re im} of X(f) as defined above.
# t, x: equal-length lists, t strictly increasing; the window [t0, t0+T] must lie within t.
proc ::kahsep::dft::bin {t x f t0 T} {
    set n [llength $t]
    if {$n != [llength $x]} {
        error "dft: [llength $t] times but [llength $x] values"
    }
    if {$n < 2} {
        error "dft: fewer than two points"
    }
    if {!($T > 0)} {
        error "dft: window length must be positive, got $T"
    }
    set t1 [expr {$t0 + $T}]
    if {$t0 < [lindex $t 0] - 1e-18 || $t1 > [lindex $t end] + 1e-18} {
        error "dft: window $t0 to $t1 s is not inside the waveform's [lindex $t 0] to [lindex $t end] s"
    }
    set prevt [lindex $t 0]
    for {set i 1} {$i < $n} {incr i} {
        set ct [lindex $t $i]
        if {!($ct > $prevt)} {
            error "dft: time does not increase at point $i ($prevt, $ct)"
        }
        set prevt $ct
    }
    set w [expr {2.0 * acos(-1.0) * $f}]
    set re 0.0
    set im 0.0
    set prevt [lindex $t 0]
    set prevx [lindex $x 0]
    for {set i 1} {$i < $n} {incr i} {
        set ct [lindex $t $i]
        set cx [lindex $x $i]
        # The part of this segment inside the window.
        set a [expr {max($prevt, $t0)}]
        set b [expr {min($ct, $t1)}]
        if {$b > $a} {
            set s [expr {($cx - $prevx) / ($ct - $prevt)}]
            set xa [expr {$prevx + $s * ($a - $prevt)}]
            lassign [::kahsep::dft::segment $w $a $b $xa $s] dr di
            set re [expr {$re + $dr}]
            set im [expr {$im + $di}]
        }
        if {$ct >= $t1} {
            break
        }
        set prevt $ct
        set prevx $cx
    }
    set scale [expr {$f == 0 ? 1.0 / $T : 2.0 / $T}]
    return [list [expr {$re * $scale}] [expr {$im * $scale}]]
}

# Amplitude |X(f)|.
proc ::kahsep::dft::amplitude {t x f t0 T} {
    lassign [::kahsep::dft::bin $t $x $f $t0 $T] re im
    return [expr {hypot($re, $im)}]
}

# Integral over [a, b] of (xa + s*(t - a)) * exp(-j*w*t) dt, as {re im}.
proc ::kahsep::dft::segment {w a b xa s} {
    set h [expr {$b - $a}]
    set wh [expr {$w * $h}]
    if {abs($wh) < 1e-3} {
        # Short against the period: Simpson's rule on the exact integrand (error ~ (wh)^4).
        set xm [expr {$xa + $s * $h / 2.0}]
        set xb [expr {$xa + $s * $h}]
        set tm [expr {$a + $h / 2.0}]
        set re [expr {$h / 6.0 * ($xa * cos($w * $a) + 4.0 * $xm * cos($w * $tm) + $xb * cos($w * $b))}]
        set im [expr {-$h / 6.0 * ($xa * sin($w * $a) + 4.0 * $xm * sin($w * $tm) + $xb * sin($w * $b))}]
        return [list $re $im]
    }
    # With u = t - a: exp(-j*w*a) * (xa * I0 + s * I1), where
    #   I0 = (1 - exp(-j*w*h)) / (j*w)
    #   I1 = (1 - exp(-j*w*h) * (1 + j*w*h)) / (j*w)^2 = -(1 - exp(-j*w*h) * (1 + j*w*h)) / w^2
    set c [expr {cos($wh)}]
    set sn [expr {sin($wh)}]
    # exp(-j*w*h) = c - j*sn
    # I0: (1 - c + j*sn) / (j*w) = (sn - j*(1 - c)) / w
    set i0r [expr {$sn / $w}]
    set i0i [expr {-(1.0 - $c) / $w}]
    # exp(-j*w*h)*(1 + j*w*h) = (c - j*sn)(1 + j*wh) = (c + sn*wh) + j*(c*wh - sn)
    set er [expr {$c + $sn * $wh}]
    set ei [expr {$c * $wh - $sn}]
    set i1r [expr {-(1.0 - $er) / ($w * $w)}]
    set i1i [expr {$ei / ($w * $w)}]
    set pr [expr {$xa * $i0r + $s * $i1r}]
    set pi_ [expr {$xa * $i0i + $s * $i1i}]
    # times exp(-j*w*a) = ca - j*sa
    set ca [expr {cos($w * $a)}]
    set sa [expr {sin($w * $a)}]
    return [list [expr {$pr * $ca + $pi_ * $sa}] [expr {$pi_ * $ca - $pr * $sa}]]
}

# The part of a waveform that a window [t0, t0+T] needs: its points from the last one at or
# before t0 to the first one at or after t0+T. Returns {t x}. bin gives the same answer on the
# slice as on the whole waveform, and a long run with many windows reads each point a few times
# instead of once for every bin. The window must lie within t.
proc ::kahsep::dft::slice {t x t0 T} {
    set n [llength $t]
    if {$n != [llength $x]} {
        error "dft: [llength $t] times but [llength $x] values"
    }
    if {$n < 2} {
        error "dft: fewer than two points"
    }
    set t1 [expr {$t0 + $T}]
    if {$t0 < [lindex $t 0] - 1e-18 || $t1 > [lindex $t end] + 1e-18} {
        error "dft: window $t0 to $t1 s is not inside the waveform's [lindex $t 0] to [lindex $t end] s"
    }
    # Bisection for the last point at or before t0 (t increases; bin checks that on the slice).
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $t0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set first $lo
    set last $first
    while {$last < $n - 1 && [lindex $t $last] < $t1} {
        incr last
    }
    return [list [lrange $t $first $last] [lrange $x $first $last]]
}
