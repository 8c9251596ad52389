# The model's records (model/records.tcl) on a hand-written sign-off run with known answers
# (tests/cases/records/README): each corner's law drawn over supply and temperature, against the
# transistors' points, the gain against RF frequency (equation (6)), the curves drawn by gnuplot,
# and runs that gave no figure.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::rcases [file join $::cases records]
# the records' output folders, in a temporary folder of the test's own
set ::rtmp [exec mktemp -d]

# Run the records script on a sign-off folder; returns {exit-code output out-dir}.
proc ::records {signoff} {
    set out [file join $::rtmp records-[incr ::nrec]]
    file delete -force $out
    set rc [catch {exec [info nameofexecutable] [file join $::root model records.tcl] \
        --signoff $signoff --out $out --run "the records test" 2>@1} msg]
    return [list $rc $msg $out]
}
set ::nrec 0

# The sign-off folder as the model bench leaves it: the case's NAME.raw.txt files named NAME.raw.
set ::rsignoff [file join $::rtmp signoff]
file copy [file join $::rcases signoff] $::rsignoff
foreach f [glob [file join $::rsignoff spec model * f1_lna *.raw.txt]] {
    file rename $f [file rootname $f]
}
# the same, with fast's model bench record missing
set ::rbad [file join $::rtmp signoff_bad]
file copy $::rsignoff $::rbad
file delete [file join $::rbad spec model fast model_law.txt]

proc ::slurp {path} {
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}

# The data lines of a .dat file.
proc ::rows {path} {
    lmap l [split [string trim [::slurp $path]] \n] {
        if {[string match #* $l]} continue
        set l
    }
}

lassign [::records $::rsignoff] ::rc ::rmsg ::rout

test records-runs {the records of a whole run: exit 0} -body {
    list $::rc $::rmsg
} -result {0 {}}

test records-law-curve {tt's law at 1.2 V, 25 C: LNA 16 dB, mixer 4 + 0.005 x 2 = 4.01 dB, less 0.035 dB of compression at -40 dBm (LNA 0.1087 (3.162/22)^2, mixer 0.1087 (19.91/156)^2): 19.9751 dB} -body {
    lsearch -inline [::rows [file join $::rout records gain_model.dat]] {tt tt 1.2 25 *}
} -result {tt tt 1.2 25 19.9751 16.0000 4.0100}

test records-law-slopes {tt's law at 0.9 V and 1.3 V, 105 C: the LNA 0.3 dB under and 0.1 dB over 16 dB (1 dB a volt), the mixer 0.39 dB under 4 dB (0.005 dB a degree over 78 C)} -body {
    lmap v {0.9 1.3} {
        lrange [lsearch -inline [::rows [file join $::rout records gain_model.dat]] "tt tt $v 105 *"] 5 6
    }
} -result {{15.7000 3.6100} {16.1000 3.6100}}

test records-transistors {the frontend's corners and box, not its mismatch samples, and the model bench's corner and check points at each corner} -body {
    set rows [::rows [file join $::rout records gain_transistor.dat]]
    list [llength $rows] [lsort -real [lmap r $rows {
        if {[lindex $r 4] ne "frontend"} continue
        lindex $r 2
    }]]
} -result {13 {-40 -40 27 105}}

test records-compare {law less transistors: frontend tt (a fit point) 19.9651 - 20.1; tt at 0.9 V, -40 C (no fit point) 20.0011 - 19.9; slow's check point 1, 1.1 V and 60 C, 18.6485 - 19.6} -body {
    set md [::slurp [file join $::rout records.md]]
    list [regexp {\| frontend tt \| tt \| 1.2 \| 27 \| 20.1 \| 19.9651 \| -0.135 \| yes \|} $md] \
        [regexp {\| frontend tt_temp_-40_vdd_0.9 \| tt \| 0.9 \| -40 \| 19.9 \| 20.0011 \| 0.101 \| no \|} $md] \
        [regexp {\| model bench at slow, check point 1 \| slow \| 1.1 \| 60 \| 19.6 \| 18.6485 \| -0.952 \| no \|} $md] \
        [regexp {Largest \|law - transistors\|: 0.952 dB over all those points, 0.952 dB} $md]
} -result {1 1 1 1}

test records-rf {gain against RF: the LNA's gain at f, plus the mixer's, moved by T2's |H(f)| over |H(3.5 GHz)|} -body {
    lmap r [::rows [file join $::rout records gain_rf_model.dat]] {
        if {[lindex $r 0] ne "tt"} continue
        lrange $r 1 2
    }
} -result {{3.4000 18.5000} {3.5000 20.0000} {3.6000 17.0000}}

test records-compression {the model's compression curve at tt's point: at -45 dBm 0.011 dB under 20 dB (LNA: 0.1087 (1.778/22)^2, 0.006 dB; mixer at 6.31 x 1.778 mV: 0.005 dB), down to 3 dB under} -body {
    set tt [lmap r [::rows [file join $::rout records compression_model.dat]] {
        if {[lindex $r 0] ne "tt"} continue
        lindex $r 2
    }]
    list [lindex $tt 0] [expr {[lindex $tt end] >= 17.0}] [expr {[llength $tt] > 10}]
} -result {19.9889 1 1}

test records-png {the three curves are PNG files} -body {
    lmap f {gain_supply_temp compression gain_rf} {
        set fh [open [file join $::rout $f.png] rb]
        set head [read $fh 4]
        close $fh
        string equal $head "\x89PNG"
    }
} -result {1 1 1}

test records-law-missing {a corner whose model bench left no law: listed in the record, and the script fails} -body {
    lassign [::records $::rbad] rc msg out
    list $rc [regexp {model bench at fast: log: no such file} [::slurp [file join $out records.md]]]
} -result {1 1}

test records-no-signoff {no sign-off output: the script fails and says so} -body {
    lassign [::records [file join $::rcases nosuch]] rc msg out
    list $rc [string match "*no model bench's law*" $msg]
} -result {1 1}

file delete -force $::rtmp
cleanupTests
