# Kahsep records from the behavioural model, outside CI (Kahsep specification, The check:
# "Records too long for CI ... use the model"). Run from the project's root by `make records`.
#
#   tclsh model/records.tcl --signoff DIR --gain DIR --out DIR --run TEXT
#
#   --signoff  a whole sign-off run's output of signoff/kahsep.toml (build/signoff/kahsep): the
#              model bench's runs at the three corners (block parameters with their staircases,
#              the blocks' .ac sweeps) and the transistors' points: the frontend bench at the
#              corners and the box, the compression bench at tt and slow
#   --gain     the model bench's runs over the grid of `make records` (stair=0, whole=0: the
#              block parameters alone), one folder a point (signoff sim --out)
#   --out      where the records go: DIR/records/*.dat (data), DIR/records.md (the record) and
#              DIR/gain_supply_temp.png, DIR/compression.png, DIR/gain_rf.png (gnuplot, pngcairo)
#   --run      the words that name the runs, for the record's header
#
# Curves:
#   gain against temperature at vdd 0.9, 1.2 and 1.3 V at each corner's process and passives
#     (the model's small-signal conversion gain, equation (3) at A -> 0, from each point's block
#     parameters), with the frontend bench's conversion gain at the corners and the box beside
#     it (transistors: the extracted mixer core and the other leaves' schematics, at -40 dBm)
#   compression: the model's conversion gain against the RF source's available power at tt,
#     slow and fast (equations (1) to (3) with the corner's block parameters), up to 3 dB of
#     compression (the third-order law holds about the 1 dB point), with the compression
#     bench's steps beside it (tt and slow, where it runs)
#   gain against RF frequency, the LO following at RF - 300 MHz so that the IF stays at 300 MHz:
#     the model's small-signal gain with the LNA's gain at each frequency (its .ac) and the
#     mixer's gain moved by T2's network gain at that frequency against 3.5 GHz (its .ac, the
#     quad at its LO-off bias) (equation (6) below), at the three corners, with the frontend
#     bench's points at 3.5 GHz
#
#   (6) CG(f) = G_lna(f) * G_mix(3.5 GHz) * |H_T2(f)| / |H_T2(3.5 GHz)|
#       the quad's commutation and the IF load are the same at every RF when the IF is fixed;
#       what moves is what lies before the quad: the LNA and T2's tuned coupling
#
# A point whose run gave no parameters is written in the record as such, and the script exits
# non-zero after writing everything else. A missing sign-off output, raw file or figure fails.

set root [pwd]
foreach f {logcheck raw} {
    source [file join $root meas $f.tcl]
}
source [file join $root model kahsep.tcl]

namespace eval ::kahsep::rec {
    variable failed {}
}

proc ::kahsep::rec::usage {} {
    puts stderr "usage: tclsh model/records.tcl --signoff DIR --gain DIR --out DIR --run TEXT"
    exit 2
}

# A whole file; a missing or empty one fails (meas/logcheck.tcl's reader).
proc ::kahsep::rec::slurp {path} {
    return [::kahsep::log::read_file $path]
}

# A model run's folder: its parameters (model_params.txt) and its point (the file's first line:
# corner, process, vdd, temp). Returns {process vdd temp params}.
proc ::kahsep::rec::model_run {dir} {
    set text [slurp [file join $dir model_params.txt]]
    set lines [split [string trim $text] \n]
    if {![regexp {^# Kahsep model parameters at corner (\S+), (\S+) (\S+) V (\S+) C} [lindex $lines 0] -> corner process vdd temp]} {
        error "records: $dir/model_params.txt has no point line: '[lindex $lines 0]'"
    }
    set p [lindex $lines 1]
    ::kahsep::model::check $p
    set out [dict create corner $corner process $process vdd $vdd temp $temp params $p]
    if {[llength $lines] > 2} {
        dict set out steps [lindex $lines 2]
    }
    return $out
}

# The one run folder under a signoff sim --out folder (spec/model/*/).
proc ::kahsep::rec::run_dir {out} {
    set dirs [glob -nocomplain -type d [file join $out spec model *]]
    if {[llength $dirs] != 1} {
        error "records: $out holds [llength $dirs] model runs, one expected"
    }
    return [lindex $dirs 0]
}

# The frontend bench's points of a sign-off run: {process vdd temp cg_db} for the corners and the
# box (not the mismatch samples), from each run's first line and its post's cg_db.
proc ::kahsep::rec::transistor_points {signoff} {
    set out {}
    set dirs [lsort [glob -nocomplain -type d [file join $signoff spec frontend *]]]
    if {[llength $dirs] == 0} {
        error "records: no frontend runs in $signoff"
    }
    foreach dir $dirs {
        if {[string match *sample* [file tail $dir]]} {
            continue
        }
        set head [lindex [split [slurp [file join $dir run.sp]] \n] 0]
        if {![regexp {^\* run at (\S+), (\S+) V, (\S+) C} $head -> process vdd temp]} {
            error "records: $dir/run.sp does not say its point: '$head'"
        }
        set figs {}
        if {[file isfile [file join $dir post.log]]} {
            catch {set figs [::kahsep::log::figures [slurp [file join $dir post.log]]]}
        }
        if {[dict exists $figs cg_db]} {
            lappend out [list $process $vdd $temp [dict get $figs cg_db] [file tail $dir]]
        } else {
            variable failed
            lappend failed "frontend [file tail $dir]: no cg_db (the run gave no figure)"
        }
    }
    return $out
}

proc ::kahsep::rec::write_dat {path header rows} {
    set fh [open $path w]
    foreach line $header {
        puts $fh "# $line"
    }
    foreach r $rows {
        puts $fh [join $r " "]
    }
    close $fh
}

proc ::kahsep::rec::gnuplot {script} {
    if {[catch {exec gnuplot << $script} msg]} {
        error "records: gnuplot failed: $msg"
    }
}

proc ::kahsep::rec::main {argv} {
    variable failed
    if {[llength $argv] % 2 != 0} usage
    foreach {k v} $argv {
        switch -- $k {
            --signoff { set signoff $v }
            --gain { set gain $v }
            --out { set out $v }
            --run { set run $v }
            default usage
        }
    }
    foreach n {signoff gain out run} {
        if {![info exists $n]} usage
    }
    set rec [file join $out records]
    file mkdir $rec
    set gen "generated by model/records.tcl (make records); do not edit"

    # ---- gain against supply and temperature ----
    set grid {}
    set points [lsort [glob -nocomplain -type d [file join $gain *]]]
    if {[llength $points] == 0} {
        error "records: no model runs in $gain"
    }
    foreach pt $points {
        if {[catch {model_run [run_dir $pt]} r]} {
            lappend failed "model [file tail $pt]: $r"
            continue
        }
        set p [dict get $r params]
        lappend grid [list [dict get $r process] [dict get $r vdd] [dict get $r temp] \
            [format %.4f [expr {[dict get $p lna g_db] + [dict get $p mix g_db]}]] \
            [format %.4f [dict get $p lna g_db]] [format %.4f [dict get $p mix g_db]]]
    }
    # by process, then supply, then temperature (the last sort is the first key): each curve's
    # points follow each other, as gnuplot draws a line through consecutive points only
    set grid [lsort -index 0 [lsort -real -index 1 [lsort -real -index 2 $grid]]]
    write_dat [file join $rec gain_model.dat] [list \
        "Kahsep: the model's small-signal conversion gain over supply and temperature, $gen." \
        "Runs: $run." "process vdd_V temp_C cg_model_db lna_g_db mix_g_db"] $grid
    set tr [transistor_points $signoff]
    write_dat [file join $rec gain_transistor.dat] [list \
        "Kahsep: the frontend bench's conversion gain at -40 dBm (transistors: extracted mixer core, other leaves schematic), $gen." \
        "Runs: $run." "process vdd_V temp_C cg_db run"] $tr

    # model against transistors where the grid holds the transistors' point
    set cmp {}
    foreach t $tr {
        lassign $t proc vdd temp cg name
        set m {}
        foreach g $grid {
            if {[lindex $g 0] eq $proc && [lindex $g 1] == $vdd && [lindex $g 2] == $temp} {
                set m [lindex $g 3]
            }
        }
        if {$m eq {}} {
            lappend cmp [list $name $proc $vdd $temp $cg "no model point" ""]
        } else {
            lappend cmp [list $name $proc $vdd $temp $cg $m [format %.3f [expr {$m - $cg}]]]
        }
    }

    # ---- compression and RF frequency, from the sign-off run's model bench ----
    set corners {}
    foreach c {tt slow fast} {
        set dir [file join $signoff spec model $c]
        if {[catch {model_run $dir} r]} {
            lappend failed "model bench at $c: $r"
            continue
        }
        dict set corners $c $r
        dict set corners $c dir $dir
    }
    set comp {}
    foreach c {tt slow fast} {
        if {![dict exists $corners $c]} continue
        set p [dict get $corners $c params]
        # the third-order description holds about the 1 dB point: the curve stops at 3 dB of
        # compression
        set g0 [::kahsep::model::cg_db $p -60.0]
        for {set pin -45.0} {$pin <= -15.0} {set pin [expr {$pin + 0.5}]} {
            if {[catch {::kahsep::model::cg_db $p $pin} g] || $g < $g0 - 3.0} {
                break
            }
            lappend comp [list $c $pin [format %.4f $g]]
        }
    }
    write_dat [file join $rec compression_model.dat] [list \
        "Kahsep: the model's conversion gain against available RF power, $gen." "Runs: $run." \
        "corner pin_dBm cg_model_db"] $comp
    set ctr {}
    foreach c {tt slow} {
        set log [file join $signoff spec compression $c post.log]
        if {[catch {::kahsep::log::figures [slurp $log]} figs]} {
            lappend failed "compression at $c: $figs"
            continue
        }
        for {set k 0} {[dict exists $figs step_${k}_dbm]} {incr k} {
            lappend ctr [list $c [dict get $figs step_${k}_dbm] [dict get $figs step_${k}_cg_db]]
        }
        if {$k == 0} {
            lappend failed "compression at $c: no steps in $log"
        }
    }
    write_dat [file join $rec compression_transistor.dat] [list \
        "Kahsep: the compression bench's steps (transistors: extracted mixer core, other leaves schematic), $gen." \
        "Runs: $run." "corner pin_dBm cg_db"] $ctr

    set rf {}
    dict for {c r} $corners {
        set dir [dict get $r dir]
        set la [::kahsep::raw::read_plot [file join $dir lna_ac.raw] "*AC*"]
        set ma [::kahsep::raw::read_plot [file join $dir mix_ac.raw] "*AC*"]
        set f [::kahsep::raw::vec $la frequency]
        set glna {}
        foreach a [::kahsep::raw::vec $la v(gp)] b [::kahsep::raw::vec $la v(gn)] {
            lappend glna [expr {20.0 * log10(2.0 * hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1]))}]
        }
        set ht2 {}
        foreach a [::kahsep::raw::vec $ma v(gp)] b [::kahsep::raw::vec $ma v(gn)] \
                s [::kahsep::raw::vec $ma v(xmix.sp)] n [::kahsep::raw::vec $ma v(xmix.sn)] {
            set num [expr {hypot([lindex $s 0] - [lindex $n 0], [lindex $s 1] - [lindex $n 1])}]
            set den [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
            lappend ht2 [expr {20.0 * log10($num / $den)}]
        }
        set k35 -1
        set i 0
        foreach fr $f {
            if {abs([lindex $fr 0] - 3.5e9) < 1.0} {
                set k35 $i
            }
            incr i
        }
        if {$k35 < 0} {
            error "records: the .ac sweep of $dir holds no 3.5 GHz point"
        }
        set mix [dict get $r params mix g_db]
        foreach fr $f gl $glna h $ht2 {
            lappend rf [list $c [format %.4f [expr {[lindex $fr 0] / 1e9}]] \
                [format %.4f [expr {$gl + $mix + $h - [lindex $ht2 $k35]}]]]
        }
    }
    write_dat [file join $rec gain_rf_model.dat] [list \
        "Kahsep: the model's small-signal conversion gain against RF frequency, LO at RF - 300 MHz, $gen." \
        "Runs: $run." "corner f_GHz cg_model_db"] $rf
    set rtr {}
    foreach t $tr {
        if {[lindex $t 4] in {tt slow fast}} {
            lappend rtr [list [lindex $t 4] 3.5 [lindex $t 3]]
        }
    }
    write_dat [file join $rec gain_rf_transistor.dat] [list \
        "Kahsep: the frontend bench's conversion gain at 3.5 GHz at the corners (transistors), $gen." \
        "Runs: $run." "corner f_GHz cg_db"] $rtr

    # ---- plots ----
    set d [file join $rec]
    set common "set terminal pngcairo size 720,460 font 'sans,10'\nset grid\nset key outside right top\n"
    set s $common
    append s "set output '[file join $out gain_supply_temp.png]'\n"
    append s "set title 'Conversion gain against temperature and supply: model (lines), transistors (points)'\n"
    append s "set xlabel 'temperature (C)'\nset ylabel 'conversion gain (dB)'\nset xrange \[-50:115\]\n"
    set plots {}
    set colours {tt "#1f77b4" ss "#d62728" ff "#2ca02c"}
    set dashes {0.9 2 1.2 1 1.3 3}
    set marks {0.9 6 1.2 4 1.3 8}
    foreach proc {tt ss ff} {
        foreach vdd {0.9 1.2 1.3} {
            lappend plots "'[file join $d gain_model.dat]' using (strcol(1) eq '$proc' && \$2 == $vdd ? \$3 : NaN):4 with lines lw 2 dt [dict get $dashes $vdd] lc rgb '[dict get $colours $proc]' title '$proc $vdd V model'"
        }
    }
    foreach proc {tt ss ff} {
        foreach vdd {0.9 1.2 1.3} {
            lappend plots "'[file join $d gain_transistor.dat]' using (strcol(1) eq '$proc' && \$2 == $vdd ? \$3 : NaN):4 with points pt [dict get $marks $vdd] ps 1.5 lc rgb '[dict get $colours $proc]' title '$proc $vdd V transistors'"
        }
    }
    append s "plot [join $plots ", \\\n  "]\n"
    gnuplot $s

    set s $common
    append s "set output '[file join $out compression.png]'\n"
    append s "set title 'Conversion gain against RF input power: model (lines), transistors (points)'\n"
    append s "set xlabel 'available RF power (dBm)'\nset ylabel 'conversion gain (dB)'\nset xrange \[-46:-14\]\n"
    set plots {}
    foreach c {tt slow fast} col {"#1f77b4" "#d62728" "#2ca02c"} {
        lappend plots "'[file join $d compression_model.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with lines lw 2 lc rgb '$col' title '$c model'"
        if {$c ne "fast"} {
            lappend plots "'[file join $d compression_transistor.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with points pt 7 ps 1.2 lc rgb '$col' title '$c transistors'"
        }
    }
    append s "plot [join $plots ", \\\n  "]\n"
    gnuplot $s

    set s $common
    append s "set output '[file join $out gain_rf.png]'\n"
    append s "set title 'Conversion gain against RF frequency, IF 300 MHz: model (lines), transistors (points)'\n"
    append s "set xlabel 'RF frequency (GHz)'\nset ylabel 'conversion gain (dB)'\n"
    set plots {}
    foreach c {tt slow fast} col {"#1f77b4" "#d62728" "#2ca02c"} {
        lappend plots "'[file join $d gain_rf_model.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with lines lw 2 lc rgb '$col' title '$c model'"
        lappend plots "'[file join $d gain_rf_transistor.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with points pt 7 ps 1.2 lc rgb '$col' title '$c transistors'"
    }
    append s "plot [join $plots ", \\\n  "]\n"
    gnuplot $s

    # ---- the record ----
    set fh [open [file join $out records.md] w]
    puts $fh "<!-- Generated by model/records.tcl (make records); do not edit. -->"
    puts $fh "# Kahsep records from the behavioural model\n"
    puts $fh "Runs: $run.\n"
    puts $fh "The model (model/kahsep.tcl) against the transistors' conversion gain at every point of the"
    puts $fh "frontend bench that the model's grid holds: model figures are small-signal (equation (3)"
    puts $fh "at A -> 0) from the block parameters of the model bench run at that point (stair=0,"
    puts $fh "whole=0); transistor figures are the frontend bench's at -40 dBm on the whole circuit"
    puts $fh "with the extracted mixer core and the other leaves' schematics (0.03 to 0.04 dB of"
    puts $fh "compression at -40 dBm is in them, not in the model's small-signal figure).\n"
    puts $fh "| Point | Process | vdd (V) | temp (C) | Transistors (dB) | Model (dB) | Model - transistors (dB) |"
    puts $fh "|---|---|---|---|---|---|---|"
    set worst 0.0
    foreach c $cmp {
        puts $fh "| [join $c { | }] |"
        if {[string is double -strict [lindex $c 6]]} {
            set worst [expr {max($worst, abs([lindex $c 6]))}]
        }
    }
    puts $fh "\nLargest |model - transistors| over those points: [format %.3f $worst] dB (the specification's"
    puts $fh "agreement: within 1 dB).\n"
    puts $fh "Input 1 dB compression point, the model (equation (4) with the model bench's block"
    puts $fh "parameters at the corner) against the compression bench (transistors; it runs at tt and"
    puts $fh "slow only):\n"
    puts $fh "| Corner | Transistors (dBm) | Model (dBm) |"
    puts $fh "|---|---|---|"
    foreach c {tt slow fast} {
        set m "no figure"
        if {[dict exists $corners $c]} {
            set m [format %.2f [::kahsep::model::ip1db_dbm [dict get $corners $c params]]]
        }
        set t "not run"
        set log [file join $signoff spec compression $c post.log]
        if {[file isfile $log] && ![catch {::kahsep::log::figures [slurp $log]} figs] && [dict exists $figs ip1db_dbm]} {
            set t [dict get $figs ip1db_dbm]
        } elseif {$c ne "fast"} {
            set t "no figure"
        }
        puts $fh "| $c | $t | $m |"
    }
    puts $fh ""
    puts $fh "Curves: gain_supply_temp.png, compression.png, gain_rf.png; data in records/*.dat.\n"
    if {[llength $failed] > 0} {
        puts $fh "## Points that gave no figure\n"
        foreach f $failed {
            puts $fh "- $f"
        }
    } else {
        puts $fh "Every point gave its figure."
    }
    close $fh
    if {[llength $failed] > 0} {
        puts stderr "records: [llength $failed] points gave no figure:\n  [join $failed "\n  "]"
        exit 1
    }
}

if {[catch {::kahsep::rec::main $argv} msg]} {
    puts stderr $msg
    exit 1
}
