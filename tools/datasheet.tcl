# Kahsep datasheet: writes docs/datasheet.md from a sign-off run's output (Kahsep
# specification, "Model and measurement code": the datasheet states the source of every figure
# and reports area). Run from the project's root:
#
#   tclsh tools/datasheet.tcl --values DIR --core DIR --run TEXT --out FILE [options]
#
#   --values DIR     signoff's output of signoff/kahsep.toml (report.json, spec/values.csv)
#   --core DIR       signoff's output of signoff/mixer_core.toml (the same two files)
#   --run TEXT       words naming the run that made both, printed at the top of the datasheet
#   --out FILE       the datasheet to write (docs/datasheet.md)
#   --config FILE    the whole circuit's configuration (default signoff/kahsep.toml)
#   --core-config F  the drawn core's configuration (default signoff/mixer_core.toml)
#   --pending FILE   what is not met or not built (default signoff/pending)
#   --pins FILE      one line a pin of the top subcircuit with its function (default docs/pins.csv)
#   --area FILE      the area estimate, one line a part with its basis (default docs/area.csv)
#   --gds FILE       the drawn core's GDS that the run judged (default: the layout of the core
#                    configuration's [[cell]]); its bounding box gives the core's width and height
#   --curve PATH=CAPTION  a PNG of the datasheet's curves, linked with its caption; repeatable.
#                    A curve whose file is missing fails the run.
#
# Where each figure comes from is derived, not listed by hand: a row's figure names its bench;
# the bench's deck (and the SPICE files it includes) are read for the subcircuits it
# instantiates, down to the configuration's [[cell]] entries, and each cell's view in that
# configuration (layout with parasitics: extracted; otherwise its schematic) gives the source. A
# command bench names its cells in its `cell` key. The bench `model` is the Tcl behavioural
# model's. A row whose bench is not configured is "not built" only when signoff/pending lists it;
# any other row that can't be placed fails the run, as does a deck or included file that differs
# from the one the run used (report.json's inputs), a values file that is missing, empty,
# truncated or holds a value that is not a number, a row of it that no configuration holds, and
# a run whose report disagrees with its values.
#
# The script only reads the run's output. It defines its procedures first and runs only when
# called as a script, so the tests (tests/datasheet.test) can source it.

package require csv
package require json
package require sha256

namespace eval ::kahsep::ds {
    # Kit devices that a deck or a SPICE level may instantiate besides subcircuits: the
    # specification's sg13_lv MOS, rppd and cap_cmim, and the kit's wire load cparasitic
    # (cap_cpara). Any other name that is neither a defined subcircuit nor a cell can't be placed.
    variable kit_devices {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim cparasitic}
}

# ---- small helpers ----

proc ::kahsep::ds::slurp {path {mode r}} {
    if {![file exists $path]} {
        error "no file $path"
    }
    if {![file isfile $path]} {
        error "$path is not a file"
    }
    set fh [open $path $mode]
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
    if {[string match *nan* $t] || [string match *inf* $t]} {
        return 0
    }
    return 1
}

# A figure as printed in the datasheet: four significant digits.
proc ::kahsep::ds::fmt {v} {
    if {![is_number $v]} {
        error "fmt: '$v' is not a number"
    }
    set s [format %.4g $v]
    if {$s eq "-0"} {
        set s 0
    }
    return $s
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

# ---- a TOML reader for the configurations ----

# The subset of TOML that signoff's configurations use: comments, key = value, [table],
# [[array of tables]], and as values strings, numbers, booleans, arrays and inline tables, each
# on one line. Anything else is an error naming the file and line. Returns a dict: top-level
# keys, each [table] as a dict, each [[name]] as a list of dicts (each with _file, the file it
# came from). include = "FILE" (or a list) is read first, relative to root; included tables come
# before the file's own, as signoff orders them.
proc ::kahsep::ds::toml_read {path {root .}} {
    set text [slurp [file join $root $path]]
    set doc [dict create]
    set cur {}
    set curkind top
    set lineno 0
    set own [dict create]
    foreach line [split $text \n] {
        incr lineno
        set where "$path:$lineno"
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $t -> name]} {
            _toml_close own $curkind $cur
            set curkind array
            set cur [dict create _name $name _file $path]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $t -> name]} {
            _toml_close own $curkind $cur
            if {[dict exists $own $name]} {
                error "$where: table \[$name\] is given twice"
            }
            set curkind table
            set cur [dict create _name $name _file $path]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $t -> key rest]} {
            error "$where: can't read the line '$t'"
        }
        if {[catch {toml_value $rest} got]} {
            error "$where: $got"
        }
        lassign $got value tail
        set tail [string trim $tail]
        if {$tail ne "" && [string index $tail 0] ne "#"} {
            error "$where: unexpected '$tail' after the value of $key"
        }
        if {$curkind eq "top"} {
            if {[dict exists $own $key]} {
                error "$where: key $key is given twice"
            }
            dict set own $key $value
        } else {
            if {[dict exists $cur $key]} {
                error "$where: key $key is given twice in its table"
            }
            dict set cur $key $value
        }
    }
    _toml_close own $curkind $cur
    # includes first
    if {[dict exists $own include]} {
        set incs [dict get $own include]
        if {[string match {*.toml} $incs] && [llength $incs] == 1} {
            set incs [list $incs]
        }
        foreach inc $incs {
            set sub [toml_read $inc $root]
            set doc [_toml_merge $doc $sub]
        }
        dict unset own include
    }
    return [_toml_merge $doc $own]
}

proc ::kahsep::ds::_toml_close {ownVar kind cur} {
    upvar 1 $ownVar own
    if {$kind eq "array"} {
        set name [dict get $cur _name]
        set list {}
        if {[dict exists $own "\[\[$name\]\]"]} {
            set list [dict get $own "\[\[$name\]\]"]
        }
        lappend list $cur
        dict set own "\[\[$name\]\]" $list
    } elseif {$kind eq "table"} {
        dict set own [dict get $cur _name] $cur
    }
}

# Arrays of tables add up; any other key may be given once only.
proc ::kahsep::ds::_toml_merge {a b} {
    dict for {k v} $b {
        if {[string match {\[\[*} $k]} {
            if {[dict exists $a $k]} {
                dict set a $k [concat [dict get $a $k] $v]
            } else {
                dict set a $k $v
            }
        } else {
            if {[dict exists $a $k]} {
                error "the key or table $k is given in two included files"
            }
            dict set a $k $v
        }
    }
    return $a
}

# One value from the start of text: returns {value rest}.
proc ::kahsep::ds::toml_value {text} {
    set text [string trimleft $text]
    set c [string index $text 0]
    if {$c eq "\""} {
        set out ""
        set i 1
        set n [string length $text]
        while {$i < $n} {
            set ch [string index $text $i]
            if {$ch eq "\\"} {
                incr i
                set e [string index $text $i]
                switch -- $e {
                    n {append out \n}
                    t {append out \t}
                    \" {append out \"}
                    \\ {append out \\}
                    default {error "unknown escape \\$e in a string"}
                }
            } elseif {$ch eq "\""} {
                return [list $out [string range $text [expr {$i + 1}] end]]
            } else {
                append out $ch
            }
            incr i
        }
        error "a string is not closed on its line"
    }
    if {$c eq "\["} {
        set out {}
        set rest [string range $text 1 end]
        while 1 {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\]"} {
                return [list $out [string range $rest 1 end]]
            }
            if {$rest eq ""} {
                error "an array is not closed on its line"
            }
            lassign [toml_value $rest] v rest
            lappend out $v
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {$rest eq ""} {
                error "an array is not closed on its line"
            } elseif {[string index $rest 0] ne "\]"} {
                error "an array's items must be separated by commas"
            }
        }
    }
    if {$c eq "\{"} {
        set out [dict create]
        set rest [string range $text 1 end]
        while 1 {
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq "\}"} {
                return [list $out [string range $rest 1 end]]
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> k rest]} {
                error "can't read an inline table at '$rest'"
            }
            lassign [toml_value $rest] v rest
            dict set out $k $v
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string range $rest 1 end]
            } elseif {$rest eq ""} {
                error "an inline table is not closed on its line"
            } elseif {[string index $rest 0] ne "\}"} {
                error "an inline table's items must be separated by commas"
            }
        }
    }
    if {[regexp {^(true|false)(.*)$} $text -> v rest]} {
        return [list $v $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(\.[0-9_]+)?([eE][+-]?[0-9]+)?)(.*)$} $text -> v - - rest]} {
        return [list [string map {_ ""} $v] $rest]
    }
    error "can't read a value at '$text'"
}

# The list of tables of one kind ("spec", "bench", ...).
proc ::kahsep::ds::tables {doc kind} {
    if {[dict exists $doc "\[\[$kind\]\]"]} {
        return [dict get $doc "\[\[$kind\]\]"]
    }
    return {}
}

# ---- the run's output ----

# spec/values.csv: returns a list of {row where value unit netlist}. Fails on a missing or empty
# file, a wrong header, a line with another number of fields, or a value that is not a number.
proc ::kahsep::ds::read_values {path} {
    if {![file exists $path]} {
        error "values: no file $path (the sign-off run wrote no spec/values.csv)"
    }
    set text [slurp $path]
    set lines [split [string trimright $text \n] \n]
    if {[string trim $text] eq ""} {
        error "values: $path is empty"
    }
    set head [string trimright [lindex $lines 0] \r]
    if {[::csv::split $head] ne {row where value unit netlist}} {
        error "values: $path: the header is '$head', not 'row,where,value,unit,netlist'"
    }
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set line [string trimright $line \r]
        if {$line eq ""} {
            error "values: $path:$n: an empty line"
        }
        if {![::csv::iscomplete $line]} {
            error "values: $path:$n: a quoted field is not closed (truncated?): '$line'"
        }
        set f [::csv::split $line]
        if {[llength $f] != 5} {
            error "values: $path:$n: [llength $f] fields, not 5 (row, where, value, unit, netlist): '$line'"
        }
        lassign $f row where value unit netlist
        if {$row eq "" || $where eq ""} {
            error "values: $path:$n: a row with no name or no point: '$line'"
        }
        if {![is_number $value]} {
            error "values: $path:$n: the value of $row at $where is not a number: '$value'"
        }
        if {$netlist ni {schematic layout configured}} {
            error "values: $path:$n: netlist '$netlist' of $row is none of schematic, layout, configured"
        }
        lappend out [list $row $where $value $unit $netlist]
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
    foreach k {name verdict version checks figures inputs} {
        if {![dict exists $d $k]} {
            error "report: $path has no '$k'"
        }
    }
    return $d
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
        if {[llength $parts] != 3} {
            continue
        }
        lassign $parts pn pc pi
        if {[string match $pn $name] && $pc eq $check && [string match $pi $item]} {
            return [lindex $p 0]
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

# ---- SPICE: what a bench instantiates ----

# A SPICE file's lines with continuations joined and comments dropped.
proc ::kahsep::ds::spice_lines {text} {
    set out {}
    foreach raw [split $text \n] {
        set l [string trimright $raw \r]
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} {
            continue
        }
        regsub {\s[$;].*$} $l "" l
        if {[string index [string trimleft $l] 0] eq "+" && [llength $out] > 0} {
            lset out end "[lindex $out end] [string range [string trimleft $l] 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Reads a deck or SPICE level: returns a dict with
#   top       the subcircuit and device names instantiated outside any .subckt
#   defs      dict: subcircuit name -> names it instantiates
#   includes  the files it .includes, as written
# Names are lower case (SPICE's). .control blocks are skipped.
proc ::kahsep::ds::spice_read {text} {
    set top {}
    set defs [dict create]
    set incs {}
    set in {}
    set control 0
    foreach l [spice_lines $text] {
        set t [string trim $l]
        set w [string tolower [lindex [split $t] 0]]
        if {$control} {
            if {$w eq ".endc"} {
                set control 0
            }
            continue
        }
        switch -glob -- $w {
            .control {set control 1}
            .include - .inc {
                lappend incs [string trim [lindex $t 1] "\"'"]
            }
            .subckt {
                set in [string tolower [lindex $t 1]]
                if {$in eq ""} {
                    error "a .subckt with no name"
                }
                dict set defs $in {}
            }
            .ends {
                set in {}
            }
            x* {
                set name ""
                foreach tok [lrange $t 1 end] {
                    if {[string first = $tok] < 0} {
                        set name [string tolower $tok]
                    } else {
                        break
                    }
                }
                if {$name eq ""} {
                    error "an instance with no subcircuit: '$t'"
                }
                if {$in eq ""} {
                    lappend top $name
                } else {
                    dict lappend defs $in $name
                }
            }
        }
    }
    return [dict create top $top defs $defs includes $incs]
}

# The cells that a deck holds: reads the deck and its includes (relative to root), expands each
# instance through the subcircuits defined there down to cells. cells: the configuration's cell
# names; leaves: names of schematic netlists that the configuration includes (treated as leaves
# of view schematic). Returns {cells files kit}: the cells met (sorted), every file read, and
# whether any kit device was met. Errors on an instance of a name that is none of these.
proc ::kahsep::ds::deck_cells {deck root cells leaves} {
    variable kit_devices
    set files {}
    set defs [dict create]
    set queue [list $deck]
    set top {}
    while {[llength $queue]} {
        set f [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {$f in $files} {
            continue
        }
        lappend files $f
        if {[catch {spice_read [slurp [file join $root $f]]} got]} {
            error "$f: $got"
        }
        if {$f eq $deck} {
            set top [dict get $got top]
        } elseif {[llength [dict get $got top]] > 0} {
            error "$f: an included file instantiates [join [dict get $got top] {, }] outside a subcircuit"
        }
        dict for {k v} [dict get $got defs] {
            dict set defs $k $v
        }
        foreach inc [dict get $got includes] {
            lappend queue $inc
        }
    }
    set found {}
    set kit 0
    set seen {}
    set stack $top
    while {[llength $stack]} {
        set n [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        if {$n in $seen} {
            continue
        }
        lappend seen $n
        if {$n in $cells || $n in $leaves} {
            # signoff supplies the cells and drops a deck's own copies
            if {$n ni $found} {
                lappend found $n
            }
        } elseif {[dict exists $defs $n]} {
            foreach m [dict get $defs $n] {
                lappend stack $m
            }
        } elseif {$n in $kit_devices} {
            set kit 1
        } else {
            error "$deck: '$n' is no cell, no subcircuit defined in the deck or its includes, and no kit device ([join $kit_devices {, }])"
        }
    }
    return [list [lsort $found] $files $kit]
}

# The views of a configuration's cells: dict name -> {view parasitics}.
proc ::kahsep::ds::cell_views {doc} {
    set out [dict create]
    foreach c [tables $doc cell] {
        set n [string tolower [dict get $c name]]
        if {[dict exists $c layout] && [dict exists $c parasitics]} {
            dict set out $n [list extracted [dict get $c parasitics]]
        } elseif {[dict exists $c layout]} {
            # a layout with no parasitics key is simulated as its schematic (kind models)
            dict set out $n [list schematic ""]
        } else {
            dict set out $n [list schematic ""]
        }
    }
    return $out
}

# Leaves brought in by [spice] include as xschem netlists (build/xschem/NAME.spice): their
# names, simulated as schematics.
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

# Source words from the cells a bench holds and their views.
proc ::kahsep::ds::source_words {found views kit} {
    if {[llength $found] == 0} {
        if {$kit} {
            error "it holds kit devices and no cell of the IP"
        }
        return "lumped model"
    }
    set ext {}
    set sch {}
    foreach c $found {
        if {[dict exists $views $c] && [lindex [dict get $views $c] 0] eq "extracted"} {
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

# The source of every bench of a configuration: dict bench -> {words files}. report_inputs:
# report.json's inputs (path -> sha256); every file read must be there with the same hash.
proc ::kahsep::ds::bench_sources {doc root report_inputs} {
    set views [cell_views $doc]
    set cells [dict keys $views]
    set leaves [included_leaves $doc]
    set out [dict create]
    foreach b [tables $doc bench] {
        set name [dict get $b name]
        if {$name eq "model"} {
            dict set out $name [list model {}]
            continue
        }
        if {[dict exists $b deck]} {
            if {[catch {deck_cells [dict get $b deck] $root $cells $leaves} got]} {
                error "bench $name: $got"
            }
            lassign $got found files kit
            foreach f $files {
                check_input $report_inputs $root $f "bench $name"
            }
        } elseif {[dict exists $b command]} {
            if {![dict exists $b cell]} {
                error "bench $name: a command bench with no cell key can't be placed"
            }
            set found {}
            foreach c [dict get $b cell] {
                set c [string tolower $c]
                if {$c ni $cells && $c ni $leaves} {
                    error "bench $name: its cell $c is not a cell of the configuration"
                }
                lappend found $c
            }
            set files {}
            set kit 0
        } else {
            error "bench $name has neither a deck nor a command"
        }
        if {[catch {source_words $found $views $kit} words]} {
            error "bench $name: $words"
        }
        dict set out $name [list $words $files]
    }
    return $out
}

proc ::kahsep::ds::file_sha256 {path} {
    return [::sha2::sha256 -hex [slurp $path rb]]
}

# A file read for the datasheet must be the one the run used.
proc ::kahsep::ds::check_input {inputs root f what} {
    if {![dict exists $inputs $f]} {
        error "$what: the run's report names no input $f: it was not made with this file"
    }
    set h [file_sha256 [file join $root $f]]
    if {$h ne [dict get $inputs $f]} {
        error "$what: $f differs from the file the run used (sha256 $h, the run's [dict get $inputs $f])"
    }
}

# ---- the drawn core's GDS ----

# GDSII's 8-byte real: sign, excess-64 base-16 exponent, 56-bit fraction.
proc ::kahsep::ds::gds_real {bytes} {
    if {[string length $bytes] != 8 || ![binary scan $bytes Wu w]} {
        error "gds: a real of [string length $bytes] bytes"
    }
    set b0 [expr {$w >> 56}]
    set sign [expr {($b0 & 0x80) ? -1.0 : 1.0}]
    set exp [expr {($b0 & 0x7f) - 64}]
    set mant [expr {double($w & 0x00ffffffffffffff) / pow(2, 56)}]
    return [expr {$sign * $mant * pow(16.0, $exp)}]
}

# The bounding box of a flat GDS (one structure, no references) in um: {x0 y0 x1 y1}, from its
# boundaries, boxes and paths (texts are labels and take no area). Errors on a truncated file, a
# reference to another cell, or no shape.
proc ::kahsep::ds::gds_bbox {path} {
    set data [slurp $path rb]
    set n [string length $data]
    if {$n == 0} {
        error "gds: $path is empty"
    }
    set i 0
    set dbu_um {}
    set x0 {}
    set structs 0
    set elem {}
    set width 0
    set pathtype 0
    set ended 0
    while {$i < $n} {
        if {$i + 4 > $n} {
            error "gds: $path is truncated at byte $i"
        }
        binary scan $data @${i}Sucucu len type dtype
        if {$len < 4} {
            error "gds: $path has a record of length $len at byte $i"
        }
        if {$i + $len > $n} {
            error "gds: $path is truncated: a record at byte $i runs past its end"
        }
        set body [string range $data [expr {$i + 4}] [expr {$i + $len - 1}]]
        switch -- $type {
            3 {
                set dbu_m [gds_real [string range $body 8 15]]
                set dbu_um [expr {$dbu_m * 1e6}]
            }
            4 {set ended 1}
            5 {incr structs}
            8 - 45 {set elem shape; set width 0; set pathtype 0}
            9 {set elem path; set width 0; set pathtype 0}
            10 - 11 {error "gds: $path holds a reference to another cell; only a flat GDS is read"}
            12 {set elem text}
            15 {binary scan $body I width; set width [expr {abs($width)}]}
            33 {binary scan $body S pathtype}
            16 {
                if {$elem in {shape path}} {
                    binary scan $body I* xy
                    set pts {}
                    foreach {x y} $xy {
                        lappend pts [list $x $y]
                    }
                    if {$elem eq "path" && $width > 0} {
                        set pts [path_outline $pts $width $pathtype]
                    }
                    foreach p $pts {
                        lassign $p x y
                        if {$x0 eq ""} {
                            lassign [list $x $y $x $y] x0 y0 x1 y1
                        }
                        set x0 [expr {min($x0, $x)}]
                        set y0 [expr {min($y0, $y)}]
                        set x1 [expr {max($x1, $x)}]
                        set y1 [expr {max($y1, $y)}]
                    }
                }
            }
            17 {set elem {}}
        }
        incr i $len
        if {$ended} {
            break
        }
    }
    if {!$ended} {
        error "gds: $path is truncated: no ENDLIB record"
    }
    if {$dbu_um eq ""} {
        error "gds: $path has no UNITS record"
    }
    if {$structs != 1} {
        error "gds: $path holds $structs cells; only a flat GDS of one cell is read"
    }
    if {$x0 eq ""} {
        error "gds: $path holds no shape"
    }
    return [list [expr {$x0 * $dbu_um}] [expr {$y0 * $dbu_um}] [expr {$x1 * $dbu_um}] [expr {$y1 * $dbu_um}]]
}

# The corner points of a Manhattan path of the given width (pathtype 2 extends its ends).
proc ::kahsep::ds::path_outline {pts width pathtype} {
    set h [expr {$width / 2.0}]
    set out {}
    set np [llength $pts]
    for {set k 0} {$k < $np - 1} {incr k} {
        lassign [lindex $pts $k] ax ay
        lassign [lindex $pts [expr {$k + 1}]] bx by
        set ext0 [expr {($k == 0 && $pathtype != 2) ? 0 : $h}]
        set ext1 [expr {($k == $np - 2 && $pathtype != 2) ? 0 : $h}]
        if {$ay == $by} {
            set lo [expr {min($ax, $bx)}]
            set hi [expr {max($ax, $bx)}]
            set e0 [expr {$ax <= $bx ? $ext0 : $ext1}]
            set e1 [expr {$ax <= $bx ? $ext1 : $ext0}]
            lappend out [list [expr {$lo - $e0}] [expr {$ay - $h}]] [list [expr {$hi + $e1}] [expr {$ay + $h}]]
        } elseif {$ax == $bx} {
            set lo [expr {min($ay, $by)}]
            set hi [expr {max($ay, $by)}]
            set e0 [expr {$ay <= $by ? $ext0 : $ext1}]
            set e1 [expr {$ay <= $by ? $ext1 : $ext0}]
            lappend out [list [expr {$ax - $h}] [expr {$lo - $e0}]] [list [expr {$ax + $h}] [expr {$hi + $e1}]]
        } else {
            error "gds: a path that is not Manhattan"
        }
    }
    if {$np == 1} {
        lassign [lindex $pts 0] ax ay
        lappend out [list [expr {$ax - $h}] [expr {$ay - $h}]] [list [expr {$ax + $h}] [expr {$ay + $h}]]
    }
    return $out
}

# ---- the rows ----

# The table rows of a configuration, in its order: a list of dicts with name, figure, min, max,
# stretch, about, unit, origin (the file), and for goals value.
proc ::kahsep::ds::spec_rows {doc} {
    set out {}
    foreach s [tables $doc spec] {
        foreach k {name figure} {
            if {![dict exists $s $k]} {
                error "[dict get $s _file]: a \[\[spec\]\] with no $k"
            }
        }
        if {![dict exists $s min] && ![dict exists $s max]} {
            error "[dict get $s _file]: row [dict get $s name] has neither min nor max"
        }
        lappend out $s
    }
    return $out
}

proc ::kahsep::ds::row_get {row key {default ""}} {
    if {[dict exists $row $key]} {
        return [dict get $row $key]
    }
    return $default
}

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
    if {$lo} {
        return [list min {}]
    }
    return [list max {}]
}

# The status of a row from the run's report: binding rows from the spec check's items, stretch
# rows from its notes. Returns one of met, unmet, not measured (stretch rows prefixed "stretch, ").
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

# Every row of a configuration with its figures, typical, worst, status and source. values: the
# run's values rows. sources: bench_sources. Returns a list of dicts.
proc ::kahsep::ds::build_rows {doc report values sources pending cfgname} {
    set out {}
    set byrow [dict create]
    foreach v $values {
        dict lappend byrow [lindex $v 0] $v
    }
    set names {}
    foreach row [spec_rows $doc] {
        set name [dict get $row name]
        lappend names $name
        set fig [dict get $row figure]
        set bench [lindex [split $fig .] 0]
        set vals [expr {[dict exists $byrow $name] ? [dict get $byrow $name] : {}}]
        set pend [pending_for $pending $cfgname spec $name]
        # source
        if {[dict exists $sources $bench]} {
            set src [lindex [dict get $sources $bench] 0]
            if {$src eq "model"} {
                # the model bench: its own figure is the model's; its error is the model
                # against the transistors
                set src [expr {[string match *cg_model* $fig] ? "model" : "model against the transistors"}]
            }
        } elseif {[string match *.area_um2 $fig] || [string match *.width_um $fig] || [string match *.height_um $fig]} {
            set src "drawn layout"
        } elseif {[no_bench_said $report $name $bench]} {
            # the run itself says the bench is not there
            set src "not built"
        } else {
            error "row $name: its bench $bench is not in the configuration, and the run does not say it is missing: it can't be placed"
        }
        # the values file's netlist column must agree with what the configuration simulates
        foreach v $vals {
            set nl [lindex $v 4]
            set ok [switch -- $nl {
                configured {expr {$src eq "lumped model"}}
                layout {expr {[string match extracted* $src] || $src eq "drawn layout"}}
                schematic {expr {$src eq "schematic" || [string match extracted* $src] || [string match model* $src]}}
                default {expr 0}
            }]
            if {!$ok} {
                error "row $name: the values file says '$nl' at [lindex $v 1], but its bench $bench is '$src'"
            }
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
                lappend pairs [lindex $v 1] [lindex $v 2]
                if {[regexp {^tt(\s+lo_sweep=\S+)?(,.*)?$} [lindex $v 1]] && ![regexp {sample \d} [lindex $v 1]]} {
                    if {$typ ne ""} {
                        error "row $name: two typical values in the values file"
                    }
                    set typ [lindex $v 2]
                }
            }
            lassign [sense_of $row] sense lims
            lassign [worst $pairs $sense $lims] worst wwhere
            # the report's figure of a row is its worst: the two must agree
            if {![string match "not measured" [lindex [split $status ,] end]] && [dict exists $report figures spec.$name]} {
                set rf [dict get $report figures spec.$name]
                if {abs($rf - $worst) > 1e-9 * max(1.0, abs($rf))} {
                    error "row $name: the worst of the values file, $worst, is not the report's figure $rf"
                }
            }
        }
        lappend out [dict create name $name about [row_get $row about] limit [limit_text $row $unit] \
            unit $unit typ $typ worst $worst where $wwhere status $status source $src pending $pend \
            origin [dict get $row _file] n [llength $vals]]
    }
    # every row of the values file must be a row of the configuration
    foreach r [dict keys $byrow] {
        if {$r ni $names} {
            error "values: the row $r is in no configuration row of $cfgname: it can't be placed"
        }
    }
    return $out
}

# The goals of a configuration: name, limit, value, status, source (from the rows they read).
proc ::kahsep::ds::build_goals {doc report rows pending cfgname} {
    set out {}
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
    foreach g [tables $doc goal] {
        set name [dict get $g figure]
        set srcs {}
        foreach {- r} [regexp -all -inline {spec\.([A-Za-z0-9_]+)} [row_get $g value]] {
            if {![dict exists $src $r]} {
                error "goal $name reads spec.$r, which is no row of $cfgname"
            }
            set s [dict get $src $r]
            if {$s ni $srcs} {
                lappend srcs $s
            }
        }
        if {![dict exists $items $name]} {
            error "the run's report has no item for the goal $name"
        }
        set st [dict get $items $name]
        set value ""
        if {[dict exists $report figures $name]} {
            set value [dict get $report figures $name]
        }
        switch -- $st {
            pass {set status met}
            fail {set status [expr {$value ne "" ? "unmet" : "not measured"}]}
            error {set status "not measured"}
            default {error "the run's report gives goal $name the status '$st'"}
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
        set typ [expr {[dict get $r typ] eq "" ? "-" : "[fmt [dict get $r typ]] $u"}]
        set wst [expr {[dict get $r worst] eq "" ? "-" : "[fmt [dict get $r worst]] $u"}]
        set wh {}
        foreach w [dict get $r where] {
            lappend wh [where_text $w]
        }
        set wh [expr {[llength $wh] ? [join $wh "; "] : "-"}]
        set st [dict get $r status]
        if {[dict get $r pending] ne ""} {
            append st " (pending)"
        }
        append s "| `[dict get $r name]` | [md [dict get $r about]] | [md [dict get $r limit]] | [string trim $typ] | [string trim $wst] | [md $wh] | $st | [dict get $r source] |\n"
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

# The top subcircuit's ports, in order, from the SPICE level.
proc ::kahsep::ds::top_ports {path top} {
    foreach l [spice_lines [slurp $path]] {
        set t [string trim $l]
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

# The path of a file as seen from a directory.
proc ::kahsep::ds::relpath {path dir} {
    set a [file split [file normalize $path]]
    set b [file split [file normalize $dir]]
    set i 0
    while {$i < [llength $b] && $i < [llength $a] - 1 && [lindex $a $i] eq [lindex $b $i]} {
        incr i
    }
    set up [lrepeat [expr {[llength $b] - $i}] ..]
    return [join [concat $up [lrange $a $i end]] /]
}

proc ::kahsep::ds::usage {} {
    return "usage: tclsh tools/datasheet.tcl --values DIR --core DIR --run TEXT --out FILE \[--config F\] \[--core-config F\] \[--pending F\] \[--pins F\] \[--area F\] \[--gds F\] \[--curve PATH=CAPTION\]..."
}

proc ::kahsep::ds::parse_args {argv} {
    set o [dict create config signoff/kahsep.toml core-config signoff/mixer_core.toml \
        pending signoff/pending pins docs/pins.csv area docs/area.csv curves {}]
    while {[llength $argv]} {
        set a [lindex $argv 0]
        if {[llength $argv] < 2} {
            error "option $a has no value\n[usage]"
        }
        set v [lindex $argv 1]
        set argv [lrange $argv 2 end]
        switch -- $a {
            --values - --core - --run - --out - --config - --core-config - --pending - --pins -
            --area - --gds {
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
    set root .
    foreach f [list [dict get $o config] [dict get $o core-config]] {
        if {![file exists $f]} {
            error "no configuration $f: run from the project's root"
        }
    }
    # the run's output
    set vdir [dict get $o values]
    set cdir [dict get $o core]
    set rep [read_report [file join $vdir report.json]]
    set crep [read_report [file join $cdir report.json]]
    set vals [read_values [file join $vdir spec values.csv]]
    set cvals [read_values [file join $cdir spec values.csv]]
    # the configurations
    set doc [toml_read [dict get $o config] $root]
    set cdoc [toml_read [dict get $o core-config] $root]
    set name [file rootname [file tail [dict get $o config]]]
    set cname [file rootname [file tail [dict get $o core-config]]]
    if {[dict get $rep name] ne $name} {
        error "$vdir/report.json is the run of '[dict get $rep name]', not of $name"
    }
    if {[dict get $crep name] ne $cname} {
        error "$cdir/report.json is the run of '[dict get $crep name]', not of $cname"
    }
    set pending [read_pending [dict get $o pending]]
    # sources and rows
    set src [bench_sources $doc $root [dict get $rep inputs]]
    set csrc [bench_sources $cdoc $root [dict get $crep inputs]]
    set rows [build_rows $doc $rep $vals $src $pending $name]
    set crows [build_rows $cdoc $crep $cvals $csrc $pending $cname]
    set goals [build_goals $doc $rep $rows $pending $name]
    set cgoals [build_goals $cdoc $crep $crows $pending $cname]
    # pins
    set top_file spice/kahsep.spice
    check_input [dict get $rep inputs] $root $top_file "the top level"
    set ports [top_ports $top_file kahsep]
    set pins [read_csv [dict get $o pins] {pin function}]
    set pinfn [dict create]
    foreach p $pins {
        dict set pinfn [dict get $p pin] [dict get $p function]
    }
    foreach p $ports {
        if {![dict exists $pinfn $p]} {
            error "[dict get $o pins] gives no function of the pin $p of kahsep"
        }
    }
    foreach p [dict keys $pinfn] {
        if {$p ni $ports} {
            error "[dict get $o pins] names $p, which is no pin of kahsep in $top_file"
        }
    }
    # the drawn core: its area from the sign-off, its width and height from the GDS it judged
    set corecell {}
    foreach c [tables $cdoc cell] {
        if {[dict exists $c layout]} {
            set corecell $c
        }
    }
    if {$corecell eq ""} {
        error "[dict get $o core-config] has no drawn cell"
    }
    set ccell [dict get $corecell name]
    set gdsrel [dict get $corecell layout]
    set gds [expr {[dict exists $o gds] ? [dict get $o gds] : $gdsrel}]
    if {![dict exists $crep figures $ccell.area_um2]} {
        error "$cdir/report.json gives no $ccell.area_um2"
    }
    set core_area [dict get $crep figures $ccell.area_um2]
    if {![dict exists $crep inputs $gdsrel]} {
        error "$cdir/report.json names no input $gdsrel"
    }
    set gh [file_sha256 $gds]
    if {$gh ne [dict get $crep inputs $gdsrel]} {
        error "$gds is not the GDS that the run judged (sha256 $gh, the run's [dict get $crep inputs $gdsrel])"
    }
    lassign [gds_bbox $gds] x0 y0 x1 y1
    set cw [expr {$x1 - $x0}]
    set ch [expr {$y1 - $y0}]
    if {abs($cw * $ch - $core_area) > 0.001 * $core_area} {
        error "$gds: its bounding box, [format %.1f $cw] x [format %.1f $ch] um, is not the run's area $core_area um^2"
    }
    # the area estimate
    set parts [read_csv [dict get $o area] {part count area_um2 basis}]
    set total 0.0
    set arows {}
    foreach p $parts {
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
    # curves
    foreach c [dict get $o curves] {
        if {![file exists [lindex $c 0]]} {
            error "the curve [lindex $c 0] is not there: make it first"
        }
    }
    # corners
    set corners [tables $doc corner]
    if {[llength $corners] == 0} {
        error "[dict get $o config] has no corner"
    }
    set vdds {}
    set temps {}
    foreach c $corners {
        lappend vdds [dict get $c vdd]
        lappend temps [dict get $c temp]
    }
    set vdds [lsort -real $vdds]
    set temps [lsort -real $temps]

    # ---- write ----
    set out [dict get $o out]
    set s ""
    append s "<!-- Generated by tools/datasheet.tcl; do not edit. -->\n"
    append s "# Kahsep datasheet: 3.5 GHz receive front end on IHP SG13G2\n\n"
    append s "This file is generated by `tools/datasheet.tcl` (`make datasheet`) from the sign-off's output in\n"
    append s "`$vdir` and `$cdir` (report.json, spec/values.csv), the configurations\n"
    append s "`[dict get $o config]` and `[dict get $o core-config]` with the decks they name, `[dict get $o pending]`,\n"
    append s "`$top_file`, `[dict get $o pins]`, `[dict get $o area]` and the core's GDS. Do not edit it: change\n"
    append s "its inputs or the generator and generate it again.\n\n"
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
        incr k
        append s "| $k | `$p` | [md [dict get $pinfn $p]] |\n"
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
    append s "Every figure below is from the run named above, and its Source column says what was simulated,\n"
    append s "derived from the configuration and the bench's deck (the cells it instantiates):\n\n"
    set layouts [dict create]
    foreach c [tables $doc cell] {
        dict set layouts [string tolower [dict get $c name]] [row_get $c layout]
    }
    dict for {c v} [cell_views $doc] {
        lassign $v view par
        if {$view eq "extracted"} {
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
    append s "- Sign-off's values file names every row of `$name` \"schematic\" (or \"configured\"); it simulates its\n"
    append s "  leaves' views as above, so the Source column gives them. The Source names everything that the\n"
    append s "  bench's deck simulates: a deck that holds a block alone beside the whole circuit (the bench\n"
    append s "  reference holds ref_cgm alone and the whole circuit for the stages' replicas) names the whole.\n\n"
    append s "Typical is the value at tt (1.2 V, 27 C); Worst is the least value for a floor, the greatest for\n"
    append s "a ceiling, and the least margin for a row with both, over every point the row runs (a tie names\n"
    append s "every point). \"pending\": the row stands in `[dict get $o pending]` (last section).\n\n"

    set spec {}
    set own {}
    foreach r $rows {
        if {[string match *.limits.toml [dict get $r origin]]} {
            lappend spec $r
        } else {
            lappend own $r
        }
    }
    append s "## Specification rows (locked limits)\n\n"
    append s [row_table $spec]
    append s "\n## The project's own rows\n\n"
    append s [row_table $own]
    append s "\n## Goals\n\nSpreads computed by the sign-off from the rows' figures.\n\n"
    append s [goal_table $goals]
    append s "\n## The drawn mixer core alone (`$cname`)\n\n"
    append s "DRC, LVS and extraction: "
    set cl {}
    foreach chk {drc lvs pex} {
        if {[dict exists $crep checks $chk]} {
            set it [dict get $crep checks $chk]
            set txt [lmap x [dict get $it items] {dict get $x text}]
            lappend cl "$chk [dict get $it status] ([md [join $txt {; }]])"
        }
    }
    append s "[join $cl {, }].\n\n"
    append s [row_table $crows]
    if {[llength $cgoals]} {
        append s "\n" [goal_table $cgoals]
    }

    append s "\n## Area\n\n"
    append s "The drawn mixer core: **[format %.1f $cw] x [format %.1f $ch] um, [format %.0f $core_area] um^2** (the sign-off's\n"
    append s "`$ccell.area_um2`; width and height from the bounding box of the GDS it judged). The rest is not\n"
    append s "drawn: the whole front end's area is an **estimate** from `[dict get $o area]`, a part a line with its basis.\n"
    append s "Pads and the top-level routing between the blocks are not in it.\n\n"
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
        set rel [relpath $p [file dirname $out]]
        append s "!\[[md $cap]\]($rel)\n\n*[md $cap]*\n\n"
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
