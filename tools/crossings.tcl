# Kahsep: each block's shortest bench at the crossings of the specification's ranges, and the
# whole circuit's operating point over the whole box, outside CI (Kahsep specification, The
# check: "slow and cold; fast and hot at low supply; passives against transistors"; design
# review D4, D6). Run from the project's root by `make crossings`.
#
# Writes build/crossings.toml, a configuration that includes signoff/kahsep.toml and adds
#   - one corner for each crossing that the locked three corners and the box rows (`at` on
#     temperature and supply, which keep each corner's passives) do not reach;
#   - one corner for each process (tt ss ff sf fs) with each passive corner (res, cap and hbt
#     wcs, bcs, and typical), run at every point of the box (vdd 0.9, 1.2, 1.3 V x -40, 27,
#     105 C) by the bench op (benches/op.sp: the whole circuit's operating point alone, judged
#     by meas/post.tcl op: no transient fallback, no failed stepping, the reference running);
#   - the bench op itself;
# runs `signoff sim` of each bench at each of its points, one run folder each, CROSSINGS_JOBS
# runs at a time (default: one a core, nproc), the longest first; and writes docs/crossings.md,
# the record, from what each run printed, its table (spec/table.md) and, for the operating
# points, the path that ngspice's log shows (direct Newton, gmin or source stepping). A run that
# gives no figure is recorded as such, and the script then exits non-zero; a missed row is
# recorded, not hidden.
#
# The whole-circuit benches simulate the mixer core's extracted layout (signoff/kahsep.toml), so
# the layout must be built first (`make layout`); a layout older than its script fails the run.

set root [pwd]
if {![file exists [file join $root signoff kahsep.toml]]} {
    puts stderr "crossings: run from the project's root"
    exit 2
}
foreach {built source} {build/layout/mixer_core.gds layout/mixer_core.tcl build/xschem/mixer_core.spice xschem/mixer_core.sch} {
    if {![file exists $built] || [file mtime $built] < [file mtime $source]} {
        puts stderr "crossings: $built is missing or older than $source: run make netlist layout first"
        exit 2
    }
}
set jobs_max [exec nproc]
if {[info exists ::env(CROSSINGS_JOBS)]} {
    set jobs_max $::env(CROSSINGS_JOBS)
    if {![string is integer -strict $jobs_max] || $jobs_max < 1} {
        puts stderr "crossings: CROSSINGS_JOBS must be a whole number of at least 1, not '$jobs_max'"
        exit 2
    }
}

# Each block's shortest bench, at each crossing; the longest first in the queue.
set benches {mixer frontend lna_ac lna reference supply power_down startup enable}
# name process vdd temp res/cap/hbt, and what crossing it is
set corners {
    {fast_low ff 0.9 105 bcs "fast and hot at low supply"}
    {ss_bcs_cold ss 0.9 -40 bcs "slow transistors, fast passives, cold"}
    {ss_bcs_hot ss 0.9 105 bcs "slow transistors, fast passives, hot"}
    {ff_wcs_cold ff 1.3 -40 wcs "fast transistors, slow passives, cold"}
    {ff_wcs_hot ff 1.3 105 wcs "fast transistors, slow passives, hot"}
}
# The operating point over the box: every process with every passive corner.
set op_processes {tt ss ff sf fs}
set op_passives {wcs bcs typ}
set op_temps {-40 27 105}
set op_vdds {0.9 1.2 1.3}
# Extra --at settings of a bench: the mixer bench's full LO sweep includes the 0 dBm run that
# its rows at lo_sweep = 0 read, so one run serves both.
set extra_at [dict create mixer {--at lo_sweep=1}]

file mkdir [file join $root build]
set fh [open [file join $root build crossings.toml] w]
puts $fh "# Written by tools/crossings.tcl (make crossings): the project's configuration with the\n# crossings and the box's process and passive corners as corners, and the op bench, for\n# signoff sim outside CI. Not committed.\ninclude = \"signoff/kahsep.toml\""
puts $fh "\n\[\[bench\]\]\nname = \"op\"\ndeck = \"benches/op.sp\"\npost = \"tclsh meas/post.tcl op\""
foreach c $corners {
    lassign $c name proc vdd temp pas
    puts $fh "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$proc\"\nvdd = $vdd\ntemp = $temp\nres = \"$pas\"\ncap = \"$pas\"\nhbt = \"$pas\"\nparams = {dvdd = 1.2}"
}
foreach p $op_processes {
    foreach pas $op_passives {
        puts $fh "\n\[\[corner\]\]\nname = \"op_${p}_$pas\"\nprocess = \"$p\"\nvdd = 1.2\ntemp = 27"
        if {$pas ne "typ"} {
            puts $fh "res = \"$pas\"\ncap = \"$pas\"\nhbt = \"$pas\""
        }
        puts $fh "params = {dvdd = 1.2}"
    }
}
close $fh

# The runs: {bench corner temp vdd}, each held at its own temperature and supply (--at), so that
# the rows' box points (`at`) are not run again at every crossing.
set jobs {}
foreach b $benches {
    foreach c $corners {
        lassign $c name proc vdd temp
        lappend jobs [list $b $name $temp $vdd]
    }
}
foreach p $op_processes {
    foreach pas $op_passives {
        foreach t $op_temps {
            foreach v $op_vdds {
                lappend jobs [list op op_${p}_$pas $t $v]
            }
        }
    }
}
set njobs [llength $jobs]
set running [dict create]
set results [dict create]
proc outdir {job} {
    lassign $job b c temp vdd
    if {$b eq "op"} {
        return [file join build signoff crossings op-$c-$temp-$vdd]
    }
    return [file join build signoff crossings $b-$c]
}
proc start {job} {
    global running extra_at
    lassign $job b c temp vdd
    set more {}
    if {[dict exists $extra_at $b]} { set more [dict get $extra_at $b] }
    set chan [open "|signoff sim build/crossings.toml $b --corner $c --at temp=$temp --at vdd=$vdd $more --samples 0 -j 1 --out [outdir $job] 2>@1" r]
    fconfigure $chan -blocking 0
    dict set running $chan [list $job "" [clock seconds]]
    fileevent $chan readable [list collect $chan]
}
proc collect {chan} {
    global running results
    lassign [dict get $running $chan] job text t0
    append text [read $chan]
    if {[eof $chan]} {
        fconfigure $chan -blocking 1
        set code [catch {close $chan}]
        dict set results $job [list $code $text [expr {[clock seconds] - $t0}]]
        dict unset running $chan
        set ::tick 1
    } else {
        dict set running $chan [list $job $text $t0]
    }
}
set t_start [clock seconds]
while {[llength $jobs] > 0 || [dict size $running] > 0} {
    while {[llength $jobs] > 0 && [dict size $running] < $jobs_max} {
        start [lindex $jobs 0]
        set jobs [lrange $jobs 1 end]
    }
    vwait ::tick
}
set t_wall [expr {[clock seconds] - $t_start}]

# The path by which ngspice found an operating point, from a run's log: the last stepping that
# completed, else the direct Newton step; "fallback" when the transient operating point ran.
proc op_path {dir} {
    set logs [glob -nocomplain -directory $dir -types f spec/*/*/run.log]
    if {[llength $logs] != 1} { return "no log" }
    set fh [open [lindex $logs 0] r]
    set text [read $fh]
    close $fh
    if {[string match -nocase "*Transient op started*" $text]} { return "fallback" }
    set path "direct Newton"
    foreach {pat name} {"*Dynamic gmin stepping completed*" "dynamic gmin stepping"
                        "*True gmin stepping completed*" "true gmin stepping"
                        "*source stepping completed*" "source stepping"} {
        if {[string match -nocase $pat $text]} { set path $name }
    }
    return $path
}
# The figures that a run printed on its first line, "BENCH CORNER ...: name=value, ...", as a dict.
proc printed {text} {
    set first [lindex [split [string trim $text] \n] 0]
    set out [dict create]
    if {[regexp {^\S+ [^:]*: (.*)$} $first -> rest]} {
        foreach item [split $rest ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> k v]} { dict set out $k $v }
        }
    }
    return $out
}

# The record.
set bad 0
set misses {}
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set dirty [expr {[string trim [exec git -C $root status --porcelain -- xschem spice benches meas signoff layout tools]] ne "" ? " with uncommitted changes" : ""}]
set date [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]
set fh [open [file join $root docs crossings.md] w]
puts $fh "# Kahsep at the crossings and over the box (extracted mixer core)\n"
puts $fh "Generated by tools/crossings.tcl (`make crossings`, outside CI); do not edit by hand. Run of"
puts $fh "$date on commit $commit$dirty, $njobs runs, $jobs_max at a time, [expr {$t_wall / 60}] min [expr {$t_wall % 60}] s."
puts $fh "The mixer core is its extracted layout (Magic's devices and wiring capacitance of"
puts $fh "layout/mixer_core.tcl), the other leaves (ref_cgm, lna_cs1, lna_cs2) their xschem netlists with"
puts $fh "estimated wire loads, as in signoff/kahsep.toml. Each run is"
puts $fh "`signoff sim build/crossings.toml BENCH --corner C --at temp=T --at vdd=V --samples 0 -j 1`"
puts $fh "(the mixer bench with `--at lo_sweep=1`: its full LO sweep, whose 0 dBm run its box rows read).\n"
puts $fh "## Operating points over the box (design review D4)\n"
puts $fh "The bench op (benches/op.sp: the whole circuit as the frontend bench holds it, RF and LO"
puts $fh "idle, its operating point alone) at every process with every passive corner (res, cap and hbt"
puts $fh "wcs, bcs, typical) and every point of the box. Its post (meas/post.tcl op) voids a run whose log"
puts $fh "shows the transient fallback, a failed stepping or an error, and a reference that is not"
puts $fh "running (gm*R out of band, amplifier unbalanced, injector on). Path: how ngspice found the"
puts $fh "point (the bench starts with gmin stepping, .option noopiter). Figures as the deck printed"
puts $fh "them: the reference current iref_ua and gm*R, the supply current idd_ma, vb_gm_v, the gm"
puts $fh "pair's and the quad tail's currents (mA).\n"
puts $fh "| Process | Passives | temp | vdd | Path | iref_ua | gmr | idd_ma | vb_gm_v | i_gm_ma | i_quad_ma | Run |"
puts $fh "|---|---|---|---|---|---|---|---|---|---|---|---|"
set op_bad {}
set op_paths [dict create]
foreach p $op_processes {
    foreach pas $op_passives {
        foreach t $op_temps {
            foreach v $op_vdds {
                set job [list op op_${p}_$pas $t $v]
                lassign [dict get $results $job] code text secs
                set path [op_path [outdir $job]]
                dict incr op_paths $path
                set f [printed $text]
                if {$code != 0 || ![dict exists $f gmr]} {
                    incr bad
                    lappend op_bad "$p, $pas, $t C, $v V ($path, exit $code)"
                    puts $fh "| $p | $pas | $t C | $v V | **no figure** ($path, exit $code) | | | | | | | $secs s |"
                    continue
                }
                set row "| $p | $pas | $t C | $v V | $path |"
                foreach k {iref_ua gmr idd_ma vb_gm_v i_gm_ma i_quad_ma} {
                    append row " [expr {[dict exists $f $k] ? [dict get $f $k] : {-}}] |"
                }
                puts $fh "$row $secs s |"
            }
        }
    }
}
set summary {}
dict for {k n} $op_paths { lappend summary "$k $n" }
puts $fh "\nPaths: [join $summary {, }]. Points without a figure: [expr {[llength $op_bad] ? [join $op_bad {; }] : {none}}].\n"

puts $fh "## The crossings (Kahsep specification, The check; design review D6)\n"
puts $fh "Each block's shortest bench at the crossings that the three corners and the box rows do not"
puts $fh "reach. Every row of signoff/kahsep.toml that the bench's figures feed is judged at each, also"
puts $fh "rows that the sign-off holds at fewer corners (their `corners` and reason there).\n"
puts $fh "| Corner | Process | vdd | temp | passives | crossing |\n|---|---|---|---|---|---|"
foreach c $corners {
    lassign $c name proc vdd temp pas what
    puts $fh "| $name | $proc | $vdd V | $temp C | $pas | $what |"
}
foreach c $corners {
    set cn [lindex $c 0]
    puts $fh "\n### $cn\n"
    foreach b $benches {
        set job [list $b $cn [lindex $c 3] [lindex $c 2]]
        lassign [dict get $results $job] code text secs
        set first [lindex [split [string trim $text] \n] 0]
        puts $fh "#### $b\n"
        puts $fh "Printed ($secs s): `[string map {` '} $first]`\n"
        set table [file join $root [outdir $job] spec table.md]
        # signoff sim exits 1 when a row is missed or not measured: only a run with no table, a
        # row not measured, or another exit code is a run without a figure; a missed row is in
        # the table and in the list of misses at the end.
        if {![file exists $table] || [regexp {not measured} $text] || ($code != 0 && ![regexp -line {^row \S+, missed} $text])} {
            incr bad
            puts $fh "**No figure** (exit $code): see the run's log under [outdir $job].\n"
        }
        foreach line [split $text \n] {
            if {[regexp {^row (\S+), missed[^:]*: (.*)$} $line -> row what]} {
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
puts $fh "Every row that a crossing's run printed as missed, as signoff sim printed it. A row that the"
puts $fh "sign-off holds at fewer corners (its `corners` and reason in signoff/kahsep.toml) is printed"
puts $fh "here too.\n"
puts $fh "| Corner | Bench | Row | Figure |\n|---|---|---|---|"
foreach m $misses { puts $fh $m }
close $fh
puts "crossings: docs/crossings.md written; $njobs runs, $bad without a figure"
exit [expr {$bad > 0}]
