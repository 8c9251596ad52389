# Kahsep measurement code: the tcltest suite.
#
#   tclsh tests/all.tcl
#
# Runs every tests/*.test. Exits non-zero when a test fails, unless that test is listed in
# tests/misses.txt (a known miss: printed, kept, not failing the suite). A listed test that
# passes is reported, so that its row can be removed.

package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# Known misses: one test name a line, '#' comments.
set misses {}
set mf [file join $here misses.txt]
if {[file exists $mf]} {
    set fh [open $mf r]
    foreach line [split [read $fh] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend misses [lindex $line 0]
        }
    }
    close $fh
}

set failed {}
set total 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {exec [info nameofexecutable] $file 2>@1} out]} {
        # tcltest exits 0; a non-zero exit or an error is a crash of the test file.
        puts $out
        puts "tests: $file did not run to its end"
        lappend failed "(crash in [file tail $file])"
        continue
    }
    puts $out
    if {![regexp {Total\s+\d+} $out]} {
        puts "tests: $file printed no summary"
        lappend failed "(no summary in [file tail $file])"
    }
    foreach line [split $out \n] {
        if {[regexp {^==== (\S+) .* FAILED} $line -> name]} {
            lappend failed $name
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            incr total $t
            if {$s > 0} {
                puts "tests: $file skipped $s tests: nothing may be skipped"
                lappend failed "(skipped in [file tail $file])"
            }
        }
    }
}
set unlisted {}
foreach name $failed {
    if {$name in $misses} {
        puts "tests: known miss (listed in tests/misses.txt): $name"
    } else {
        lappend unlisted $name
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "tests: listed miss $name now passes: remove it from tests/misses.txt"
    }
}
puts "tests: $total run, [llength $failed] failed, [llength $unlisted] not listed as known misses"
if {$total == 0} {
    puts "tests: no test ran"
    exit 1
}
exit [expr {[llength $unlisted] > 0}]
