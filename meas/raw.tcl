# Kahsep measurement code: reading ngspice raw files.
#
# ngspice writes a raw file as a text header ("Title:", "Plotname:", "Flags:", "No. Variables:",
# "No. Points:", "Variables:" with one line per vector) followed by "Binary:" and the points as
# little-endian doubles (real: one per vector and point; complex: two), or by "Values:" and the
# same numbers as text. A file may hold several plots one after another.
#
# Every inconsistency is an error: a file that ends early, a header line that does not parse,
# a point count that does not match, a number that is not a number. A figure is never made
# from a part of a file.

namespace eval ::kahsep::raw {}

# Read every plot of a raw file. Returns a list of dicts with keys
#   plotname, complex (0/1), names (list), points (count) and data: a dict from vector name to
#   a list of values (real) or of {re im} pairs (complex).
proc ::kahsep::raw::read {path} {
    if {![file isfile $path]} {
        error "raw: no such file: $path"
    }
    set fh [open $path rb]
    set bytes [::read $fh]
    close $fh
    if {[string length $bytes] == 0} {
        error "raw: empty file: $path"
    }
    set plots {}
    set pos 0
    set n [string length $bytes]
    while {$pos < $n} {
        # Skip blank space between plots.
        while {$pos < $n && [string index $bytes $pos] in {"\n" "\r" " " "\t"}} {
            incr pos
        }
        if {$pos >= $n} {
            break
        }
        lassign [::kahsep::raw::plot $bytes $pos $path] plot pos
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw: no plot in $path"
    }
    return $plots
}

# Read the one plot named like pattern (glob, case-insensitive), or the only plot.
proc ::kahsep::raw::read_plot {path {pattern *}} {
    set found {}
    foreach p [::kahsep::raw::read $path] {
        if {[string match -nocase $pattern [dict get $p plotname]]} {
            lappend found $p
        }
    }
    if {[llength $found] != 1} {
        error "raw: $path holds [llength $found] plots named '$pattern', expected one"
    }
    return [lindex $found 0]
}

# A vector of a plot, by name (case-insensitive), as a list.
proc ::kahsep::raw::vec {plot name} {
    set data [dict get $plot data]
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $name]} {
            return [dict get $data $key]
        }
    }
    error "raw: no vector '$name' in plot '[dict get $plot plotname]' (has: [dict get $plot names])"
}

# Parse one plot starting at byte offset pos; returns {plot newpos}.
proc ::kahsep::raw::plot {bytes pos path} {
    set header [dict create]
    set names {}
    set nvars -1
    set npoints -1
    set flags ""
    set plotname ""
    set n [string length $bytes]
    set invars 0
    while 1 {
        set eol [string first "\n" $bytes $pos]
        if {$eol < 0} {
            error "raw: $path ends inside a header"
        }
        set line [string trimright [string range $bytes $pos [expr {$eol - 1}]] "\r"]
        set pos [expr {$eol + 1}]
        if {$invars} {
            if {[llength $names] < $nvars} {
                if {[scan $line " %d %s %s" idx vname vtype] != 3 || $idx != [llength $names]} {
                    error "raw: $path: bad variable line '$line'"
                }
                lappend names $vname
                continue
            }
            set invars 0
        }
        if {[regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
            switch -- $key {
                Plotname { set plotname $value }
                Flags { set flags $value }
                "No. Variables" {
                    if {![string is integer -strict $value] || $value < 1} {
                        error "raw: $path: bad variable count '$value'"
                    }
                    set nvars $value
                }
                "No. Points" {
                    if {![string is integer -strict $value] || $value < 0} {
                        error "raw: $path: bad point count '$value'"
                    }
                    set npoints $value
                }
                Variables {
                    if {$nvars < 1} {
                        error "raw: $path: variables listed before their count"
                    }
                    set invars 1
                }
                Binary - Values {
                    break
                }
                default {
                    # Title, Date, Command, Option and similar lines carry no data.
                }
            }
        } elseif {[string trim $line] ne ""} {
            error "raw: $path: unparsed header line '$line'"
        }
    }
    if {$nvars < 1 || $npoints < 0 || [llength $names] != $nvars} {
        error "raw: $path: incomplete header (variables $nvars, points $npoints, names [llength $names])"
    }
    set complex [expr {[string match -nocase *complex* $flags] ? 1 : 0}]
    set per [expr {$complex ? 2 : 1}]
    set cols {}
    for {set v 0} {$v < $nvars} {incr v} {
        lappend cols {}
    }
    if {$key eq "Binary"} {
        set need [expr {8 * $per * $nvars * $npoints}]
        if {$pos + $need > $n} {
            error "raw: $path is truncated: [expr {$n - $pos}] data bytes, $need needed"
        }
        binary scan $bytes @${pos}q[expr {$per * $nvars * $npoints}] values
        set pos [expr {$pos + $need}]
        set i 0
        for {set p 0} {$p < $npoints} {incr p} {
            for {set v 0} {$v < $nvars} {incr v} {
                if {$complex} {
                    lset cols $v end+1 [list [lindex $values $i] [lindex $values [expr {$i + 1}]]]
                    incr i 2
                } else {
                    lset cols $v end+1 [lindex $values $i]
                    incr i
                }
            }
        }
    } else {
        for {set p 0} {$p < $npoints} {incr p} {
            for {set v 0} {$v < $nvars} {incr v} {
                # The next non-blank line.
                set line ""
                while {$line eq ""} {
                    if {$pos >= $n} {
                        error "raw: $path is truncated at point $p of $npoints"
                    }
                    set eol [string first "\n" $bytes $pos]
                    if {$eol < 0} {
                        set eol $n
                    }
                    set line [string trim [string range $bytes $pos [expr {$eol - 1}]]]
                    set pos [expr {$eol + 1}]
                }
                set fields [split [regsub -all {\s+} $line " "] " "]
                if {$v == 0} {
                    if {[llength $fields] != 2 || [lindex $fields 0] ne $p} {
                        error "raw: $path: bad point line '$line' (point $p)"
                    }
                    set text [lindex $fields 1]
                } else {
                    if {[llength $fields] != 1} {
                        error "raw: $path: bad value line '$line' (point $p)"
                    }
                    set text [lindex $fields 0]
                }
                if {$complex} {
                    set parts [split $text ,]
                    if {[llength $parts] != 2 || ![string is double -strict [lindex $parts 0]]
                            || ![string is double -strict [lindex $parts 1]]} {
                        error "raw: $path: bad complex value '$text' (point $p)"
                    }
                    lset cols $v end+1 $parts
                } else {
                    if {![string is double -strict $text]} {
                        error "raw: $path: bad value '$text' (point $p)"
                    }
                    lset cols $v end+1 $text
                }
            }
        }
    }
    set data [dict create]
    foreach name $names col $cols {
        dict set data $name $col
    }
    foreach name $names col $cols {
        foreach x $col {
            foreach y $x {
                if {[string match -nocase *nan* $y] || [string match -nocase *inf* $y]} {
                    error "raw: $path: vector $name holds '$y'"
                }
            }
        }
    }
    set plot [dict create plotname $plotname complex $complex names $names points $npoints data $data]
    return [list $plot $pos]
}
