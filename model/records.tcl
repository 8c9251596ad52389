# Kahsep records from the behavioural model, outside CI (Kahsep specification, The check:
# "Records too long for CI ... use the model"). Run from the project's root by `make records`.
#
#   tclsh model/records.tcl --signoff DIR --out DIR --run TEXT
#
#   --signoff  a whole sign-off run's output of signoff/kahsep.toml (build/signoff/kahsep): the
#              model bench's runs at the three corners (model_law.txt: each corner's law of supply
#              and temperature, the block figures at its fit points, its whole-circuit points;
#              f1_lna/lna_ac.raw: the .ac sweeps at the corner's own point) and the transistors'
#              points: the frontend bench at the corners and the box, the compression bench at tt
#              and slow
#   --out      where the records go: DIR/records/*.dat (data), DIR/records.md (the record) and
#              DIR/gain_supply_temp.png, DIR/compression.png, DIR/gain_rf.png (gnuplot, pngcairo)
#   --run      the words that name the runs, for the record's header
#
# Curves:
#   gain against temperature at vdd 0.9, 1.0, 1.1, 1.2 and 1.3 V, one panel a corner (its process
#     and passives): the model's conversion gain at -40 dBm from the corner's law (model/kahsep.tcl,
#     equations (7) to (9)), with the transistors beside it (the frontend bench at the corners and
#     the box; the model bench's whole-circuit runs at the corner and at its check points, which
#     no fit used; both the extracted mixer core and the other leaves' schematics, at -40 dBm)
#   compression: the model's conversion gain against the RF source's available power at tt,
#     slow and fast (equations (1) to (3) with the law at the corner's point), up to 3 dB of
#     compression (the third-order law holds about the 1 dB point), with the compression
#     bench's steps beside it (tt and slow, where it runs)
#   gain against RF frequency, the LO following at RF - 300 MHz so that the IF stays at 300 MHz:
#     the model's small-signal gain with the LNA's gain at each frequency (its .ac) and the
#     mixer's gain moved by T2's network gain at that frequency against 3.5 GHz (the same .ac,
#     the quad at its LO-off bias) (equation (6) below), at the three corners, with the frontend
#     bench's points at 3.5 GHz
#
#   (6) CG(f) = G_lna(f) * G_mix(3.5 GHz) * |H_T2(f)| / |H_T2(3.5 GHz)|
#       the quad's commutation and the IF load are the same at every RF when the IF is fixed;
#       what moves is what lies before the quad: the LNA and T2's tuned coupling
#
# A corner or a point that gave no figure is written in the record as such, and the script exits
# non-zero after writing everything else. A missing sign-off output, raw file or figure fails.

set root [pwd]
foreach f {logcheck raw} {
    source [file join $root meas $f.tcl]
}
source [file join $root model kahsep.tcl]

namespace eval ::kahsep::rec {
    variable failed {}
    variable corners {tt slow fast}
    # the supplies drawn, V; temperatures every 5 C over the box
    variable vdds {0.9 1.0 1.1 1.2 1.3}
    variable pin_dbm -40.0
}

proc ::kahsep::rec::usage {} {
    puts stderr "usage: tclsh model/records.tcl --signoff DIR --out DIR --run TEXT"
    exit 2
}

# A whole file; a missing or empty one fails (meas/logcheck.tcl's reader).
proc ::kahsep::rec::slurp {path} {
    return [::kahsep::log::read_file $path]
}

# A corner's model record (model_law.txt, written by model/bench.tcl), checked: the dict with
# corner, process, v0, t0, laws, blocks, own and checks.
proc ::kahsep::rec::model_law {dir} {
    set text [slurp [file join $dir model_law.txt]]
    set lines [split [string trim $text] \n]
    if {![string match "# Kahsep model law at corner *" [lindex $lines 0]] || [llength $lines] != 2} {
        error "records: $dir/model_law.txt is not a model bench's record"
    }
    set r [lindex $lines 1]
    foreach key {corner process v0 t0 laws blocks own checks} {
        if {[catch {dict exists $r $key} has] || !$has} {
            error "records: $dir/model_law.txt has no $key"
        }
    }
    ::kahsep::model::laws_check [dict get $r laws]
    foreach c [concat [list [dict get $r own]] [dict get $r checks]] {
        if {[llength $c] != 4} {
            error "records: $dir/model_law.txt: a whole-circuit point is not {vdd temp model transistors}: '$c'"
        }
        foreach x $c {
            ::kahsep::model::number "a whole-circuit point's figure" $x
        }
    }
    return $r
}

# The corner whose process and passives a frontend run keeps, from its folder's name (CORNER,
# CORNER_temp_..., CORNER_sample_N).
proc ::kahsep::rec::run_corner {name} {
    variable corners
    foreach c $corners {
        if {$name eq $c || [string match ${c}_* $name]} {
            return $c
        }
    }
    return {}
}

# The frontend bench's points of a sign-off run: {corner vdd temp cg_db run} for the corners and
# the box (not the mismatch samples), from each run's first line and its post's cg_db.
proc ::kahsep::rec::transistor_points {signoff} {
    variable failed
    set out {}
    set dirs [lsort [glob -nocomplain -type d [file join $signoff spec frontend *]]]
    if {[llength $dirs] == 0} {
        error "records: no frontend runs in $signoff"
    }
    foreach dir $dirs {
        set name [file tail $dir]
        if {[string match *sample* $name]} {
            continue
        }
        set corner [run_corner $name]
        if {$corner eq {}} {
            lappend failed "frontend $name: no corner of this project in its name"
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
            lappend out [list $corner $vdd $temp [dict get $figs cg_db] "frontend $name"]
        } else {
            lappend failed "frontend $name: no cg_db (the run gave no figure)"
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

# Run gnuplot on a script that draws the PNG png; its warnings (a panel with no curve) pass, its
# errors (a non-zero exit) and a missing or empty PNG fail.
proc ::kahsep::rec::gnuplot {script png} {
    file delete $png
    if {[catch {exec gnuplot << $script 2>@1} msg]} {
        error "records: gnuplot failed: $msg"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "records: gnuplot wrote no $png: $msg"
    }
}

# Whether (vdd, temp) is one of a corner's fit points.
proc ::kahsep::rec::is_fit {r vdd temp} {
    foreach b [dict get $r blocks] {
        if {abs([lindex $b 0] - $vdd) < 1e-9 && abs([lindex $b 1] - $temp) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc ::kahsep::rec::main {argv} {
    variable failed
    variable corners
    variable vdds
    variable pin_dbm
    if {[llength $argv] % 2 != 0} usage
    foreach {k v} $argv {
        switch -- $k {
            --signoff { set signoff $v }
            --out { set out $v }
            --run { set run $v }
            default usage
        }
    }
    foreach n {signoff out run} {
        if {![info exists $n]} usage
    }
    set rec [file join $out records]
    file mkdir $rec
    set gen "generated by model/records.tcl (make records); do not edit"

    # ---- each corner's law ----
    set laws {}
    foreach c $corners {
        set dir [file join $signoff spec model $c]
        if {[catch {model_law $dir} r]} {
            lappend failed "model bench at $c: $r"
            continue
        }
        dict set laws $c $r
        dict set laws $c dir $dir
    }
    if {[dict size $laws] == 0} {
        error "records: no model bench's law in $signoff"
    }

    # ---- gain against supply and temperature ----
    set grid {}
    dict for {c r} $laws {
        foreach vdd $vdds {
            for {set t -40} {$t <= 105} {incr t 5} {
                set b [::kahsep::model::law_blocks [dict get $r laws] $vdd $t]
                lappend grid [list $c [dict get $r process] $vdd $t \
                    [format %.4f [::kahsep::model::law_cg_db [dict get $r laws] $vdd $t $pin_dbm]] \
                    [format %.4f [dict get $b lna g_db]] [format %.4f [dict get $b mix g_db]]]
            }
        }
    }
    write_dat [file join $rec gain_model.dat] [list \
        "Kahsep: the model's conversion gain at $pin_dbm dBm over supply and temperature, from each corner's law, $gen." \
        "Runs: $run." "corner process vdd_V temp_C cg_model_db lna_g_db mix_g_db"] $grid
    set tr [transistor_points $signoff]
    dict for {c r} $laws {
        lassign [dict get $r own] v t m cg
        lappend tr [list $c $v $t $cg "model bench at $c"]
        set k 1
        foreach p [dict get $r checks] {
            lassign $p v t m cg
            lappend tr [list $c $v $t $cg "model bench at $c, check point $k"]
            incr k
        }
    }
    write_dat [file join $rec gain_transistor.dat] [list \
        "Kahsep: the whole circuit's conversion gain at -40 dBm (transistors: extracted mixer core, other leaves schematic; the frontend bench and the model bench's whole-circuit runs), $gen." \
        "Runs: $run." "corner vdd_V temp_C cg_db bench source"] \
        [lmap p $tr {list {*}[lrange $p 0 3] [lindex [lindex $p 4] 0] "\"[lindex $p 4]\""}]

    # the law against the transistors at each of their points
    set cmp {}
    foreach p $tr {
        lassign $p c vdd temp cg src
        if {![dict exists $laws $c]} {
            lappend cmp [list $src $c $vdd $temp $cg "no law" "" ""]
            continue
        }
        set r [dict get $laws $c]
        set m [::kahsep::model::law_cg_db [dict get $r laws] $vdd $temp $pin_dbm]
        lappend cmp [list $src $c $vdd $temp $cg [format %.4f $m] [format %.3f [expr {$m - $cg}]] \
            [expr {[is_fit $r $vdd $temp] ? "yes" : "no"}]]
    }

    # ---- compression and RF frequency, at each corner's own point ----
    set comp {}
    dict for {c r} $laws {
        set l [dict get $r laws]
        lassign [list [dict get $r v0] [dict get $r t0]] v0 t0
        # the third-order description holds about the 1 dB point: the curve stops at 3 dB of
        # compression
        set g0 [::kahsep::model::law_cg_db $l $v0 $t0 -60.0]
        for {set pin -45.0} {$pin <= -15.0} {set pin [expr {$pin + 0.5}]} {
            if {[catch {::kahsep::model::law_cg_db $l $v0 $t0 $pin} g] || $g < $g0 - 3.0} {
                break
            }
            lappend comp [list $c $pin [format %.4f $g]]
        }
    }
    write_dat [file join $rec compression_model.dat] [list \
        "Kahsep: the model's conversion gain against available RF power at each corner's point, $gen." "Runs: $run." \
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
    dict for {c r} $laws {
        set path [file join [dict get $r dir] f1_lna lna_ac.raw]
        if {[catch {::kahsep::raw::read_plot $path "*AC*"} la]} {
            lappend failed "gain against RF at $c: $la"
            continue
        }
        set f [::kahsep::raw::vec $la frequency]
        set glna {}
        set ht2 {}
        foreach a [::kahsep::raw::vec $la v(gp)] b [::kahsep::raw::vec $la v(gn)] \
                s [::kahsep::raw::vec $la v(xmix.sp)] n [::kahsep::raw::vec $la v(xmix.sn)] {
            set den [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
            set num [expr {hypot([lindex $s 0] - [lindex $n 0], [lindex $s 1] - [lindex $n 1])}]
            lappend glna [expr {20.0 * log10(2.0 * $den)}]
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
            error "records: the .ac sweep $path holds no 3.5 GHz point"
        }
        set mix [::kahsep::model::law_value [dict get $r laws mix g_db] [dict get $r v0] [dict get $r t0]]
        foreach fr $f gl $glna h $ht2 {
            lappend rf [list $c [format %.4f [expr {[lindex $fr 0] / 1e9}]] \
                [format %.4f [expr {$gl + $mix + $h - [lindex $ht2 $k35]}]]]
        }
    }
    write_dat [file join $rec gain_rf_model.dat] [list \
        "Kahsep: the model's small-signal conversion gain against RF frequency, LO at RF - 300 MHz, $gen." \
        "Runs: $run." "corner f_GHz cg_model_db"] $rf
    set rtr {}
    foreach p $tr {
        if {[lindex $p 4] in {"frontend tt" "frontend slow" "frontend fast"}} {
            lappend rtr [list [lindex $p 0] 3.5 [lindex $p 3]]
        }
    }
    write_dat [file join $rec gain_rf_transistor.dat] [list \
        "Kahsep: the frontend bench's conversion gain at 3.5 GHz at the corners (transistors), $gen." \
        "Runs: $run." "corner f_GHz cg_db"] $rtr

    # ---- plots ----
    set d $rec
    set colours {0.9 "#d62728" 1.0 "#ff7f0e" 1.1 "#2ca02c" 1.2 "#1f77b4" 1.3 "#9467bd"}
    set s "set terminal pngcairo size 1260,470 font 'sans,10'\nset grid\n"
    append s "set output '[file join $out gain_supply_temp.png]'\n"
    append s "set multiplot layout 1,3 title 'Conversion gain at -40 dBm against temperature and supply: the law (lines), transistors (frontend bench: circles; model bench: triangles)'\n"
    append s "set xlabel 'temperature (C)'\nset ylabel 'conversion gain (dB)'\nset xrange \[-50:115\]\nset key bottom left font 'sans,8'\n"
    foreach c $corners {
        set plots {}
        set proc [expr {[dict exists $laws $c] ? [dict get $laws $c process] : "no law"}]
        append s "set title '$c ($proc)'\n"
        foreach vdd $vdds {
            set col [dict get $colours $vdd]
            lappend plots "'[file join $d gain_model.dat]' using (strcol(1) eq '$c' && abs(\$3 - $vdd) < 1e-6 ? \$4 : NaN):5 with lines lw 2 lc rgb '$col' title '$vdd V'"
            lappend plots "'[file join $d gain_transistor.dat]' using (strcol(1) eq '$c' && abs(\$2 - $vdd) < 1e-6 && strcol(5) eq 'frontend' ? \$3 : NaN):4 with points pt 7 ps 1.3 lc rgb '$col' notitle"
            lappend plots "'[file join $d gain_transistor.dat]' using (strcol(1) eq '$c' && abs(\$2 - $vdd) < 1e-6 && strcol(5) eq 'model' ? \$3 : NaN):4 with points pt 9 ps 1.6 lc rgb '$col' notitle"
        }
        append s "plot [join $plots ", \\\n  "]\n"
    }
    append s "unset multiplot\n"
    gnuplot $s [file join $out gain_supply_temp.png]

    set common "set terminal pngcairo size 720,460 font 'sans,10'\nset grid\nset key outside right top\n"
    set s $common
    append s "set output '[file join $out compression.png]'\n"
    append s "set title 'Conversion gain against RF input power: model (lines), transistors (points)'\n"
    append s "set xlabel 'available RF power (dBm)'\nset ylabel 'conversion gain (dB)'\nset xrange \[-46:-14\]\n"
    set plots {}
    foreach c $corners col {"#1f77b4" "#d62728" "#2ca02c"} {
        lappend plots "'[file join $d compression_model.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with lines lw 2 lc rgb '$col' title '$c model'"
        if {$c ne "fast"} {
            lappend plots "'[file join $d compression_transistor.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with points pt 7 ps 1.2 lc rgb '$col' title '$c transistors'"
        }
    }
    append s "plot [join $plots ", \\\n  "]\n"
    gnuplot $s [file join $out compression.png]

    set s $common
    append s "set output '[file join $out gain_rf.png]'\n"
    append s "set title 'Conversion gain against RF frequency, IF 300 MHz: model (lines), transistors (points)'\n"
    append s "set xlabel 'RF frequency (GHz)'\nset ylabel 'conversion gain (dB)'\n"
    set plots {}
    foreach c $corners col {"#1f77b4" "#d62728" "#2ca02c"} {
        lappend plots "'[file join $d gain_rf_model.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with lines lw 2 lc rgb '$col' title '$c model'"
        lappend plots "'[file join $d gain_rf_transistor.dat]' using (strcol(1) eq '$c' ? \$2 : NaN):3 with points pt 7 ps 1.2 lc rgb '$col' title '$c transistors'"
    }
    append s "plot [join $plots ", \\\n  "]\n"
    gnuplot $s [file join $out gain_rf.png]

    # ---- the record ----
    set fh [open [file join $out records.md] w]
    puts $fh "<!-- Generated by model/records.tcl (make records); do not edit. -->"
    puts $fh "# Kahsep records from the behavioural model\n"
    puts $fh "Runs: $run.\n"
    puts $fh "The model's law of supply and temperature (model/kahsep.tcl, equations (7) to (9)) at each"
    puts $fh "corner, fitted by the model bench from its block runs at the corner's six fit points (the"
    puts $fh "corner's process and passives, vdd and temperature set), in dB (G0) and dB of volts (A1):"
    puts $fh "y = y0 + a_T dT + b_T dT^2 + a_V dV + b_V dV^2 + c_VT dV dT about the corner's own point.\n"
    puts $fh "| Corner | Figure | y0 | a_T (/C) | b_T (/C^2) | a_V (/V) | b_V (/V^2) | c_VT (/(V C)) |"
    puts $fh "|---|---|---|---|---|---|---|---|"
    dict for {c r} $laws {
        foreach blk {lna mix} {
            foreach fig {g_db a1_db} {
                set law [dict get $r laws $blk $fig]
                puts $fh [format "| %s (%s V, %s C) | %s %s | %.4f | %.3e | %.3e | %.4f | %.4f | %.3e |" \
                    $c [dict get $r v0] [dict get $r t0] $blk [expr {$fig eq "g_db" ? "G0 (dB)" : "A1 (dBV)"}] \
                    [dict get $law y0] [dict get $law a_t] [dict get $law b_t] [dict get $law a_v] \
                    [dict get $law b_v] [dict get $law c_vt]]
            }
        }
    }
    puts $fh "\nThe law's conversion gain at -40 dBm against the transistors' at every point where the"
    puts $fh "whole circuit ran (the frontend bench at the corners and the box; the model bench at the"
    puts $fh "corner and at its check points): transistor figures are the whole circuit's with the"
    puts $fh "extracted mixer core and the other leaves' schematics. \"Fit point\" says whether the"
    puts $fh "corner's block runs were made at that point (there the law passes through the block"
    puts $fh "figures, and the difference is the cascade's; elsewhere it is the law's as well).\n"
    puts $fh "| Source | Corner | vdd (V) | temp (C) | Transistors (dB) | Law (dB) | Law - transistors (dB) | Fit point |"
    puts $fh "|---|---|---|---|---|---|---|---|"
    set worst 0.0
    set worst_off 0.0
    foreach c $cmp {
        puts $fh "| [join $c { | }] |"
        if {[string is double -strict [lindex $c 6]]} {
            set worst [expr {max($worst, abs([lindex $c 6]))}]
            if {[lindex $c 7] eq "no"} {
                set worst_off [expr {max($worst_off, abs([lindex $c 6]))}]
            }
        }
    }
    puts $fh "\nLargest |law - transistors|: [format %.3f $worst] dB over all those points, [format %.3f $worst_off] dB"
    puts $fh "over the points that no fit used (the specification's agreement: within 1 dB; the own goal"
    puts $fh "at the check points: within 0.5 dB).\n"
    puts $fh "Input 1 dB compression point, the model (equation (4) with the law at the corner's point)"
    puts $fh "against the compression bench (transistors; it runs at tt and slow only):\n"
    puts $fh "| Corner | Transistors (dBm) | Model (dBm) |"
    puts $fh "|---|---|---|"
    foreach c $corners {
        set m "no figure"
        if {[dict exists $laws $c]} {
            set r [dict get $laws $c]
            set m [format %.2f [::kahsep::model::law_ip1db_dbm [dict get $r laws] [dict get $r v0] [dict get $r t0]]]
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
