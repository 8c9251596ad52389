# Kahsep behavioural model: the receive front end as a cascade of two memoryless blocks, the
# LNA with its balun and the mixer, each described by its own small-signal gain and its own
# input 1 dB compression amplitude, both measured by that block's bench at the corner, supply
# and temperature in question (Kahsep specification, "Model and measurement code"). Supply and
# temperature enter only through those block parameters; the model holds no constant fitted to
# the whole circuit.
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
# Block parameters (a dict each):
#   lna:  g_db (G0, dB), a1_v (A1, V)
#   mix:  g_db, a1_v
#   ref:  iref_ua (the reference's unit current), gmr (its gm times R); both blocks' benches
#         bias their block from the same reference, and the model takes their parameters only
#         when both saw the same bias: their reference currents within ref_match of each other
#         and each gm*R within ref_gmr_band of its design value (a running constant-gm loop)

namespace eval ::kahsep::model {
    variable r0 50.0
    # 10^(-1/20): the gain ratio of 1 dB of compression
    variable k1db [expr {pow(10.0, -1.0 / 20.0)}]
    # the two block benches' reference currents may differ by this much (relative): the same
    # reference at the same corner, loaded by different blocks' replicas
    variable ref_match 0.02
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
    variable k1db
    check $p
    set lna [dict get $p lna]
    set mix [dict get $p mix]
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

# A block's input 1 dB compression amplitude from its bench's staircase (2): steps is a list of
# {a gain_db} in rising a, g0_db the block's small-signal gain. Where the gain falls 1 dB
# between two steps, the crossing by a straight line in dB against dB of amplitude; beyond the
# last step, the third-order law (1), (2) through the most compressed step. A staircase that
# shows no compression (under 0.05 dB at its last step) gives no figure: the law would rest on
# the integration's noise.
proc ::kahsep::model::a1_from_steps {steps g0_db} {
    if {[llength $steps] < 2} {
        error "model: a staircase of [llength $steps] steps, two or more needed"
    }
    set prev {}
    foreach s $steps {
        if {[llength $s] != 2} {
            error "model: a staircase step is not {amplitude gain_db}: '$s'"
        }
        lassign $s a g
        if {![string is double -strict $a] || ![string is double -strict $g] || !($a > 0)} {
            error "model: a staircase step is not a positive amplitude and a gain: '$s'"
        }
        set drop [expr {$g0_db - $g}]
        if {$prev ne {}} {
            lassign $prev a0 drop0
            if {!($a > $a0)} {
                error "model: the staircase's amplitude does not rise ($a0, $a V)"
            }
            if {$drop0 < 1.0 && $drop >= 1.0} {
                set x0 [expr {20.0 * log10($a0)}]
                set x1 [expr {20.0 * log10($a)}]
                set x [expr {$x0 + (1.0 - $drop0) * ($x1 - $x0) / ($drop - $drop0)}]
                return [expr {pow(10.0, $x / 20.0)}]
            }
        } elseif {$drop >= 1.0} {
            error "model: the block is 1 dB compressed at the staircase's first step ($a V)"
        }
        set prev [list $a $drop]
    }
    lassign $prev a drop
    if {$drop < 0.05} {
        error "model: the staircase shows no compression ($drop dB at $a V): extend it"
    }
    variable k1db
    set c [expr {(1.0 - pow(10.0, -$drop / 20.0)) / ($a * $a)}]
    return [expr {sqrt((1.0 - $k1db) / $c)}]
}
