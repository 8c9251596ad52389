# Kahsep loop-gain bench of ref_cgm's regulating loop (design review C8): a command bench.
#
#   tclsh benches/ref_loop.tcl              under signoff (SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR)
#   tclsh benches/ref_loop.tcl --selftest   the loop-gain arithmetic on loops of known margins
#
# The loop: the amplifier M9-M13 drives the PMOS gate net g; g sets M3 and M4, whose drains a
# and e are the amplifier's inputs (and g sets the outputs M5-M8, loads on g). Every loop of the
# core, the beta multiplier's own included, passes through g, and in regulation g has one
# driver: the amplifier's output devices M11 and M13. The bench copies the ref_cgm subcircuit
# from the very netlist that signoff simulates ($SIGNOFF_NETLIST), moves the drains of M11 and
# M13 from g to a new net g_amp (each must be found exactly once, with its drain on g; the
# subcircuit must be found exactly once; otherwise the bench fails), and brings g and g_amp
# out as two extra ports. The deck joins them through a probe for Tian's double injection
# (Middlebrook's general form): a 0 V source Vpr from g_amp (driver side, y) to g (loop side,
# x) and a current source Ipr into g_amp. With the same operating point as the closed circuit
# (the probe carries no DC), two .ac runs give
#   Tv = -v(y) / v(x)     with Vpr at 1 V ac (Ipr 0)
#   Ti =  i_y / i_x       with Ipr at 1 A ac (Vpr 0): i_x = the current from the junction into
#                         g (through Vpr), i_y = 1 - i_x, the current into the amplifier's side
#   T  = (Tv Ti - 1) / (Tv + Ti + 2)
# the loop gain, positive at low frequency for negative feedback. Each output is loaded by its
# unit NMOS diodes (12, 6, 2, 2), en is at vdd, as in the reference bench.
#
# Prints (each "name = number"):
#   lg_db     loop gain at 10 Hz, dB
#   fc_mhz    crossover, where |T| falls through 1, MHz
#   pm_deg    phase margin, 180 + phase of T at the crossover, degrees
#   gm_db     gain margin, -|T| in dB where the phase of T falls through -180 degrees
#   iref_ua, gmr, ota_mv, istart_ua   the operating point, judged as every bench's is
#             (meas/figures.tcl, check_op): a wrong one fails the run
# Exits non-zero when ngspice fails or its log shows a failed or fallback operating point, when
# the operating point is wrong, or when a margin can't be read (no crossover, no -180 degree
# crossing up to 10 GHz, or a loop whose phase at 10 Hz is not that of negative feedback).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root meas design.tcl]
source [file join $root meas logcheck.tcl]
source [file join $root meas figures.tcl]

namespace eval ::kahsep::loop {}

# Complex numbers as {re im}.
proc ::kahsep::loop::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc ::kahsep::loop::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc ::kahsep::loop::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc ::kahsep::loop::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "loop: division by a zero complex value"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Tian's combination of the two injections: T = (Tv Ti - 1) / (Tv + Ti + 2).
proc ::kahsep::loop::tian {tv ti} {
    set num [csub [cmul $tv $ti] {1.0 0.0}]
    set den [cadd [cadd $tv $ti] {2.0 0.0}]
    return [cdiv $num $den]
}

# Margins of a loop gain sampled at rising frequencies: freqs (Hz) and values T (complex).
# Returns a dict: lg_db (|T| at the first frequency), fc_hz, pm_deg, gm_db. The phase is
# unwrapped from the first point, which must lie within 45 degrees of 0 (negative feedback).
# The crossover is the first fall of |T| through 1; the gain margin is read at the first fall
# of the phase through -180 degrees. Both are interpolated linearly in log f. An error when
# either can't be read.
proc ::kahsep::loop::margins {freqs ts} {
    set n [llength $freqs]
    if {$n < 3 || $n != [llength $ts]} {
        error "loop: [llength $freqs] frequencies and [llength $ts] values"
    }
    set mag {}
    set ph {}
    set prev ""
    foreach f $freqs t $ts {
        if {![string is double -strict $f] || [llength $t] != 2} {
            error "loop: a sample is not a frequency and a complex value: '$f' '$t'"
        }
        lassign $t re im
        if {![string is double -strict $re] || ![string is double -strict $im]} {
            error "loop: a value is not a number: '$t'"
        }
        set m [expr {hypot($re, $im)}]
        if {!($m > 0)} {
            error "loop: |T| is zero at $f Hz"
        }
        lappend mag [expr {20.0 * log10($m)}]
        set p [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$prev ne ""} {
            while {$p - $prev > 180.0} { set p [expr {$p - 360.0}] }
            while {$p - $prev < -180.0} { set p [expr {$p + 360.0}] }
        }
        lappend ph $p
        set prev $p
    }
    if {abs([lindex $ph 0]) > 45.0} {
        error "loop: the phase of T at [lindex $freqs 0] Hz is [format %.1f [lindex $ph 0]] degrees: not a negative-feedback loop"
    }
    set fc ""
    set fg ""
    for {set k 1} {$k < $n} {incr k} {
        set f0 [lindex $freqs [expr {$k - 1}]]
        set f1 [lindex $freqs $k]
        set m0 [lindex $mag [expr {$k - 1}]]
        set m1 [lindex $mag $k]
        set p0 [lindex $ph [expr {$k - 1}]]
        set p1 [lindex $ph $k]
        if {$fc eq "" && $m0 >= 0.0 && $m1 < 0.0} {
            set r [expr {$m0 / ($m0 - $m1)}]
            set fc [expr {$f0 * pow($f1 / $f0, $r)}]
            set pm [expr {180.0 + $p0 + $r * ($p1 - $p0)}]
        }
        if {$fg eq "" && $p0 > -180.0 && $p1 <= -180.0} {
            set r [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set fg [expr {$f0 * pow($f1 / $f0, $r)}]
            set gm [expr {-($m0 + $r * ($m1 - $m0))}]
        }
    }
    if {$fc eq ""} {
        error "loop: |T| does not fall through 1 between [lindex $freqs 0] and [lindex $freqs end] Hz"
    }
    if {$fg eq ""} {
        error "loop: the phase of T does not reach -180 degrees up to [lindex $freqs end] Hz: no gain margin"
    }
    return [dict create lg_db [lindex $mag 0] fc_hz $fc pm_deg $pm gm_db $gm]
}

# Read ngspice wrdata output: rows of (x y) pairs, one pair a vector; returns the list of rows,
# each the x of the first pair followed by every y.
proc ::kahsep::loop::read_wrdata {path nvec} {
    if {![file isfile $path]} {
        error "loop: ngspice wrote no $path"
    }
    set fh [open $path r]
    set rows {}
    while {[gets $fh line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != 2 * $nvec} {
            close $fh
            error "loop: $path: a row of [llength $w] columns, expected [expr {2 * $nvec}]"
        }
        set row [list [lindex $w 0]]
        for {set k 1} {$k < 2 * $nvec} {incr k 2} {
            lappend row [lindex $w $k]
        }
        foreach v $row {
            if {![string is double -strict $v]} {
                close $fh
                error "loop: $path: '$v' is not a number"
            }
        }
        lappend rows $row
    }
    close $fh
    if {[llength $rows] < 3} {
        error "loop: $path holds [llength $rows] rows"
    }
    return $rows
}

# The ref_cgm subcircuit of a netlist, with the amplifier's output drains moved to g_amp and
# g, g_amp as extra ports, renamed ref_cgm_loop. Errors unless the subcircuit and each of M11,
# M13 (drain on g) are found exactly once.
proc ::kahsep::loop::open_netlist {text} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines {^\s*\.subckt\s+ref_cgm\s}]
    if {[llength $starts] != 1} {
        error "loop: the subcircuit ref_cgm is found [llength $starts] times in the netlist, not once"
    }
    set s [lindex $starts 0]
    set e [lsearch -start $s -regexp $lines {^\s*\.ends}]
    if {$e < 0} {
        error "loop: the subcircuit ref_cgm has no .ends"
    }
    set body [lrange $lines $s $e]
    foreach dev {xm11 xm13} {
        set hits [lsearch -all -regexp -nocase $body "^\\s*${dev}\\s"]
        if {[llength $hits] != 1} {
            error "loop: the amplifier's output device $dev is found [llength $hits] times in ref_cgm, not once"
        }
        set k [lindex $hits 0]
        set w [regexp -all -inline {\S+} [lindex $body $k]]
        if {[string tolower [lindex $w 1]] ne "g"} {
            error "loop: $dev has its drain on '[lindex $w 1]', not on g: the loop can't be opened there"
        }
        lset w 1 g_amp
        lset body $k [join $w " "]
    }
    if {[llength [lsearch -all -regexp $body {\sg_amp(\s|$)}]] != 2} {
        error "loop: the net g_amp is already used in ref_cgm"
    }
    set head [regexp -all -inline {\S+} [lindex $body 0]]
    lset head 1 ref_cgm_loop
    lset body 0 "[join $head " "] g g_amp"
    return [join $body \n]
}

proc ::kahsep::loop::deck {header subckt data1 data2} {
    set loads {}
    foreach {out n} {ib_lna1 12 ib_lna2 6 ib_gm 2 ib_quad 2} {
        for {set k 1} {$k <= $n} {incr k} {
            append loads "XD[string range $out 3 end]_$k $out $out 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1\n"
        }
    }
    set m1ids [join [lmap k {1 2 3 4 5 6} {string cat "@n.xref.xm1_$k.nsg13_lv_nmos\[ids\]"}] +]
    set m1gm [join [lmap k {1 2 3 4 5 6} {string cat "@n.xref.xm1_$k.nsg13_lv_nmos\[gm\]"}] +]
    set m4ids [join [lmap k {1 2 3 4 5 6} {string cat "@n.xref.xm4_$k.nsg13_lv_pmos\[ids\]"}] +]
    return "* Kahsep ref_loop: loop gain of ref_cgm's regulating loop, Tian's double injection at g
.include $header
$subckt
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 gx gy ref_cgm_loop
$loads
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* x = g, the loop side (every PMOS gate, injector, enable switch); y = g_amp, the amplifier's output
Vpr gx gy dc 0 ac 0
Ipr 0 gy dc 0 ac 0
.control
op
let iref_ua = ($m1ids)*1e6/6
let gmr = ($m1gm)*@n.xref.xm2.nsg13_lv_nmos\[vsb\]/($m4ids)
let ota_mv = (v(xref.e)-v(xref.a))*1e3
let istart_ua = @n.xref.xm16.nsg13_lv_nmos\[ids\]*1e6
echo \"iref_ua = \$&iref_ua\"
echo \"gmr = \$&gmr\"
echo \"ota_mv = \$&ota_mv\"
echo \"istart_ua = \$&istart_ua\"
alter Vpr acmag = 1
alter Ipr acmag = 0
ac dec 40 10 10g
wrdata $data1 real(v(gx)) imag(v(gx)) real(v(gy)) imag(v(gy))
alter Vpr acmag = 0
alter Ipr acmag = 1
ac dec 40 10 10g
wrdata $data2 real(i(vpr)) imag(i(vpr))
.endc
.end
"
}

proc ::kahsep::loop::selftest {} {
    set pi [expr {acos(-1)}]
    set fails 0
    # 1. Tian's combination: a loop of gain A behind an output impedance Zo into an input
    # impedance Zi (r = Zo/Zi) gives Tv = A + r, Ti = (1 + A)/r, and T = A / (1 + r).
    foreach {a r} {{1000.0 0.0} {0.5 0.0} {-3.0 40.0} {2.0 -7.0} {0.2 0.05} {0.3 0.1}} {
        set tv [cadd $a $r]
        set ti [cdiv [cadd {1.0 0.0} $a] $r]
        set t [tian $tv $ti]
        set want [cdiv $a [cadd {1.0 0.0} $r]]
        if {hypot([lindex $t 0] - [lindex $want 0], [lindex $t 1] - [lindex $want 1]) > 1e-9 * hypot([lindex $want 0], [lindex $want 1])} {
            puts "selftest: Tian's combination gives $t for A = $a, r = $r; expected $want"
            incr fails
        }
    }
    # 2. Three real poles, A0 = 1000 at 1 kHz, 5 MHz and 50 MHz: margins against the exact
    # values found by bisection on the analytic T.
    set a0 1000.0
    set poles {1e3 5e6 5e7}
    set tf {{f} {
        upvar a0 a0 poles poles
        set re 1.0
        set im 0.0
        foreach p $poles {
            set t [::kahsep::loop::cdiv [list $re $im] [list 1.0 [expr {$f / $p}]]]
            lassign $t re im
        }
        list [expr {$a0 * $re}] [expr {$a0 * $im}]
    }}
    set freqs {}
    set ts {}
    for {set k 0} {$k <= 360} {incr k} {
        set f [expr {10.0 * pow(10.0, $k / 40.0)}]
        lappend freqs $f
        lappend ts [apply $tf $f]
    }
    set m [margins $freqs $ts]
    set lo 1e5; set hi 1e8
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set mag $a0
        foreach p $poles { set mag [expr {$mag / hypot(1.0, $mid / $p)}] }
        if {$mag > 1.0} { set lo $mid } else { set hi $mid }
    }
    set fc $lo
    set pm [expr {180.0}]
    foreach p $poles { set pm [expr {$pm - atan($fc / $p) * 180.0 / $pi}] }
    set lo 1e5; set hi 1e9
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set ph 0.0
        foreach p $poles { set ph [expr {$ph - atan($mid / $p) * 180.0 / $pi}] }
        if {$ph > -180.0} { set lo $mid } else { set hi $mid }
    }
    set mag $a0
    foreach p $poles { set mag [expr {$mag / hypot(1.0, $lo / $p)}] }
    set gm [expr {-20.0 * log10($mag)}]
    if {abs([dict get $m pm_deg] - $pm) > 0.3 || abs([dict get $m fc_hz] / $fc - 1.0) > 0.01 ||
        abs([dict get $m gm_db] - $gm) > 0.2 || abs([dict get $m lg_db] - 60.0) > 0.01} {
        puts "selftest: three-pole loop read as $m; expected pm $pm, fc $fc, gm $gm, lg 60"
        incr fails
    }
    # 3. The same loop with its sign swapped (positive feedback) must fail, and so must a
    # two-pole loop, whose phase never reaches -180 degrees (no gain margin to read).
    # (five poles, so that |T| and the phase do cross 1 and -180 degrees: only the sign check
    # can refuse it)
    set poles {1e3 5e6 5e7 1e8 2e8}
    set neg [lmap f $freqs {lmap x [apply $tf $f] {expr {-$x}}}]
    if {![catch {margins $freqs $neg}]} {
        puts "selftest: a positive-feedback loop gave margins"
        incr fails
    }
    set poles {1e3 5e6}
    set ts2 [lmap f $freqs {apply $tf $f}]
    if {![catch {margins $freqs $ts2}]} {
        puts "selftest: a two-pole loop gave a gain margin"
        incr fails
    }
    # 4. A garbled sample fails.
    if {![catch {margins {10 100 1000} {{1 0} {0.5 x} {0.1 0}}}]} {
        puts "selftest: a garbled value was accepted"
        incr fails
    }
    return $fails
}

proc fail {msg} {
    puts stderr "ref_loop: $msg"
    exit 1
}

if {[lindex $argv 0] eq "--selftest"} {
    set n [::kahsep::loop::selftest]
    if {$n > 0} {
        puts "ref_loop selftest: $n failed"
        exit 1
    }
    puts "ref_loop selftest: passed"
    exit 0
}

if {[catch {
    foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($v)]} {
            error "$v is not set: the bench runs under signoff (kind command, cell ref_cgm)"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set fh [open $::env(SIGNOFF_NETLIST) r]
    set netlist [read $fh]
    close $fh
    set sub [::kahsep::loop::open_netlist $netlist]
    set deck [::kahsep::loop::deck $::env(SIGNOFF_HEADER) $sub [file join $dir tv.txt] [file join $dir ti.txt]]
    set fh [open [file join $dir loop.sp] w]
    puts $fh $deck
    close $fh
    # the kit's ngspice start-up file (its OSDI models) beside the deck, one thread
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set ::env(PDK) ihp-sg13g2
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set fh [open $init r]
    set s [read $fh]
    close $fh
    set fh [open [file join $dir .spiceinit] w]
    puts $fh $s
    puts $fh "set num_threads=1"
    close $fh
    file delete -force [file join $dir tv.txt] [file join $dir ti.txt]
    set cwd [pwd]
    cd $dir
    set code [catch {exec ngspice -b loop.sp > loop.log 2>@1} err]
    cd $cwd
    set text [::kahsep::log::read_file [file join $dir loop.log]]
    if {$code} {
        error "ngspice failed: $err"
    }
    set bad [::kahsep::log::faults $text]
    if {[llength $bad] > 0} {
        error "the run is void: [join $bad {; }]"
    }
    set figs [::kahsep::log::figures $text]
    ::kahsep::fig::check_op $figs
    set r1 [::kahsep::loop::read_wrdata [file join $dir tv.txt] 4]
    set r2 [::kahsep::loop::read_wrdata [file join $dir ti.txt] 2]
    if {[llength $r1] != [llength $r2]} {
        error "the two .ac runs have [llength $r1] and [llength $r2] points"
    }
    set freqs {}
    set ts {}
    foreach a $r1 b $r2 {
        lassign $a f xr xi yr yi
        lassign $b f2 ir ii
        if {abs($f2 / $f - 1.0) > 1e-9} {
            error "the two .ac runs differ in frequency ($f, $f2)"
        }
        set tv [::kahsep::loop::cdiv [list [expr {-$yr}] [expr {-$yi}]] [list $xr $xi]]
        set ix [list [expr {-$ir}] [expr {-$ii}]]
        set iy [::kahsep::loop::csub {1.0 0.0} $ix]
        set ti [::kahsep::loop::cdiv $iy $ix]
        lappend freqs $f
        lappend ts [::kahsep::loop::tian $tv $ti]
    }
    set m [::kahsep::loop::margins $freqs $ts]
    foreach k {iref_ua gmr ota_mv istart_ua} {
        puts "$k = [dict get $figs $k]"
    }
    puts [format "lg_db = %.3f" [dict get $m lg_db]]
    puts [format "fc_mhz = %.4f" [expr {[dict get $m fc_hz] / 1e6}]]
    puts [format "pm_deg = %.2f" [dict get $m pm_deg]]
    puts [format "gm_db = %.2f" [dict get $m gm_db]]
} msg]} {
    fail $msg
}
