# Kahsep measurement code: the `post` step of the pga bench (the receive chain's IF PGA).
#
#   tclsh meas/pga.tcl
#
# Reads $SIGNOFF_DIR/run.log and the transients p1db7.raw and p1db0.raw that benches/pga.sp
# wrote there. Exits non-zero, printing no figure, when the log shows a failed or fallback
# operating point or an error, when the reference's operating point is wrong by what the run
# printed (::kahsep::fig::check_op, as every bench with the reference), when the PGA's own tail
# line is not biased (its first stage's tail more than tail_band_pct off 24 reference units),
# when a code's figure is missing, or when a transient does not start in the
# small-signal state that the .ac gave or never compresses by 1 dB. Otherwise prints:
#   step_dbK      gain_dbK - gain_db(K-1), K = 1..7, dB
#   step_min_db, step_max_db   the least and the greatest of them (a step under 0 is a code
#                 that is not monotonic)
#   cm_move_mv    the output common mode's move over the eight codes (greatest less least), mV
#   p1db_mv7, p1db_mv0   the output 1 dB compression point at codes 7 and 0, mV peak
#                 differential: the output amplitude where the gain at 300 MHz is 1 dB under the
#                 staircase's first (small-signal) level
# No corner's table is consulted: every judgement comes from the run itself.

set here [file dirname [file normalize [info script]]]
foreach f {design logcheck raw dft figures} {
    source [file join $here $f.tcl]
}

namespace eval ::kahsep::pga {
    # The first stage's tail T1 (24 tail units, a mirror of the bias replica TR at the same Vds)
    # carries 24 reference unit currents within a few percent at every corner, box point and
    # sample (one pair unit's own current, with its own mismatch, moved -7.7 to +6.5% over the
    # schematic's runs). A tail line that is off, railed or starved leaves it tens of percent
    # away (or at zero): 10% separates the two.
    variable tail_band_pct 10.0
    # The transients' staircase (benches/pga.sp, Vstair): the source's amplitude is the deck's
    # first level times these factors, each held until these ends (s); the first lasts 20 ns
    # (the pre-roll). Each level is read over its last two periods of 300 MHz.
    variable factors {1 2 3 4 5 6 8 10}
    variable ends {20e-9 30e-9 40e-9 50e-9 60e-9 70e-9 80e-9 90e-9}
    variable f0 300e6
    variable periods 2
    # The first level must give the .ac gain within this (dB): otherwise the transient did not
    # start where the small-signal run was (a different state, or a level already compressed).
    variable ss_tol_db 0.5
}

# A figure of the run as a number; fails when it is missing.
proc ::kahsep::pga::fig {figs name} {
    if {![dict exists $figs $name]} {
        error "the run printed no $name"
    }
    return [dict get $figs $name]
}

# The PGA's tail line: fails unless the first stage's tail carries 24 reference unit currents
# within tail_band_pct.
proc ::kahsep::pga::check_tail {figs} {
    variable tail_band_pct
    set e [fig $figs tail_err_pct]
    if {abs($e) > $tail_band_pct} {
        error "wrong operating point of the PGA: tail_err_pct = $e (its first stage's tail against 24 reference units; the tail line is not biased)"
    }
}

# Steps between codes, from the eight gains (a list, code 0 first).
proc ::kahsep::pga::steps {gains} {
    if {[llength $gains] != 8} {
        error "steps: [llength $gains] gains, expected 8"
    }
    set out {}
    for {set k 1} {$k < 8} {incr k} {
        lappend out [expr {[lindex $gains $k] - [lindex $gains [expr {$k - 1}]]}]
    }
    return $out
}

# The output 1 dB compression point of one transient (a raw file of the pga bench), mV peak
# differential. gain_ac is that code's .ac gain at 300 MHz (dB).
proc ::kahsep::pga::p1db {path gain_ac} {
    variable ends
    variable f0
    variable periods
    variable ss_tol_db
    set plot [::kahsep::raw::read_plot $path]
    set t [::kahsep::raw::vec $plot time]
    set inp [::kahsep::raw::vec $plot v(in_p)]
    set inn [::kahsep::raw::vec $plot v(in_n)]
    set outp [::kahsep::raw::vec $plot v(out_p)]
    set outn [::kahsep::raw::vec $plot v(out_n)]
    set vin {}
    set vout {}
    foreach a $inp b $inn c $outp d $outn {
        lappend vin [expr {$a - $b}]
        lappend vout [expr {$c - $d}]
    }
    set T [expr {$periods / $f0}]
    set ain {}
    set g {}
    set aout {}
    foreach e $ends {
        set t0 [expr {$e - $T}]
        set ai [::kahsep::dft::amplitude $t $vin $f0 $t0 $T]
        set ao [::kahsep::dft::amplitude $t $vout $f0 $t0 $T]
        if {!($ai > 0) || !($ao > 0)} {
            error "p1db: [file tail $path]: no tone in the window ending at $e s (in $ai V, out $ao V)"
        }
        lappend ain $ai
        lappend aout $ao
        lappend g [expr {20.0 * log10($ao / $ai)}]
    }
    set g1 [lindex $g 0]
    if {abs($g1 - $gain_ac) > $ss_tol_db} {
        error "p1db: [file tail $path]: the first level's gain [format %.3f $g1] dB is not the .ac gain [format %.3f $gain_ac] dB within $ss_tol_db dB: the transient did not start in the small-signal state"
    }
    for {set i 1} {$i < [llength $g]} {incr i} {
        set d [expr {[lindex $g $i] - $g1}]
        if {$d <= -1.0} {
            set dp [expr {[lindex $g [expr {$i - 1}]] - $g1}]
            set xp [expr {20.0 * log10([lindex $ain [expr {$i - 1}]])}]
            set x [expr {20.0 * log10([lindex $ain $i])}]
            # the input level (dB of V) where the compression is 1 dB, on the straight line
            # between the two levels that bracket it; the output there is 1 dB under linear
            set xc [expr {$xp + ($x - $xp) * (-1.0 - $dp) / ($d - $dp)}]
            return [expr {1000.0 * pow(10.0, ($xc + $g1 - 1.0) / 20.0)}]
        }
    }
    error "p1db: [file tail $path]: the gain is [format %.3f [expr {[lindex $g end] - $g1}]] dB from its first level at the last, [format %.1f [expr {1000 * [lindex $aout end]}]] mV out: no 1 dB compression within the staircase"
}

# The whole post of one run: returns the figures to print as a list of {name value}.
proc ::kahsep::pga::post {dir} {
    set text [::kahsep::log::read_file [file join $dir run.log]]
    set bad [::kahsep::log::faults $text]
    if {[llength $bad] > 0} {
        error "the run is void: [join $bad {; }]"
    }
    set figs [::kahsep::log::figures $text]
    ::kahsep::fig::check_op $figs
    check_tail $figs
    set gains {}
    set cms {}
    for {set k 0} {$k < 8} {incr k} {
        lappend gains [fig $figs gain_db$k]
        lappend cms [fig $figs out_cm_v$k]
        fig $figs bw_mhz$k
    }
    foreach name {noise_nv ipga_ma} {
        fig $figs $name
    }
    set out {}
    set st [steps $gains]
    for {set k 1} {$k < 8} {incr k} {
        lappend out [list step_db$k [lindex $st [expr {$k - 1}]]]
    }
    lappend out [list step_min_db [::tcl::mathfunc::min {*}$st]]
    lappend out [list step_max_db [::tcl::mathfunc::max {*}$st]]
    set cmove [expr {1000.0 * ([::tcl::mathfunc::max {*}$cms] - [::tcl::mathfunc::min {*}$cms])}]
    lappend out [list cm_move_mv $cmove]
    lappend out [list p1db_mv7 [p1db [file join $dir p1db7.raw] [lindex $gains 7]]]
    lappend out [list p1db_mv0 [p1db [file join $dir p1db0.raw] [lindex $gains 0]]]
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "pga: SIGNOFF_DIR is not set: post runs after a signoff run of benches/pga.sp"
        exit 1
    }
    if {[catch {::kahsep::pga::post $::env(SIGNOFF_DIR)} res]} {
        puts stderr "pga: $res"
        exit 1
    }
    foreach pair $res {
        lassign $pair name value
        puts [format "%s = %.6g" $name $value]
    }
}
