# Devices picked from ngspice's operating-point listing by their nets (meas/devices.tcl), and
# the mixer's table of sink classes held to its schematic.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A listing as ngspice's show writes it: three devices a block under the kind's heading, names
# cut to 21 characters, then the print lines. devs: {name vds vgs vsb vdss l w}; a value may be
# any text (a garbled one). nets: {name value ...}.
proc write_show {path devs nets {kind PSP103VA}} {
    set fh [open $path w]
    set keys {vds vgs vsb vdss l w}
    for {set i 0} {$i < [llength $devs]} {incr i 3} {
        set row [lrange $devs $i [expr {$i + 2}]]
        puts $fh " $kind: A simulator independent device loaded with OSDI"
        set line [format %11s device]
        set mline [format %11s model]
        foreach d $row {
            append line [format " %21s" [string range [lindex $d 0] 0 20]]
            append mline [format " %21s" [string range "x:sg13g2_lv_nmos_psp" 0 20]]
        }
        puts $fh $line
        puts $fh $mline
        set k 1
        foreach key $keys {
            set line [format %11s $key]
            foreach d $row {
                append line [format " %21s" [lindex $d $k]]
            }
            puts $fh $line
            incr k
        }
        puts $fh ""
    }
    foreach {name value} $nets {
        puts $fh "v($name) = $value"
    }
    close $fh
}

# The mixer's nets at tt (from the schematic's run) and its classes, as the post uses them.
set nets_tt {
    xmix.xcore.gsh 2.6295263002e-01 xmix.xcore.gl 2.6296383044e-01 xmix.xcore.gt 3.3648145092e-01
    xmix.xcore.cs 1.9656849736e-01 xmix.xcore.cr 1.9358395390e-01 xmix.xcore.tq 2.5214961546e-01
    xmix.tail 2.3833678780e-01
}
proc pick {path} {
    ::kahsep::dev::pick [::kahsep::dev::read_show $path] $::kahsep::bench::core_prefix \
        $::kahsep::bench::core_nets $::kahsep::bench::core_sinks
}
proc mv {found class} {
    format %.3f [expr {[dict get $found $class margin] * 1e3}]
}
proc um {found class} {
    format %.6g [expr {[dict get $found $class w] * 1e6}]
}

# An extracted core as the layout gives it: every device renumbered X0, X1, ..., MGS as 51
# fingers of 100 um, MT as 42 of 24 um, the replicas and diodes as fingers too. Each finger's
# Vdsat is the class's own but for one finger a class, which is given a known lower margin.
# extra: more devices; skip: class names left out.
proc extracted_devs {{extra {}} {skip {}}} {
    set devs {}
    set k 0
    # class  gate drain  fingers  finger width  vds  vdss  (worst finger index, its vdss)
    foreach {cls vg vd n w vds vdss wi wvdss} {
        MGS 0.26295263 0.196568 51 100e-6 0.196568 0.121079 17 0.131079
        MGR 0.26296383 0.193584 2  100e-6 0.193584 0.121082 1  0.122082
        MT  0.33648145 0.238337 42 24e-6  0.238337 0.147066 40 0.187066
        MTQ 0.33648145 0.25215  2  24e-6  0.25215  0.147066 0  0.157066
        DG  0.26296383 0.262964 1  4e-6   0.262964 0.121082 0  0.121082
        DQ  0.33648145 0.336481 1  4e-6   0.336481 0.147066 0  0.147066
    } {
        if {$cls in $skip} {
            continue
        }
        for {set i 0} {$i < $n} {incr i} {
            set s [expr {$i == $wi ? $wvdss : $vdss}]
            lappend devs [list n.xmix.xcore.x$k.nsg13_lv_nmos $vds $vg 0 $s 1e-06 $w]
            incr k
        }
        # a foreign device of another length between each class, as the layout interleaves them
        lappend devs [list n.xmix.xcore.x$k.nsg13_lv_nmos 0.839587 0.45 0.2 0.138908 1.3e-07 2e-05]
        incr k
    }
    return [concat $devs $extra]
}

test devices-schematic {the schematic's own listing at tt: each class's devices, width and least margin} -body {
    set f [pick [file join $::cases devices mixer_tt_schematic.txt]]
    list [dict get $f MGS n] [um $f MGS] [mv $f MGS] [dict get $f MGR n] [um $f MGR] [mv $f MGR] \
        [dict get $f MT n] [um $f MT] [mv $f MT] [dict get $f MTQ n] [um $f MTQ] [mv $f MTQ]
} -result {1 5100 75.489 2 200 72.502 1 1008 91.271 2 48 105.084}

test devices-extracted {renumbered fingers: each class found by its nets, the worst finger's margin} -setup {
    set dir [makeDirectory devices_dx]
    write_show [file join $dir op.txt] [extracted_devs] $nets_tt
} -body {
    set f [pick [file join $dir op.txt]]
    list [dict get $f MGS n] [um $f MGS] [mv $f MGS] [dict get $f MGS worst] \
        [dict get $f MGR n] [mv $f MGR] [dict get $f MT n] [um $f MT] [mv $f MT] [mv $f MTQ]
} -cleanup {
    removeDirectory devices_dx
} -result {51 5100 65.489 n.xmix.xcore.x17.nsg1 2 71.502 42 1008 51.271 95.084}

test devices-order {the least margin whichever order the fingers come in} -setup {
    set dir [makeDirectory devices_dord]
    set devs [extracted_devs]
    write_show [file join $dir fwd.txt] $devs $nets_tt
    write_show [file join $dir rev.txt] [lreverse $devs] $nets_tt
} -body {
    set a [pick [file join $dir fwd.txt]]
    set b [pick [file join $dir rev.txt]]
    list [mv $a MGS] [mv $b MGS] [mv $a MT] [mv $b MT] [mv $a MGR] [mv $b MGR]
} -cleanup {
    removeDirectory devices_dord
} -result {65.489 65.489 51.271 51.271 71.502 71.502}

test devices-no-class {a class with no device fails} -setup {
    set dir [makeDirectory devices_dnc]
    write_show [file join $dir op.txt] [extracted_devs {} MT] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dnc
} -returnCodes error -match glob -result {devices: no device under n.xmix.xcore. in class MT *}

test devices-finger-missing {a sink with a finger missing fails on its width} -setup {
    set dir [makeDirectory devices_dfm]
    set devs [extracted_devs]
    # drop the third MGS finger
    write_show [file join $dir op.txt] [lreplace $devs 2 2] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dfm
} -returnCodes error -match glob -result {devices: class MGS *50 devices of 5000 um together, drawn 5100 um}

test devices-foreign {a foreign device on a sink's nets fails on its width} -setup {
    set dir [makeDirectory devices_dfo]
    write_show [file join $dir op.txt] \
        [extracted_devs [list [list n.xmix.xcore.x999.nsg13_lv_nmos 0.25215 0.33648145 0 0.147066 1e-06 8e-06]]] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dfo
} -returnCodes error -match glob -result {devices: class MTQ *3 devices of 56 um together, drawn 48 um}

test devices-other-cell {a device outside the cell on the same voltages is not taken} -setup {
    set dir [makeDirectory devices_doc]
    write_show [file join $dir op.txt] \
        [extracted_devs [list [list n.xref.xm9.nsg13_lv_nmos 0.196568 0.26295263 0 0.19 1e-06 1e-04]]] $nets_tt
} -body {
    set f [pick [file join $dir op.txt]]
    list [dict get $f MGS n] [mv $f MGS]
} -cleanup {
    removeDirectory devices_doc
} -result {51 65.489}

test devices-not-at-vss {a device on a sink's drain and gate voltages whose source is not at vss is not taken} -setup {
    set dir [makeDirectory devices_dvs]
    write_show [file join $dir op.txt] \
        [extracted_devs [list [list n.xmix.xcore.x999.nsg13_lv_nmos 0.196568 0.26295263 0.05 0.19 1e-06 1e-04]]] $nets_tt
} -body {
    set f [pick [file join $dir op.txt]]
    list [dict get $f MGS n] [mv $f MGS]
} -cleanup {
    removeDirectory devices_dvs
} -result {51 65.489}

test devices-length {sink fingers of another length are not the sink's: the class is empty} -setup {
    set dir [makeDirectory devices_dln]
    set devs {}
    foreach d [extracted_devs] {
        if {[lindex $d 1] == 0.238337} {
            set d [lreplace $d 5 5 1.3e-07]
        }
        lappend devs $d
    }
    write_show [file join $dir op.txt] $devs $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dln
} -returnCodes error -match glob -result {devices: no device under n.xmix.xcore. in class MT *}

test devices-shared-voltages {two classes whose drains sit at one voltage share their devices, and their widths add up} -setup {
    set dir [makeDirectory devices_dsh]
    set nets [string map {1.9358395390e-01 1.9656849736e-01} $nets_tt]
    set devs {}
    foreach d [extracted_devs] {
        if {[lindex $d 1] == 0.193584} {
            set d [lreplace $d 1 1 0.196568]
        }
        lappend devs $d
    }
    write_show [file join $dir op.txt] $devs $nets
} -body {
    set f [pick [file join $dir op.txt]]
    list [dict get $f MGS n] [um $f MGS] [mv $f MGS] [dict get $f MGR n] [mv $f MGR]
} -cleanup {
    removeDirectory devices_dsh
} -result {53 5300 65.489 53 65.489}

test devices-garbled-value {a value that is not a number fails, naming the device} -setup {
    set dir [makeDirectory devices_dgv]
    set devs [extracted_devs]
    write_show [file join $dir op.txt] [lreplace $devs 0 0 [lreplace [lindex $devs 0] 4 4 0.12x079]] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dgv
} -returnCodes error -result {devices: n.xmix.xcore.x0.nsg13: vdss is '0.12x079', not a number}

test devices-unknown-param {a PSP device without the parameter (ngspice's ?????????) fails} -setup {
    set dir [makeDirectory devices_dup]
    set devs [extracted_devs]
    write_show [file join $dir op.txt] [lreplace $devs 5 5 [lreplace [lindex $devs 5] 1 1 ?????????]] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dup
} -returnCodes error -result {devices: n.xmix.xcore.x5.nsg13: vds is '?????????', not a number}

test devices-short-row {a row with fewer values than devices fails} -setup {
    set dir [makeDirectory devices_dsr]
    write_show [file join $dir op.txt] [extracted_devs] $nets_tt
    set fh [open [file join $dir op.txt] r]
    set text [read $fh]
    close $fh
    # cut the last value off the first vdss row
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^\s+vdss }]
    set lines [lreplace $lines $i $i [regsub {\s+\S+$} [lindex $lines $i] ""]]
    set fh [open [file join $dir op.txt] w]
    puts -nonewline $fh [join $lines \n]
    close $fh
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dsr
} -returnCodes error -match glob -result {devices: op.txt line 7: vdss has 2 values for 3 devices}

test devices-stray-line {a line that is neither a block nor a net voltage fails} -setup {
    set dir [makeDirectory devices_dst]
    set fh [open [file join $dir op.txt] w]
    puts $fh "Error: no such device"
    close $fh
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dst
} -returnCodes error -result {devices: op.txt line 1: ngspice wrote 'Error: no such device'}

test devices-heading-alone {a block heading with no device row after it fails} -setup {
    set dir [makeDirectory devices_dha]
    set fh [open [file join $dir op.txt] w]
    puts $fh " PSP103VA: A simulator independent device loaded with OSDI"
    puts $fh ""
    puts $fh "v(xmix.tail) = 0.24"
    close $fh
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dha
} -returnCodes error -result {devices: op.txt: its last block, PSP103VA, names no device}

test devices-net-missing {a class whose net voltage was not printed fails} -setup {
    set dir [makeDirectory devices_dnm]
    set nets $nets_tt
    dict unset nets xmix.tail
    write_show [file join $dir op.txt] [extracted_devs] $nets
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dnm
} -returnCodes error -result {devices: the listing holds no v(xmix.tail)}

test devices-none {a listing with no PSP device under the cell fails} -setup {
    set dir [makeDirectory devices_dno]
    write_show [file join $dir op.txt] [list [list n.xref.xm1.nsg13_lv_nmos 0.2 0.3 0 0.1 1e-6 4e-6]] $nets_tt
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dno
} -returnCodes error -result {devices: no PSP device under n.xmix.xcore. in the listing}

test devices-other-kind {devices of another kind (the resistors' r3_cmc) are not read as transistors} -setup {
    set dir [makeDirectory devices_dok]
    write_show [file join $dir op.txt] [list [list n.xmix.xcore.x0.nr1 0.196568 0.26295263 0 0.1 1e-06 5.1e-3]] $nets_tt r3_cmc
} -body {
    pick [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dok
} -returnCodes error -result {devices: no PSP device under n.xmix.xcore. in the listing}

test devices-no-file {a missing listing fails} -body {
    ::kahsep::dev::read_show [file join $::cases devices no_such_listing.txt]
} -returnCodes error -match glob -result {devices: no such file: *}

test devices-empty-file {an empty listing fails} -setup {
    set dir [makeDirectory devices_dem]
    close [open [file join $dir op.txt] w]
} -body {
    ::kahsep::dev::read_show [file join $dir op.txt]
} -cleanup {
    removeDirectory devices_dem
} -returnCodes error -match glob -result {devices: empty file: *}

# The class table of the mixer's post against xschem/mixer_core.sch: each class is every
# sg13_lv_nmos whose gate and drain labels are the class's nets, with its source on vss, of
# the class's length and of the class's width all together; and the table holds every NMOS of
# L 1 um with its source on vss. Pins of the kit's symbol sit at (-20, 0) gate, (20, -30) drain,
# (20, 30) source from the symbol's origin (unrotated, as every device of this schematic).
proc sch_nmos {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set labels [dict create]
    foreach {- x y lab} [regexp -all -inline {C \{lab_pin\.sym\} (-?\d+) (-?\d+) 0 0 \{name=\S+ lab=(\S+)\}} $text] {
        dict set labels "$x,$y" $lab
    }
    set out {}
    foreach {- x y attrs} [regexp -all -inline {C \{sg13g2_pr/sg13_lv_nmos\.sym\} (-?\d+) (-?\d+) 0 0 \{([^\}]*)\}} $text] {
        regexp {name=(\S+)} $attrs -> name
        regexp {\yw=(\S+)u} $attrs -> w
        regexp {\yl=(\S+)u} $attrs -> l
        set g [dict get $labels "[expr {$x - 20}],$y"]
        set d [dict get $labels "[expr {$x + 20}],[expr {$y - 30}]"]
        set s [dict get $labels "[expr {$x + 20}],[expr {$y + 30}]"]
        lappend out [list $name $g $d $s [expr {$w * 1e-6}] [expr {$l * 1e-6}]]
    }
    if {[llength $out] < 20} {
        error "sch_nmos: only [llength $out] NMOS devices read from $path"
    }
    return $out
}

test mixer-classes-schematic {the post's sink classes are the schematic's devices: nets, length, width, none left out} -body {
    set devs [sch_nmos [file join $::root xschem mixer_core.sch]]
    set bad {}
    foreach c $::kahsep::bench::core_sinks {
        lassign $c cls gate drain w l
        set wsum 0.0
        set names {}
        foreach d $devs {
            lassign $d name g dr s dw dl
            if {$g eq $gate && $dr eq $drain && $s eq "vss"} {
                if {abs($dl / $l - 1.0) > 1e-6} {
                    lappend bad "$name of class $cls is [expr {$dl * 1e6}] um long"
                }
                set wsum [expr {$wsum + $dw}]
                lappend names $name
            }
        }
        if {abs($wsum / $w - 1.0) > 1e-6} {
            lappend bad "class $cls: the schematic's $names are [expr {$wsum * 1e6}] um wide, the table says [expr {$w * 1e6}]"
        }
    }
    # every L 1 um NMOS with its source on vss is in a class
    foreach d $devs {
        lassign $d name g dr s dw dl
        if {$s ne "vss" || abs($dl - 1e-6) > 1e-12} {
            continue
        }
        set in 0
        foreach c $::kahsep::bench::core_sinks {
            if {[lindex $c 1] eq $g && [lindex $c 2] eq $dr} {
                set in 1
            }
        }
        if {!$in} {
            lappend bad "$name (gate $g, drain $dr) is in no class"
        }
    }
    set bad
} -result {}

cleanupTests
