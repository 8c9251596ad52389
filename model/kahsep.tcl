# Kahsep behavioural model: the receive front end as a cascade of two memoryless blocks, the
# LNA with its balun and the mixer, each described by its own small-signal gain and its own
# input 1 dB compression amplitude (Kahsep specification, "Model and measurement code"). At a
# process corner each of those four figures is a law of supply and temperature, fitted from that
# corner's block benches at a few points of the box (Kahsep architecture, "The model's law"):
# the model then gives the conversion gain and the compression point at any point of the box.
# It holds no constant fitted to the whole circuit.
#
# Amplitudes are peak volts of a 3.5 GHz tone at the block's input:
#   LNA    a = Vs/2, half the RF source's EMF (the voltage across a matched 50 ohm input);
#          its output is the differential gp-gn amplitude
#   mixer  a = the differential gp-gn amplitude; its output is the differential IF amplitude at
#          300 MHz
# so that the front end's conversion gain, IF over Vs/2, is the product of the two gains, as the
# frontend bench measures it.
#
# Equations (each block odd and memoryless to third order, the field's description of weak
# compression):
#
#   (1) y = a1 x - a3 x^3, so a tone of amplitude A comes out with the fundamental
#       a1 A - (3/4) a3 A^3:   G(A) = G0 (1 - c A^2),  c = (3/4) a3 / a1
#   (2) the block's input 1 dB compression amplitude A1 is where G(A1) = G0 10^(-1/20):
#       c = (1 - 10^(-1/20)) / A1^2
#   (3) the cascade: the mixer sees the LNA's output,
#       CG(A) = G_lna(A) G_mix(G_lna(A) A)
#   (4) the front end's input 1 dB compression amplitude A1fe solves CG(A1fe) = CG(0) 10^(-1/20);
#       to first order 1/A1fe^2 = 1/A1_lna^2 + G0_lna^2/A1_mix^2, the field's cascade of
#       compression points (the same form as the cascade of IIP3), which the tests hold it to
#   (5) available power of the RF source whose Vs/2 is A: P = (2A)^2 / (8 R0), R0 = 50 ohm
#
# The law of supply and temperature (equation (6) is the records' gain against RF frequency,
# model/records.tcl). At a process corner, with the corner's own point (V0, T0):
#
#   (7) y(V, T) = y0 + a_T dT + b_T dT^2 + a_V dV + b_V dV^2 + c_VT dV dT,
#       dV = V - V0 (volts), dT = T - T0 (degrees C),
#       for y = G0 in dB and y = A1 in dB of volts (20 log10(A1 / 1 V)), of each block;
#       the cross term is needed: at ss the gain rises 0.80 dB from 0.9 to 1.3 V at -40 C but
#       1.40 dB at 105 C
#   (8) the fit: the six coefficients minimise sum_i (y_i - y(V_i, T_i))^2 over the block runs'
#       points; with six points that determine them (fit_points below), the law passes through
#       each point exactly. Solved by Householder QR on columns scaled to unit size, so that
#       dT^2 (up to 2e4) and dV (under 0.4) weigh alike; a column whose part independent of
#       the others is under rank_tol of its size leaves its coefficient undetermined: an error
#   (9) the model at (V, T) in the box: each block's G0 and A1 from (7), then (1) to (5)
#
# Block parameters at one point (a dict each):
#   lna:  g_db (G0, dB), a1_v (A1, V)
#   mix:  g_db, a1_v
#   ref:  iref_ua (the reference's unit current), gmr (its gm times R); both blocks' benches
#         bias their block from the same reference, and the model takes their parameters only
#         when both saw the same bias: their reference currents within ref_match of each other
#         and each gm*R within ref_gmr_band of its design value (a running constant-gm loop)
# A corner's laws (a dict): lna and mix, each {g_db LAW a1_db LAW}; a LAW is the dict
# {v0 t0 y0 a_t b_t a_v b_v c_vt}.

namespace eval ::kahsep::model {
    variable r0 50.0
    # 10^(-1/20): the gain ratio of 1 dB of compression
    variable k1db [expr {pow(10.0, -1.0 / 20.0)}]
    # the two block benches' reference currents may differ by this much (relative): the same
    # reference at the same corner, loaded by different blocks' replicas
    variable ref_match 0.02
    # the box: supply (V) and temperature (C) over which the specification holds the front end
    variable box {vmin 0.9 vmax 1.3 tmin -40.0 tmax 105.0}
    # the law's coefficients, in the order of (7)
    variable law_keys {y0 a_t b_t a_v b_v c_vt}
    # (8): a scaled column whose residual after the earlier columns is under this is dependent
    variable rank_tol 1e-6
}

# A block's parameters, checked: a dict with the keys given, each a finite number, a1_v > 0.
# Returns the dict; an error names what is wrong.
proc ::kahsep::model::block {name params keys} {
    if {[catch {dict size $params}]} {
        error "model: the $name block's parameters are not a dict: '$params'"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "model: the $name block has no parameter $key"
        }
        set v [dict get $params $key]
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
            error "model: the $name block's $key is not a number: '$v'"
        }
        if {!(abs($v) < 1e300)} {
            error "model: the $name block's $key is not finite: '$v'"
        }
    }
    if {[dict exists $params a1_v] && !([dict get $params a1_v] > 0)} {
        error "model: the $name block's a1_v must be positive, got [dict get $params a1_v]"
    }
    return $params
}

# (1), (2): a block's gain (linear) at input amplitude a.
proc ::kahsep::model::gain {blk a} {
    variable k1db
    set g0 [expr {pow(10.0, [dict get $blk g_db] / 20.0)}]
    set c [expr {(1.0 - $k1db) / pow([dict get $blk a1_v], 2)}]
    set g [expr {$g0 * (1.0 - $c * $a * $a)}]
    if {$g <= 0} {
        error "model: input $a V lies beyond the third-order description of a block whose 1 dB point is [dict get $blk a1_v] V"
    }
    return $g
}

# (3): the front end's conversion gain (linear) at Vs/2 = a.
proc ::kahsep::model::cascade {lna mix a} {
    set gl [gain $lna $a]
    return [expr {$gl * [gain $mix [expr {$gl * $a}]]}]
}

# The model's parameters, checked: a dict with lna, mix and ref, each a block dict.
proc ::kahsep::model::check {p} {
    variable ref_match
    foreach name {lna mix ref} {
        if {[catch {dict exists $p $name} has] || !$has} {
            error "model: no $name parameters"
        }
    }
    block lna [dict get $p lna] {g_db a1_v}
    block mix [dict get $p mix] {g_db a1_v}
    set ref [dict get $p ref]
    block ref $ref {iref_ua gmr iref_mix_ua}
    set i1 [dict get $ref iref_ua]
    set i2 [dict get $ref iref_mix_ua]
    if {!($i1 > 0) || !($i2 > 0)} {
        error "model: a reference current is not positive ($i1 uA, $i2 uA)"
    }
    if {abs($i2 / $i1 - 1.0) > $ref_match} {
        error "model: the blocks were measured at different biases: reference current $i1 uA under the LNA, $i2 uA under the mixer (more than [expr {100 * $ref_match}]% apart)"
    }
}

# Conversion gain, dB, at an RF source of available power pin_dbm (5).
proc ::kahsep::model::cg_db {p pin_dbm} {
    check $p
    set a [amplitude $pin_dbm]
    return [expr {20.0 * log10([cascade [dict get $p lna] [dict get $p mix] $a])}]
}

# (5): Vs/2 of a source of available power pin_dbm, and back.
proc ::kahsep::model::amplitude {pin_dbm} {
    variable r0
    return [expr {sqrt(8.0 * $r0 * 1e-3 * pow(10.0, $pin_dbm / 10.0)) / 2.0}]
}
proc ::kahsep::model::power_dbm {a} {
    variable r0
    return [expr {10.0 * log10(pow(2.0 * $a, 2) / (8.0 * $r0) / 1e-3)}]
}

# (4): the front end's input 1 dB compression point, dBm, by bisection on CG(A)/CG(0) over
# (0, A_hi], A_hi the lesser of the two blocks' A1 referred to the input (the cascade is 1 dB
# down by then at the latest).
proc ::kahsep::model::ip1db_dbm {p} {
    check $p
    return [ip1db_blocks [dict get $p lna] [dict get $p mix]]
}
proc ::kahsep::model::ip1db_blocks {lna mix} {
    variable k1db
    set g0 [cascade $lna $mix 0.0]
    set gl0 [expr {pow(10.0, [dict get $lna g_db] / 20.0)}]
    set hi [expr {min([dict get $lna a1_v], [dict get $mix a1_v] / $gl0)}]
    set lo 0.0
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[catch {cascade $lna $mix $mid} g] || $g / $g0 <= $k1db} {
            set hi $mid
        } else {
            set lo $mid
        }
    }
    return [power_dbm [expr {($lo + $hi) / 2.0}]]
}

# (4), first order: 1/A1fe^2 = 1/A1_lna^2 + G0_lna^2/A1_mix^2; returns dBm.
proc ::kahsep::model::ip1db_first_order_dbm {p} {
    check $p
    set lna [dict get $p lna]
    set mix [dict get $p mix]
    set gl0 [expr {pow(10.0, [dict get $lna g_db] / 20.0)}]
    set inv [expr {1.0 / pow([dict get $lna a1_v], 2) + $gl0 * $gl0 / pow([dict get $mix a1_v], 2)}]
    return [power_dbm [expr {1.0 / sqrt($inv)}]]
}

# A block's input 1 dB compression amplitude from its bench's staircase: steps is a list of
# {a gain_db} in rising a, g0_db the block's small-signal gain (its bench's, from the same run).
# Each step's drop d = g0_db - gain_db. Near its 1 dB point a block's drop follows a power of the
# amplitude (d = k a^n, n about 2.2 to 2.5 in the LNA's and the mixer's staircases: 2 for the
# third-order law (1) at small a, more as higher orders join), so A1 is found on the straight
# line through the two steps around d = 1 dB in log d against log a; beyond the last step, on
# the line through the last two. A straight line in d (dB) against dB of amplitude, as before,
# read 0.3 to 0.5 dB low and moved with where the steps fell (note "Model: the law's block
# runs"). A staircase whose first step is already 1 dB down, or whose last shows under 0.05 dB
# of compression, gives no figure: the steps do not reach the 1 dB point, or rest on the
# integration's noise.
proc ::kahsep::model::a1_from_steps {steps g0_db} {
    if {[llength $steps] < 2} {
        error "model: a staircase of [llength $steps] steps, two or more needed"
    }
    set pts {}
    foreach s $steps {
        if {[llength $s] != 2} {
            error "model: a staircase step is not {amplitude gain_db}: '$s'"
        }
        lassign $s a g
        if {![string is double -strict $a] || ![string is double -strict $g] || !($a > 0)} {
            error "model: a staircase step is not a positive amplitude and a gain: '$s'"
        }
        if {[llength $pts] > 0 && !($a > [lindex $pts end 0])} {
            error "model: the staircase's amplitude does not rise ([lindex $pts end 0], $a V)"
        }
        lappend pts [list $a [expr {$g0_db - $g}]]
    }
    if {[lindex $pts 0 1] >= 1.0} {
        error "model: the block is 1 dB compressed at the staircase's first step ([lindex $pts 0 0] V)"
    }
    if {[lindex $pts end 1] < 0.05} {
        error "model: the staircase shows no compression ([lindex $pts end 1] dB at [lindex $pts end 0] V): extend it"
    }
    # the pair of steps: around the crossing, or the last two
    set k [expr {[llength $pts] - 2}]
    for {set i 1} {$i < [llength $pts]} {incr i} {
        if {[lindex $pts $i 1] >= 1.0} {
            set k [expr {$i - 1}]
            break
        }
    }
    lassign [lindex $pts $k] a0 d0
    lassign [lindex $pts [expr {$k + 1}]] a1 d1
    if {!($d0 > 0) || !($d1 > $d0)} {
        error "model: the staircase's drops [format %.4f $d0] and [format %.4f $d1] dB at $a0 and $a1 V do not rise from above zero: no power law through them"
    }
    set n [expr {log($d1 / $d0) / log($a1 / $a0)}]
    return [expr {$a1 * pow(1.0 / $d1, 1.0 / $n)}]
}

# ---- the law of supply and temperature, (7) to (9) ----

# A finite number, or an error that names what it is.
proc ::kahsep::model::number {what v} {
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || !(abs($v) < 1e300)} {
        error "law: $what is not a finite number: '$v'"
    }
    return $v
}

# Whether (v, t) lies in the box (a rounding's worth outside counts as inside).
proc ::kahsep::model::in_box {v t} {
    variable box
    dict with box {}
    return [expr {$v >= $vmin - 1e-9 && $v <= $vmax + 1e-9 && $t >= $tmin - 1e-9 && $t <= $tmax + 1e-9}]
}

# (7): the terms that multiply y0, a_T, b_T, a_V, b_V, c_VT.
proc ::kahsep::model::law_terms {dv dt} {
    return [list 1.0 $dt [expr {$dt * $dt}] $dv [expr {$dv * $dv}] [expr {$dv * $dt}]]
}

# A law, checked: the dict {v0 t0 y0 a_t b_t a_v b_v c_vt}, each a finite number.
proc ::kahsep::model::law_check {law} {
    variable law_keys
    if {[catch {dict size $law}]} {
        error "law: not a dict: '$law'"
    }
    foreach key [concat v0 t0 $law_keys] {
        if {![dict exists $law $key]} {
            error "law: no $key"
        }
        number $key [dict get $law $key]
    }
    return $law
}

# (7): the law's value at (v, t), which must lie in the box: the law is fitted there and says
# nothing outside it.
proc ::kahsep::model::law_value {law v t} {
    law_check $law
    number "the supply" $v
    number "the temperature" $t
    if {![in_box $v $t]} {
        variable box
        error "law: $v V, $t C lies outside the box ([dict get $box vmin] to [dict get $box vmax] V, [dict get $box tmin] to [dict get $box tmax] C)"
    }
    set y 0.0
    foreach c [lmap k $::kahsep::model::law_keys {dict get $law $k}] \
            x [law_terms [expr {$v - [dict get $law v0]}] [expr {$t - [dict get $law t0]}]] {
        set y [expr {$y + $c * $x}]
    }
    return $y
}

# (8): the law through points, a list of {v t y} in the box, about the corner's own point
# (v0, t0). Six points or more, no point twice, each three finite numbers, and points that
# determine all six coefficients (three supplies at one temperature, three temperatures at one
# supply, and a point off both of those lines, or more). Returns the law's dict, with rms_db,
# the root-mean-square residual over the points (0 for an exact solve).
proc ::kahsep::model::law_fit {points v0 t0} {
    variable law_keys
    variable rank_tol
    number "the corner's supply" $v0
    number "the corner's temperature" $t0
    if {[catch {llength $points} n]} {
        error "law: the points are not a list"
    }
    if {$n < 6} {
        error "law: $n points, six or more needed for the six coefficients of (7)"
    }
    set rows {}
    set ys {}
    set seen {}
    set i 0
    foreach p $points {
        incr i
        if {[catch {llength $p} np] || $np != 3} {
            error "law: point $i is not {supply temperature value}: '$p'"
        }
        lassign $p v t y
        number "point $i's supply" $v
        number "point $i's temperature" $t
        number "point $i's value" $y
        if {![in_box $v $t]} {
            error "law: point $i ($v V, $t C) lies outside the box"
        }
        set key [format "%.6f %.4f" $v $t]
        if {$key in $seen} {
            error "law: point $i ($v V, $t C) is given twice"
        }
        lappend seen $key
        lappend rows [law_terms [expr {$v - $v0}] [expr {$t - $t0}]]
        lappend ys $y
    }
    # scale each column to a largest value of 1
    set m 6
    set scale {}
    for {set j 0} {$j < $m} {incr j} {
        set s 0.0
        foreach r $rows {
            set s [expr {max($s, abs([lindex $r $j]))}]
        }
        if {$s == 0.0} {
            error "law: the points leave [lindex $law_keys $j] undetermined (its term is zero at every point)"
        }
        lappend scale $s
    }
    # A as columns, scaled; Householder QR applied to A and y together
    set a {}
    for {set j 0} {$j < $m} {incr j} {
        set col {}
        foreach r $rows {
            lappend col [expr {[lindex $r $j] / [lindex $scale $j]}]
        }
        lappend a $col
    }
    set colnorm [lmap col $a {
        set s 0.0
        foreach x $col { set s [expr {$s + $x * $x}] }
        expr {sqrt($s)}
    }]
    set rdiag {}
    for {set k 0} {$k < $m} {incr k} {
        set col [lindex $a $k]
        set s 0.0
        for {set i $k} {$i < $n} {incr i} {
            set s [expr {$s + pow([lindex $col $i], 2)}]
        }
        set norm [expr {sqrt($s)}]
        if {$norm <= $rank_tol * [lindex $colnorm $k]} {
            error "law: the points leave [lindex $law_keys $k] undetermined (singular): give three supplies at one temperature, three temperatures at one supply and a point off both lines"
        }
        set alpha [expr {[lindex $col $k] > 0 ? -$norm : $norm}]
        # v = x - alpha e_k over rows k..n-1
        set hv {}
        for {set i $k} {$i < $n} {incr i} {
            lappend hv [expr {$i == $k ? [lindex $col $i] - $alpha : [lindex $col $i]}]
        }
        set vv 0.0
        foreach x $hv { set vv [expr {$vv + $x * $x}] }
        # apply H = I - 2 v v^T / (v^T v) to the columns k..m-1 and to y
        set targets [concat [lrange $a $k end] [list $ys]]
        set out {}
        foreach c $targets {
            set dot 0.0
            foreach x $hv yv [lrange $c $k end] { set dot [expr {$dot + $x * $yv}] }
            set f [expr {2.0 * $dot / $vv}]
            set i $k
            foreach x $hv {
                lset c $i [expr {[lindex $c $i] - $f * $x}]
                incr i
            }
            lappend out $c
        }
        set a [concat [lrange $a 0 [expr {$k - 1}]] [lrange $out 0 end-1]]
        set ys [lindex $out end]
        lappend rdiag $alpha
    }
    # back substitution: R c = Q^T y, rows 0..m-1
    set c [lrepeat $m 0.0]
    for {set k [expr {$m - 1}]} {$k >= 0} {incr k -1} {
        set s [lindex $ys $k]
        for {set j [expr {$k + 1}]} {$j < $m} {incr j} {
            set s [expr {$s - [lindex $a $j $k] * [lindex $c $j]}]
        }
        lset c $k [expr {$s / [lindex $a $k $k]}]
    }
    set law [dict create v0 $v0 t0 $t0]
    foreach key $law_keys cj $c sj $scale {
        dict set law $key [expr {$cj / $sj}]
    }
    # the residual: the rest of Q^T y
    set r 0.0
    foreach x [lrange $ys $m end] { set r [expr {$r + $x * $x}] }
    dict set law rms_db [expr {sqrt($r / $n)}]
    return $law
}

# The fit points of a corner whose own point is (v0, t0): list of {v t}.
#   A vertex of the box (slow, fast): its own point, the two vertices next to it (the other
#   supply at its temperature, the other temperature at its supply), the vertex opposite, and
#   the midpoint of each of the two edges through it. Three supplies at t0 and three
#   temperatures at v0 fix a_V, b_V and a_T, b_T; the opposite vertex, where dV dT is largest,
#   fixes c_VT.
#   Not a vertex (tt, 1.2 V, 27 C): its own point, both ends of the supply axis at t0 and both
#   ends of the temperature axis at v0 (three supplies and three temperatures through its own
#   point, spanning the box), and the vertex where |dV dT| is largest, for c_VT: at tt that is
#   0.9 V, 105 C (0.3 V x 78 C), the box's lowest gain (low supply, hot), where a wrong cross
#   term would cost most.
# Each set is six points that determine (7) exactly.
proc ::kahsep::model::fit_points {v0 t0} {
    variable box
    dict with box {}
    number "the corner's supply" $v0
    number "the corner's temperature" $t0
    if {![in_box $v0 $t0]} {
        error "law: the corner's point $v0 V, $t0 C lies outside the box"
    }
    set vends [list $vmin $vmax]
    set tends [list $tmin $tmax]
    set vvert [expr {abs($v0 - $vmin) < 1e-9 || abs($v0 - $vmax) < 1e-9}]
    set tvert [expr {abs($t0 - $tmin) < 1e-9 || abs($t0 - $tmax) < 1e-9}]
    if {$vvert && $tvert} {
        set v1 [expr {abs($v0 - $vmin) < 1e-9 ? $vmax : $vmin}]
        set t1 [expr {abs($t0 - $tmin) < 1e-9 ? $tmax : $tmin}]
        return [list [list $v0 $t0] [list $v1 $t0] [list $v0 $t1] [list $v1 $t1] \
            [list [expr {($vmin + $vmax) / 2.0}] $t0] [list $v0 [expr {($tmin + $tmax) / 2.0}]]]
    }
    if {$vvert || $tvert} {
        error "law: the corner's point $v0 V, $t0 C lies on an edge of the box, not at a vertex or inside: no fit points are set for it"
    }
    set best {}
    set bestx -1.0
    foreach v $vends {
        foreach t $tends {
            set x [expr {abs(($v - $v0) * ($t - $t0))}]
            if {$x > $bestx + 1e-9} {
                set bestx $x
                set best [list $v $t]
            }
        }
    }
    return [list [list $v0 $t0] [list $vmin $t0] [list $vmax $t0] [list $v0 $tmin] [list $v0 $tmax] $best]
}

# A corner's laws, checked: lna and mix, each with g_db and a1_db laws.
proc ::kahsep::model::laws_check {laws} {
    foreach blk {lna mix} {
        if {[catch {dict exists $laws $blk} has] || !$has} {
            error "law: no $blk laws"
        }
        foreach fig {g_db a1_db} {
            if {[catch {dict exists [dict get $laws $blk] $fig} has] || !$has} {
                error "law: the $blk block has no $fig law"
            }
            law_check [dict get $laws $blk $fig]
        }
    }
    return $laws
}

# (9): both blocks' parameters at (v, t) from a corner's laws: {lna {g_db a1_v} mix {g_db a1_v}}.
proc ::kahsep::model::law_blocks {laws v t} {
    laws_check $laws
    set out {}
    foreach blk {lna mix} {
        set g [law_value [dict get $laws $blk g_db] $v $t]
        set a1 [expr {pow(10.0, [law_value [dict get $laws $blk a1_db] $v $t] / 20.0)}]
        dict set out $blk [block $blk [dict create g_db $g a1_v $a1] {g_db a1_v}]
    }
    return $out
}

# (9), (3), (5): the conversion gain, dB, at (v, t) and an RF source of available power pin_dbm.
proc ::kahsep::model::law_cg_db {laws v t pin_dbm} {
    set b [law_blocks $laws $v $t]
    set a [amplitude $pin_dbm]
    return [expr {20.0 * log10([cascade [dict get $b lna] [dict get $b mix] $a])}]
}

# (9), (4): the input 1 dB compression point, dBm, at (v, t).
proc ::kahsep::model::law_ip1db_dbm {laws v t} {
    set b [law_blocks $laws $v $t]
    return [ip1db_blocks [dict get $b lna] [dict get $b mix]]
}

# A corner's laws from its block runs: runs is a list of {v t params}, params the block
# parameters at that point (lna {g_db a1_v} mix {g_db a1_v} ref ...), each checked (check);
# (v0, t0) the corner's point. Returns the laws' dict.
proc ::kahsep::model::laws_fit {runs v0 t0} {
    set laws {}
    foreach blk {lna mix} {
        foreach fig {g_db a1_db} {
            set pts {}
            foreach r $runs {
                if {[catch {llength $r} nr] || $nr != 3} {
                    error "law: a block run is not {supply temperature parameters}: '$r'"
                }
                lassign $r v t p
                check $p
                set b [dict get $p $blk]
                set y [expr {$fig eq "g_db" ? [dict get $b g_db] : 20.0 * log10([dict get $b a1_v])}]
                lappend pts [list $v $t $y]
            }
            dict set laws $blk $fig [law_fit $pts $v0 $t0]
        }
    }
    return $laws
}
