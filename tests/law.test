# The model's law of supply and temperature (model/kahsep.tcl, equations (7) to (9)): a law with
# known coefficients gives known values; fits from synthetic points with known answers recover
# them; too few, repeated, garbled, outside or singular points fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root model kahsep.tcl]

# A law about slow's point, 0.9 V and -40 C, with every coefficient non-zero and of its own sign.
set ::law {v0 0.9 t0 -40.0 y0 16.0 a_t 0.004 b_t -4e-5 a_v 2.3 b_v -2.2 c_vt 0.0077}

# Points {v t y} of a law at the given {v t}.
proc ::points_of {law vts} {
    lmap p $vts {
        lassign $p v t
        list $v $t [::kahsep::model::law_value $law $v $t]
    }
}

# The coefficients of a law, rounded.
proc ::coeffs {law {fmt %.6g}} {
    lmap k {y0 a_t b_t a_v b_v c_vt} {format $fmt [dict get $law $k]}
}

test law-value-own-point {at its own point the law is y0} -body {
    format %.6f [::kahsep::model::law_value $::law 0.9 -40]
} -result 16.000000

test law-value-vertex {at 1.3 V, 105 C: 16 + 0.004(145) - 4e-5(145^2) + 2.3(0.4) - 2.2(0.16) + 0.0077(0.4)(145) = 16.7536} -body {
    # 16 + 0.58 - 0.841 + 0.92 - 0.352 + 0.4466
    format %.4f [::kahsep::model::law_value $::law 1.3 105]
} -result 16.7536

test law-value-cross-sign {the cross term's sign: c_VT negated moves 1.3 V, 105 C by twice 0.4466 dB} -body {
    set l $::law
    dict set l c_vt -0.0077
    format %.4f [expr {[::kahsep::model::law_value $::law 1.3 105] - [::kahsep::model::law_value $l 1.3 105]}]
} -result 0.8932

test law-value-each-term {each term alone, at dV = 0.2 V and dT = 50 C: 1, 50, 2500, 0.2, 0.04, 10} -body {
    set out {}
    foreach k {y0 a_t b_t a_v b_v c_vt} {
        set l {v0 1.0 t0 0.0 y0 0 a_t 0 b_t 0 a_v 0 b_v 0 c_vt 0}
        dict set l $k 1.0
        lappend out [format %.4g [::kahsep::model::law_value $l 1.2 50]]
    }
    set out
} -result {1 50 2500 0.2 0.04 10}

test law-value-outside {the law says nothing outside the box: 1.4 V and -50 C are errors} -body {
    list [catch {::kahsep::model::law_value $::law 1.4 27} m1] [string match "*outside the box*" $m1] \
        [catch {::kahsep::model::law_value $::law 1.2 -50} m2] [string match "*outside the box*" $m2]
} -result {1 1 1 1}

test law-value-garbled {a law with a coefficient that is not a number, or none, is an error} -body {
    set l $::law
    dict set l b_v 2.2x
    set m [dict remove $::law c_vt]
    list [catch {::kahsep::model::law_value $l 1.0 0} e1] [string match "*b_v is not a finite number*" $e1] \
        [catch {::kahsep::model::law_value $m 1.0 0} e2] [string match "*no c_vt*" $e2]
} -result {1 1 1 1}

test law-fit-points-slow {slow's fit points: its own, the vertices next to it and opposite, the two edge midpoints} -body {
    ::kahsep::model::fit_points 0.9 -40
} -result {{0.9 -40} {1.3 -40} {0.9 105.0} {1.3 105.0} {1.1 -40} {0.9 32.5}}

test law-fit-points-fast {fast's: the same, from the other vertex} -body {
    ::kahsep::model::fit_points 1.3 105
} -result {{1.3 105} {0.9 105} {1.3 -40.0} {0.9 -40.0} {1.1 105} {1.3 32.5}}

test law-fit-points-tt {tt's: both axes' ends through its point, and the vertex of largest |dV dT|, 0.9 V and 105 C} -body {
    ::kahsep::model::fit_points 1.2 27
} -result {{1.2 27} {0.9 27} {1.3 27} {1.2 -40.0} {1.2 105.0} {0.9 105.0}}

test law-fit-points-edge {a corner on an edge of the box, not a vertex, has no fit points set: an error} -body {
    ::kahsep::model::fit_points 0.9 27
} -returnCodes error -match glob -result "*on an edge of the box*"

test law-fit-exact-slow {six points of a known law at slow's fit points: its coefficients come back} -body {
    set f [::kahsep::model::law_fit [::points_of $::law [::kahsep::model::fit_points 0.9 -40]] 0.9 -40]
    list [::coeffs $f] [expr {[dict get $f rms_db] < 1e-9}]
} -result {{16 0.004 -4e-05 2.3 -2.2 0.0077} 1}

test law-fit-exact-tt {the same law moved to tt's point and fitted at tt's six points: it predicts slow's corner} -body {
    # the law's values do not depend on the point it is written about: refit about 1.2 V, 27 C
    set f [::kahsep::model::law_fit [::points_of $::law [::kahsep::model::fit_points 1.2 27]] 1.2 27]
    list [format %.6f [::kahsep::model::law_value $f 0.9 -40]] \
        [format %.6f [::kahsep::model::law_value $f 1.3 -40]] \
        [format %.6f [dict get $f c_vt]]
} -result {16.000000 16.568000 0.007700}

test law-fit-exact-fast {fast's six points, the points in another order: the same coefficients} -body {
    set l {v0 1.3 t0 105.0 y0 3.47 a_t -0.0061 b_t -8e-6 a_v 0.72 b_v -0.63 c_vt 0.0042}
    set pts [lreverse [::points_of $l [::kahsep::model::fit_points 1.3 105]]]
    ::coeffs [::kahsep::model::law_fit $pts 1.3 105]
} -result {3.47 -0.0061 -8e-06 0.72 -0.63 0.0042}

test law-fit-least-squares {nine points, a 3 x 3 grid, of the law plus +-0.01 dB in a fixed pattern: least squares, rms under 0.01, each value within 0.02 dB} -body {
    set pts {}
    set k 0
    foreach v {0.9 1.1 1.3} {
        foreach t {-40 32.5 105} {
            set e [expr {0.01 * (($k % 2) ? 1 : -1)}]
            lappend pts [list $v $t [expr {[::kahsep::model::law_value $::law $v $t] + $e}]]
            incr k
        }
    }
    set f [::kahsep::model::law_fit $pts 0.9 -40]
    set worst 0.0
    foreach v {1.0 1.2} t {-10 60} {
        set worst [expr {max($worst, abs([::kahsep::model::law_value $f $v $t] - [::kahsep::model::law_value $::law $v $t]))}]
    }
    list [expr {[dict get $f rms_db] > 0.005 && [dict get $f rms_db] < 0.01}] [expr {$worst < 0.02}]
} -result {1 1}

test law-fit-too-few {five points are too few} -body {
    ::kahsep::model::law_fit [lrange [::points_of $::law [::kahsep::model::fit_points 0.9 -40]] 0 4] 0.9 -40
} -returnCodes error -match glob -result "*5 points, six or more needed*"

test law-fit-singular {six points with only two supplies leave b_V undetermined} -body {
    set vts {{0.9 -40} {1.3 -40} {0.9 32.5} {1.3 32.5} {0.9 105} {1.3 105}}
    ::kahsep::model::law_fit [::points_of $::law $vts] 0.9 -40
} -returnCodes error -match glob -result "*undetermined*"

test law-fit-singular-cross {six points on the two axes through the corner, none off them: c_VT undetermined} -body {
    set vts {{0.9 -40} {1.1 -40} {1.3 -40} {0.9 32.5} {0.9 105} {0.9 60}}
    ::kahsep::model::law_fit [::points_of $::law $vts] 0.9 -40
} -returnCodes error -match glob -result "*c_vt undetermined*"

test law-fit-repeated {a point given twice is an error, not a seventh point} -body {
    set pts [::points_of $::law [::kahsep::model::fit_points 0.9 -40]]
    lappend pts [lindex $pts 2]
    ::kahsep::model::law_fit $pts 0.9 -40
} -returnCodes error -match glob -result "*given twice*"

test law-fit-garbled-value {a point whose value is not a number is an error} -body {
    set pts [::points_of $::law [::kahsep::model::fit_points 0.9 -40]]
    lset pts 3 2 NaN
    ::kahsep::model::law_fit $pts 0.9 -40
} -returnCodes error -match glob -result "*point 4's value is not a finite number*"

test law-fit-garbled-point {a point of two numbers is an error} -body {
    set pts [::points_of $::law [::kahsep::model::fit_points 0.9 -40]]
    lset pts 1 {1.3 -40}
    ::kahsep::model::law_fit $pts 0.9 -40
} -returnCodes error -match glob -result "*point 2 is not {supply temperature value}*"

test law-fit-outside {a point outside the box is an error} -body {
    set pts [::points_of $::law [::kahsep::model::fit_points 0.9 -40]]
    lset pts 5 {0.8 27 16.0}
    ::kahsep::model::law_fit $pts 0.9 -40
} -returnCodes error -match glob -result "*point 6 (0.8 V, 27 C) lies outside the box*"

# Block runs at slow's fit points, made from known laws of each block's G0 and A1, with the
# reference's figures of a running loop.
proc ::runs_of {laws vts} {
    lmap p $vts {
        lassign $p v t
        set par [dict create ref {iref_ua 50.0 gmr 1.93 iref_mix_ua 50.1}]
        foreach blk {lna mix} {
            dict set par $blk [dict create g_db [::kahsep::model::law_value [dict get $laws $blk g_db] $v $t] \
                a1_v [expr {pow(10.0, [::kahsep::model::law_value [dict get $laws $blk a1_db] $v $t] / 20.0)}]]
        }
        list $v $t $par
    }
}
set ::laws [dict create \
    lna [dict create g_db $::law a1_db {v0 0.9 t0 -40.0 y0 -34.9 a_t 0.01 b_t 2e-5 a_v 3.0 b_v -1.0 c_vt -0.002}] \
    mix [dict create g_db {v0 0.9 t0 -40.0 y0 3.48 a_t -0.0037 b_t -1.5e-5 a_v 0.41 b_v 0.06 c_vt 0.0025} \
        a1_db {v0 0.9 t0 -40.0 y0 -18.06 a_t 0.005 b_t 0 a_v 2.0 b_v 0 c_vt 0}]]

test law-laws-fit {the four laws of a corner come back from its six block runs} -body {
    set f [::kahsep::model::laws_fit [::runs_of $::laws [::kahsep::model::fit_points 0.9 -40]] 0.9 -40]
    list [::coeffs [dict get $f mix g_db]] [::coeffs [dict get $f lna a1_db]]
} -result {{3.48 -0.0037 -1.5e-05 0.41 0.06 0.0025} {-34.9 0.01 2e-05 3 -1 -0.002}}

test law-cg-point {the model's gain at 1.0 V, -10 C (dV 0.1 V, dT 30 C): the LNA's law 16.3151 dB and the mixer's 3.4046 dB added, less the compression at -40 dBm of the LNA (A1 -34.298 dBV, 19.27 mV: 0.025 dB) and of the mixer (A1 -17.71 dBV, 130.2 mV, at 20.6 mV: 0.024 dB)} -body {
    set gl [::kahsep::model::law_value $::law 1.0 -10]
    set gm [::kahsep::model::law_value [dict get $::laws mix g_db] 1.0 -10]
    list [format %.4f $gl] [format %.4f $gm] [format %.3f [expr {$gl + $gm - [::kahsep::model::law_cg_db $::laws 1.0 -10 -40]}]]
} -result {16.3151 3.4046 0.049}

test law-cg-outside {the model's gain outside the box is an error} -body {
    ::kahsep::model::law_cg_db $::laws 1.35 27 -40
} -returnCodes error -match glob -result "*outside the box*"

test law-blocks-a1 {A1 in dB of volts: -18.06 dBV at the corner is 125.03 mV} -body {
    format %.2f [expr {1e3 * [dict get [::kahsep::model::law_blocks $::laws 0.9 -40] mix a1_v]}]
} -result 125.03

test law-ip1db {the compression point from the laws at the corner equals the block parameters' own} -body {
    set p [lindex [::runs_of $::laws {{0.9 -40}}] 0 2]
    expr {abs([::kahsep::model::law_ip1db_dbm $::laws 0.9 -40] - [::kahsep::model::ip1db_dbm $p]) < 1e-9}
} -result 1

test law-laws-missing {laws without the mixer's A1 law are an error} -body {
    set l $::laws
    dict set l mix [dict remove [dict get $l mix] a1_db]
    ::kahsep::model::law_cg_db $l 1.0 0 -40
} -returnCodes error -match glob -result "*mix block has no a1_db law*"

test law-laws-fit-bias {a block run whose two blocks saw different biases is refused by the fit} -body {
    set runs [::runs_of $::laws [::kahsep::model::fit_points 0.9 -40]]
    lset runs 4 2 [dict replace [lindex $runs 4 2] ref {iref_ua 50.0 gmr 1.93 iref_mix_ua 53.0}]
    ::kahsep::model::laws_fit $runs 0.9 -40
} -returnCodes error -match glob -result "*different biases*"

cleanupTests
