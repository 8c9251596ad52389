# Writes small GDSII files for tests/datasheet.test (not committed: the test makes them in its
# temporary directory). One structure named by the caller; shapes as a list of
#   {boundary LAYER {x y x y ...}}   a closed polygon (the first point repeated at the end)
#   {path LAYER WIDTH TYPE {x y ...}}
#   {text LAYER X Y STRING}
#   {sref CELL X Y}                  a reference to another cell
# in database units of 1 nm (user unit 1 um). truncate N drops the file's last N bytes.

namespace eval ::dsgds {}

proc ::dsgds::real8 {v} {
    if {$v == 0} {
        return [binary format W 0]
    }
    set sign 0
    if {$v < 0} {
        set sign 1
        set v [expr {-$v}]
    }
    set e 0
    while {$v >= 1.0} {
        set v [expr {$v / 16.0}]
        incr e
    }
    while {$v < 0.0625} {
        set v [expr {$v * 16.0}]
        incr e -1
    }
    set mant [expr {wide(round($v * pow(2, 56)))}]
    set w [expr {(wide($sign) << 63) | (wide($e + 64) << 56) | $mant}]
    return [binary format W $w]
}

proc ::dsgds::rec {type dtype body} {
    return [binary format SSu [expr {4 + [string length $body]}] [expr {($type << 8) | $dtype}]]$body
}

proc ::dsgds::str {s} {
    if {[string length $s] % 2} {
        append s \0
    }
    return $s
}

proc ::dsgds::write {path cell shapes {truncate 0}} {
    set d ""
    append d [rec 0x00 0x02 [binary format S 600]]
    append d [rec 0x01 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append d [rec 0x02 0x06 [str TESTLIB]]
    append d [rec 0x03 0x05 "[real8 1e-3][real8 1e-9]"]
    append d [rec 0x05 0x02 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append d [rec 0x06 0x06 [str $cell]]
    foreach s $shapes {
        switch -- [lindex $s 0] {
            boundary {
                lassign $s - layer xy
                append d [rec 0x08 0x00 ""] [rec 0x0D 0x02 [binary format S $layer]] \
                    [rec 0x0E 0x02 [binary format S 0]] [rec 0x10 0x03 [binary format I* $xy]] [rec 0x11 0x00 ""]
            }
            path {
                lassign $s - layer width type xy
                append d [rec 0x09 0x00 ""] [rec 0x0D 0x02 [binary format S $layer]] \
                    [rec 0x0E 0x02 [binary format S 0]] [rec 0x21 0x02 [binary format S $type]] \
                    [rec 0x0F 0x03 [binary format I $width]] [rec 0x10 0x03 [binary format I* $xy]] [rec 0x11 0x00 ""]
            }
            text {
                lassign $s - layer x y string
                append d [rec 0x0C 0x00 ""] [rec 0x0D 0x02 [binary format S $layer]] \
                    [rec 0x16 0x02 [binary format S 0]] [rec 0x10 0x03 [binary format I2 [list $x $y]]] \
                    [rec 0x19 0x06 [str $string]] [rec 0x11 0x00 ""]
            }
            sref {
                lassign $s - name x y
                append d [rec 0x0A 0x00 ""] [rec 0x12 0x06 [str $name]] \
                    [rec 0x10 0x03 [binary format I2 [list $x $y]]] [rec 0x11 0x00 ""]
            }
            default {
                error "dsgds: unknown shape [lindex $s 0]"
            }
        }
    }
    append d [rec 0x07 0x00 ""]
    append d [rec 0x04 0x00 ""]
    if {$truncate > 0} {
        set d [string range $d 0 end-$truncate]
    }
    set fh [open $path wb]
    puts -nonewline $fh $d
    close $fh
}

# The mini project's drawn core: a 20 x 10 um box at (-2, -1) um, a 2 um wide flush path from
# (0, 12) to (6, 12) um (its top edge at 13 um), and a label far outside (labels take no area):
# bounding box -2, -1 to 18, 13 um, 20 x 14 um, 280 um^2.
proc ::dsgds::mini_core {path} {
    write $path mini_core {
        {boundary 8 {-2000 -1000 18000 -1000 18000 9000 -2000 9000 -2000 -1000}}
        {path 10 2000 0 {0 12000 6000 12000}}
        {text 8 500000 500000 far}
    }
}
