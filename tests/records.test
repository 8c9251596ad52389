# The model's records (model/records.tcl) on hand-written runs with known answers
# (tests/cases/records/README): the model's grid against the transistors' points, the gain
# against RF frequency (equation (6)), the curves drawn by gnuplot, and runs that gave no figure.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::rcases [file join $::cases records]
# the records' output folders, in a temporary folder of the test's own
set ::rtmp [exec mktemp -d]

# Run the records script; returns {exit-code output out-dir}.
proc ::records {gain {signoff signoff}} {
    set out [file join $::rtmp records-[incr ::nrec]]
    file delete -force $out
    set rc [catch {exec [info nameofexecutable] [file join $::root model records.tcl] \
        --signoff [expr {$signoff eq "signoff" ? $::rsignoff : [file join $::rcases $signoff]}] \
        --gain [file join $::rcases $gain] \
        --out $out --run "the records test" 2>@1} msg]
    return [list $rc $msg $out]
}
set ::nrec 0

# The sign-off folder as the model bench leaves it: the case's NAME.raw.txt files named NAME.raw.
set ::rsignoff [file join $::rtmp signoff]
file copy [file join $::rcases signoff] $::rsignoff
foreach f [glob [file join $::rsignoff spec model * *.raw.txt]] {
    file rename $f [file rootname $f]
}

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

test records-grid {the model's grid: LNA and mixer gains added at each point, sorted by process, supply, temperature} -body {
    lassign [::records gain] rc msg out
    list $rc [::rows [file join $out records gain_model.dat]]
} -result {0 {{tt 0.9 -40 19.8500 15.8000 4.0500} {tt 1.2 27 20.0000 16.0000 4.0000}}}

test records-transistors {the frontend's corners and box, not its mismatch samples} -body {
    lassign [::records gain] rc msg out
    lsort [lmap r [::rows [file join $out records gain_transistor.dat]] {lindex $r 4}]
} -result {fast slow tt tt_temp_-40_vdd_0.9}

test records-compare {model less transistors where the grid holds the point: 20.0 - 20.1 and 19.85 - 19.9} -body {
    lassign [::records gain] rc msg out
    set md [::slurp [file join $out records.md]]
    list [regexp {\| tt \| tt \| 1.2 \| 27 \| 20.1 \| 20.0000 \| -0.100 \|} $md] \
        [regexp {\| tt_temp_-40_vdd_0.9 \| tt \| 0.9 \| -40 \| 19.9 \| 19.8500 \| -0.050 \|} $md] \
        [regexp {Largest \|model - transistors\| over those points: 0.100 dB} $md] \
        [regexp {\| slow \| ss \| 0.9 \| -40 \| 19.2 \| no model point} $md]
} -result {1 1 1 1}

test records-rf {gain against RF: the LNA's gain at f, plus the mixer's, moved by T2's |H(f)| over |H(3.5 GHz)|} -body {
    lassign [::records gain] rc msg out
    lmap r [::rows [file join $out records gain_rf_model.dat]] {
        if {[lindex $r 0] ne "tt"} continue
        lrange $r 1 2
    }
} -result {{3.4000 18.5000} {3.5000 20.0000} {3.6000 17.0000}}

test records-compression {the model's compression curve: at -45 dBm 0.011 dB under 20 dB (LNA: 0.1087 (1.778/22)^2, 0.006 dB; mixer at 6.31 x 1.778 mV: 0.005 dB), down to 3 dB under} -body {
    lassign [::records gain] rc msg out
    set tt [lmap r [::rows [file join $out records compression_model.dat]] {
        if {[lindex $r 0] ne "tt"} continue
        lindex $r 2
    }]
    list [lindex $tt 0] [expr {[lindex $tt end] >= 17.0}] [expr {[llength $tt] > 10}]
} -result {19.9889 1 1}

test records-png {the three curves are PNG files} -body {
    lassign [::records gain] rc msg out
    lmap f {gain_supply_temp compression gain_rf} {
        set fh [open [file join $out $f.png] rb]
        set head [read $fh 4]
        close $fh
        string equal $head "\x89PNG"
    }
} -result {1 1 1}

test records-bad-point {a grid point whose run wrote no parameters: listed in the record, and the script fails} -body {
    lassign [::records gain_bad] rc msg out
    list $rc [regexp {model tt_27_1.2: log: no such file} [::slurp [file join $out records.md]]]
} -result {1 1}

test records-no-signoff {no sign-off output: the script fails and says so} -body {
    lassign [::records gain nosuch] rc msg out
    list $rc [string match "*no frontend runs*" $msg]
} -result {1 1}

file delete -force $::rtmp
cleanupTests
