# Loaded by every test file: tcltest and the measurement code.
package require tcltest 2.5
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
foreach f {design logcheck raw dft figures devices benches} {
    source [file join $::root meas $f.tcl]
}

# A tone on a deliberately uneven time grid: n points over [0, tend], each step varying by up
# to +-40% around the mean with a fixed pattern (no random numbers: the same grid every run).
proc ::uneven_grid {tend n} {
    set t {}
    set weights {}
    set sum 0.0
    for {set i 0} {$i < $n} {incr i} {
        set w [expr {1.0 + 0.4 * sin(1.7 * $i) * cos(0.37 * $i)}]
        lappend weights $w
        set sum [expr {$sum + $w}]
    }
    set acc 0.0
    lappend t 0.0
    foreach w $weights {
        set acc [expr {$acc + $w}]
        lappend t [expr {$tend * $acc / $sum}]
    }
    return $t
}

proc ::tone {t amp f phase {offset 0.0}} {
    set out {}
    foreach x $t {
        lappend out [expr {$offset + $amp * cos(2.0 * acos(-1.0) * $f * $x + $phase)}]
    }
    return $out
}

proc ::add {a b} {
    set out {}
    foreach x $a y $b {
        lappend out [expr {$x + $y}]
    }
    return $out
}

# Write a binary ngspice raw file of one transient plot: names is the vector list (time first),
# cols the matching value lists.
proc ::write_raw {path names cols} {
    set n [llength [lindex $cols 0]]
    set fh [open $path wb]
    puts -nonewline $fh "Title: * a synthetic run written by the tests\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: [llength $names]\nNo. Points: $n\nVariables:\n"
    set i 0
    foreach name $names {
        puts -nonewline $fh "\t$i\t$name\tvoltage\n"
        incr i
    }
    puts -nonewline $fh "Binary:\n"
    set flat {}
    for {set p 0} {$p < $n} {incr p} {
        foreach col $cols {
            lappend flat [lindex $col $p]
        }
    }
    puts -nonewline $fh [binary format q* $flat]
    close $fh
}

proc ::const {t v} {
    set out {}
    foreach x $t {
        lappend out $v
    }
    return $out
}
