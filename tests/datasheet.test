# The datasheet generator (tools/datasheet.tcl): the worst pick, the values file's faults, the
# configurations, the source of each figure (from the configuration's views and the cells that
# each bench's runs simulated), the placing of rows, and whole runs on the mini project of
# tests/cases/datasheet/mini (a configuration and a sign-off run's output written by hand in
# signoff's form; its faulty values files by tests/cases/datasheet/make.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tools datasheet.tcl]
set dcases [file join $::cases datasheet]
set mini [file join $dcases mini]
# everything the tests write goes under one directory of tcltest's, removed at the end; run
# folders made there sit in a build/ folder, as a clean clone's would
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
test ds-worst-both {limits on both sides: the least margin to either, in both orders} -body {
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
} -result {6 {gain_mismatch {tt, sigma/mean of 8 samples} 0.0084 {}} -1.5e-2}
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

# ---- configurations ----

test ds-toml-mini {a configuration with its include: the included rows first, each with its file} -body {
    set doc [::kahsep::ds::toml_read signoff/mini.toml $mini]
    list [lmap r [::kahsep::ds::tables $doc spec] {dict get $r name}] \
        [dict get [lindex [::kahsep::ds::tables $doc spec] 0] _file] \
        [dict get [lindex [::kahsep::ds::tables $doc spec] end] _file] \
        [dict get [lindex [::kahsep::ds::tables $doc spec] 5] at] \
        [dict get [lindex [::kahsep::ds::tables $doc spec] 1] stretch]
} -result {{gain gain_top startup model_agreement coil_q headroom loop_pm quad_current model_gain iip3} signoff/mini.limits.toml signoff/mini.toml {temp {-40 105} vdd {0.9 1.3}} true}
test ds-toml-bad {a configuration that is not TOML fails, naming its file} -setup {
    set d [makeDirectory badtoml]
    file mkdir [file join $d signoff]
    set fh [open [file join $d signoff bad.toml] w]
    puts $fh "name = \"x\"\nthis is not toml"
    close $fh
} -body {
    ::kahsep::ds::toml_read signoff/bad.toml $d
} -cleanup {
    removeDirectory badtoml
} -returnCodes error -match glob -result {signoff/bad.toml: not read as TOML: *}
test ds-toml-missing {a missing configuration fails} -body {
    ::kahsep::ds::toml_read signoff/none.toml $mini
} -returnCodes error -match glob -result {no configuration *signoff/none.toml}

# ---- sources: the configuration's views and the cells each bench's runs simulated ----

test ds-views {a layout with parasitics is extracted; a layout with no parasitics key, or no layout, is the schematic} -body {
    ::kahsep::ds::cell_views {cell {
        {name a schematic a.spice layout a.gds parasitics c}
        {name B schematic b.spice layout b.gds}
        {name c schematic c.spice}}}
} -result {a extracted b schematic c schematic}
test ds-views-project {the project's configurations: the mixer core extracted, the other leaves (the IF PGA's too) schematics; the core's own run includes ref_cgm's schematic} -body {
    set doc [::kahsep::ds::toml_read signoff/kahsep.toml $::root]
    set cdoc [::kahsep::ds::toml_read signoff/mixer_core.toml $::root]
    list [::kahsep::ds::cell_views $doc] [::kahsep::ds::cell_views $cdoc] [::kahsep::ds::included_leaves $cdoc]
} -result {{if_pga schematic ref_cgm schematic lna_cs1 schematic lna_cs2 schematic mixer_core extracted} {mixer_core extracted} ref_cgm}

proc mini_source {bench {root ""}} {
    if {$root eq ""} {
        set root $::mini
    }
    set doc [::kahsep::ds::toml_read signoff/mini.toml $root]
    ::kahsep::ds::bench_source $doc [file join $root runs mini] $bench
}
test ds-sources-mini {a source of each kind: the extracted core in the whole circuit, a schematic alone, the lumped models, a command bench's cells, the model} -body {
    lmap b {whole refalone coils ref_loop model} {mini_source $b}
} -result {{extracted mixer core, other leaves schematic} schematic {lumped model} schematic model}
test ds-sources-core {the core's own configuration: the core's runs and the reference that [spice] includes} -body {
    set doc [::kahsep::ds::toml_read signoff/mini_core.toml $mini]
    ::kahsep::ds::bench_source $doc [file join $mini runs mini_core] core
} -result {extracted mixer core, other leaves schematic}

# A copy of the mini project to change one thing in.
proc mini_copy {name} {
    set d [file join $::tmp $name]
    file delete -force $d
    file mkdir $d
    file copy [file join $::mini signoff] [file join $::mini runs] $d
    return $d
}
proc edit {path from to} {
    set fh [open $path r]
    set s [read $fh]
    close $fh
    if {[string first $from $s] < 0} {
        error "edit: '$from' is not in $path"
    }
    set fh [open $path w]
    puts -nonewline $fh [string map [list $from $to] $s]
    close $fh
}

# The slip of the drawn core's review (Kahsep design review, D7, "a layout with no parasitics
# key read as extracted by the datasheet"): with the core's parasitics key removed, kind models
# simulates its schematic, as the run's cells.spice says, and the datasheet says "schematic". A
# generator that took the layout key alone for an extraction names the extracted core, or finds
# the run and the configuration at odds, and fails this case.
test ds-sources-layout-no-parasitics {a layout with no parasitics key is simulated, and named, as its schematic} -setup {
    set d [mini_copy noparasitics]
    edit [file join $d signoff mini.toml] "layout = \"build/core.gds\"\nparasitics = \"c\"" "layout = \"build/core.gds\""
    foreach f [glob [file join $d runs mini spec whole * cells.spice]] {
        edit $f "* mixer_core, extracted by Magic" "* mixer_core"
    }
} -body {
    list [mini_source whole $d] [mini_source refalone $d]
} -result {schematic schematic}
test ds-sources-run-disagrees {a run that simulated the core's schematic where the configuration extracts it fails} -setup {
    set d [mini_copy disagree]
    edit [file join $d runs mini spec whole slow cells.spice] "* mixer_core, extracted by Magic" "* mixer_core"
} -body {
    mini_source whole $d
} -returnCodes error -match glob -result {bench whole: its runs simulated different cells*}
test ds-sources-view-disagrees {runs that all simulated the core's schematic where the configuration extracts it fail} -setup {
    set d [mini_copy disagree2]
    foreach f [glob [file join $d runs mini spec whole * cells.spice]] {
        edit $f "* mixer_core, extracted by Magic" "* mixer_core"
    }
} -body {
    mini_source whole $d
} -returnCodes error -match glob -result {bench whole: its runs simulated mixer_core as its schematic, the configuration's view is extracted*}
test ds-sources-no-runs {a bench with no run folder holding a cells.spice fails} -setup {
    set d [mini_copy noruns]
    file delete -force [file join $d runs mini spec refalone]
} -body {
    mini_source refalone $d
} -returnCodes error -match glob -result {bench refalone: no run folder*holds a cells.spice*}
# A bench of the logic (a command bench with no cell and no_corners) takes its source words from
# the bench sources file; one that the file does not name can't be placed.
test ds-sources-logic {a logic bench's source from the bench sources file} -setup {
    set d [mini_copy logic]
    set fh [open [file join $d signoff mini.toml] a]
    puts $fh "\n\[\[bench\]\]\nname = \"logic_tb\"\ncommand = \"true\"\nno_corners = \"a logic simulation\"\n"
    close $fh
    set ::kahsep::ds::bench_sources [dict create logic_tb "logic: RTL (Icarus)"]
} -body {
    mini_source logic_tb $d
} -cleanup {
    unset ::kahsep::ds::bench_sources
} -result {logic: RTL (Icarus)}
test ds-sources-logic-unnamed {a logic bench that the bench sources file does not name fails} -setup {
    set d [mini_copy logic2]
    set fh [open [file join $d signoff mini.toml] a]
    puts $fh "\n\[\[bench\]\]\nname = \"logic_tb\"\ncommand = \"true\"\nno_corners = \"a logic simulation\"\n"
    close $fh
    set ::kahsep::ds::bench_sources [dict create]
} -body {
    mini_source logic_tb $d
} -cleanup {
    unset ::kahsep::ds::bench_sources
} -returnCodes error -match glob -result {bench logic_tb: a command bench with no cell key and no line in the bench sources file*}
test ds-sources-command-unknown-cell {a command bench naming a cell the configuration lacks fails} -setup {
    set d [mini_copy badcell]
    edit [file join $d signoff mini.toml] "cell = \"ref_cgm\"" "cell = \"ref_xyz\""
} -body {
    mini_source ref_loop $d
} -returnCodes error -match glob -result {bench ref_loop: its cell ref_xyz is not a cell of the configuration}

# ---- placing rows ----

proc mini_rows {valuesfile {root ""}} {
    if {$root eq ""} {
        set root $::mini
    }
    set doc [::kahsep::ds::toml_read signoff/mini.toml $root]
    set rep [::kahsep::ds::read_report [file join $::mini runs mini report.json]]
    set pend [::kahsep::ds::read_pending [file join $root signoff pending]]
    ::kahsep::ds::build_rows $doc [file join $root runs mini] $rep [::kahsep::ds::read_values $valuesfile] $pend mini
}
test ds-rows-mini {every row placed: typical, worst, where, status, source} -body {
    lmap r [mini_rows [file join $mini runs mini spec values.csv]] {
        list [dict get $r name] [dict get $r typ] [dict get $r worst] [dict get $r where] [dict get $r status] [dict get $r source]
    }
} -result {{gain 20.0 19.5 slow met {extracted mixer core, other leaves schematic}} {gain_top 20.0 20.0 tt {stretch, met} {extracted mixer core, other leaves schematic}} {startup 9.0 13.5 slow met schematic} {model_agreement 0.105 0.124 fast met {model against the transistors}} {coil_q 10.0 10.0 tt met {lumped model}} {headroom {} 40.0 {{slow temp=-40 vdd=0.9}} unmet {extracted mixer core, other leaves schematic}} {loop_pm 73.6 73.6 tt met schematic} {quad_current 2.12 1.85 slow met {extracted mixer core, other leaves schematic}} {model_gain 20.24 19.51 slow met model} {iip3 {} {} {} {not measured} {not built}}}
test ds-rows-ghost {a row of the values file that no configuration holds fails} -body {
    mini_rows [file join $dcases values ghost_row.csv]
} -returnCodes error -match glob -result {values: the row ghost is in no configuration row of mini: it can't be placed}
test ds-rows-report-disagrees {a worst that is not the report's figure of the row fails} -setup {
    set v [file join $::tmp disagree.csv]
    file copy -force [file join $mini runs mini spec values.csv] $v
    edit $v "gain,slow,19.5,dB" "gain,slow,19.4,dB"
} -body {
    mini_rows $v
} -returnCodes error -match glob -result {row gain: the worst of the values file, 19.4, is not the report's figure 19.5}
test ds-rows-unplaced {a row whose bench is missing, where the run does not say so, fails} -setup {
    set d [mini_copy unplaced]
    set fh [open [file join $d signoff mini.toml] a]
    puts $fh "\n\[\[spec\]\]\nname = \"orphan\"\nfigure = \"nowhere.x\"\nmax = 1\n"
    close $fh
} -body {
    mini_rows [file join $mini runs mini spec values.csv] $d
} -returnCodes error -match glob -result {row orphan: its bench nowhere is not in the configuration*can't be placed}
test ds-rows-unbuilt-not-pending {a row whose bench the run says is missing, but which signoff/pending does not list, fails} -setup {
    set d [mini_copy unlisted]
    edit [file join $d signoff pending] "mini:spec:iip3 " "# mini:spec:iip3 "
} -body {
    mini_rows [file join $mini runs mini spec values.csv] $d
} -returnCodes error -match glob -result {row iip3: its bench iip3 is not in the configuration*}

# ---- whole runs on the mini project ----

# Runs the generator from the mini project's root; returns {code output text-of-the-datasheet}.
proc gen {args} {
    set out [file join $::tmp sheet.md]
    file delete $out
    set here [pwd]
    cd $::mini
    set code [catch {exec [info nameofexecutable] [file join $::root tools datasheet.tcl] \
        --config signoff/mini.toml --core-config signoff/mini_core.toml \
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
    list $code [string match "*generated by `tools/datasheet.tcl`*`runs/mini`*`runs/mini_core`*Do not edit*" $text] \
        [string match "*\*\*Run:\*\* the test run.*" $text]
} -result {0 1 1}
test ds-main-rows {the datasheet's rows carry the sources and the pending mark} -body {
    lassign [gen {*}$good] code msg text
    list [regexp -line {^\| `startup` \|.*\| 9 us \| 13.5 us \| slow \| met \| schematic \|$} $text] \
        [regexp -line {^\| `headroom` \|.*\| unmet \(pending\) \| extracted mixer core, other leaves schematic \|$} $text] \
        [regexp -line {^\| `iip3` \|.*\| not measured \(pending\) \| not built \|$} $text] \
        [regexp -line {^\| `model_gain` \|.*\| 20.24 dB \| 19.51 dB \| slow \| met \| model \|$} $text] \
        [regexp -line {^\| `model_agreement` \|.*\| met \| model against the transistors \|$} $text] \
        [regexp -line {^\| `coil_q` \|.*\| lumped model \|$} $text] \
        [regexp -line {^\| `core_gain` \|.*\| 3.7 dB \| 3.7 dB \| tt, lo_sweep=0 \| met \| extracted mixer core, other leaves schematic \|$} $text]
} -result {1 1 1 1 1 1 1}
test ds-main-pins-area {pins in the top subcircuit's order; the core's area and size from the sign-off; the estimate summed} -body {
    lassign [gen {*}$good] code msg text
    list [regexp {\| 1 \| `rf_in` \| RF input \|.*\| 8 \| `vss` \| ground \|} $text] \
        [string match "*(`build/core.gds`): \*\*20.0 x 14.0 um, 280 um^2\*\**" $text] \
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
    set d [file join $::tmp build run_garbled]
    file delete -force $d
    file mkdir [file dirname $d]
    file copy [file join $mini runs mini] $d
    file copy -force [file join $dcases values garbled.csv] [file join $d spec values.csv]
} -body {
    lassign [gen --values $d --core runs/mini_core] code msg text
    list $code [string match "*is not a number: '19.5x'*" $msg]
} -result {1 1}

# No machine path (Kahsep design review, D8): a run folder given by its absolute path inside the
# project is named from the project's root; one outside it (a clean clone's) from its build/
# folder on; words naming the run with an absolute path fail.
test ds-main-paths-inside {a run folder given by its absolute path inside the project is named relative to the root} -body {
    lassign [gen --values [file join $mini runs mini] --core [file join $mini runs mini_core]] code msg text
    list $code [string match "*output in\n`runs/mini` and `runs/mini_core`*" $text] [string first $mini $text]
} -result {0 1 -1}
test ds-main-paths-clone {a run folder of another clone is named from its build/ folder on} -setup {
    set d [file join $::tmp clone build signoff mini]
    file delete -force [file dirname $d]
    file mkdir [file dirname $d]
    file copy [file join $mini runs mini] $d
} -body {
    lassign [gen --values $d --core runs/mini_core] code msg text
    list $code [string match "*output in\n`build/signoff/mini` and `runs/mini_core`*" $text] [string first $::tmp $text]
} -result {0 1 -1}
test ds-main-paths-run-words {words naming the run with a machine path fail and write nothing} -body {
    lassign [gen {*}$good --run "the run in /home/someone/kahsep/build/signoff"] code msg text
    list $code [string match "*would name the machine path /home/someone/kahsep/build/signoff*" $msg] $text
} -result {1 1 {}}
test ds-main-paths-outside {a run folder outside the project and any build/ folder fails} -setup {
    set d [file join $::tmp loose]
    file delete -force $d
    file copy [file join $mini runs mini] $d
} -body {
    lassign [gen --values $d --core runs/mini_core] code msg text
    list $code [string match "*is outside the project and in no build/ folder*" $msg]
} -result {1 1}

removeDirectory datasheet_tmp
cleanupTests
