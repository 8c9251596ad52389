# Kahsep measurement code: devices picked from ngspice's operating-point listing by what they
# are, not by their names.
#
# A drawn cell's extracted netlist keeps the cell's ports and net names but renumbers its
# devices, one a gate finger (X0, X1, ...), so a bench can't name a device inside it. A deck
# instead writes, after its operating point,
#   show n : vds vgs vsb vdss l w > FILE          every OSDI device's values (PSP: vds, vdss ...)
#   print v(NET) v(NET) ... >> FILE               the voltages of the nets that classify them
# and a class of devices is every PSP device under a name prefix whose gate and drain sit on two
# given nets, whose source and bulk sit at 0 V and whose length is given: for an NMOS with its
# source at vss (0 V), vgs = v(gate), vds = v(drain), vsb = 0. Devices on one net see one
# voltage in the solution, so the match is tight (tol). The fingers found must add up to the
# class's drawn width (within 1%, what LVS allows), so a finger missed or a foreign device taken
# fails, and so does a class with no device: never a margin of nothing.

namespace eval ::kahsep::dev {
    # A device matches a net's voltage within this, V. ngspice's show prints six digits (under
    # 1 uV at these voltages); nets of one class sit 3 mV or more apart at tt.
    variable tol_v 1e-4
    # The fingers' widths add up to the drawn width within this share (LVS: sizes within 1%).
    variable tol_w 0.01
}

# Read a file that ngspice's show (one or more blocks) and print (lines "v(NET) = number")
# wrote. Returns a dict: devices, a list of dicts {name kind params} in the file's order (kind
# is the block's heading, such as PSP103VA; params maps each parameter to its text as printed,
# a number or ngspice's ????????? for a parameter the device has not), and nets, a dict of net
# voltages by name. Fails on a missing or empty file and on any line it can't place.
proc ::kahsep::dev::read_show {path} {
    if {![file isfile $path]} {
        error "devices: no such file: $path (the deck's show of the operating point)"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} {
        error "devices: empty file: $path"
    }
    set devices {}
    set nets [dict create]
    set kind ""
    set names {}
    set params {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set where "devices: [file tail $path] line $n"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*v\(([^()\s]+)\)\s*=\s*(\S+)\s*$} $line -> net value]} {
            if {![string is double -strict $value]} {
                error "$where: v($net) is not a number: '$value'"
            }
            dict set nets $net $value
            continue
        }
        if {[regexp -nocase {^\s*(error|warning)} $line]} {
            error "$where: ngspice wrote '[string trim $line]'"
        }
        # A block's heading, " PSP103VA: A simulator independent device loaded with OSDI",
        # which a row of device names must follow
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*):\s+\S} $line -> head]} {
            if {$kind ne "" && [llength $names] == 0} {
                error "$where: the block $kind before it names no device"
            }
            set devices [concat $devices [block $kind $names $params]]
            set kind $head
            set names {}
            set params {}
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set rest [lrange $words 1 end]
        if {$kind eq ""} {
            error "$where: '$line' comes before any device block"
        }
        if {$key eq "device"} {
            # a new row of devices in the same block
            set devices [concat $devices [block $kind $names $params]]
            set names $rest
            set params {}
            continue
        }
        if {[llength $names] == 0} {
            error "$where: '$line' comes before the block's device names"
        }
        if {[llength $rest] != [llength $names]} {
            error "$where: $key has [llength $rest] values for [llength $names] devices"
        }
        if {$key eq "model"} {
            continue
        }
        lappend params $key $rest
    }
    if {$kind ne "" && [llength $names] == 0} {
        error "devices: [file tail $path]: its last block, $kind, names no device"
    }
    set devices [concat $devices [block $kind $names $params]]
    return [dict create devices $devices nets $nets]
}

# The devices of one row of a show block, as read_show returns them.
proc ::kahsep::dev::block {kind names params} {
    set out {}
    set i 0
    foreach name $names {
        set p [dict create]
        foreach {key values} $params {
            dict set p $key [lindex $values $i]
        }
        lappend out [dict create name $name kind $kind params $p]
        incr i
    }
    return $out
}

# A number that a device's parameter must hold; an error names the device otherwise.
proc ::kahsep::dev::param {dev key} {
    set p [dict get $dev params]
    if {![dict exists $p $key]} {
        error "devices: [dict get $dev name] has no $key in the listing"
    }
    set v [dict get $p $key]
    if {![string is double -strict $v]} {
        error "devices: [dict get $dev name]: $key is '$v', not a number"
    }
    return $v
}

# A net's voltage from the listing's print lines; nets maps a class's net (cs) to the name that
# the deck printed (xmix.xcore.cs).
proc ::kahsep::dev::net_v {listing nets net} {
    if {![dict exists $nets $net]} {
        error "devices: net $net has no printed name"
    }
    set name [dict get $nets $net]
    set printed [dict get $listing nets]
    if {![dict exists $printed $name]} {
        error "devices: the listing holds no v($name)"
    }
    return [dict get $printed $name]
}

# Pick each class's devices and their least Vds - Vdsat.
#   listing  what read_show returned
#   prefix   the device names' start, the instance path of the cell (n.xmix.xcore.)
#   nets     a dict from each class's nets to their printed names
#   classes  a list of {name gate drain w l}: the class's gate and drain nets, its drawn width
#            (all its fingers together) and length, m
# Every PSP device under the prefix is read (each of its values must be a number); it joins each class whose signature it has (vgs
# within tol_v of v(gate), vds of v(drain), vsb of 0, length within 1%). Returns a dict by class
# name of dicts {n w margin worst}: how many devices, their width together (m), the least
# vds - vdss (V) and the device that has it. Errors: no PSP device under the prefix, a device
# whose values are not numbers, a class with no device, or widths that don't add up: under the
# class's own less 1%, or over those of all the classes whose nets sit at its voltages
# (within tol_v) plus 1%. Such classes share their devices, which then stand at one Vds and one
# Vgs, so each class's margin is still its own devices'.
proc ::kahsep::dev::pick {listing prefix nets classes} {
    variable tol_v
    variable tol_w
    set mos {}
    foreach dev [dict get $listing devices] {
        if {[string match -nocase "PSP*" [dict get $dev kind]] && [string first $prefix [dict get $dev name]] == 0} {
            # every value that the match reads must be a number, on every device of the cell
            foreach key {vds vgs vsb vdss l w} {
                param $dev $key
            }
            lappend mos $dev
        }
    }
    if {[llength $mos] == 0} {
        error "devices: no PSP device under $prefix in the listing"
    }
    # each class's signature
    foreach c $classes {
        lassign $c name gate drain w l
        if {!($w > 0) || !($l > 0)} {
            error "devices: class $name has width $w and length $l"
        }
        set sig($name) [list [net_v $listing $nets $gate] [net_v $listing $nets $drain] $l]
    }
    set out [dict create]
    foreach c $classes {
        lassign $c name gate drain w l
        lassign $sig($name) vg vd
        set found 0
        set wsum 0.0
        set margin ""
        set worst ""
        foreach dev $mos {
            set dvgs [param $dev vgs]
            set dvds [param $dev vds]
            set dvsb [param $dev vsb]
            set dl [param $dev l]
            if {abs($dvgs - $vg) > $tol_v || abs($dvds - $vd) > $tol_v || abs($dvsb) > $tol_v} {
                continue
            }
            if {abs($dl / $l - 1.0) > $tol_w} {
                continue
            }
            set m [expr {$dvds - [param $dev vdss]}]
            incr found
            set wsum [expr {$wsum + [param $dev w]}]
            if {$margin eq "" || $m < $margin} {
                set margin $m
                set worst [dict get $dev name]
            }
        }
        set what "class $name (gate $gate at $vg V, drain $drain at $vd V, source at 0 V, L [expr {$l * 1e6}] um)"
        if {$found == 0} {
            error "devices: no device under $prefix in $what"
        }
        # the widths of every class that shares this one's voltages
        set wmax 0.0
        foreach c2 $classes {
            lassign $c2 name2 - - w2 l2
            lassign $sig($name2) vg2 vd2
            if {abs($vg2 - $vg) <= $tol_v && abs($vd2 - $vd) <= $tol_v && abs($l2 / $l - 1.0) <= $tol_w} {
                set wmax [expr {$wmax + $w2}]
            }
        }
        if {$wsum < (1.0 - $tol_w) * $w || $wsum > (1.0 + $tol_w) * $wmax} {
            error [format "devices: %s: %d devices of %.6g um together, drawn %.6g um" $what $found [expr {$wsum * 1e6}] [expr {$w * 1e6}]]
        }
        dict set out $name [dict create n $found w $wsum margin $margin worst $worst]
    }
    return $out
}
