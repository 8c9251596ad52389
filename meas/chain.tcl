# Kahsep measurement code: the post of the chain bench (benches/chain.sp), the receive chain
# kahsep_rx with its gain logic acting during the run (Kahsep architecture, "Beyond the
# specification: the receive chain"; design review E4, E5).
#
#   tclsh meas/chain.tcl
#
# Reads, in $SIGNOFF_DIR, the main run's run.log and tran.raw and the off run's off.log and
# off.raw (the deck's second ngspice session). Exits non-zero, printing no figure, when either
# log shows a failed or fallback operating point, an error or a co-simulated logic that took no
# part, when either reference's operating point in the main run is wrong by what the run printed
# (the front end's, and the second ref_cgm's that biases the PGA: ::kahsep::fig::check_op), or
# when a run does not show what the bench asks of it: in the main run the code at the PGA's pins
# g1..g7, read as a thermometer code at half of dvdd, steps 0, 1, ... 7 in that order, each
# held at least 40 ns, with no other state held longer than an edge; in each code's windows
# every g line and the logic's gain_now stand within 10% of a rail and gain_now reads the same
# code; each code's gain settles (the bench conventions' settle check, 0.05 dB); in the off run
# the clock runs and the code stands still through the off windows, and each supply's current
# agrees between them. No corner's table is consulted.
#
# Prints, each code k (0 to 7):
#   gain_K_db      chain gain, RF source EMF/2 to out_p - out_n at 300 MHz, dB, from the last of
#                  three whole 10 ns windows at the end of the code's hold
#   settle_K_db    that gain's remaining change (::kahsep::fig::settle)
#   hold_K_ns      how long the code stood at the PGA's pins
# and step_K_db (gain_K - gain_K-1, K = 1 to 7), step_min_db, settle_db (the worst code's),
# power_mw (vdd's and dvdd's power together, the highest over the codes' last windows) with its
# parts power_vdd_mw and power_dvdd_uw at that code, and from the off run (en low) off_code (the
# code that the idle logic holds) and ioff_vdd_ua and ioff_dvdd_ua (each supply's mean current
# over the last off window).

set here [file dirname [file normalize [info script]]]
foreach f {design logcheck raw dft figures benches} {
    source [file join $here $f.tcl]
}

namespace eval ::kahsep::chain {
    # The vectors that the deck writes into tran.raw.
    variable src v(src)
    variable out {v(out_p) v(out_n)}
    # The thermometer lines at the PGA's pins, g1 first, as the buffers on dvdd drive them.
    variable glines {v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)}
    # The logic's gain_now[2:0] at the top's pins, most significant bit first.
    variable nowlines {v(gain_now2) v(gain_now1) v(gain_now0)}
    variable clk v(clk)
    variable ivdd i(vdd)
    variable idvdd i(vdvdd)
    variable ncodes 8
    # A state of the g lines that lasts under this is an edge (a buffer's edge is under 0.1 ns);
    # a longer one must be one of the codes' holds, in order.
    variable edge_max 1e-9
    # Each code stands at least this long (the chain bench: 40 ns; at 32 MHz two clock periods).
    variable hold_min 40e-9
    # A code change settles within this before its first window (the PGA's budget: 10 ns), and
    # the run's start within the bench conventions' 20 ns.
    variable settle_change 10e-9
    variable settle_start 20e-9
    # Windows end this long before the next code reaches the pins: the PGA's own switches turn
    # at their level shifters' threshold, which need not be half of dvdd.
    variable guard 1e-9
    # Three whole windows a code: the settle check's.
    variable nwin 3
    # Logic levels in a window: within this share of dvdd from a rail.
    variable rail_share 0.1
    # The off current: two windows of this length at the off run's end must agree within
    # off_agree (A), or the current is still moving.
    variable off_window 200e-9
    variable off_agree 0.05e-6
    # Lines of the log that say the co-simulated logic took no part in the run (glob,
    # case-insensitive): its Verilog used up or its compiled file missing. ngspice warns and
    # goes on (docs/notes/chain-cosim-one-analysis.md).
    variable cosim_void {
        "*simulation has already run*"
        "*mismatched XSPICE/co-simulator*"
        "*Unable to open input file*"
    }
}

# The code that the g lines show at each time point: the number of lines above half of dvdd
# when they read as a thermometer code (g1 .. gk high, the rest low), else -1. Returns the list.
proc ::kahsep::chain::decode {gvals dvdd} {
    set half [expr {$dvdd / 2.0}]
    set n [llength [lindex $gvals 0]]
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set k 0
        set ok 1
        set low 0
        foreach g $gvals {
            if {[lindex $g $i] > $half} {
                if {$low} {
                    set ok 0
                    break
                }
                incr k
            } else {
                set low 1
            }
        }
        lappend codes [expr {$ok ? $k : -1}]
    }
    return $codes
}

# The holds of the codes before tend: t the time points, codes what decode gave. Runs of one
# state shorter than edge_max are edges. A run before the first code-0 run of the run's start
# (the logic before its reset) may be anything; after it, the runs longer than an edge must be
# codes 0, 1, ... ncodes-1, once each and in that order. Returns a list of {code start end}, the
# start and end times of each hold (the last ends at tend). Any other sequence is an error
# that names what the run showed.
proc ::kahsep::chain::holds {t codes tend} {
    variable edge_max
    variable ncodes
    # Runs of one state: {state start end}.
    set runs {}
    set n [llength $t]
    set cur [lindex $codes 0]
    set t0 [lindex $t 0]
    for {set i 1} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti >= $tend} {
            break
        }
        set c [lindex $codes $i]
        if {$c != $cur} {
            lappend runs [list $cur $t0 $ti]
            set cur $c
            set t0 $ti
        }
    }
    lappend runs [list $cur $t0 $tend]
    # The long runs.
    set long {}
    foreach r $runs {
        lassign $r c a b
        if {$b - $a >= $edge_max} {
            lappend long $r
        }
    }
    # Before the first code 0: the logic before its reset.
    set first -1
    for {set i 0} {$i < [llength $long]} {incr i} {
        if {[lindex $long $i 0] == 0} {
            set first $i
            break
        }
    }
    if {$first < 0} {
        error "chain: the g lines never stand at code 0 (states held: [states $long])"
    }
    set long [lrange $long $first end]
    set want {}
    for {set k 0} {$k < $ncodes} {incr k} {
        lappend want $k
    }
    set got {}
    foreach r $long {
        lappend got [lindex $r 0]
    }
    if {$got ne $want} {
        error "chain: the g lines held [states $long], not the codes $want in order"
    }
    # Each hold runs from its start to the next hold's start: the edges between belong to the
    # change.
    set out {}
    for {set k 0} {$k < $ncodes} {incr k} {
        set a [lindex $long $k 1]
        set b [expr {$k < $ncodes - 1 ? [lindex $long [expr {$k + 1}] 1] : $tend}]
        lappend out [list $k $a $b]
    }
    return $out
}

# Words for a list of runs: "code 0 from 3.0 to 62.5 ns, ..." (state -1: "no code").
proc ::kahsep::chain::states {runs} {
    set words {}
    foreach r $runs {
        lassign $r c a b
        set what [expr {$c < 0 ? "no thermometer code" : "code $c"}]
        lappend words [format "%s from %.2f to %.2f ns" $what [expr {$a * 1e9}] [expr {$b * 1e9}]]
    }
    return [join $words ", "]
}

# The windows of a hold {code start end}: the last nwin whole windows ending guard before its
# end. The first must start at least settle_change after the hold's start (settle_start after
# the run's start for code 0), and the hold must last hold_min. Returns the windows' starts.
proc ::kahsep::chain::windows {hold} {
    variable hold_min
    variable settle_change
    variable settle_start
    variable guard
    variable nwin
    set W $::kahsep::bench::window
    lassign $hold k a b
    if {$b - $a < $hold_min} {
        error [format "chain: code %d stood %.2f ns, under %.0f ns" $k [expr {($b - $a) * 1e9}] [expr {$hold_min * 1e9}]]
    }
    set first [expr {$b - $guard - $nwin * $W}]
    set earliest [expr {$a + $settle_change}]
    if {$k == 0} {
        set earliest [expr {max($earliest, $settle_start)}]
    }
    if {$first < $earliest - 1e-15} {
        error [format "chain: code %d's windows would start at %.2f ns, before its change has settled (%.2f ns)" \
            $k [expr {$first * 1e9}] [expr {$earliest * 1e9}]]
    }
    set out {}
    for {set i 0} {$i < $nwin} {incr i} {
        lappend out [expr {$first + $i * $W}]
    }
    return $out
}

# Every point of a line inside [t0, t1] within rail_share of dvdd from a rail, at the level
# that bit must have (1 high, 0 low). Errors name the line and the worst point.
proc ::kahsep::chain::at_rail {t x t0 t1 bit dvdd name} {
    variable rail_share
    set tol [expr {$rail_share * $dvdd}]
    set n [llength $t]
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t0} {
            continue
        }
        if {$ti > $t1} {
            break
        }
        set v [lindex $x $i]
        set off [expr {$bit ? $dvdd - $v : $v}]
        if {$off > $tol} {
            error [format "chain: %s is at %.4f V at %.3f ns, more than %.0f%% of dvdd (%.3f V) from its %s rail" \
                $name $v [expr {$ti * 1e9}] [expr {$rail_share * 100}] $dvdd [expr {$bit ? "high" : "low"}]]
        }
    }
}

# The gain of each window: the out differential's 300 MHz amplitude over half the source EMF's
# 3.5 GHz amplitude, dB.
proc ::kahsep::chain::gains {t src od starts} {
    set W $::kahsep::bench::window
    set out {}
    foreach t0 $starts {
        lassign [::kahsep::dft::slice $t $src $t0 $W] ts xs
        lassign [::kahsep::dft::slice $t $od $t0 $W] to xo
        set vs [::kahsep::dft::amplitude $ts $xs $::kahsep::bench::f_rf $t0 $W]
        if {!($vs > 0)} {
            error [format "chain: no RF in the source in the window at %.2f ns" [expr {$t0 * 1e9}]]
        }
        set a [::kahsep::dft::amplitude $to $xo $::kahsep::bench::f_if $t0 $W]
        lappend out [expr {[::kahsep::fig::db20 $a] - [::kahsep::fig::db20 [expr {$vs / 2.0}]]}]
    }
    return $out
}

# The mean of a waveform over [t0, t0 + T].
proc ::kahsep::chain::mean {t x t0 T} {
    lassign [::kahsep::dft::slice $t $x $t0 $T] ts xs
    return [::kahsep::fig::mean $ts $xs $t0 $T]
}

# Rising crossings of half of dvdd by the clock inside [t0, t1].
proc ::kahsep::chain::clock_edges {t x t0 t1 dvdd} {
    set half [expr {$dvdd / 2.0}]
    set n 0
    set prev {}
    foreach ti $t v $x {
        if {$ti < $t0} {
            set prev $v
            continue
        }
        if {$ti > $t1} {
            break
        }
        if {$prev ne {} && $prev <= $half && $v > $half} {
            incr n
        }
        set prev $v
    }
    return $n
}

# The main run: figs holds what its deck printed, dir the run folder.
proc ::kahsep::chain::run {dir figs} {
    variable src
    variable out
    variable glines
    variable nowlines
    variable ivdd
    variable idvdd
    variable ncodes
    ::kahsep::bench::need $figs {vdd_v dvdd_v}
    foreach name {vdd_v dvdd_v} {
        set v [dict get $figs $name]
        if {!([string is double -strict $v] && $v > 0)} {
            error "chain: $name is not a positive number: '$v'"
        }
    }
    set vdd [dict get $figs vdd_v]
    set dvdd [dict get $figs dvdd_v]
    set plot [::kahsep::raw::read_plot [file join $dir tran.raw] "*transient*"]
    set t [::kahsep::raw::vec $plot time]
    set tend [lindex $t end]
    set gvals {}
    foreach name $glines {
        lappend gvals [::kahsep::raw::vec $plot $name]
    }
    set nvals {}
    foreach name $nowlines {
        lappend nvals [::kahsep::raw::vec $plot $name]
    }
    set xs [::kahsep::raw::vec $plot $src]
    set od [::kahsep::fig::diff [::kahsep::raw::vec $plot [lindex $out 0]] [::kahsep::raw::vec $plot [lindex $out 1]]]
    set iv [::kahsep::raw::vec $plot $ivdd]
    set id [::kahsep::raw::vec $plot $idvdd]
    set W $::kahsep::bench::window

    # The last code stands until the run ends.
    set hs [holds $t [decode $gvals $dvdd] $tend]
    set cg {}
    set settles {}
    set powers {}
    foreach h $hs {
        lassign $h k a b
        set starts [windows $h]
        set w0 [lindex $starts 0]
        set w1 [expr {[lindex $starts end] + $W}]
        # Real logic levels through every window: each g line at its rail, gain_now the code.
        set i 0
        foreach name $glines g $gvals {
            incr i
            at_rail $t $g $w0 $w1 [expr {$i <= $k}] $dvdd $name
        }
        set bits [list [expr {($k >> 2) & 1}] [expr {($k >> 1) & 1}] [expr {$k & 1}]]
        foreach name $nowlines x $nvals bit $bits {
            at_rail $t $x $w0 $w1 $bit $dvdd "$name (gain_now at code $k)"
        }
        set g [gains $t $xs $od $starts]
        if {[catch {::kahsep::fig::settle $g} s]} {
            error "chain: code $k: $s"
        }
        if {$s > $::kahsep::bench::settle_max_db} {
            error [format "chain: code %d's gain has not settled: %.4f dB still to move (limit %.2f dB)" $k $s $::kahsep::bench::settle_max_db]
        }
        lappend cg [lindex $g end]
        lappend settles $s
        # Power over the last window: ngspice's source currents flow into the positive node.
        set last [lindex $starts end]
        set pv [expr {-$vdd * [mean $t $iv $last $W]}]
        set pd [expr {-$dvdd * [mean $t $id $last $W]}]
        lappend powers [list [expr {$pv + $pd}] $pv $pd]
        puts [format "gain_%d_db = %.4f" $k [lindex $g end]]
        puts [format "settle_%d_db = %.4f" $k $s]
        puts [format "hold_%d_ns = %.3f" $k [expr {($b - $a) * 1e9}]]
    }
    set steps {}
    for {set k 1} {$k < $ncodes} {incr k} {
        set st [expr {[lindex $cg $k] - [lindex $cg [expr {$k - 1}]]}]
        lappend steps $st
        puts [format "step_%d_db = %.4f" $k $st]
    }
    lassign [::kahsep::fig::worst $steps min] smin
    puts [format "step_min_db = %.4f" $smin]
    lassign [::kahsep::fig::worst $settles max] sworst
    puts [format "settle_db = %.4f" $sworst]
    set totals {}
    foreach p $powers {
        lappend totals [lindex $p 0]
    }
    lassign [::kahsep::fig::worst $totals max] ptot at
    lassign [lindex $powers $at] - pv pd
    puts [format "power_mw = %.4f" [expr {$ptot * 1e3}]]
    puts [format "power_vdd_mw = %.4f" [expr {$pv * 1e3}]]
    puts [format "power_dvdd_uw = %.4f" [expr {$pd * 1e6}]]
}

# The off run (off.raw): en low from its operating point, the clock running, the logic loaded
# as in the main run and idle once at its code. Its last two windows: the clock has rising
# edges in them, the g lines hold one thermometer code through them, and each supply's mean
# current agrees between them within off_agree. dvdd: the level of the logic's supply.
proc ::kahsep::chain::off {dir dvdd} {
    variable glines
    variable clk
    variable ivdd
    variable idvdd
    variable off_window
    variable off_agree
    set plot [::kahsep::raw::read_plot [file join $dir off.raw] "*transient*"]
    set t [::kahsep::raw::vec $plot time]
    set tend [lindex $t end]
    set a2 [expr {$tend - $off_window}]
    set a1 [expr {$a2 - $off_window}]
    if {$a1 < 0} {
        error [format "chain: the off run ends at %.2f ns, under its two windows' %.0f ns" [expr {$tend * 1e9}] [expr {2 * $off_window * 1e9}]]
    }
    set edges [clock_edges $t [::kahsep::raw::vec $plot $clk] $a1 $tend $dvdd]
    if {$edges < 1} {
        error [format "chain: the clock does not run in the off windows (%.2f to %.2f ns)" [expr {$a1 * 1e9}] [expr {$tend * 1e9}]]
    }
    set gvals {}
    foreach name $glines {
        lappend gvals [::kahsep::raw::vec $plot $name]
    }
    set codes [decode $gvals $dvdd]
    set held {}
    foreach ti $t c $codes {
        if {$ti >= $a1 && $c ni $held} {
            lappend held $c
        }
    }
    if {[llength $held] != 1 || [lindex $held 0] < 0} {
        error "chain: the g lines do not hold one code through the off windows (read: [join $held {, }]; -1 is no thermometer code)"
    }
    puts "off_code = [lindex $held 0]"
    foreach name {vdd dvdd} vec [list $ivdd $idvdd] {
        set x [::kahsep::raw::vec $plot $vec]
        set m1 [expr {-[mean $t $x $a1 $off_window]}]
        set m2 [expr {-[mean $t $x $a2 $off_window]}]
        if {abs($m2 - $m1) > $off_agree} {
            error [format "chain: %s's off current still moves: %.4f then %.4f uA (more than %.3f uA apart)" \
                $name [expr {$m1 * 1e6}] [expr {$m2 * 1e6}] [expr {$off_agree * 1e6}]]
        }
        puts [format "ioff_%s_ua = %.5f" $name [expr {$m2 * 1e6}]]
    }
}

# The faults of a log: the project's (::kahsep::log::faults) and a co-simulated logic that took
# no part.
proc ::kahsep::chain::log_faults {text} {
    variable cosim_void
    set bad [::kahsep::log::faults $text]
    foreach line [split $text \n] {
        foreach pat $cosim_void {
            if {[string match -nocase $pat $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    return $bad
}

proc ::kahsep::chain::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set: the chain's post runs after a signoff run of its deck"
    }
    set dir $::env(SIGNOFF_DIR)
    foreach {log what} {run.log "the run" off.log "the off run"} {
        set text($log) [::kahsep::log::read_file [file join $dir $log]]
        set bad [log_faults $text($log)]
        if {[llength $bad] > 0} {
            error "$what is void: [join $bad {; }]"
        }
    }
    set figs [::kahsep::log::figures $text(run.log)]
    # The front end's reference, then the PGA's (the deck prints its figures as pga_NAME).
    ::kahsep::fig::check_op $figs
    ::kahsep::fig::check_op $figs pga_
    run $dir $figs
    off $dir [dict get $figs dvdd_v]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch ::kahsep::chain::main msg]} {
        puts stderr "post: $msg"
        exit 1
    }
}
