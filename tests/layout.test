# The layout flow's post-steps: tools/extblock.py (EXTBlock over every rppd of Magic's GDS, and
# Magic's log read for errors) and tools/layout_png.py (the layout's picture). A cell drawn by
# Magic with the kit's generators (tests/cases/extblock/draw.tcl: three rppd, an nmos, a
# cap_cmim) is the known-answer case; small GDS files written by klayout.db
# (tests/cases/extblock/gds.py) and Magic logs (tests/cases/extblock/*.log) are the faulty ones.
# Magic and a Python with the klayout module ($PYTHON_EXE, else python3) must be there: without
# them these tests fail.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::py [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
set ::pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::ex [file join $::cases extblock]
set ::extblock [file join $::root tools extblock.py]

# Runs a command; returns {exit-code output}.
proc run {args} {
    set code [catch {exec {*}$args 2>@1} out]
    if {$code} {
        set st [lindex $::errorCode 0]
        set code [expr {$st eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "($st)"}]
    }
    return [list $code $out]
}
proc gds {args} {
    return [exec $::py [file join $::ex gds.py] {*}$args]
}

# The probe cell, drawn once by Magic in a folder of its own.
set ::work [makeDirectory layout_work]
set ::probe_magic [file join $::work probe_magic.gds]
set here [pwd]
cd $::work
catch {exec magic -dnull -noconsole -rcfile [file join $::pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
    [file join $::ex draw.tcl] < /dev/null > [file join $::work magic.log] 2>@1}
cd $here

test layout-probe-drawn {Magic drew the probe cell: its GDS is there, with three PolyRes bodies and no EXTBlock} -body {
    set s [gds summary $::probe_magic probe]
    list [regexp -line {^128/0 3 } $s] [regexp -line {^111/0 } $s]
} -result {1 0}

# Known answer: a lone rppd of 0.5 x 5.6 um has heads of 0.43 um (GatPoly), so 0.5 x 6.46 um of
# poly; grown 0.18 um (Rppd.d) its EXTBlock is 0.86 x 6.82 um about the device's centre (30 um,
# 0). The pair at 10 and 11 um would be 0.14 um apart: one EXTBlock over both, 1.86 x 6.82 um.
# A doubled grow gives 1.22 um, a shrink 0.14 um, a missed head 6.16 um.
test extblock-known-answer {EXTBlock over the lone rppd is 0.86 x 6.82 um, and one polygon covers the close pair} -body {
    set out [file join $::work probe.gds]
    lassign [run $::py $::extblock $::probe_magic $out --top probe --rppd 3 --log [file join $::ex magic_clean.log]] code msg
    list $code [regexp {3 rppd bodies in probe} $msg] [lsort [split [gds polygons $out probe 111 0] \n]]
} -result {0 1 {{29.570,-3.410 29.570,3.410 30.430,3.410 30.430,-3.410} {9.570,-3.410 9.570,3.410 11.430,3.410 11.430,-3.410}}}

test extblock-nothing-else {every layer but EXTBlock, the cells and the labels are as Magic wrote them} -body {
    set out [file join $::work probe_same.gds]
    lassign [run $::py $::extblock $::probe_magic $out --top probe --rppd 3] code msg
    set before [gds summary $::probe_magic probe]
    set after {}
    foreach line [split [gds summary $out probe] \n] {
        if {![string match {111/0 *} $line]} {
            lappend after $line
        }
    }
    list $code [expr {[join $after \n] eq $before}] [regexp -line {^texts [1-9]} $before]
} -result {0 1 1}

test extblock-fewer-bodies {fewer rppd bodies than the schematic's count fails, naming both} -body {
    lassign [run $::py $::extblock $::probe_magic [file join $::work x.gds] --top probe --rppd 4] code msg
    list $code [regexp {extblock: .*3 rppd bodies in probe, where the schematic has 4 rppd} $msg] [file exists [file join $::work x.gds]]
} -result {1 1 0}

test extblock-no-rppd {a GDS with no rppd where the schematic has 11 fails} -setup {
    gds plain [file join $::work plain.gds]
} -body {
    lassign [run $::py $::extblock [file join $::work plain.gds] [file join $::work x.gds] --top mixer_core --rppd 11] code msg
    list $code [regexp {extblock: .*no rppd in mixer_core, where the schematic has 11 rppd} $msg]
} -result {1 1}

test extblock-no-rppd-expected {a GDS with no rppd and a schematic with none passes, with no EXTBlock} -setup {
    gds plain [file join $::work plain.gds]
} -body {
    set out [file join $::work plain_out.gds]
    lassign [run $::py $::extblock [file join $::work plain.gds] $out --top mixer_core --rppd 0] code msg
    list $code [expr {[gds summary $out mixer_core] eq [gds summary [file join $::work plain.gds] mixer_core]}]
} -result {0 1}

test extblock-missing-top {a top cell of another name fails, listing the top cells there} -body {
    lassign [run $::py $::extblock $::probe_magic [file join $::work x.gds] --top mixer_core --rppd 3] code msg
    list $code [regexp {extblock: .*has no cell mixer_core \(top cells: probe\)} $msg]
} -result {1 1}

test extblock-not-top {a cell of the right name placed inside another fails} -setup {
    gds nested [file join $::work nested.gds]
} -body {
    lassign [run $::py $::extblock [file join $::work nested.gds] [file join $::work x.gds] --top mixer_core --rppd 0] code msg
    list $code [regexp {extblock: mixer_core in .* is not a top cell} $msg]
} -result {1 1}

test extblock-missing-file {a missing GDS fails} -body {
    lassign [run $::py $::extblock [file join $::work none.gds] [file join $::work x.gds] --top mixer_core --rppd 1] code msg
    list $code [regexp {extblock: no GDS .*none.gds} $msg]
} -result {1 1}

test extblock-garbled {a file that is no GDS fails} -body {
    lassign [run $::py $::extblock [file join $::ex magic_clean.log] [file join $::work x.gds] --top mixer_core --rppd 1] code msg
    list $code [regexp {extblock: .* is not a readable GDS} $msg]
} -result {1 1}

test extblock-not-rppd {PolyRes with no SalBlock is no rppd: the script refuses it rather than guess} -setup {
    gds bare_polyres [file join $::work bare.gds]
} -body {
    lassign [run $::py $::extblock [file join $::work bare.gds] [file join $::work x.gds] --top mixer_core --rppd 0] code msg
    list $code [regexp {extblock: 1 PolyRes \(128/0\) shapes are not rppd bodies} $msg]
} -result {1 1}

# Magic exits 0 when its script fails: the log is what tells.
foreach {name log verdict} {
    clean          magic_clean.log          0
    script-error   magic_script_error.log   1
    missing-cell   magic_missing_cell.log   1
    drc-errors     magic_drc_errors.log     1
    cannot-write   magic_cannot_write.log   1
} {
    test extblock-log-$name "Magic's log $log: exit $verdict" -body {
        lassign [run $::py $::extblock $::probe_magic [file join $::work log.gds] --top probe --rppd 3 \
            --log [file join $::ex $log]] code msg
        list $code [expr {$code == 0 || [regexp {extblock: Magic's log .* shows \d+ error line} $msg]}]
    } -result [list $verdict 1]
}

test extblock-log-missing {a log named but missing fails} -body {
    lassign [run $::py $::extblock $::probe_magic [file join $::work x.gds] --top probe --rppd 3 --log [file join $::work none.log]] code msg
    list $code [regexp {extblock: no Magic log} $msg]
} -result {1 1}

# The picture: 800 px wide (read from the PNG's header), under 300 kB.
test layout-png-written {layout_png renders the probe 800 px wide and under 300 kB} -body {
    set png [file join $::work probe.png]
    run $::py $::extblock $::probe_magic [file join $::work probe.gds] --top probe --rppd 3
    lassign [run $::py [file join $::root tools layout_png.py] [file join $::work probe.gds] $png --top probe] code msg
    set fh [open $png rb]
    set head [read $fh 24]
    close $fh
    binary scan $head x16IuIu w h
    list $code [string range $head 1 3] $w [expr {$h > 100 && $h <= 1600}] [expr {[file size $png] < 300 * 1024}]
} -result {0 PNG 800 1 1}

test layout-png-missing {layout_png fails on a missing GDS and on a missing cell} -body {
    set a [run $::py [file join $::root tools layout_png.py] [file join $::work none.gds] [file join $::work n.png]]
    set b [run $::py [file join $::root tools layout_png.py] $::probe_magic [file join $::work n.png] --top mixer_core]
    list [lindex $a 0] [regexp {layout_png: no GDS} [lindex $a 1]] [lindex $b 0] [regexp {has no cell mixer_core} [lindex $b 1]] [file exists [file join $::work n.png]]
} -result {1 1 1 1 0}

removeDirectory layout_work
cleanupTests
