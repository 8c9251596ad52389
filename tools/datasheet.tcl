# Kahsep datasheet: writes docs/datasheet.md from a sign-off run's output (Kahsep
# specification, "Model and measurement code": the datasheet states the source of every figure
# and reports area). Run from the project's root:
#
#   tclsh tools/datasheet.tcl --values DIR --core DIR --run TEXT --out FILE [options]
#
#   --values DIR     signoff's output of signoff/kahsep.toml (report.json, spec/values.csv and
#                    the run folders spec/BENCH/POINT/, each with the cells.spice it simulated)
#   --core DIR       signoff's output of signoff/mixer_core.toml (the same)
#   --run TEXT       words naming the run that made both (command, date, commit)
#   --out FILE       the datasheet to write (docs/datasheet.md)
#   --config FILE    the whole circuit's configuration (default signoff/kahsep.toml)
#   --core-config F  the drawn core's configuration (default signoff/mixer_core.toml)
#   --pending FILE   what is not met or not built (default signoff/pending)
#   --pins FILE      one line a pin of the top subcircuit with its function (default docs/pins.csv)
#   --area FILE      the area estimate, one line a part with its basis (default docs/area.csv)
#   --bench-sources F  the source words of each bench of the logic (a command bench with
#                    no_corners and no cell: Icarus, the flow), bench,source (default
#                    docs/bench_sources.csv)
#   --rx-pins FILE   one line a pin of the receive chain's top kahsep_rx (spice/kahsep_rx.spice)
#                    with its function (default docs/pins_rx.csv)
#   --curve PATH=CAPTION  a PNG of the datasheet's curves, linked with its caption; repeatable.
#
# What comes from where:
# - A row's figures: spec/values.csv gives its values; the typical is the value at tt, the worst
#   is picked here by the row's limits (the least for a floor, the greatest for a ceiling, the
#   least margin for both) and must equal the figure that report.json gives the row. Its status
#   (met, unmet, not measured; stretch) is report.json's.
# - The source of a figure (schematic, extracted, model): the configuration's view of each cell
#   (a [[cell]] with a layout and a parasitics key is its extraction; one without parasitics is
#   simulated as its schematic in kind models, as is every other cell and every leaf that [spice]
#   includes from build/xschem/, taken to be in every deck bench of its configuration), for the
#   cells that the row's bench holds: the .subckt
#   definitions of the cells.spice that signoff writes into each run folder of the bench (a
#   command bench: its `cell` key; the bench `model` is the behavioural model's). Every run
#   folder of a bench must hold the same cells, each in the configuration's view ("extracted" in
#   the comment line above its .subckt), or the output is not of this configuration. A bench
#   with no cell of the IP is the lumped models'.
# - Area: the drawn core's from the sign-off (report.json, CELL.area_um2, and width and height
#   where it gives CELL.width_um and CELL.height_um); the rest is an estimate from docs/area.csv.
#   Pins: the top subcircuit's ports in spice/kahsep.spice, each with its function from
#   docs/pins.csv.
# - signoff's spec/table.md is not read: its Row column holds a row's about words, not its name,
#   and its Status (like values.csv's netlist column) said "on the schematic" for rows whose
#   benches simulated the extracted core in the runs of signoff sim read on 2026-12-24, so
#   neither names a row or its source; its Worst is the worst picked here from values.csv.
#
# The run fails, writing nothing, on: a values file that is missing, empty,
# truncated or holds a value that is not a number, a row of it that no configuration holds, a
# row whose bench is not configured (unless the run says the bench does not exist yet and
# signoff/pending lists the row), a row's deck bench with no run folder, runs of one bench
# that simulated different cells or a view other than the configuration's, a report that
# disagrees with its values, a pin without a function, a missing curve, and a datasheet that
# would name a machine path (every path in it is relative to the project's root).
#
# The configurations are read by Python's tomllib (python3, 3.11 or later), and the files the
# run wrote by Tcl and tcllib (csv, json). The procedures come first, and the script runs only
# when called as one, so that the tests (tests/datasheet.test) can source it.

package require csv
package require json

namespace eval ::kahsep::ds {}

# ---- small helpers ----

proc ::kahsep::ds::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set fh [open $path r]
    set s [read $fh]
    close $fh
    return $s
}

proc ::kahsep::ds::is_number {v} {
    # Tcl's double accepts NaN and Inf; a figure may be neither.
    if {![string is double -strict $v]} {
        return 0
    }
    set t [string tolower [string trim $v]]
    return [expr {![string match *nan* $t] && ![string match *inf* $t]}]
}

# A figure as printed in the datasheet: four significant digits.
proc ::kahsep::ds::fmt {v} {
    if {![is_number $v]} {
        error "fmt: '$v' is not a number"
    }
    set s [format %.4g $v]
    return [expr {$s eq "-0" ? 0 : $s}]
}

# Text into a Markdown table cell or list item, as it reads.
proc ::kahsep::ds::md {s} {
    set s [string map {\\ \\\\ | \\| * \\* ` \\` < &lt;} $s]
    # an underscore starts emphasis only at a word's edge
    regsub -all {(^|[\s(])_} $s {\1\\_} s
    regsub -all {_($|[\s).,;:])} $s {\\_\1} s
    return $s
}

# A point of the range as the datasheet prints it: "slow temp=-40 vdd=1.3" -> "slow, -40 C, 1.3 V".
proc ::kahsep::ds::where_text {w} {
    regsub -all {\s*\mtemp=(\S+)} $w {, \1 C} w
    regsub -all {\s*\mvdd=(\S+)} $w {, \1 V} w
    regsub -all {\s+(lo_sweep=\S+|sample \d+)} $w {, \1} w
    regsub -all {,,} $w {,} w
    return $w
}

# ---- paths: the datasheet names none of the machine ----

# A path as the datasheet names it: relative to the project's root (the working directory); a
# folder outside it (a clean clone's run) from its last build/ component on.
proc ::kahsep::ds::project_path {path} {
    set p [file normalize $path]
    set root [file normalize .]
    if {[string first "$root/" $p] == 0} {
        return [string range $p [string length $root]+1 end]
    }
    set parts [file split $p]
    set i [lsearch -exact [lreverse $parts] build]
    if {$i < 0} {
        error "$path is outside the project and in no build/ folder: the datasheet would name a machine path"
    }
    return [join [lrange $parts end-$i end] /]
}

# The absolute prefixes that a run's own texts may carry: the project's root, and the root of
# each run folder given outside it (the part before its last build/ component).
proc ::kahsep::ds::machine_prefixes {dirs} {
    set out [list "[file normalize .]/"]
    foreach d $dirs {
        set rel [project_path $d]
        set abs [file normalize $d]
        set pre [string range $abs 0 end-[string length $rel]]
        if {$pre ni $out && $pre ne "/"} {
            lappend out $pre
        }
    }
    return $out
}

# Fails on an absolute path left in the text.
proc ::kahsep::ds::check_no_machine_path {text} {
    if {[regexp {(?:^|[\s`(\[:=])(/[A-Za-z0-9._-]+/[A-Za-z0-9._/-]*)} $text -> p]} {
        error "the datasheet would name the machine path $p: give paths relative to the project's root"
    }
}

# The path of a file as seen from a directory.
proc ::kahsep::ds::relpath {path dir} {
    set a [file split [file normalize $path]]
    set b [file split [file normalize $dir]]
    set i 0
    while {$i < [llength $b] && $i < [llength $a] - 1 && [lindex $a $i] eq [lindex $b $i]} {
        incr i
    }
    return [join [concat [lrepeat [expr {[llength $b] - $i}] ..] [lrange $a $i end]] /]
}

# ---- the worst pick ----

# The worst of a row's values. pairs: {where value where value ...}, in the run's order. sense:
# "min" (the row has a floor: the least value is worst), "max" (a ceiling: the greatest), or
# "both" with limits {lo hi} (the value with the least margin to either limit). Returns
# {value wheres}: the worst value and every point where it occurs, in the given order (a tie
# names them all). Errors on no values, an odd list, a bad sense or a value that is not a number.
proc ::kahsep::ds::worst {pairs sense {limits {}}} {
    if {[llength $pairs] == 0} {
        error "worst: no values"
    }
    if {[llength $pairs] % 2} {
        error "worst: the pairs list has [llength $pairs] elements, not where-value pairs"
    }
    switch -- $sense {
        min - max {}
        both {
            if {[llength $limits] != 2 || ![is_number [lindex $limits 0]] || ![is_number [lindex $limits 1]]} {
                error "worst: sense both needs limits {lo hi}, got '$limits'"
            }
            lassign $limits lo hi
        }
        default {
            error "worst: sense must be min, max or both, got '$sense'"
        }
    }
    set best {}
    set wheres {}
    set key {}
    foreach {w v} $pairs {
        if {![is_number $v]} {
            error "worst: the value at '$w' is not a number: '$v'"
        }
        switch -- $sense {
            min {set k [expr {double($v)}]}
            max {set k [expr {-double($v)}]}
            both {set k [expr {min(double($v) - $lo, $hi - double($v))}]}
        }
        if {$key eq "" || $k < $key} {
            set key $k
            set best $v
            set wheres [list $w]
        } elseif {$k == $key} {
            lappend wheres $w
        }
    }
    return [list $best $wheres]
}

# ---- the configurations ----

# A configuration (TOML, read by Python's tomllib) as a dict, its includes first: each array of
# tables ([[spec]], [[bench]], ...) is a list of dicts, each with _file (the file it came from).
# Any other key given in two files is an error, as it is to signoff.
proc ::kahsep::ds::toml_read {path {root .}} {
    set py {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    json.dump(tomllib.load(f), sys.stdout)}
    if {![file isfile [file join $root $path]]} {
        error "no configuration [file join $root $path]"
    }
    if {[catch {exec python3 -c $py [file join $root $path] 2>@1} got]} {
        error "$path: not read as TOML: [lindex [split [string trim $got] \n] end]"
    }
    set own [::json::json2dict $got]
    set doc [dict create]
    if {[dict exists $own include]} {
        set incs [dict get $own include]
        if {[string match {*.toml} $incs] && [llength $incs] == 1} {
            set incs [list $incs]
        }
        foreach inc $incs {
            set doc [merge $doc [toml_read $inc $root]]
        }
        dict unset own include
    }
    foreach k {corner cell bench spec goal fault} {
        if {[dict exists $own $k]} {
            dict set own $k [lmap t [dict get $own $k] {dict set t _file $path}]
        }
    }
    return [merge $doc $own]
}

# Arrays of tables add up; any other key may be given once only.
proc ::kahsep::ds::merge {a b} {
    dict for {k v} $b {
        if {$k in {corner cell bench spec goal fault}} {
            dict lappend a $k {*}$v
        } elseif {[dict exists $a $k]} {
            error "the key or table $k is given in two included files"
        } else {
            dict set a $k $v
        }
    }
    return $a
}

# The tables of one kind ("spec", "bench", ...), in order.
proc ::kahsep::ds::tables {doc kind} {
    return [expr {[dict exists $doc $kind] ? [dict get $doc $kind] : {}}]
}

proc ::kahsep::ds::row_get {row key {default ""}} {
    return [expr {[dict exists $row $key] ? [dict get $row $key] : $default}]
}

# The view of each cell of a configuration: dict name -> extracted or schematic. In kind models
# a [[cell]] with a layout is simulated as its extraction only with a parasitics key; a layout
# with no parasitics key is simulated as its schematic.
proc ::kahsep::ds::cell_views {doc} {
    set out [dict create]
    foreach c [tables $doc cell] {
        set extracted [expr {[dict exists $c layout] && [dict exists $c parasitics]}]
        dict set out [string tolower [dict get $c name]] [expr {$extracted ? "extracted" : "schematic"}]
    }
    return $out
}

# Leaves that [spice] include brings in as xschem netlists (build/xschem/NAME.spice): schematics.
proc ::kahsep::ds::included_leaves {doc} {
    set out {}
    if {[dict exists $doc spice include]} {
        foreach f [dict get $doc spice include] {
            if {[regexp {(?:^|/)xschem/([A-Za-z0-9_]+)\.spice$} $f -> n]} {
                lappend out [string tolower $n]
            }
        }
    }
    return $out
}

# ---- the run's output ----

# spec/values.csv: a list of {row where value unit}. Fails on a missing or empty file, a wrong
# header, a line with another number of fields, or a value that is not a number.
proc ::kahsep::ds::read_values {path} {
    if {![file exists $path]} {
        error "values: no file $path (the sign-off run wrote no spec/values.csv)"
    }
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        error "values: $path is empty"
    }
    set lines [split [string trimright $text \n] \n]
    set head [string trimright [lindex $lines 0] \r]
    if {[::csv::split $head] ne {row where value unit netlist}} {
        error "values: $path: the header is '$head', not 'row,where,value,unit,netlist'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trimright $line \r]
        if {![::csv::iscomplete $line]} {
            error "values: $path:$n: a quoted field is not closed (truncated?): '$line'"
        }
        set f [::csv::split $line]
        if {[llength $f] != 5} {
            error "values: $path:$n: [llength $f] fields, not 5 (row, where, value, unit, netlist): '$line'"
        }
        lassign $f row where value unit
        if {$row eq "" || $where eq ""} {
            error "values: $path:$n: a row with no name or no point: '$line'"
        }
        if {![is_number $value]} {
            error "values: $path:$n: the value of $row at $where is not a number: '$value'"
        }
        lappend out [list $row $where $value $unit]
    }
    if {[llength $out] == 0} {
        error "values: $path holds a header and no rows"
    }
    return $out
}

proc ::kahsep::ds::read_report {path} {
    if {![file exists $path]} {
        error "report: no file $path"
    }
    set text [slurp $path]
    if {[string trim $text] eq ""} {
        error "report: $path is empty"
    }
    if {[catch {::json::json2dict $text} d]} {
        error "report: $path is not JSON: $d"
    }
    foreach k {name verdict version checks figures} {
        if {![dict exists $d $k]} {
            error "report: $path has no '$k'"
        }
    }
    return $d
}

# The cells that a bench's runs simulated: dict cell -> extracted or schematic, from the
# cells.spice of every run folder DIR/spec/BENCH/*/ (the .subckt definitions among the names
# given, each extracted where the comment line above it says so). Every folder must agree.
proc ::kahsep::ds::run_cells {dir bench names} {
    set files [lsort [glob -nocomplain -directory [file join $dir spec $bench] */cells.spice]]
    if {[llength $files] == 0} {
        error "bench $bench: no run folder [file join $dir spec $bench]/*/ holds a cells.spice: the run does not say what it simulated"
    }
    set first {}
    foreach f $files {
        set cells [dict create]
        set above ""
        foreach line [regexp -all -inline -line {^(?:\*.*|\.[sS][uU][bB][cC][kK][tT]\s.*)$} [slurp $f]] {
            if {[string index $line 0] eq "*"} {
                set above $line
                continue
            }
            set name [string tolower [lindex $line 1]]
            if {$name in $names} {
                dict set cells $name [expr {[string match -nocase "*extracted*" $above] ? "extracted" : "schematic"}]
            }
            set above ""
        }
        if {$f eq [lindex $files 0]} {
            set first $cells
        } elseif {[lsort -stride 2 $cells] ne [lsort -stride 2 $first]} {
            error "bench $bench: its runs simulated different cells ([lindex $files 0]: $first; $f: $cells)"
        }
    }
    return $first
}

# Source words from the cells a bench holds, each with its view.
proc ::kahsep::ds::source_words {cells} {
    if {[dict size $cells] == 0} {
        return "lumped model"
    }
    set ext {}
    set sch {}
    foreach c [lsort [dict keys $cells]] {
        if {[dict get $cells $c] eq "extracted"} {
            lappend ext [string map {_ " "} $c]
        } else {
            lappend sch $c
        }
    }
    if {[llength $ext] == 0} {
        return "schematic"
    }
    if {[llength $sch] == 0} {
        return "extracted"
    }
    return "extracted [join $ext {, }], other leaves schematic"
}

# The source of one bench of a configuration, from its run folders under dir.
proc ::kahsep::ds::bench_source {doc dir bench} {
    set b {}
    foreach t [tables $doc bench] {
        if {[dict get $t name] eq $bench} {
            set b $t
        }
    }
    if {$b eq ""} {
        error "no bench $bench in the configuration"
    }
    if {$bench eq "model"} {
        return model
    }
    set views [cell_views $doc]
    set leaves [included_leaves $doc]
    set cells [dict create]
    if {[dict exists $b command]} {
        if {![dict exists $b cell]} {
            # a bench of the logic (Icarus, the flow) simulates no cell of the IP: its source is
            # the line of the bench sources file (--bench-sources) that names it
            variable bench_sources
            if {[dict exists $b no_corners] && [info exists bench_sources] && [dict exists $bench_sources $bench]} {
                return [dict get $bench_sources $bench]
            }
            error "bench $bench: a command bench with no cell key and no line in the bench sources file can't be placed"
        }
        foreach c [dict get $b cell] {
            set c [string tolower $c]
            if {![dict exists $views $c] && $c ni $leaves} {
                error "bench $bench: its cell $c is not a cell of the configuration"
            }
            dict set cells $c [expr {[dict exists $views $c] ? [dict get $views $c] : "schematic"}]
        }
        return [source_words $cells]
    }
    if {![dict exists $b deck]} {
        error "bench $bench has neither a deck nor a command"
    }
    dict for {c view} [run_cells $dir $bench [concat [dict keys $views] $leaves]] {
        set want [expr {[dict exists $views $c] ? [dict get $views $c] : "schematic"}]
        if {$view ne $want} {
            error "bench $bench: its runs simulated $c as its $view, the configuration's view is $want: the output is not of this configuration"
        }
        dict set cells $c $view
    }
    # A leaf that [spice] includes is in every deck bench of the configuration.
    foreach c $leaves {
        dict set cells $c schematic
    }
    return [source_words $cells]
}

# signoff/pending: a list of {key reason}, in the file's order, reasons verbatim.
proc ::kahsep::ds::read_pending {path} {
    set out {}
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $t -> key reason]} {
            error "pending: $path:$n: a row with no reason: '$t'"
        }
        lappend out [list $key $reason]
    }
    return $out
}

# The pending row that covers NAME:CHECK:ITEM, or "".
proc ::kahsep::ds::pending_for {pending name check item} {
    foreach p $pending {
        set parts [split [lindex $p 0] :]
        if {[llength $parts] == 3} {
            lassign $parts pn pc pi
            if {[string match $pn $name] && $pc eq $check && [string match $pi $item]} {
                return [lindex $p 0]
            }
        }
    }
    return ""
}

# A simple CSV table with a fixed header: a list of dicts.
proc ::kahsep::ds::read_csv {path header} {
    set lines [split [string trimright [slurp $path] \n] \n]
    if {[::csv::split [lindex $lines 0]] ne $header} {
        error "$path: the header is '[lindex $lines 0]', not '[join $header ,]'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set f [::csv::split $line]
        if {[llength $f] != [llength $header]} {
            error "$path:$n: [llength $f] fields, not [llength $header]: '$line'"
        }
        set d [dict create]
        foreach k $header v $f {
            dict set d $k $v
        }
        lappend out $d
    }
    return $out
}

# The top subcircuit's ports, in order, from the SPICE level (continuation lines joined).
proc ::kahsep::ds::top_ports {path top} {
    set text [regsub -all {\n\+} [slurp $path] " "]
    foreach line [split $text \n] {
        # words by white space, not a Tcl list: a line may hold a quote or a brace
        set t [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $top} {
            set ports {}
            foreach p [lrange $t 2 end] {
                if {[string first = $p] >= 0} {
                    break
                }
                lappend ports $p
            }
            return $ports
        }
    }
    error "$path: no .subckt $top"
}

# A top subcircuit's ports and the function of each from a pins file (pin,function): every port
# has one, and every pin named is a port. Returns {ports functions}.
proc ::kahsep::ds::pin_functions {file top pins} {
    set ports [top_ports $file $top]
    set fn [dict create]
    foreach p [read_csv $pins {pin function}] {
        dict set fn [dict get $p pin] [dict get $p function]
    }
    foreach p $ports {
        if {![dict exists $fn $p]} {
            error "$pins gives no function of the pin $p of $top"
        }
    }
    foreach p [dict keys $fn] {
        if {$p ni $ports} {
            error "$pins names $p, which is no pin of $top in $file"
        }
    }
    return [list $ports $fn]
}

# ---- the rows ----

proc ::kahsep::ds::limit_text {row unit} {
    set parts {}
    set u [expr {$unit eq "" ? "" : " $unit"}]
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]$u"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]$u"
    }
    return [join $parts ", "]
}

proc ::kahsep::ds::sense_of {row} {
    set lo [dict exists $row min]
    set hi [dict exists $row max]
    if {$lo && $hi} {
        return [list both [list [dict get $row min] [dict get $row max]]]
    }
    return [list [expr {$lo ? "min" : "max"}] {}]
}

# The status of a row from the run's report: binding rows from the spec check's items, stretch
# rows from its notes. Returns met, unmet or not measured (stretch rows prefixed "stretch, ").
proc ::kahsep::ds::row_status {report row nvalues} {
    set name [dict get $row name]
    set spec [dict get $report checks spec]
    if {[row_get $row stretch false] eq "true"} {
        foreach note [dict get $spec notes] {
            foreach {word st} {met met missed unmet {not measured} {not measured}} {
                if {[string match "stretch row $name, $word*" $note]} {
                    return "stretch, $st"
                }
            }
        }
        error "the run's report says nothing of the stretch row $name"
    }
    foreach it [dict get $spec items] {
        if {[dict get $it name] eq $name} {
            switch -- [dict get $it status] {
                pass {
                    if {$nvalues == 0} {
                        error "the run's report passes the row $name, but its values file has no value of it"
                    }
                    return met
                }
                fail {
                    return [expr {$nvalues > 0 ? "unmet" : "not measured"}]
                }
                error {
                    return "not measured"
                }
                default {
                    error "the run's report gives row $name the status '[dict get $it status]'"
                }
            }
        }
    }
    error "the run's report has no item for the row $name"
}

# Whether the run's report says that a row's bench does not exist (its item or stretch note).
proc ::kahsep::ds::no_bench_said {report name bench} {
    set spec [dict get $report checks spec]
    set texts {}
    foreach it [dict get $spec items] {
        if {[dict get $it name] eq $name} {
            lappend texts [dict get $it text]
        }
    }
    foreach note [dict get $spec notes] {
        if {[string match "stretch row $name, *" $note]} {
            lappend texts $note
        }
    }
    foreach t $texts {
        if {[string first "there is no \[\[bench\]\] named $bench yet" $t] >= 0} {
            return 1
        }
    }
    return 0
}

# Every [[spec]] row of a configuration with its typical, worst, status and source. dir: the
# run's output folder; values: its values rows. Returns a list of dicts.
proc ::kahsep::ds::build_rows {doc dir report values pending cfgname} {
    set byrow [dict create]
    foreach v $values {
        dict lappend byrow [lindex $v 0] $v
    }
    set sources [dict create]
    set benches [lmap b [tables $doc bench] {dict get $b name}]
    set out {}
    set names {}
    foreach row [tables $doc spec] {
        foreach k {name figure} {
            if {![dict exists $row $k]} {
                error "[dict get $row _file]: a \[\[spec\]\] with no $k"
            }
        }
        if {![dict exists $row min] && ![dict exists $row max]} {
            error "[dict get $row _file]: row [dict get $row name] has neither min nor max"
        }
        set name [dict get $row name]
        lappend names $name
        set fig [dict get $row figure]
        set bench [lindex [split $fig .] 0]
        set vals [expr {[dict exists $byrow $name] ? [dict get $byrow $name] : {}}]
        if {$bench in $benches} {
            if {![dict exists $sources $bench]} {
                dict set sources $bench [bench_source $doc $dir $bench]
            }
            set src [dict get $sources $bench]
            if {$src eq "model"} {
                # the model bench's own figure is the model's; its error is the model against
                # the transistors
                set src [expr {[string match *cg_model* $fig] ? "model" : "model against the transistors"}]
            }
        } elseif {[regexp {\.(area_um2|width_um|height_um)$} $fig]} {
            set src "drawn layout"
        } elseif {[no_bench_said $report $name $bench] && [pending_for $pending $cfgname spec $name] ne ""} {
            set src "not built"
        } else {
            error "row $name: its bench $bench is not in the configuration, and the run and signoff/pending do not say it is missing: it can't be placed"
        }
        set unit [row_get $row unit]
        foreach v $vals {
            if {$unit ne "" && [lindex $v 3] ne "" && [lindex $v 3] ne $unit} {
                error "row $name: the values file's unit '[lindex $v 3]' is not the row's '$unit'"
            }
        }
        set status [row_status $report $row [llength $vals]]
        set typ ""
        set worst ""
        set wwhere {}
        if {[llength $vals] > 0} {
            set pairs {}
            foreach v $vals {
                lassign $v - where value
                lappend pairs $where $value
                if {[regexp {^tt(\s+lo_sweep=\S+)?(,.*)?$} $where] && ![regexp {sample \d} $where]} {
                    if {$typ ne ""} {
                        error "row $name: two typical values in the values file"
                    }
                    set typ $value
                }
            }
            lassign [sense_of $row] sense lims
            lassign [worst $pairs $sense $lims] worst wwhere
            # the report's figure of a row is its worst: the two must agree
            if {[dict exists $report figures spec.$name]} {
                set rf [dict get $report figures spec.$name]
                if {abs($rf - $worst) > 1e-9 * max(1.0, abs($rf))} {
                    error "row $name: the worst of the values file, $worst, is not the report's figure $rf"
                }
            }
        }
        lappend out [dict create name $name about [row_get $row about] limit [limit_text $row $unit] \
            unit $unit typ $typ worst $worst where $wwhere status $status source $src \
            pending [pending_for $pending $cfgname spec $name] origin [dict get $row _file]]
    }
    foreach r [dict keys $byrow] {
        if {$r ni $names} {
            error "values: the row $r is in no configuration row of $cfgname: it can't be placed"
        }
    }
    return $out
}

# The goals of a configuration: name, limit, value, status, source (from the rows they read).
proc ::kahsep::ds::build_goals {doc report rows pending cfgname} {
    set src [dict create]
    foreach r $rows {
        dict set src [dict get $r name] [dict get $r source]
    }
    set items [dict create]
    if {[dict exists $report checks goals items]} {
        foreach it [dict get $report checks goals items] {
            dict set items [dict get $it name] [dict get $it status]
        }
    }
    set out {}
    foreach g [tables $doc goal] {
        set name [dict get $g figure]
        set srcs {}
        foreach {- r} [regexp -all -inline {spec\.([A-Za-z0-9_]+)} [row_get $g value]] {
            if {![dict exists $src $r]} {
                error "goal $name reads spec.$r, which is no row of $cfgname"
            }
            if {[dict get $src $r] ni $srcs} {
                lappend srcs [dict get $src $r]
            }
        }
        if {![dict exists $items $name]} {
            error "the run's report has no item for the goal $name"
        }
        set value [expr {[dict exists $report figures $name] ? [dict get $report figures $name] : ""}]
        switch -- [dict get $items $name] {
            pass {set status met}
            fail {set status [expr {$value ne "" ? "unmet" : "not measured"}]}
            error {set status "not measured"}
            default {error "the run's report gives goal $name the status '[dict get $items $name]'"}
        }
        if {$status eq "met" && $value eq ""} {
            error "the run's report passes goal $name but gives no figure of it"
        }
        lappend out [dict create name $name limit [limit_text $g ""] value $value status $status \
            source [join $srcs "; "] expr [row_get $g value] pending [pending_for $pending $cfgname goals $name]]
    }
    return $out
}

# ---- writing ----

proc ::kahsep::ds::row_table {rows} {
    set s "| Row | What | Limit | Typical (tt) | Worst | Where (worst) | Status | Source |\n"
    append s "|---|---|---|---|---|---|---|---|\n"
    foreach r $rows {
        set u [dict get $r unit]
        set typ [expr {[dict get $r typ] eq "" ? "-" : [string trim "[fmt [dict get $r typ]] $u"]}]
        set wst [expr {[dict get $r worst] eq "" ? "-" : [string trim "[fmt [dict get $r worst]] $u"]}]
        set wh [lmap w [dict get $r where] {where_text $w}]
        set wh [expr {[llength $wh] ? [join $wh "; "] : "-"}]
        set st [dict get $r status]
        if {[dict get $r pending] ne ""} {
            append st " (pending)"
        }
        append s "| `[dict get $r name]` | [md [dict get $r about]] | [md [dict get $r limit]] | $typ | $wst | [md $wh] | $st | [dict get $r source] |\n"
    }
    return $s
}

proc ::kahsep::ds::goal_table {goals} {
    set s "| Goal | Limit | Value | Status | Source | Computed as |\n|---|---|---|---|---|---|\n"
    foreach g $goals {
        set v [expr {[dict get $g value] eq "" ? "-" : [fmt [dict get $g value]]}]
        set st [dict get $g status]
        if {[dict get $g pending] ne ""} {
            append st " (pending)"
        }
        append s "| `[dict get $g name]` | [dict get $g limit] | $v | $st | [dict get $g source] | [md [dict get $g expr]] |\n"
    }
    return $s
}

proc ::kahsep::ds::usage {} {
    return "usage: tclsh tools/datasheet.tcl --values DIR --core DIR --run TEXT --out FILE \[--config F\] \[--core-config F\] \[--pending F\] \[--pins F\] \[--area F\] \[--bench-sources F\] \[--rx-pins F\] \[--curve PATH=CAPTION\]..."
}

proc ::kahsep::ds::parse_args {argv} {
    set o [dict create config signoff/kahsep.toml core-config signoff/mixer_core.toml \
        pending signoff/pending pins docs/pins.csv area docs/area.csv curves {} \
        bench-sources docs/bench_sources.csv rx-pins docs/pins_rx.csv]
    while {[llength $argv]} {
        set a [lindex $argv 0]
        if {[llength $argv] < 2} {
            error "option $a has no value\n[usage]"
        }
        set v [lindex $argv 1]
        set argv [lrange $argv 2 end]
        switch -- $a {
            --values - --core - --run - --out - --config - --core-config - --pending - --pins - --area -
            --bench-sources - --rx-pins {
                dict set o [string range $a 2 end] $v
            }
            --curve {
                if {![regexp {^([^=]+\.png)=(.+)$} $v -> p c]} {
                    error "--curve takes PATH.png=CAPTION, got '$v'"
                }
                dict lappend o curves [list $p $c]
            }
            default {
                error "unknown option $a\n[usage]"
            }
        }
    }
    foreach k {values core run out} {
        if {![dict exists $o $k] || [string trim [dict get $o $k]] eq ""} {
            error "--$k is required\n[usage]"
        }
    }
    return $o
}

proc ::kahsep::ds::main {argv} {
    set o [parse_args $argv]
    # the run's output
    set vdir [dict get $o values]
    set cdir [dict get $o core]
    set rep [read_report [file join $vdir report.json]]
    set crep [read_report [file join $cdir report.json]]
    set vals [read_values [file join $vdir spec values.csv]]
    set cvals [read_values [file join $cdir spec values.csv]]
    # the configurations
    set doc [toml_read [dict get $o config]]
    set cdoc [toml_read [dict get $o core-config]]
    set name [file rootname [file tail [dict get $o config]]]
    set cname [file rootname [file tail [dict get $o core-config]]]
    if {[dict get $rep name] ne $name} {
        error "$vdir/report.json is the run of '[dict get $rep name]', not of $name"
    }
    if {[dict get $crep name] ne $cname} {
        error "$cdir/report.json is the run of '[dict get $crep name]', not of $cname"
    }
    set pending [read_pending [dict get $o pending]]
    # the sources of the logic's benches, which simulate no cell of the IP
    variable bench_sources
    set bench_sources [dict create]
    foreach p [read_csv [dict get $o bench-sources] {bench source}] {
        dict set bench_sources [dict get $p bench] [dict get $p source]
    }
    set rows [build_rows $doc $vdir $rep $vals $pending $name]
    set crows [build_rows $cdoc $cdir $crep $cvals $pending $cname]
    set goals [build_goals $doc $rep $rows $pending $name]
    set cgoals [build_goals $cdoc $crep $crows $pending $cname]
    # pins of the front end's top and of the receive chain's
    set top_file spice/kahsep.spice
    lassign [pin_functions $top_file kahsep [dict get $o pins]] ports pinfn
    set rx_file spice/kahsep_rx.spice
    lassign [pin_functions $rx_file kahsep_rx [dict get $o rx-pins]] rx_ports rxfn
    # the drawn core: its area (width and height where given) from the sign-off
    set ccell {}
    foreach c [tables $cdoc cell] {
        if {[dict exists $c layout]} {
            set ccell [dict get $c name]
            set clayout [dict get $c layout]
        }
    }
    if {$ccell eq ""} {
        error "[dict get $o core-config] has no drawn cell"
    }
    if {![dict exists $crep figures $ccell.area_um2]} {
        error "$cdir/report.json gives no $ccell.area_um2"
    }
    set core_area [dict get $crep figures $ccell.area_um2]
    set core_size ""
    if {[dict exists $crep figures $ccell.width_um] && [dict exists $crep figures $ccell.height_um]} {
        set core_size [format "%.1f x %.1f um, " [dict get $crep figures $ccell.width_um] [dict get $crep figures $ccell.height_um]]
    }
    # the area estimate
    set total 0.0
    set arows {}
    foreach p [read_csv [dict get $o area] {part count area_um2 basis}] {
        set a [dict get $p area_um2]
        set cnt [dict get $p count]
        if {![string is integer -strict $cnt] || $cnt < 1} {
            error "[dict get $o area]: part [dict get $p part] has count '$cnt'"
        }
        if {[regexp {^signoff:(\S+)$} $a -> fig]} {
            if {![dict exists $crep figures $fig]} {
                error "[dict get $o area]: part [dict get $p part] takes $fig, which the core's run does not give"
            }
            set a [dict get $crep figures $fig]
            set kind "sign-off ($fig)"
        } elseif {[is_number $a] && $a > 0} {
            set kind estimate
        } else {
            error "[dict get $o area]: part [dict get $p part] has area '$a'"
        }
        set sub [expr {$cnt * $a}]
        set total [expr {$total + $sub}]
        lappend arows [list [dict get $p part] $cnt $a $sub $kind [dict get $p basis]]
    }
    foreach c [dict get $o curves] {
        if {![file exists [lindex $c 0]]} {
            error "the curve [lindex $c 0] is not there: make it first"
        }
    }
    set corners [tables $doc corner]
    if {[llength $corners] == 0} {
        error "[dict get $o config] has no corner"
    }
    set vdds [lsort -real [lmap c $corners {dict get $c vdd}]]
    set temps [lsort -real [lmap c $corners {dict get $c temp}]]

    # ---- write ----
    set out [dict get $o out]
    set s ""
    append s "<!-- Generated by tools/datasheet.tcl; do not edit. -->\n"
    append s "# Kahsep datasheet: 3.5 GHz receive front end on IHP SG13G2\n\n"
    append s "This file is generated by `tools/datasheet.tcl` (`make datasheet`) from the sign-off's output in\n"
    append s "`[project_path $vdir]` and `[project_path $cdir]` (report.json, spec/values.csv, each run's cells.spice),\n"
    append s "the configurations `[dict get $o config]` and `[dict get $o core-config]`, `[dict get $o pending]`,\n"
    append s "`$top_file`, `[dict get $o pins]`, `[dict get $o area]`, `[dict get $o bench-sources]` and `[dict get $o rx-pins]`.\n"
    append s "Do not edit it: change its inputs or the\n"
    append s "generator and generate it again.\n\n"
    append s "**Run:** [md [dict get $o run]]. Sign-off [dict get $rep version]: $name SIGNOFF [dict get $rep verdict],\n"
    append s "$cname SIGNOFF [dict get $crep verdict].\n\n"

    append s "## What it is\n\n"
    append s "Kahsep is a 3.5 GHz receive front end for a wireless microcontroller. A two-stage low-noise\n"
    append s "amplifier (an inductively degenerated common-source stage, then a second common-source stage\n"
    append s "cascaded after it) drives a transformer balun; a transformer-isolated double-balanced mixer,\n"
    append s "whose transformer gives the transconductor pair and the switching quad each its own DC path to\n"
    append s "the rail, turns the single-ended RF input from 50 ohm into a 300 MHz differential IF with a\n"
    append s "3.2 GHz LO. A constant-gm reference with start-up and enable biases every stage, so that each\n"
    append s "gain tracks a ratio of resistors over supply, temperature and process. It is built on IHP\n"
    append s "SG13G2 from sg13_lv MOS, rppd resistors and cap_cmim capacitors; its coils and transformers are\n"
    append s "lumped models (Q 10 at 3.5 GHz, coupling 0.7).\n\n"

    append s "## Pins\n\nThe top subcircuit `kahsep` ($top_file), in its port order:\n\n"
    append s "| # | Pin | Function |\n|---|---|---|\n"
    set k 0
    foreach p $ports {
        append s "| [incr k] | `$p` | [md [dict get $pinfn $p]] |\n"
    }
    append s "\n## Block diagram\n\n"
    # the block diagram of the Kahsep architecture, as the project draws it
    append s {```
         CDC  Lg        lna_cs1                 lna_cs2              balun           mixer_core                 IF load
rf_in --||--LLL--[M1 + cascode, Ls]--d1--||--[M2 + cascode, RS2]--Lp ):( Ls|RB--[gm pair, sink]--T2 ):(--[quad]--RL--+-- if_p/if_n
 50 ohm                        Ld1 | RD1                            ct = vb_gm          pri ct = vdd   sec ct = tail sink   lo_p/lo_n
ref_cgm (regulated beta multiplier, start-up, enable) --> ib_lna1, ib_lna2, ib_gm, ib_quad
```

}
    append s "Leaves (xschem schematics): `ref_cgm`, `lna_cs1`, `lna_cs2`, `mixer_core` (also drawn in Magic).\n"
    append s "SPICE levels: `lna` (lna_cs1, lna_cs2, Lg, Ls, Ld1, the balun), `mixer` (mixer_core, T2), `kahsep`\n"
    append s "(ref_cgm, lna, mixer, on-chip decoupling, estimated top-level wire loads).\n\n"

    append s "## Operating conditions\n\n"
    append s "- Supply vdd [lindex $vdds 0] to [lindex $vdds end] V; temperature [lindex $temps 0] to [lindex $temps end] C (the corners' range).\n"
    append s "- RF input 3.5 GHz from 50 ohm; LO 3.2 GHz differential, 0 dBm into 100 ohm, 30 ps edges; IF\n"
    append s "  300 MHz differential into the next stage's input (2 kohm across, 200 fF each side).\n"
    append s "- The corners of `[dict get $o config]` (rows hold at every corner unless they say otherwise; rows\n"
    append s "  with temperature and supply points run them at each corner, the box):\n\n"
    append s "| Corner | Process | vdd | Temperature | rppd | cap_cmim |\n|---|---|---|---|---|---|\n"
    foreach c $corners {
        append s "| [dict get $c name] | [dict get $c process] | [dict get $c vdd] V | [dict get $c temp] C | [row_get $c res typical] | [row_get $c cap typical] |\n"
    }

    append s "\n## Where the figures come from\n\n"
    append s "Every figure below is from the run named above. Its Source column says what was simulated: the\n"
    append s "cells that the row's bench simulated (each run's cells.spice), each in its view in the configuration:\n\n"
    set layouts [dict create]
    set pars [dict create]
    foreach c [tables $doc cell] {
        dict set layouts [string tolower [dict get $c name]] [row_get $c layout]
        dict set pars [string tolower [dict get $c name]] [row_get $c parasitics]
    }
    dict for {c view} [cell_views $doc] {
        if {$view eq "extracted"} {
            set par [dict get $pars $c]
            set pw [expr {$par eq "c" ? "devices and wiring capacitance, no wire resistance" : "devices and wiring $par"}]
            append s "- `$c`: **extracted** layout in `$name` (Magic's extraction of `[dict get $layouts $c]`, parasitics `$par`: $pw).\n"
        } else {
            append s "- `$c`: **schematic**, the xschem netlist with estimated wire loads.\n"
        }
    }
    append s "- Coils and transformers: **lumped models** in every figure (spice/coils.spice). The rows that\n"
    append s "  measure the models themselves say \"lumped model\".\n"
    append s "- **model**: the Tcl behavioural model (its bench `model`); \"not built\": a row whose bench is not\n"
    append s "  there yet (see the last section).\n"
    append s "- The Source names everything that the bench simulates: a deck that holds a block alone beside\n"
    append s "  the whole circuit (the bench reference holds ref_cgm alone and the whole circuit for the stages'\n"
    append s "  replicas) names the whole.\n\n"
    append s "Typical is the value at tt (1.2 V, 27 C); Worst is the least value for a floor, the greatest for\n"
    append s "a ceiling, and the least margin for a row with both, over every point the row runs (a tie names\n"
    append s "every point). \"pending\": the row stands in `[dict get $o pending]` (last section).\n\n"

    set spec {}
    set own {}
    set chain [dict create]
    foreach r $rows {
        if {[string match *.limits.toml [dict get $r origin]]} {
            lappend spec $r
        } elseif {[dict get $r origin] eq [dict get $o config]} {
            lappend own $r
        } else {
            # the receive chain's blocks: each its own file, included by the configuration
            dict lappend chain [dict get $r origin] $r
        }
    }
    append s "## Specification rows (locked limits)\n\n"
    append s [row_table $spec]
    append s "\n## The project's own rows\n\n"
    append s [row_table $own]
    append s "\n## Goals\n\nSpreads computed by the sign-off from the rows' figures.\n\n"
    append s [goal_table $goals]
    append s "\n## The receive chain (`kahsep_rx`)\n\n"
    append s "Beyond the specification: the front end `kahsep`, as signed off above, feeds an IF\n"
    append s "programmable-gain amplifier `if_pga` (0 to 21 dB in 3 dB steps, a thermometer code) set by the\n"
    append s "gain logic `pga_ctrl` (synthesisable SystemVerilog on its own supply dvdd, through the kit's\n"
    append s "OpenROAD flow); the LO buffer is not built yet. The PGA takes its bias from a second constant-gm\n"
    append s "reference, so that the front end's reference and its loads stay as signed off. In the chain's\n"
    append s "bench the logic acts in ngspice through d_cosim with Icarus.\n\n"
    append s {```
kahsep_rx: rf_in --[kahsep front end]-- if_p/if_n --[if_pga]-- out_p/out_n --> next stage (2 kohm || 200 fF a side)
           lo_p/lo_n (from outside; the LO buffer is not built)   ^ g1..g7 thermometer, level-shifted into vdd
           clk, rst_n, gain_set[2:0], ld --[pga_ctrl, dvdd]-------+  gain_now[2:0]
           ref_cgm (second instance) --ib_gm--> if_pga ib
```

}
    append s "Pins of `kahsep_rx` ($rx_file), in its port order:\n\n"
    append s "| # | Pin | Function |\n|---|---|---|\n"
    set k 0
    foreach p $rx_ports {
        append s "| [incr k] | `$p` | [md [dict get $rxfn $p]] |\n"
    }
    dict for {f rs} $chain {
        append s "\n### Rows of `$f`\n\n"
        append s [row_table $rs]
    }
    append s "\n## The drawn mixer core alone (`$cname`)\n\n"
    set cl {}
    foreach chk {drc lvs pex} {
        if {[dict exists $crep checks $chk]} {
            set it [dict get $crep checks $chk]
            set txt [lmap x [dict get $it items] {dict get $x text}]
            lappend cl "$chk [dict get $it status] ([md [join $txt {; }]])"
        }
    }
    append s "DRC, LVS and extraction: [join $cl {, }].\n\n"
    append s [row_table $crows]
    if {[llength $cgoals]} {
        append s "\n" [goal_table $cgoals]
    }

    append s "\n## Area\n\n"
    append s "The drawn mixer core (`$clayout`): **$core_size[format %.0f $core_area] um^2** (the sign-off's\n"
    append s "`$ccell.area_um2`). The rest is not drawn: the whole front end's area is an **estimate** from\n"
    append s "`[dict get $o area]`, a part a line with its basis. Pads and the top-level routing between the\n"
    append s "blocks are not in it.\n\n"
    append s "| Part | Count | Area each (um^2) | Area (um^2) | Kind | Basis |\n|---|---|---|---|---|---|\n"
    foreach a $arows {
        lassign $a part cnt each sub kind basis
        append s "| [md $part] | $cnt | [format %.0f $each] | [format %.0f $sub] | $kind | [md $basis] |\n"
    }
    append s "| **Whole front end (estimate)** | | | **[format %.0f $total]** (about [format %.2f [expr {$total / 1e6}]] mm^2) | estimate | the sum |\n"

    append s "\n## Curves\n\n"
    if {[llength [dict get $o curves]] == 0} {
        append s "No curve is linked in this datasheet.\n"
    }
    foreach c [dict get $o curves] {
        lassign $c p cap
        append s "!\[[md $cap]\]([relpath $p [file dirname $out]])\n\n*[md $cap]*\n\n"
    }

    append s "\n## Not met or not built\n\n"
    append s "Every row of `[dict get $o pending]`, with its reason as it stands there.\n\n"
    foreach p $pending {
        append s "- `[lindex $p 0]`: [md [lindex $p 1]]\n"
    }

    append s "\n## Notes from the sign-off\n\n"
    set rownames [lmap r [concat $rows $crows] {dict get $r name}]
    foreach {rp nm} [list $rep $name $crep $cname] {
        foreach chk [dict keys [dict get $rp checks]] {
            foreach note [dict get $rp checks $chk notes] {
                if {[string match "stretch row *" $note]} {
                    continue
                }
                if {[regexp {^([A-Za-z0-9_]+): } $note -> rn] && $rn in $rownames} {
                    continue
                }
                if {[string match "no Liberty is given*" $note] && $chk ne "logic"} {
                    continue
                }
                append s "- $nm, $chk: [md $note]\n"
            }
        }
    }

    # the run's own texts name its folders from the project's root, never the machine's
    foreach pre [machine_prefixes [list $vdir $cdir]] {
        set s [string map [list $pre ""] $s]
    }
    check_no_machine_path $s

    file mkdir [file dirname $out]
    set tmp $out.tmp
    set fh [open $tmp w]
    puts -nonewline $fh $s
    close $fh
    file rename -force $tmp $out
    puts "datasheet: wrote $out ([llength $rows] rows of $name, [llength $crows] of $cname, [llength $goals] goals)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::kahsep::ds::main $::argv} err]} {
        puts stderr "datasheet: $err"
        exit 1
    }
}
