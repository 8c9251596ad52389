# Kahsep: each block's shortest bench at the crossings of the specification's ranges, outside CI
# (Kahsep specification, The check: "slow and cold; fast and hot at low supply; passives against
# transistors"). Run from the project's root by `make crossings`.
#
# Writes build/crossings.toml, a configuration that includes signoff/kahsep.toml and adds one
# corner for each crossing that the locked three corners and the box rows (`at` on temperature
# and supply, which keep each corner's passives) do not reach; runs `signoff sim` of each bench
# at each of them, one run folder each, one a core at a time; and writes docs/crossings.md, the
# record, from what each run printed and its table (spec/table.md). A run that gives no figure is
# recorded as such, and the script then exits non-zero; a missed row is recorded, not hidden.

set root [pwd]
if {![file exists [file join $root signoff kahsep.toml]]} {
    puts stderr "crossings: run from the project's root"
    exit 2
}
set benches {reference startup enable lna lna_ac mixer supply power_down frontend}
# name process vdd temp res/cap/hbt, and what crossing it is
set corners {
    {fast_low ff 0.9 105 bcs "fast and hot at low supply"}
    {ss_bcs_cold ss 0.9 -40 bcs "slow transistors, fast passives, cold"}
    {ss_bcs_hot ss 0.9 105 bcs "slow transistors, fast passives, hot"}
    {ff_wcs_cold ff 1.3 -40 wcs "fast transistors, slow passives, cold"}
    {ff_wcs_hot ff 1.3 105 wcs "fast transistors, slow passives, hot"}
}
file mkdir [file join $root build]
set fh [open [file join $root build crossings.toml] w]
puts $fh "# Written by tools/crossings.tcl (make crossings): the project's configuration with the\n# crossings as corners, for signoff sim outside CI. Not committed.\ninclude = \"signoff/kahsep.toml\""
foreach c $corners {
    lassign $c name proc vdd temp pas
    puts $fh "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$proc\"\nvdd = $vdd\ntemp = $temp\nres = \"$pas\"\ncap = \"$pas\"\nhbt = \"$pas\""
}
close $fh

# The runs, one for each core at a time. Each is held at its corner's own temperature and
# supply (--at), so that the rows' box points (`at`) are not run again at every crossing.
set ncores [exec nproc]
set jobs {}
foreach c $corners {
    lassign $c name proc vdd temp
    foreach b $benches {
        lappend jobs [list $b $name $temp $vdd]
    }
}
set running [dict create]
set results [dict create]
proc start {job} {
    global running root
    lassign $job b c temp vdd
    set out [file join build signoff crossings $b-$c]
    set chan [open "|signoff sim build/crossings.toml $b --corner $c --at temp=$temp --at vdd=$vdd --samples 0 --out $out 2>@1" r]
    fconfigure $chan -blocking 0
    dict set running $chan [list $job ""]
    fileevent $chan readable [list collect $chan]
}
proc collect {chan} {
    global running results
    lassign [dict get $running $chan] job text
    append text [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set code [catch {close $chan}]
        dict set results $job [list $code $text]
        dict unset running $chan
        set ::tick 1
    } else {
        dict set running $chan [list $job $text]
    }
}
while {[llength $jobs] > 0 || [dict size $running] > 0} {
    while {[llength $jobs] > 0 && [dict size $running] < $ncores} {
        start [lindex $jobs 0]
        set jobs [lrange $jobs 1 end]
    }
    vwait ::tick
}

# The record.
set bad 0
set misses {}
set fh [open [file join $root docs crossings.md] w]
puts $fh "# Kahsep at the crossings (schematic)\n"
puts $fh "Written by tools/crossings.tcl (`make crossings`); do not edit by hand. Each block's shortest"
puts $fh "bench, run once with `signoff sim build/crossings.toml BENCH --corner C --at temp=T --at vdd=V --samples 0`\nat the"
puts $fh "crossings that the three corners and the box rows do not reach (the leaves as xschem netlists"
puts $fh "with estimated wire loads: schematic figures). Run of [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]"
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain -- xschem spice benches meas signoff]] ne "" ? " with uncommitted changes" : ""}]
puts $fh "on commit $commit$dirty.\n"
puts $fh "| Corner | Process | vdd | temp | passives | crossing |\n|---|---|---|---|---|---|"
foreach c $corners {
    lassign $c name proc vdd temp pas what
    puts $fh "| $name | $proc | $vdd V | $temp C | $pas | $what |"
}
foreach c $corners {
    set cn [lindex $c 0]
    puts $fh "\n## $cn\n"
    foreach b $benches {
        lassign [dict get $results [list $b $cn [lindex $c 3] [lindex $c 2]]] code text
        set first [lindex [split [string trim $text] \n] 0]
        puts $fh "### $b\n"
        puts $fh "Printed: `[string map {` '} $first]`\n"
        set table [file join $root build signoff crossings $b-$cn spec table.md]
        # signoff sim exits 1 when a row is missed or not measured: only a run with no table, a
        # row not measured, or another exit code is a run without a figure; a missed row is in
        # the table and in the list of misses at the end.
        if {![file exists $table] || [regexp {not measured} $text] || ($code != 0 && ![regexp {missed on the} $text])} {
            incr bad
            puts $fh "**No figure** (exit $code): see the run's log under build/signoff/crossings/$b-$cn.\n"
        }
        foreach line [split $text \n] {
            if {[regexp {^row (\S+), missed on the (\w+): (.*)$} $line -> row src what]} {
                lappend misses "| $cn | $b | $row | $what |"
            }
        }
        if {[file exists $table]} {
            set tf [open $table r]
            puts $fh [string trim [read $tf]]
            close $tf
            puts $fh ""
        }
    }
}
puts $fh "## Rows missed at the crossings\n"
puts $fh "Every row that a run printed as missed, as signoff sim printed it. A row that the sign-off"
puts $fh "holds at fewer corners (its `corners` and reason in signoff/kahsep.toml) is printed here too.\n"
puts $fh "| Corner | Bench | Row | Figure |\n|---|---|---|---|"
foreach m $misses { puts $fh $m }
close $fh
puts "crossings: docs/crossings.md written; [expr {[llength $corners] * [llength $benches]}] runs, $bad without a figure"
exit [expr {$bad > 0}]
