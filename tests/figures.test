# Worst pick, settle extrapolation and compression point.
source [file join [file dirname [file normalize [info script]]] common.tcl]

test worst-min-1 {the least of unequal values, in one order} -body {
    ::kahsep::fig::worst {14.2 12.9 15.1} min
} -result {12.9 1}

test worst-min-2 {the least of the same values, in the other order} -body {
    ::kahsep::fig::worst {15.1 12.9 14.2} min
} -result {12.9 1}

test worst-max-1 {the greatest of unequal values, in one order} -body {
    ::kahsep::fig::worst {-9.5 -12.1 -8.2} max
} -result {-8.2 2}

test worst-max-2 {the greatest of the same values, in the other order} -body {
    ::kahsep::fig::worst {-8.2 -12.1 -9.5} max
} -result {-8.2 0}

test worst-bad {a value that is not a number is an error} -body {
    ::kahsep::fig::worst {1.0 nan? 2.0} min
} -returnCodes error -match glob -result "*not a number*"

test worst-empty {no values is an error} -body {
    ::kahsep::fig::worst {} max
} -returnCodes error -match glob -result "*no values*"

test settle-1 {a geometric approach: 18.0, 18.4, 18.6 leaves 0.2 dB to come} -body {
    format %.4f [::kahsep::fig::settle {17.0 18.0 18.4 18.6}]
} -result 0.2000

test settle-2 {a figure falling the same way reads the same remaining change} -body {
    format %.4f [::kahsep::fig::settle {18.6 18.2 18.0}]
} -result 0.2000

test settle-still {a figure that stopped moving has nothing left} -body {
    ::kahsep::fig::settle {18.1 18.2 18.2}
} -result 0.0

test settle-drift {a straight drift of 0.02 dB a window does not settle: an error, not a small rest} -body {
    ::kahsep::fig::settle {18.00 18.02 18.04}
} -returnCodes error -match glob -result "*not settling*"

test settle-noise {changes of a few 1e-5 dB in any direction are noise: settled, to within the larger, not an error} -body {
    format %.5f [::kahsep::fig::settle {17.99209 17.99210 17.99203}]
} -result 0.00007

# The noise floor and the frontend's settled windows (Kahsep design review, "Review of the drawn
# core", D1): moves under a tenth of the 0.05 dB criterion are noise, whatever their signs.
test settle-floor {the noise floor is a tenth of the bench's settle criterion, read from it} -body {
    set keep $::kahsep::bench::settle_max_db
    set a [::kahsep::fig::settle_floor_db]
    set ::kahsep::bench::settle_max_db 0.2
    set b [::kahsep::fig::settle_floor_db]
    set ::kahsep::bench::settle_max_db $keep
    list [format %.4f $a] [format %.4f $b]
} -result {0.0050 0.0200}

test settle-frontend-fast-cold {the frontend at fast, -40 C, 0.9 V: 19.93655, 19.93748, 19.93624 dB (+0.9, -1.2 mdB) settle, to within 1.24 mdB} -body {
    format %.5f [::kahsep::fig::settle {19.93655 19.93748 19.93624}]
} -result 0.00124

test settle-drift-starting {a drift that starts, 18.0, 18.0005, 18.04 dB (a move under the floor, then one over it), is refused} -body {
    ::kahsep::fig::settle {18.0 18.0005 18.04}
} -returnCodes error -match glob -result "*not settling*"

test settle-growing-alternation {a swing above the floor that grows, +10 then -30 mdB, is refused} -body {
    list [catch {::kahsep::fig::settle {18.000 18.010 17.980}} m1] [string match {*not settling*} $m1] \
         [catch {::kahsep::fig::settle {18.000 17.994 18.003}} m2] [string match {*not settling*} $m2]
} -result {1 1 1 1}

# One move under the floor and one over it: which one is under decides. Over then under is a
# converging series (18.0, 18.04, 18.0405: r = 0.0125, 6.33 udB to go); under then over is a
# drift that has started, refused. This case catches the slip that turns the floor's "both
# moves under it" (&&) into "either move under it" (||), which read the first as 0.04 dB to go
# and the second as settled with 0.04 dB to go (Kahsep design review, D7).
test settle-one-under {one move under the floor, both ways round: over then under converges, under then over is refused} -body {
    set a [format %.3g [::kahsep::fig::settle {18.0 18.04 18.0405}]]
    set b [catch {::kahsep::fig::settle {18.0 18.0005 18.04}} m]
    list $a $b [string match {*not settling*} $m]
} -result {6.33e-06 1 1}

test settle-short {two windows are not enough} -body {
    ::kahsep::fig::settle {18.0 18.1}
} -returnCodes error -match glob -result "*three needed*"

# A gain curve that compresses: g(p) = 18 - 10*log10(1 + 10^((p - p0)/10)), with p0 chosen
# so that g = 17 at p = -26.0 dBm exactly: 10^((p-p0)/10) = 10^0.1 - 1.
set p0 [expr {-26.0 - 10 * log10(pow(10, 0.1) - 1)}]
proc gain {p} {
    global p0
    expr {18.0 - 10 * log10(1 + pow(10, ($p - $p0) / 10.0))}
}
set stair {}
foreach p {-36 -33 -30 -27 -24 -21 -18 -15} {
    lappend stair [list $p [gain $p]]
}

test ip1db-1 {the 1 dB point of a known curve: the straight line between -27 and -24 dBm} -body {
    set ref [gain -45]
    set r [::kahsep::fig::ip1db $stair $ref]
    # The expected figure, worked out here by hand from the two steps around the crossing.
    set g0 [gain -27]
    set g1 [gain -24]
    set want [expr {-27 + ($g0 - ($ref - 1)) * 3.0 / ($g0 - $g1)}]
    # ... and the curve's own crossing (solved in closed form), which the 3 dB steps
    # approach within a few tenths of a dB.
    set true [expr {$p0 + 10 * log10(pow(10, (18.0 - ($ref - 1)) / 10.0) - 1)}]
    list [expr {abs($r - $want) < 1e-9}] [expr {abs($r - $true) < 0.3}]
} -result {1 1}

test ip1db-none {a gain that never drops 1 dB gives no figure} -body {
    ::kahsep::fig::ip1db {{-36 18.0} {-33 17.9} {-30 17.8}} 18.0
} -returnCodes error -match glob -result "*never falls*"

test ip1db-already {a gain already compressed at the first step gives no figure} -body {
    ::kahsep::fig::ip1db {{-36 16.5} {-33 16.0}} 18.0
} -returnCodes error -match glob -result "*already*"

test ip1db-order {steps that do not rise in power are an error} -body {
    ::kahsep::fig::ip1db {{-30 18.0} {-33 16.0}} 18.0
} -returnCodes error -match glob -result "*does not rise*"

test op-right {a right operating point passes: gm*R in band, amplifier balanced, injector off} -body {
    ::kahsep::fig::check_op {gmr 1.7783 ota_mv -5.1 istart_ua 1.4e-05 iref_ua 50.0}
} -result {}

test op-band-edges {gm*R 9% off its design value passes on either side; 11% off fails on either side} -body {
    set g0 $::kahsep::design::gmr
    set r {}
    foreach f {0.91 1.09 0.89 1.11} {
        lappend r [catch {::kahsep::fig::check_op [list gmr [expr {$f * $g0}] ota_mv 0 istart_ua 0]}]
    }
    set r
} -result {0 0 1 1}

test op-ota-sign {an unbalanced amplifier fails whichever input is high} -body {
    list [catch {::kahsep::fig::check_op {gmr 1.7783 ota_mv 25 istart_ua 0}}] \
         [catch {::kahsep::fig::check_op {gmr 1.7783 ota_mv -25 istart_ua 0}}]
} -result {1 1}

test op-all-reasons {every wrong part of a point is named} -body {
    catch {::kahsep::fig::check_op {gmr 0.5 ota_mv 200 istart_ua 5}} msg
    list [string match *gmr* $msg] [string match *ota_mv* $msg] [string match *istart_ua* $msg]
} -result {1 1 1}

test op-prefix {the start-up bench's final figures are read under their prefix} -body {
    ::kahsep::fig::check_op {final_gmr 1.78 final_ota_mv -5 final_istart_ua 0.1} final_
} -result {}

test op-missing {a missing figure is an error, not a pass} -body {
    ::kahsep::fig::check_op {gmr 1.7783 ota_mv -5.1}
} -returnCodes error -match glob -result {*no istart_ua*}

test line-dbc {a 3.2 GHz line 30 dB under a 300 MHz line reads -30.0 dBc, in that order} -body {
    set t [uneven_grid 20e-9 8000]
    set x [add [tone $t 0.02 300e6 0.3] [tone $t [expr {0.02 * pow(10, -30.0 / 20)}] 3.2e9 1.1]]
    list [format %.1f [::kahsep::fig::line_dbc $t $x 3.2e9 300e6 10e-9 10e-9]] \
         [format %.1f [::kahsep::fig::line_dbc $t $x 300e6 3.2e9 10e-9 10e-9]]
} -result {-30.0 30.0}

test line-dbm {a 3.2 GHz line of 0.63246 mV peak across 2 kohm is -70.00 dBm, beside a 300 MHz line 40 dB over it; across 50 ohm -53.98 dBm} -body {
    set t [uneven_grid 20e-9 8000]
    set a [expr {sqrt(2.0 * 2000.0 * 1e-10)}]
    set x [add [tone $t [expr {100.0 * $a}] 300e6 0.3] [tone $t $a 3.2e9 1.1]]
    list [format %.2f [::kahsep::fig::line_dbm $t $x 3.2e9 10e-9 10e-9 2000.0]] \
         [format %.2f [::kahsep::fig::line_dbm $t $x 3.2e9 10e-9 10e-9 50.0]]
} -result {-70.00 -53.98}

test line-dbm-no-load {a load that is not a positive resistance is an error} -body {
    set t [uneven_grid 20e-9 2000]
    ::kahsep::fig::line_dbm $t [tone $t 1e-3 3.2e9 0.0] 3.2e9 10e-9 10e-9 0
} -returnCodes error -match glob -result {*positive resistance*}

cleanupTests
