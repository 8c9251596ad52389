# Writes the values files of tests/cases/datasheet/values/ that tests/datasheet.test reads, each
# made from values/ok.csv or from the mini project's values (mini/runs/mini/spec/values.csv)
# with one fault. Run from the project's root after changing either:
#   tclsh tests/cases/datasheet/make.tcl
# The files it writes are committed; this script is their generator. The mini project's two
# sign-off outputs (mini/runs/*: report.json, spec/values.csv and each bench's run folders with
# their cells.spice) are written by hand, in the form signoff writes them.

set here [file dirname [file normalize [info script]]]
set mini [file join $here mini]

proc slurp {path} {
    set fh [open $path rb]
    set s [read $fh]
    close $fh
    return $s
}
proc spit {path s} {
    set fh [open $path wb]
    puts -nonewline $fh $s
    close $fh
}

# Values files with one fault each, from values/ok.csv.
set vdir [file join $here values]
set ok [slurp [file join $vdir ok.csv]]
set lines [split [string trimright $ok \n] \n]
spit [file join $vdir empty.csv] ""
spit [file join $vdir header_only.csv] "[lindex $lines 0]\n"
# the last line cut inside its value: fewer fields
spit [file join $vdir truncated.csv] "[join [lrange $lines 0 end-1] \n]\n[string range [lindex $lines end] 0 [string first , [lindex $lines end] [expr {[string first , [lindex $lines end]] + 1}]]]\n"
spit [file join $vdir garbled.csv] [string map {",19.5,dB" ",19.5x,dB"} $ok]
spit [file join $vdir nan.csv] [string map {",19.5,dB" ",nan,dB"} $ok]
# a quoted point with a comma cut before its closing quote
set q [lsearch -inline $lines {*"*}]
spit [file join $vdir truncated_quote.csv] "[lindex $lines 0]\n[string range $q 0 [expr {[string first , $q] + 6}]]\n"
# from the mini run's values: a row that no configuration holds
set mv [slurp [file join $mini runs mini spec values.csv]]
spit [file join $vdir ghost_row.csv] "${mv}ghost,tt,1.0,,schematic\n"
puts "make.tcl: wrote the values cases"
