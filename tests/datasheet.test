# The datasheet generator (tools/datasheet.tcl): the worst pick, the values file's faults, the
# placing of rows and the source of each figure, the GDS bounding box, and whole runs on the
# mini project of tests/cases/datasheet/mini (a configuration, decks and a sign-off run's
# output written by hand; its reports by tests/cases/datasheet/make.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tools datasheet.tcl]
set dcases [file join $::cases datasheet]
set mini [file join $dcases mini]
source [file join $dcases gds.tcl]
# everything the tests write goes under one directory of tcltest's, removed at the end
set tmp [makeDirectory datasheet_tmp]

# ---- the worst pick ----

test ds-worst-min-1 {a floor: the least value, unequal values in one order} -body {
    ::kahsep::ds::worst {tt 20.35 slow 19.54 fast 19.84} min
} -result {19.54 slow}
test ds-worst-min-2 {a floor: the same values in the reverse order} -body {
    ::kahsep::ds::worst {fast 19.84 slow 19.54 tt 20.35} min
} -result {19.54 slow}
test ds-worst-max-1 {a ceiling: the greatest value} -body {
    ::kahsep::ds::worst {tt 8.9 slow 13.5 fast 7.8} max
} -result {13.5 slow}
test ds-worst-max-2 {a ceiling: the reverse order} -body {
    ::kahsep::ds::worst {fast 7.8 slow 13.5 tt 8.9} max
} -result {13.5 slow}
test ds-worst-sign {negative values: a ceiling of -8 dB is worst at the value nearest zero, not the largest magnitude} -body {
    list [::kahsep::ds::worst {tt -16.53 slow -16.42 fast -15.95} max] \
        [::kahsep::ds::worst {fast -15.95 slow -16.42 tt -16.53} max] \
        [::kahsep::ds::worst {tt -16.53 fast -15.95} min]
} -result {{-15.95 fast} {-15.95 fast} {-16.53 tt}}
test ds-worst-factor {a value twice another is picked, not confused with it} -body {
    list [::kahsep::ds::worst {a 1.0 b 2.0} max] [::kahsep::ds::worst {b 2.0 a 1.0} min]
} -result {{2.0 b} {1.0 a}}
test ds-worst-tie {a tie names every point, in the given order} -body {
    list [::kahsep::ds::worst {tt 1.0 slow 1.0 fast 0.5} max] [::kahsep::ds::worst {slow 1.0 tt 1.0 fast 0.5} max]
} -result {{1.0 {tt slow}} {1.0 {slow tt}}}
test ds-worst-both {limits on both sides: the least margin to either} -body {
    list [::kahsep::ds::worst {tt 2.12 slow 1.85 fast 2.0} both {1.8 2.2}] \
        [::kahsep::ds::worst {fast 2.0 slow 1.85 tt 2.12} both {1.8 2.2}] \
        [::kahsep::ds::worst {tt 2.18 slow 1.85} both {1.8 2.2}] \
        [::kahsep::ds::worst {slow 1.85 tt 2.18} both {1.8 2.2}]
} -result {{1.85 slow} {1.85 slow} {2.18 tt} {2.18 tt}}
test ds-worst-nan {a value that is not a number fails} -body {
    ::kahsep::ds::worst {tt 1.0 slow abc} min
} -returnCodes error -match glob -result {*value at 'slow' is not a number*}
test ds-worst-nan2 {NaN is not a number either} -body {
    ::kahsep::ds::worst {tt NaN slow 1.0} max
} -returnCodes error -match glob -result {*not a number*}
test ds-worst-empty {no values fails} -body {
    ::kahsep::ds::worst {} min
} -returnCodes error -result {worst: no values}
test ds-worst-sense {an unknown sense fails} -body {
    ::kahsep::ds::worst {tt 1} least
} -returnCodes error -match glob -result {*sense must be*}

# ---- the values file ----

proc values {name} {
    ::kahsep::ds::read_values [file join $::dcases values $name]
}
test ds-values-ok {a good file: every row, a quoted point with a comma, exponent values} -body {
    set v [values ok.csv]
    list [llength $v] [lindex $v 3] [lindex $v 2 2]
} -result {6 {gain_mismatch {tt, sigma/mean of 8 samples} 0.0084 {} schematic} -1.5e-2}
test ds-values-missing {a missing file fails} -body {
    values no_such_file.csv
} -returnCodes error -match glob -result {values: no file *no_such_file.csv*}
test ds-values-empty {an empty file fails} -body {
    values empty.csv
} -returnCodes error -match glob -result {values: *empty.csv is empty}
test ds-values-header-only {a header and no rows fails} -body {
    values header_only.csv
} -returnCodes error -match glob -result {*holds a header and no rows}
test ds-values-truncated {a row with fewer fields fails} -body {
    values truncated.csv
} -returnCodes error -match glob -result {*truncated.csv:7: 3 fields, not 5*}
test ds-values-truncated-quote {a row cut inside a quoted field fails} -body {
    values truncated_quote.csv
} -returnCodes error -match glob -result {*truncated_quote.csv:2: a quoted field is not closed*}
test ds-values-garbled {a value that is not a number fails} -body {
    values garbled.csv
} -returnCodes error -match glob -result {*garbled.csv:3: the value of gain at slow is not a number: '19.5x'}
test ds-values-nan {NaN as a value fails} -body {
    values nan.csv
} -returnCodes error -match glob -result {*the value of gain at slow is not a number: 'nan'}

# ---- configurations, decks and sources ----

test ds-toml-bad-line {a line the reader can't read fails with its file and line} -setup {
    set f [makeFile "name = \"x\"\nthis is not toml\n" bad.toml]
} -body {
    ::kahsep::ds::toml_read $f /
} -returnCodes error -match glob -result {*bad.toml:2: can't read the line 'this is not toml'}
test ds-toml-values {strings, numbers, booleans, arrays and inline tables} -body {
    lassign [::kahsep::ds::toml_value {{temp = [-40, 105], vdd = 0.9, name = "a \"b\""} # c}] v rest
    list $v [string trim $rest]
} -result {{temp {-40 105} vdd 0.9 name {a "b"}} {# c}}
test ds-toml-unclosed {an array left open fails} -body {
    ::kahsep::ds::toml_value {[1, 2}
} -returnCodes error -match glob -result {*not closed*}

proc inputs_of {root files} {
    set d [dict create]
    foreach f $files {
        dict set d $f [::kahsep::ds::file_sha256 [file join $root $f]]
    }
    return $d
}
set mini_inputs [inputs_of $mini {benches/whole.sp benches/refalone.sp benches/coils.sp benches/core.sp spice/coils.spice spice/mixer.spice spice/kahsep.spice}]

test ds-sources-mini {each bench's source from its deck and the cells' views} -body {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $mini]
    set s [::kahsep::ds::bench_sources $doc $mini $mini_inputs]
    lmap b {whole refalone coils ref_loop} {lindex [dict get $s $b] 0}
} -result {{extracted mixer core, other leaves schematic} schematic {lumped model} schematic}
test ds-sources-core {the core's own configuration: the reference comes in as an included schematic} -body {
    set doc [::kahsep::ds::toml_read signoff/mini_core.toml $mini]
    lindex [dict get [::kahsep::ds::bench_sources $doc $mini $mini_inputs] core] 0
} -result {extracted mixer core, other leaves schematic}
test ds-sources-unknown {a deck instantiating a name that is no cell, subcircuit or kit device fails} -setup {
    set d [makeDirectory unk]
    file mkdir [file join $d benches]
    set fh [open [file join $d benches b.sp] w]
    puts $fh "* a deck\nXq a b c mystery_amp\n.end"
    close $fh
} -body {
    ::kahsep::ds::deck_cells benches/b.sp $d {ref_cgm} {}
} -returnCodes error -match glob -result {*'mystery_amp' is no cell*}
test ds-sources-hash {a deck that differs from the one the run used fails} -body {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $mini]
    set bad [dict replace $mini_inputs benches/refalone.sp [string repeat 0 64]]
    ::kahsep::ds::bench_sources $doc $mini $bad
} -returnCodes error -match glob -result {bench refalone: benches/refalone.sp differs from the file the run used*}
test ds-sources-hash-missing {a deck the run's report does not name fails} -body {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $mini]
    ::kahsep::ds::bench_sources $doc $mini [dict remove $mini_inputs spice/mixer.spice]
} -returnCodes error -match glob -result {bench whole: the run's report names no input spice/mixer.spice*}

# The project's own configuration and decks: the sources that the specification's datasheet
# relies on (the whole circuit with the extracted core; the reference's own benches on ref_cgm
# alone; the coil models).
test ds-sources-project {signoff/kahsep.toml: each bench placed from its deck} -body {
    set doc [::kahsep::ds::toml_read signoff/kahsep.toml $::root]
    set files {}
    foreach f [concat [glob -directory [file join $::root benches] *.sp] [glob -directory [file join $::root spice] *.spice]] {
        lappend files [string range $f [expr {[string length $::root] + 1}] end]
    }
    set s [::kahsep::ds::bench_sources $doc $::root [inputs_of $::root $files]]
    lmap b {frontend lna mixer startup enable ref_loop coils reference model cascade_nf} {lindex [dict get $s $b] 0}
} -result {{extracted mixer core, other leaves schematic} {extracted mixer core, other leaves schematic} {extracted mixer core, other leaves schematic} schematic schematic schematic {lumped model} {extracted mixer core, other leaves schematic} model {extracted mixer core, other leaves schematic}}

# ---- placing rows ----

proc mini_rows {valuesfile} {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $::mini]
    set rep [::kahsep::ds::read_report [file join $::mini runs mini report.json]]
    set src [::kahsep::ds::bench_sources $doc $::mini [dict get $rep inputs]]
    set pend [::kahsep::ds::read_pending [file join $::mini signoff pending]]
    ::kahsep::ds::build_rows $doc $rep [::kahsep::ds::read_values $valuesfile] $src $pend mini
}
test ds-rows-mini {every row placed: typical, worst, where, status, source} -body {
    lmap r [mini_rows [file join $mini runs mini spec values.csv]] {
        list [dict get $r name] [dict get $r typ] [dict get $r worst] [dict get $r where] [dict get $r status] [dict get $r source]
    }
} -result {{gain 20.0 19.5 slow met {extracted mixer core, other leaves schematic}} {gain_top 20.0 20.0 tt {stretch, met} {extracted mixer core, other leaves schematic}} {startup 9.0 13.5 slow met schematic} {model_agreement {} {} {} {not measured} {not built}} {coil_q 10.0 10.0 tt met {lumped model}} {headroom {} 40.0 {{slow temp=-40 vdd=0.9}} unmet {extracted mixer core, other leaves schematic}} {loop_pm 73.6 73.6 tt met schematic} {quad_current 2.12 1.85 slow met {extracted mixer core, other leaves schematic}}}
test ds-rows-ghost {a row of the values file that no configuration holds fails} -body {
    mini_rows [file join $dcases values ghost_row.csv]
} -returnCodes error -match glob -result {values: the row ghost is in no configuration row of mini: it can't be placed}
test ds-rows-netlist {a values file whose netlist contradicts the configuration fails} -body {
    mini_rows [file join $dcases values wrong_netlist.csv]
} -returnCodes error -match glob -result {row coil_q: the values file says 'schematic' at tt, but its bench coils is 'lumped model'}
test ds-rows-unplaced {a row whose bench is missing, where the run does not say so, fails} -setup {
    set d [makeDirectory unplaced]
    file copy -force [file join $mini signoff] [file join $mini benches] [file join $mini spice] $d
    set fh [open [file join $d signoff mini.toml] a]
    puts $fh "\n\[\[spec\]\]\nname = \"orphan\"\nfigure = \"nowhere.x\"\nmax = 1\n"
    close $fh
} -body {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $d]
    set rep [::kahsep::ds::read_report [file join $mini runs mini report.json]]
    set src [::kahsep::ds::bench_sources $doc $d [dict get $rep inputs]]
    ::kahsep::ds::build_rows $doc $rep [::kahsep::ds::read_values [file join $mini runs mini spec values.csv]] $src {} mini
} -cleanup {
    removeDirectory unplaced
} -returnCodes error -match glob -result {row orphan: its bench nowhere is not in the configuration*can't be placed}

# ---- the GDS ----

test ds-gds-bbox {a flat GDS: boundaries and a flush path, labels left out} -setup {
    set g [file join $::tmp core.gds]
    ::dsgds::mini_core $g
} -body {
    lmap x [::kahsep::ds::gds_bbox $g] {format %.3f $x}
} -result {-2.000 -1.000 18.000 13.000}
test ds-gds-extended-path {a path with extended ends (type 2) grows by half its width at each end} -setup {
    set g [file join $::tmp path2.gds]
    ::dsgds::write $g p {{path 1 1000 2 {0 0 0 4000}}}
} -body {
    lmap x [::kahsep::ds::gds_bbox $g] {format %.3f $x}
} -result {-0.500 -0.500 0.500 4.500}
test ds-gds-truncated {a truncated GDS fails} -setup {
    set g [file join $::tmp cut.gds]
    ::dsgds::write $g c {{boundary 1 {0 0 10 0 10 10 0 10 0 0}}} 10
} -body {
    ::kahsep::ds::gds_bbox $g
} -returnCodes error -match glob -result {gds: *truncated*}
test ds-gds-hierarchy {a GDS with a reference to another cell fails} -setup {
    set g [file join $::tmp ref.gds]
    ::dsgds::write $g c {{boundary 1 {0 0 10 0 10 10 0 10 0 0}} {sref other 0 0}}
} -body {
    ::kahsep::ds::gds_bbox $g
} -returnCodes error -match glob -result {*reference to another cell*}

# ---- whole runs on the mini project ----

# Runs the generator from the mini project's root; returns {code output text-of-the-datasheet}.
proc gen {args} {
    set out [file join $::tmp sheet.md]
    file delete $out
    set g [file join $::tmp core.gds]
    ::dsgds::mini_core $g
    set here [pwd]
    cd $::mini
    set code [catch {exec [info nameofexecutable] [file join $::root tools datasheet.tcl] \
        --config signoff/mini.toml --core-config signoff/mini_core.toml --gds $g \
        --run "the test run" --out $out {*}$args 2>@1} msg]
    cd $here
    set text ""
    if {[file exists $out]} {
        set fh [open $out]
        set text [read $fh]
        close $fh
    }
    return [list $code $msg $text]
}
set good [list --values runs/mini --core runs/mini_core]

test ds-main-ok {a whole run: its head names the generator, the inputs and the run} -body {
    lassign [gen {*}$good] code msg text
    list $code [string match "*generated by `tools/datasheet.tcl`*runs/mini*runs/mini_core*Do not edit*" $text] \
        [string match "*\*\*Run:\*\* the test run.*" $text]
} -result {0 1 1}
test ds-main-rows {the datasheet's rows carry the derived sources and the pending mark} -body {
    lassign [gen {*}$good] code msg text
    list [regexp -line {^\| `startup` \|.*\| 9 us \| 13.5 us \| slow \| met \| schematic \|$} $text] \
        [regexp -line {^\| `headroom` \|.*\| unmet \(pending\) \| extracted mixer core, other leaves schematic \|$} $text] \
        [regexp -line {^\| `model_agreement` \|.*\| not built \|$} $text] \
        [regexp -line {^\| `coil_q` \|.*\| lumped model \|$} $text] \
        [regexp -line {^\| `core_gain` \|.*\| 3.7 dB \| 3.7 dB \| tt, lo_sweep=0 \| met \| extracted mixer core, other leaves schematic \|$} $text]
} -result {1 1 1 1 1}
test ds-main-pins-area {pins in the top subcircuit's order; the core's size from its GDS; the estimate summed} -body {
    lassign [gen {*}$good] code msg text
    list [regexp {\| 1 \| `rf_in` \| RF input \|.*\| 8 \| `vss` \| ground \|} $text] \
        [string match "*20.0 x 14.0 um, 280 um^2*" $text] \
        [regexp -line {Whole front end \(estimate\).*\*\*2280\*\*} $text]
} -result {1 1 1}
test ds-main-pending {every pending row, its reason as written} -body {
    lassign [gen {*}$good] code msg text
    list [expr {[string first {- `mini:spec:headroom`: 40 mV at slow against 50 mV: the \| pipe and \*star\* stay as written} $text] >= 0}] \
        [string match "*- `model_bench`: the model's bench is not built*" $text]
} -result {1 1}
test ds-main-curve-missing {a linked curve that is not there fails} -body {
    lassign [gen {*}$good --curve docs/no_such_curve.png=a\ curve] code msg text
    list $code [string match "datasheet: the curve docs/no_such_curve.png is not there: make it first*" $msg]
} -result {1 1}
test ds-main-values-missing {a run with no values file fails and writes nothing} -body {
    lassign [gen --values runs/none --core runs/mini_core] code msg text
    list $code [string match "datasheet: report: no file runs/none/report.json*" $msg] $text
} -result {1 1 {}}
test ds-main-garbled {a run whose values file is garbled fails} -setup {
    set d [file join $::tmp run_garbled]
    file delete -force $d
    file copy [file join $mini runs mini] $d
    file copy -force [file join $dcases values garbled.csv] [file join $d spec values.csv]
} -body {
    lassign [gen --values $d --core runs/mini_core] code msg text
    list $code [string match "*is not a number: '19.5x'*" $msg]
} -result {1 1}
test ds-main-gds-other {a GDS other than the one the run judged fails} -setup {
    set g2 [file join $::tmp other.gds]
    ::dsgds::write $g2 mini_core {{boundary 8 {0 0 1000 0 1000 1000 0 1000 0 0}}}
} -body {
    lassign [gen {*}$good --gds $g2] code msg text
    list $code [string match "*is not the GDS that the run judged*" $msg]
} -result {1 1}

removeDirectory datasheet_tmp
cleanupTests
