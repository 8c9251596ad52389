# The iip3 bench's post on synthetic two-tone runs with known answers: the IF is a cubic
# nonlinearity y = G * (x + c3 * x^3) of x = A * (cos(w1 t) + cos(w2 t)), the two tones moved
# to the IF (300 and 400 MHz), A = Vs/2, the voltage of each tone across a matched input. Its
# products at 2*w1 - w2 and 2*w2 - w1 (200 and 500 MHz) are (3/4) * G * c3 * A^3, so with
# c3 = -4 / (3 * A_ip^2) the lines of slope 1 and 3 meet at A = A_ip: IIP3 = A_ip^2 / (2 * 50 ohm)
# of available power a tone, in closed form.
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
# The cubic's own compression of the fundamentals, a1*A*(1 - 3*(A/A_ip)^2), makes each step's
# (Pin + (P_fund - P_im3)/2) read 10*log10(1 - 3*A^2/A_ip^2) under the intercept: the mean of
# that over the staircase is what the fit of lines of slope 1 and 3 must give.
proc cubic_iip3 {ip} {
    global levels
    set sum 0.0
    foreach p $levels {
        set sum [expr {$sum + $ip + 10 * log10(1.0 - 3.0 * pow(10, ($p - $ip) / 10.0))}]
    }
    expr {$sum / [llength $levels]}
}
proc near {a b tol} {
    expr {[string is double -strict $a] && abs($a - $b) <= $tol}
}

# The deck's staircase: a 40 ns pre-roll at the first level, then 20 ns steps.
set levels {-42 -40 -38 -36 -34}
set pre 40e-9
set st 20e-9
set tend [expr {$pre + ([llength $levels] - 1) * $st}]
# The grid: uneven steps of about 3 ps, and the staircase's corners (a step's end and 10 ps
# later, where the deck's pwl reaches the next level), as ngspice's breakpoints put them.
set e 10e-12
set tg {}
set corners {}
for {set k 0} {$k < [llength $levels] - 1} {incr k} {
    lappend corners [expr {$pre + $k * $st}] [expr {$pre + $k * $st + $e}]
}
foreach x [uneven_grid $tend [expr {int($tend / 3e-12)}]] {
    while {[llength $corners] > 0 && [lindex $corners 0] <= $x} {
        if {[lindex $corners 0] < $x - 1e-15 && ([llength $tg] == 0 || [lindex $corners 0] > [lindex $tg end] + 1e-15)} {
            lappend tg [lindex $corners 0]
        }
        set corners [lrange $corners 1 end]
    }
    lappend tg $x
}

proc emf {p} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10, $p / 10.0))}
}
# The EMF of a tone at time x: the deck's pwl, each step's level held to its end, then 10 ps to
# the next.
proc emf_at {x} {
    global levels pre st e
    if {$x <= $pre} {
        return [emf [lindex $levels 0]]
    }
    set k [expr {int(($x - $pre) / $st)}]
    if {$k >= [llength $levels] - 1} {
        return [emf [lindex $levels end]]
    }
    set t0 [expr {$pre + $k * $st}]
    set v0 [emf [lindex $levels $k]]
    set v1 [emf [lindex $levels [expr {$k + 1}]]]
    if {$x >= $t0 + $e} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / $e}]
}

# A synthetic run in dir: tran.raw and run.log. Options (dict):
#   ip    the cubic's IIP3, dBm a tone (none: no cubic term)
#   g2    the f2 line's gain relative to the f1 line's (an IF that is not flat)
#   k_lo, k_hi  extra product at 200 / 500 MHz, as a fraction of the cubic's own
#   law_n, law_k  products at 200 and 500 MHz of K * A^n instead (a wrong slope)
#   fund_n  the fundamentals as A^n (times G A0^(1-n)) instead of the cubic's
#   src2_db  the source's second tone off by this many dB
#   f1, f2  what the deck prints (MHz)
proc synth {dir opts} {
    global tg
    set o [dict merge {ip {} g2 1.0 k_lo 0.0 k_hi 0.0 law_n {} law_k 0.0 fund_n {} src2_db 0.0 f1 3500 f2 3600} $opts]
    set G 10.0
    set w [expr {2.0 * acos(-1.0)}]
    set c3 0.0
    if {[dict get $o ip] ne ""} {
        set aip [expr {sqrt(100.0 * 1e-3 * pow(10, [dict get $o ip] / 10.0))}]
        set c3 [expr {-4.0 / (3.0 * $aip * $aip)}]
    }
    set g2 [dict get $o g2]
    set klo [dict get $o k_lo]
    set khi [dict get $o k_hi]
    set ln [dict get $o law_n]
    set lk [dict get $o law_k]
    set fn [dict get $o fund_n]
    set s2 [expr {pow(10, [dict get $o src2_db] / 20.0)}]
    set src {}
    set ifp {}
    set ifn {}
    foreach x $tg {
        set vs [emf_at $x]
        set a [expr {$vs / 2.0}]
        lappend src [expr {$vs * (sin($w * 3.5e9 * $x) + $s2 * sin($w * 3.6e9 * $x))}]
        set c1 [expr {cos($w * 300e6 * $x)}]
        set c2 [expr {cos($w * 400e6 * $x)}]
        set cl [expr {cos($w * 200e6 * $x)}]
        set ch [expr {cos($w * 500e6 * $x)}]
        if {$fn eq ""} {
            set u [expr {$a * ($c1 + $c2)}]
            set y [expr {$G * ($u + $c3 * $u * $u * $u) + ($g2 - 1.0) * $G * $a * $c2}]
        } else {
            set y [expr {$G * 3e-3 * pow($a / 3e-3, $fn) * ($c1 + $g2 * $c2)}]
        }
        set m [expr {0.75 * $G * $c3 * $a * $a * $a}]
        set y [expr {$y + $klo * $m * $cl + $khi * $m * $ch}]
        if {$ln ne ""} {
            set y [expr {$y + $lk * pow($a, $ln) * ($cl + $ch)}]
        }
        lappend ifp [expr {0.8 + $y / 2.0}]
        lappend ifn [expr {0.8 - $y / 2.0}]
    }
    write_raw [file join $dir tran.raw] {time v(src) v(if_p) v(if_n)} [list $tg $src $ifp $ifn]
    synth_log $dir [dict get $o f1] [dict get $o f2]
}
proc synth_log {dir f1 f2} {
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.9315\nota_mv = 0.1\nistart_ua = 1.4e-05"
    puts $fh "preroll_ns = 40\nstep_ns = 20\nf1_mhz = $f1\nf2_mhz = $f2"
    close $fh
}

test iip3-cubic {a cubic with IIP3 -5 dBm a tone gives it on both sides, slopes 1 and 3} -setup {
    set dir [makeDirectory ip1]
    synth $dir {ip -5.0}
} -body {
    lassign [runpost iip3 $dir] code out
    set want [cubic_iip3 -5.0]
    list $code [expr {abs($want + 5.0) < 0.01}] [near [fig $out iip3_dbm] $want 0.02] \
        [near [fig $out iip3_lo_dbm] $want 0.02] [near [fig $out iip3_hi_dbm] $want 0.02] \
        [near [fig $out fund_lo_slope] 1.0 0.01] [near [fig $out fund_hi_slope] 1.0 0.01] \
        [near [fig $out im3_lo_slope] 3.0 0.01] [near [fig $out im3_hi_slope] 3.0 0.01] \
        [near [fig $out fit_lo_dbm] -42.0 0.01] [near [fig $out fit_hi_dbm] -34.0 0.01] [fig $out fit_steps]
} -cleanup {
    removeDirectory ip1
} -result {0 1 1 1 1 1 1 1 1 1 1 5}

test iip3-factor-2 {twice the cubic term (products 6 dB up) reads 3.01 dB lower, not the same} -setup {
    set dir [makeDirectory ip2]
    # c3 twice as large: A_ip^2 halved.
    synth $dir [list ip [expr {-5.0 - 10 * log10(2.0)}]]
} -body {
    lassign [runpost iip3 $dir] code out
    list $code [near [fig $out iip3_dbm] [cubic_iip3 [expr {-5.0 - 10 * log10(2.0)}]] 0.02] \
        [near [fig $out iip3_dbm] -8.01 0.05]
} -cleanup {
    removeDirectory ip2
} -result {0 1 1}

# A tone paired with the other side's product, or the two sides swapped, reads 3 dB off here.
test iip3-sides-1 {the f2 line 6 dB down: the upper side reads 3.01 dB lower, and is the figure} -setup {
    set dir [makeDirectory ip3]
    synth $dir {ip -5.0 g2 0.5}
} -body {
    lassign [runpost iip3 $dir] code out
    set want [cubic_iip3 -5.0]
    list $code [near [fig $out iip3_lo_dbm] $want 0.02] [near [fig $out iip3_hi_dbm] [expr {$want - 3.01}] 0.02] \
        [near [fig $out iip3_dbm] [expr {$want - 3.01}] 0.02]
} -cleanup {
    removeDirectory ip3
} -result {0 1 1 1}

test iip3-sides-2 {a 200 MHz product twice the cubic's: the lower side reads 3.01 dB lower, and is the figure} -setup {
    set dir [makeDirectory ip4]
    synth $dir {ip -5.0 k_lo 1.0}
} -body {
    lassign [runpost iip3 $dir] code out
    set want [cubic_iip3 -5.0]
    list $code [near [fig $out iip3_lo_dbm] [expr {$want - 3.01}] 0.02] [near [fig $out iip3_hi_dbm] $want 0.02] \
        [near [fig $out iip3_dbm] [expr {$want - 3.01}] 0.02]
} -cleanup {
    removeDirectory ip4
} -result {0 1 1 1}

test iip3-sides-3 {a 500 MHz product twice the cubic's: the upper side is the figure} -setup {
    set dir [makeDirectory ip5]
    synth $dir {ip -5.0 k_hi 1.0}
} -body {
    lassign [runpost iip3 $dir] code out
    set want [cubic_iip3 -5.0]
    list $code [near [fig $out iip3_lo_dbm] $want 0.02] [near [fig $out iip3_hi_dbm] [expr {$want - 3.01}] 0.02] \
        [near [fig $out iip3_dbm] [expr {$want - 3.01}] 0.02]
} -cleanup {
    removeDirectory ip5
} -result {0 1 1 1}

test iip3-tones-swapped {a deck that prints its tones the other way round gives no figure} -setup {
    set dir [makeDirectory ip6]
    synth $dir {ip -5.0 f1 3600 f2 3500}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip6
} -match glob -result {1 *f1 below f2*}

test iip3-tone-missing {a deck whose tones are not the ones it prints gives no figure} -setup {
    set dir [makeDirectory ip7]
    synth $dir {ip -5.0 f1 3500 f2 3700}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip7
} -match glob -result {1 *not of equal power*}

test iip3-unequal-tones {tones 0.5 dB apart give no figure} -setup {
    set dir [makeDirectory ip8]
    synth $dir {ip -5.0 src2_db -0.5}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip8
} -match glob -result {1 *not of equal power*}

test iip3-im3-slope-2 {products that grow as A^2 (slope 2) give no figure} -setup {
    set dir [makeDirectory ip9]
    synth $dir {law_n 2 law_k 4.0}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip9
} -match glob -result {1 *IM3 slope 2.000 outside 2.5 to 3.5*}

test iip3-im3-floor {products at a fixed floor (slope 0) give no figure} -setup {
    set dir [makeDirectory ip10]
    synth $dir {law_n 0 law_k 1e-7}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip10
} -match glob -result {1 *IM3 slope 0.00? outside*}

test iip3-fund-slope {fundamentals that grow with slope 0.8 give no figure} -setup {
    set dir [makeDirectory ip11]
    synth $dir {fund_n 0.8 law_n 3 law_k 1600.0}
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip11
} -match glob -result {1 *fundamental slope 0.800 outside 0.9 to 1.1*}

test iip3-no-raw {a run that wrote no tran.raw gives no figure} -setup {
    set dir [makeDirectory ip12]
    synth_log $dir 3500 3600
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip12
} -match glob -result {1 *no such file*}

test iip3-truncated-raw {a tran.raw that ends early gives no figure} -setup {
    set dir [makeDirectory ip13]
    file copy [file join $::cases raw truncated_binary.bin] [file join $dir tran.raw]
    synth_log $dir 3500 3600
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip13
} -match glob -result {1 *truncated*}

test iip3-no-tones {a run that printed no f2_mhz gives no figure} -setup {
    set dir [makeDirectory ip14]
    set fh [open [file join $dir run.log] w]
    puts $fh "iref_ua = 50.0\ngmr = 1.9315\nota_mv = 0.1\nistart_ua = 1.4e-05\npreroll_ns = 40\nstep_ns = 20\nf1_mhz = 3500"
    close $fh
} -body {
    runpost iip3 $dir
} -cleanup {
    removeDirectory ip14
} -match glob -result {1 *printed no f2_mhz*}

test iip3-slice {a window's slice gives the bin of the whole waveform} -body {
    set t [uneven_grid 30e-9 9000]
    set x [tone $t 0.37 200e6 0.4]
    lassign [::kahsep::dft::slice $t $x 10e-9 10e-9] ts xs
    set whole [::kahsep::dft::bin $t $x 200e6 10e-9 10e-9]
    set part [::kahsep::dft::bin $ts $xs 200e6 10e-9 10e-9]
    list [expr {[llength $ts] < [llength $t] / 2}] [expr {[lindex $ts 0] <= 10e-9 && [lindex $ts end] >= 20e-9}] \
        [expr {abs([lindex $whole 0] - [lindex $part 0]) < 1e-12 && abs([lindex $whole 1] - [lindex $part 1]) < 1e-12}] \
        [near [::kahsep::dft::amplitude $ts $xs 200e6 10e-9 10e-9] 0.37 1e-4]
} -result {1 1 1 1}

test iip3-slice-outside {a slice past the waveform's end is an error} -body {
    set t [uneven_grid 30e-9 900]
    ::kahsep::dft::slice $t $t 25e-9 10e-9
} -returnCodes error -match glob -result "*not inside the waveform*"

cleanupTests
