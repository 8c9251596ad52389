# Kahsep mixer core (cell mixer_core): the transconductor, the quad and their local bias, drawn
# with the kit's Magic device generators (Kahsep architecture, "Layout of the core").
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/mixer_core.tcl
# from the project's root writes build/layout/mixer_core.mag, its device cells, and Magic's GDS
# build/layout/mixer_core_magic.gds (`make layout` then adds EXTBlock over the rppd).
#
# Floorplan (um, y up), every device in one orientation, gate contacts on top:
#   y   0..  bottom rail: vdd (n-tap) under the PMOS row, ports ib_gm ib_quad en
#   row A    PMOS: the quad bias's mirror MPD/MPO, the en inverter's MIP3, the start-up's pull-up
#   row B    NMOS bias: replicas' cascodes and diodes, the bias generator, the en pull-down; the
#            start-up's three NMOS beside it, at the left end of row C
#   row C    rppd array: RGF, R1Q, RNF, R1 as 41 to 48 um segments in series
#   row D    the sinks: MGS (three 17-finger units between substrate ties, replicas MGR0 and
#            MGR1 at its two ends), the quad tail MT (replicas MTQ0 and MTQ1 at its ends)
#   row E    the gm pair (A B B A A B B A with dummies) over MGS; the cross-quad over MT
#   top      IF loads RL1/RL2 to the vdd rail; ports dp dn sp sn tail on the top edge (T2 sits
#            above the core), gp gn vb_gm on the left, lo_p lo_n if_p if_n on the right
# Wiring: device sources on Metal1 under each device, drains on Metal2 over it, gates on the
# Metal1 bar on top, led out on the left; nets run on Metal3 tracks in the channels between rows
# and on Metal4 across rows; the cap_cmim sit on Metal5/TopMetal1 over the sinks.

units microns
snap internal
# T2's tuning caps, um a side (cap_cmim): what the extracted wiring leaves to tune the primary
# (dp-dn) and the secondary (sp-sn) to 3.5 GHz (docs/notes/layout-t2-retune.md)
set cp 10.4
set cs 4.5
drc off
set outdir build/layout
file mkdir $outdir
cd $outdir
cellname create mixer_core_cells
load mixer_core_cells

# ---- painting ---------------------------------------------------------------------------------
proc P {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# horizontal and vertical wires, centred on y or x
proc H {layer y x1 x2 {w 0.3}} { P $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc V {layer x y1 y2 {w 0.3}} { P $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
# one via between metal n and n+1 at (x, y): a 0.19 um cut in 0.4 um landings on both
proc via {n x y} {
    set lo [lindex {- m1 m2 m3 m4} $n]
    set hi [lindex {- m2 m3 m4 m5} $n]
    P $lo [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    P $hi [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    P via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
# vias from metal a up to metal b at one point
proc stack {a b x y} { for {set n $a} {$n < $b} {incr n} { via $n $x $y } }
# TopVia1 from Metal5 to TopMetal1: 1.0 um via area in 1.64 um landings (TV1, TM1.a)
proc tv {x y} {
    P m5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    P m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    P via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
}
# a port label on metal in the top cell
set portn 0
proc pin {name layer x y} {
    global portn
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr portn]
}
# substrate tie (p+ tap) and n-well tie strips over a box: contact, implant 0.07 around, Metal1
proc ptap {x1 y1 x2 y2} {
    P psd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    P m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    P psc $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
    P nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    P m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    P nsc $x1 $y1 $x2 $y2
}

# ---- devices ----------------------------------------------------------------------------------
# A MOS from the kit's generator, its centre at (x, y): gate contacts on top only (topc), Via1
# on the drains only, no guard ring (the rows share substrate ties). Around it this proc draws
# the device's own buses: the sources joined on Metal1 under it (S bus), the drains on Metal2
# over the gate bar (D bus), the gate bar led out to a pad on the left (or right) of the first
# strip. Geometry from the generator: strips at (i - nf/2)*(l + 0.38) from the centre, drains
# at even i; Metal1 strips from -w/2-0.025 to w/2-0.165, Metal2 on drains from -w/2-0.065 to
# w/2-0.125, the gate bar from w/2+0.045 to w/2+0.205 (w >= 0.5 um).
set dev {}
proc mos {name type w l nf x y {gside l}} {
    global dev
    box values 0 0 0 0
    set c [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $nf m 1 guard 0 \
               conn_gates 1 viagate 0 doports 0 topc 1 botc 0 viasrc 0 viadrn 100]
    load mixer_core_cells
    box values 0 0 0 0
    getcell $c child 0 0 parent $x $y
    identify $name
    set p [expr {$l + 0.38}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x + ($i - $nf/2.0)*$p}] }
    set x0 [lindex $xs 0]; set xn [lindex $xs end]
    set ygate [expr {$y + $w/2.0 + 0.125}]
    set yd [expr {$y + $w/2.0 + 0.55}]
    set ys [expr {$y - $w/2.0 - 0.45}]
    set dl {}; set sl {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xi [lindex $xs $i]
        if {$i % 2 == 0} {
            V m2 $xi [expr {$y + $w/2.0 - 0.125}] [expr {$yd + 0.15}] 0.2
            lappend dl $xi
        } else {
            V m1 $xi [expr {$ys - 0.15}] [expr {$y - $w/2.0 - 0.025}] 0.26
            lappend sl $xi
        }
    }
    H m2 $yd [expr {[lindex $dl 0] - 0.15}] [expr {[lindex $dl end] + 0.15}]
    H m1 $ys [expr {[lindex $sl 0] - 0.15}] [expr {[lindex $sl end] + 0.15}]
    if {$gside eq "l"} {
        set gx [expr {$x0 - 0.75}]
        H m1 $ygate $gx $x0 0.16
    } else {
        set gx [expr {$xn + 0.75}]
        H m1 $ygate $xn $gx 0.16
    }
    P m1 [expr {$gx - 0.2}] [expr {$ygate - 0.2}] [expr {$gx + 0.2}] [expr {$ygate + 0.2}]
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf g [list $gx $ygate] \
        d [list [expr {[lindex $dl 0] - 0.15}] [expr {[lindex $dl end] + 0.15}] $yd] \
        s [list [expr {[lindex $sl 0] - 0.15}] [expr {[lindex $sl end] + 0.15}] $ys] \
        left [expr {$x0 - 0.15}] right [expr {$xn + 0.15}] \
        top [expr {$yd + 0.15}] bottom [expr {$ys - 0.15}] dx $dl sx $sl]
    return [dict get $dev $name]
}
proc D {name key} { global dev; return [dict get $dev $name $key] }
# terminal points: gate pad, a point on the D bus, a point on the S bus (x given or the middle)
proc gpt {name} { return [D $name g] }
proc dpt {name {x ""}} {
    lassign [D $name d] a b y
    if {$x eq ""} {set x [expr {($a + $b)/2.0}]}
    return [list $x $y]
}
proc spt {name {x ""}} {
    lassign [D $name s] a b y
    if {$x eq ""} {set x [expr {($a + $b)/2.0}]}
    return [list $x $y]
}

# An rppd from the generator (no guard ring; 'bar 0' and 'vias 0' as the kit's rules want), its
# centre at (x, y), vertical. Heads' Metal1 at +-(l/2 + 0.2 .. 0.36); this proc adds 0.4 um of
# Metal1 beyond each head for a Via1 landing. Returns the two landing points (top, bottom).
proc res {name w l x y} {
    global dev
    box values 0 0 0 0
    set c [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 vias 0 guard 0 doports 0]
    load mixer_core_cells
    box values 0 0 0 0
    getcell $c child 0 0 parent $x $y
    identify $name
    set hw [expr {max($w/2.0 - 0.02, 0.2)}]
    set t [expr {$y + $l/2.0 + 0.2}]
    set b [expr {$y - $l/2.0 - 0.2}]
    P m1 [expr {$x - $hw}] $t [expr {$x + $hw}] [expr {$t + 0.6}]
    P m1 [expr {$x - $hw}] [expr {$b - 0.6}] [expr {$x + $hw}] $b
    dict set dev $name [dict create t [list $x [expr {$t + 0.4}]] b [list $x [expr {$b - 0.4}]]]
    return [dict get $dev $name]
}
# a resistor of n equal segments in series, columns at pitch 1.4 um from x, centred on y;
# returns the first segment's bottom and the last one's far end
proc resn {name w ltot n x y} {
    set ls [expr {round($ltot/$n/0.005)*0.005}]
    for {set i 0} {$i < $n} {incr i} {
        set r [res ${name}_$i $w $ls [expr {$x + 1.4*$i}] $y]
        if {$i > 0} {
            # join to the previous segment: tops on odd joints, bottoms on even ones
            set k [expr {$i % 2 ? "t" : "b"}]
            lassign [dict get $prev $k] xa ya
            lassign [dict get $r $k] xb yb
            H m1 $ya [expr {$xa - 0.2}] [expr {$xb + 0.2}] 0.4
        }
        set prev $r
    }
    set first [dict get [res_get ${name}_0] b]
    set last [dict get $prev [expr {$n % 2 ? "t" : "b"}]]
    return [list $first $last]
}
proc res_get {name} { global dev; return [dict get $dev $name] }

# A cap_cmim from the generator, centred at (x, y), square of side s: Metal5 bottom plate
# s/2 + 0.6 around, TopMetal1 top plate s/2 - 0.2 around.
proc cap {name s x y} {
    box values 0 0 0 0
    set c [magic::gencell_makecell sg13g2::cap_cmim w $s l $s nx 1 ny 1 doports 0]
    load mixer_core_cells
    box values 0 0 0 0
    getcell $c child 0 0 parent $x $y
    identify $name
}

# A row of MOS placed left to right from x with their source buses at one height ys: each
# device takes its gate pad (1 um) on its left, then its strips, then 'gap' to the next.
# items: {name type w l nf} ...; returns the x where the row ends.
proc row {x ys gap items} {
    foreach it $items {
        lassign $it name type w l nf
        set p [expr {$l + 0.38}]
        set half [expr {$nf*$p/2.0}]
        set cx [expr {round(($x + 1.15 + $half)/0.005)*0.005}]
        set cy [expr {round(($ys + $w/2.0 + 0.45)/0.005)*0.005}]
        mos $name $type $w $l $nf $cx $cy
        set x [expr {$cx + $half + 0.15 + $gap}]
    }
    return $x
}

# ==== placement ===================================================================================

# ---- row A: PMOS in one n-well, sources (vdd) at y 8 ----
# MPD (diode) and MPO (output to vbg): the quad bias's 1:1 mirror, 160/2 um each as 8 fingers of
# 20 um, side by side in one orientation; MIP3 the en inverter's pull-up, MSP the start-up's
# pull-up of su.
row 6.0 8.0 0.6 {
    {MPD pmos 20 2 8} {MPO pmos 20 2 8} {MIP3 pmos 0.5 0.13 1} {MSP pmos 0.5 8 1}
}
P nwell 5.0 4.6 61.0 31.4
# n-well ties along the well's bottom and top (LU.a: every p+ within 20 um of one)
ntap 6.0 5.6 60.0 5.9
ntap 6.0 30.3 60.0 30.6
# the PMOS sources and the bottom tie are one vdd plate of Metal1
P m1 6.0 5.55 60.1 8.15

# ---- row B: NMOS bias, sources at y 40 ----
# MIN3/MOQ: en inverter pull-down and the vbg pull-down; MVB0/1: vbg's diode stack over RGS;
# MNC/MNB: cascode and mirror of the tail current into MPD; DQ: the tail's diode (gt); MQC: the
# tail replica's cascode; MCG0..2: the gm replica's cascodes; DG: the gm sink's diode (gl).
set xb [row 6.0 40.0 0.8 {
    {MIN3 nmos 0.5 0.13 1} {MOQ nmos 1 0.13 1} {MVB0 nmos 2 0.13 1} {MVB1 nmos 2 0.13 1}
    {MNC nmos 4 0.13 1} {MNB nmos 12.5 1 8} {DQ nmos 4 1 1} {MQC nmos 8 0.13 4}
    {MCG0 nmos 4 0.13 1} {MCG1 nmos 4 0.13 1} {MCG2 nmos 4 0.13 1} {DG nmos 4 1 1}
}]
# substrate tie under row B (vss)
ptap 6.0 38.3 62.0 38.6
# small rppd beside row B: RS (MNB's degeneration), RGS (under the vbg diodes), RGI (vbg to vb_gm)
res RS 2 9.73 [expr {$xb + 1.5}] 47.0
res RGS 1 15.7 [expr {$xb + 4.0}] 48.5
res RGI 0.5 3.575 [expr {$xb + 6.0}] 47.0

# ---- row C: the long rppd as segments in series, columns at a 1.4 um pitch from x 75.8, centred
# on y 31, an odd count each so that one end is at the top and one at the bottom (series segments
# are one resistor to LVS; each adds its two heads, under 0.1% of these values). x 66 to 75 is
# left to the start-up's NMOS. ----
set rx 75.8
set RGF [resn RGF 0.5 38.2 1 $rx 31.0];                set rx [expr {$rx + 1.4}]
set R1Q [resn R1Q 0.5 67.04 3 $rx 31.0];               set rx [expr {$rx + 3*1.4}]
set RNF [resn RNF 0.5 192.0 5 $rx 31.0];               set rx [expr {$rx + 5*1.4}]
set R1  [resn R1 0.5 1452.5 35 $rx 31.0];              set rx [expr {$rx + 35*1.4}]
puts "row C ends at $rx"

# ---- the start-up's NMOS, sources at y 40 as row B's, at the left end of row C: MSD (en low
# holds su at vss), MSN (vbg up pulls su down), MSU (su high pulls pd: the local mirror starts) ----
row 66.0 40.0 0.8 {{MSD nmos 0.5 0.13 1} {MSN nmos 1 0.13 1} {MSU nmos 0.5 0.13 1}}
ptap 62.0 38.3 74.0 38.6

# ---- row D: the sinks, sources at y 60 ----
# MGS, the gm pair's sink (5100/1 um at 0.5 uA/um for a low Vdsat), as three 17-finger units of
# 100 um fingers between substrate tie columns (LU.b: no n+ farther than 20 um from a tie); its
# replicas MGR0/MGR1, one such finger each, at the two ends of the same row.
set ties {}
proc tiecol {x} { global ties; lappend ties [expr {$x + 0.15}]; ptap $x 61.5 [expr {$x + 0.3}] 159.0; P m1 [expr {$x - 0.05}] 58.6 [expr {$x + 0.35}] 61.5 }
set x 6.0
set x [row $x 60.0 0.6 {{MGR0 nmos 100 1 1}}];  tiecol $x; set x [expr {$x + 0.9}]
set x [row $x 60.0 0.6 {{MGS_0 nmos 100 1 17}}]; tiecol $x; set x [expr {$x + 0.9}]
set x [row $x 60.0 0.6 {{MGS_1 nmos 100 1 17}}]; tiecol $x; set x [expr {$x + 0.9}]
set x [row $x 60.0 0.6 {{MGS_2 nmos 100 1 17}}]; tiecol $x; set x [expr {$x + 0.9}]
set x [row $x 60.0 0.6 {{MGR1 nmos 100 1 1}}]
set xgs_end $x
puts "MGS block ends at $x"
# MT, the quad's tail sink (1008/1 um as 42 fingers of 24 um), replicas MTQ0/MTQ1 at its ends
set xmt [expr {$x + 4.0}]
set xmt_end [row $xmt 60.0 0.6 {{MTQ0 nmos 24 1 1} {MT nmos 24 1 42} {MTQ1 nmos 24 1 1}}]
puts "MT block ends at $xmt_end"
# the substrate tie under row D (vss), joined to the tie columns and the vss sources
ptap 6.0 58.7 $xmt_end 59.0
# and over MT (its top at y 85)
ptap $xmt 86.8 $xmt_end 87.1

# ---- row E: the gm pair over MGS, sources (cs) at y 165 ----
# A = MG1 (gp, dp), B = MG2 (gn, dn): 100/0.13 um each as four units of 5 fingers of 5 um, in
# the order A B B A A B B A between two dummies (all terminals on vss), so that both halves share
# one centroid and see the same neighbours.
ptap 20.0 162.8 80.0 163.1
row 26.0 165.0 0.6 {
    {MGDL nmos 5 0.13 5} {MG1_0 nmos 5 0.13 5} {MG2_0 nmos 5 0.13 5} {MG2_1 nmos 5 0.13 5}
    {MG1_1 nmos 5 0.13 5} {MG1_2 nmos 5 0.13 5} {MG2_2 nmos 5 0.13 5} {MG2_3 nmos 5 0.13 5}
    {MG1_3 nmos 5 0.13 5} {MGDR nmos 5 0.13 5}
}
ptap 20.0 173.5 80.0 173.8

# ---- the cross-quad over MT: two rows of eight 20 um units (2 fingers of 10 um) ----
# Q1 = MQ1 (gq_p, sp -> if_p), Q2 = MQ2 (gq_n, sp -> if_n), Q3 = MQ3 (gq_p, sn -> if_n),
# Q4 = MQ4 (gq_n, sn -> if_p). Rows  1 2 3 4 4 3 2 1  and  4 3 2 1 1 2 3 4: every switch's four
# units have their centroid at the array's centre, and each row sees the LO gates alternate.
set xq [expr {$xmt + 8.0}]
ptap $xq 94.3 [expr {$xq + 34.0}] 94.6
row $xq 96.0 0.6 {
    {MQD0 nmos 10 0.13 2} {MQ1a nmos 10 0.13 2} {MQ2a nmos 10 0.13 2} {MQ3a nmos 10 0.13 2}
    {MQ4a nmos 10 0.13 2} {MQ4b nmos 10 0.13 2} {MQ3b nmos 10 0.13 2} {MQ2b nmos 10 0.13 2}
    {MQ1b nmos 10 0.13 2} {MQD1 nmos 10 0.13 2}
}
ptap $xq 116.3 [expr {$xq + 34.0}] 116.6
row $xq 118.0 0.6 {
    {MQD2 nmos 10 0.13 2} {MQ4c nmos 10 0.13 2} {MQ3c nmos 10 0.13 2} {MQ2c nmos 10 0.13 2}
    {MQ1c nmos 10 0.13 2} {MQ1d nmos 10 0.13 2} {MQ2d nmos 10 0.13 2} {MQ3d nmos 10 0.13 2}
    {MQ4d nmos 10 0.13 2} {MQD3 nmos 10 0.13 2}
}
ptap $xq 129.6 [expr {$xq + 34.0}] 129.9

# ==== wiring ======================================================================================
# Terminals reach their net's Metal3 track (T) by a Metal2 stub with a Via2 on the track: gates
# from their pad (gto), drains from the D bus (dto), sources from the S bus at a source strip
# (sto), resistors from a head's landing (rto); Metal4 risers (R) join a net's tracks.
proc T {y x1 x2 {w 0.3}} { H m3 $y [expr {min($x1,$x2) - 0.2}] [expr {max($x1,$x2) + 0.2}] $w }
proc R {x y1 y2} { via 3 $x $y1; via 3 $x $y2; V m4 $x $y1 $y2 }
proc gto {name ytr} {
    lassign [D $name g] x y
    via 1 $x $y
    V m2 $x $y $ytr
    via 2 $x $ytr
    return $x
}
proc dto {name ytr {x ""}} {
    lassign [dpt $name $x] x y
    V m2 $x $y $ytr
    via 2 $x $ytr
    return $x
}
proc smid {name} { set sx [D $name sx]; return [lindex $sx [expr {[llength $sx]/2}]] }
proc sto {name ytr {x ""}} {
    if {$x eq ""} { set x [smid $name] }
    lassign [D $name s] a b y
    via 1 $x $y
    V m2 $x $y $ytr
    via 2 $x $ytr
    return $x
}
proc rto {pt ytr} {
    lassign $pt x y
    via 1 $x $y
    V m2 $x $y $ytr
    via 2 $x $ytr
    return $x
}
# sources on vss: the S bus joined by Metal1 to the substrate tie at ytap
proc svss {name ytap} {
    lassign [D $name s] a b y
    P m1 $a [expr {min($y, $ytap)}] $b [expr {max($y, $ytap)}]
}
# a dummy: gate, source and drain on vss, tied to the substrate ties below (ys) and above (yd)
proc dummy {name ys yd} {
    lassign [D $name g] gx gy
    lassign [D $name s] sa sb sy
    lassign [D $name d] da db dy
    V m1 $gx $sy $gy 0.3
    H m1 $sy $gx $sa 0.3
    P m1 $sa $ys $sb $sy
    set dx [expr {($da + $db)/2.0}]
    V m2 $dx $dy [expr {$dy + 0.6}] 0.3
    via 1 $dx [expr {$dy + 0.6}]
    V m1 $dx [expr {$dy + 0.6}] $yd 0.3
}
# a Metal5 landing with Via4 on a Metal4 point, and a TopVia1 up to TopMetal1 at a point
proc m5at {x y} { via 4 $x $y }

# ---- vss: sources on substrate ties ----
foreach n {MIN3 MOQ DQ DG MSD MSN MSU} { svss $n 38.45 }
foreach n {MGR0 MGS_0 MGS_1 MGS_2 MGR1 MTQ0 MT MTQ1} { svss $n 58.85 }
# RS and RGS: their bottom heads on the tie under row B
foreach n {RS RGS} { lassign [dict get [res_get $n] b] x y; V m1 $x 38.45 $y 0.4 }
dummy MGDL 162.95 173.65
dummy MGDR 162.95 173.65
foreach n {MQD0 MQD1} { dummy $n 94.45 116.45 }
foreach n {MQD2 MQD3} { dummy $n 116.45 129.75 }

# ---- channel AB (y 31.6 .. 38.0) ----
# pd: MPD's drain and gate, MPO's gate; MNC's drain (row B) by a riser
T 31.6 [gto MPD 31.6] [gto MPO 31.6]
dto MPD 31.6 16.0
set x [dto MNC 46.2]; stack 3 4 $x 46.2; R $x 31.6 46.2
# vbg: MPO's drain by a riser to the vbg track over row B
dto MPO 32.4 39.5; R 39.5 32.4 50.4
# enbm: MIP3 (drain), MSP (gate); MIN3 (drain), MOQ and MSD (gates) over row B, riser at x 5.5
dto MIP3 33.2; T 33.2 5.5 [gto MSP 33.2]
dto MIN3 48.0; T 48.0 5.5 [gto MSD 48.0]; gto MOQ 48.0; R 5.5 33.2 48.0
# en: MIP3's and MIN3's gates, riser at x 4.8 down to the port on the bottom edge
T 34.0 4.8 [gto MIP3 34.0]
T 46.4 4.8 [gto MIN3 46.4]; R 4.8 34.0 46.4
via 3 4.8 34.0; V m4 4.8 -0.5 34.0; pin en m4 4.8 0.0
# rg: MVB0/MVB1's sources, RGS's top by a riser
T 34.8 [sto MVB0 34.8] [sto MVB1 34.8]
lassign [dict get [res_get RGS] t] x y; via 1 $x 53.8; stack 2 4 $x 53.8; V m1 $x $y 53.8 0.4
R $x 34.8 53.8; T 34.8 $x 12.0
# nbs: MNB's sources, RS's top by a riser
T 35.6 [sto MNB 35.6] 52.62
lassign [dict get [res_get RS] t] x y; stack 1 4 $x $y; R $x 35.6 $y
# cr: MCG0..2 sources; riser at x 44.8 up to the sinks' replicas MGR0, MGR1
T 36.4 [sto MCG0 36.4] [sto MCG2 36.4]; sto MCG1 36.4
R 44.8 36.4 163.5
# tq: MQC's source; riser at x 95 up to MTQ0/MTQ1's drains
T 37.2 [sto MQC 37.2] 95.0
R 95.0 37.2 86.8
T 86.8 95.0 [dto MTQ1 86.8]; dto MTQ0 86.8
# nb: MNC's source, by a riser at x 19 to MNB's drain
T 38.0 [sto MNC 38.0] 19.0; R 19.0 38.0 54.4
T 54.4 19.0 [dto MNB 54.4 25.7]

# ---- over row B (y 45.6 .. 51.2) ----
# ib_gm: MCG0..2's drains and R1's bottom, to the port on the bottom edge
T 45.6 [dto MCG0 45.6] [rto [dict get [res_get R1_0] b] 45.6]; dto MCG1 45.6; dto MCG2 45.6
lassign [dict get [res_get R1_0] b] x y; V m2 $x 4.8 $y; stack 2 4 $x 4.8; V m4 $x -0.5 4.8; pin ib_gm m4 $x 0.0
# ib_quad: MQC's drain (via on a drain strip), R1Q's bottom, to the port on the bottom edge
set x [lindex [D MQC dx] 1]; via 2 $x 46.4
T 46.4 $x [rto [dict get [res_get R1Q_0] b] 46.4]
lassign [dict get [res_get R1Q_0] b] x y; V m2 $x 4.8 $y; stack 2 4 $x 4.8; V m4 $x -0.5 4.8; pin ib_quad m4 $x 0.0
# vb_gm: MCG0..2's gates, RGI's bottom, CGB, to the port on the left edge
T 47.2 -0.5 108.0; foreach n {MCG0 MCG1 MCG2} { gto $n 47.2 }
rto [dict get [res_get RGI] b] 47.2
pin vb_gm m3 0.0 47.2
# vbg: MOQ's drain, MVB0/MVB1 (diodes), MNC's and MQC's gates, RGI's top
T 50.4 [dto MOQ 50.4] [gto MSN 50.4]
foreach n {MVB0 MVB1} { gto $n 50.4; dto $n 50.4 }
gto MNC 50.4; gto MQC 50.4
lassign [dict get [res_get RGI] t] x y; via 1 $x $y; V m2 $x $y 54.4; via 2 $x 50.4; via 2 $x 54.4
# gl: DG (diode), R1's top, RGF's top; riser at x 63 up to MGR0/MGR1's gates
lassign [dict get [res_get R1_34] t] x y
T 51.2 [gto DG 51.2] [rto [list $x $y] 51.2]; dto DG 51.2
lassign [dict get [res_get RGF_0] t] x y; via 1 $x $y; V m2 $x $y 51.2 0.4; via 2 $x 51.2
R 63.0 51.2 162.7

# ---- over row C (y 54.4 .. 56.0) ----
# vbg: from RGI's top on to the quad's LO feeds (x 127 up)
T 54.4 57.12 127.0
# gt: DQ (diode), R1Q's top, RNF's top; riser at x 99 to MT, MTQ0, MTQ1's gates
T 55.2 [gto DQ 55.2] 99.0; dto DQ 55.2
rto [dict get [res_get R1Q_2] t] 55.2; rto [dict get [res_get RNF_4] t] 55.2
R 99.0 55.2 86.0
T 86.0 [gto MTQ0 86.0] [gto MTQ1 86.0]; gto MT 86.0
# gnb: MNB's gate and RNF's bottom, CNF
T 56.0 [gto MNB 56.0] [rto [dict get [res_get RNF_0] b] 56.0]
# su: MSP's drain under row A (track at y 4), a riser at x 65.5 up to the track at y 48.8 over
# the start-up's NMOS: MSD's and MSN's drains, MSU's gate
lassign [dpt MSP] x2 y2; V m2 $x2 4.0 $y2; via 2 $x2 4.0; T 4.0 $x2 65.5
R 65.5 4.0 48.8
T 48.8 65.5 [gto MSU 48.8]; dto MSD 48.8; dto MSN 48.8
# pd: MSU's drain, on the track at y 31.6 from MPD's and MPO's gates
T 31.6 [lindex [D MPO g] 0] [dto MSU 31.6]
# gsh: RGF's bottom, riser at x 75.8 up to MGS's gates
lassign [dict get [res_get RGF_0] b] x y; stack 1 3 $x $y; R $x $y 161.9
T 161.9 [gto MGS_0 161.9] $x; gto MGS_1 161.9; gto MGS_2 161.9

# ---- over the sinks (y 161.9 .. 163.5) ----
T 162.7 [gto MGR0 162.7] [gto MGR1 162.7]
T 163.5 [dto MGR0 163.5] [dto MGR1 163.5]
# cs: MGS's drains up to the gm pair's sources, joined on Metal1 at y 165
H m1 165.0 [lindex [D MG1_0 s] 0] [lindex [D MG1_3 s] 1] 0.3
# two stubs into each MGS unit, at source strips of the pair units over it (a drain strip's
# Metal2 would come too near the landing)
set xs {}
foreach n {MG1_0 MG2_0 MG2_1 MG1_1 MG1_2 MG2_2 MG2_3 MG1_3} { lappend xs {*}[D $n sx] }
foreach m {MGS_0 MGS_1 MGS_2} {
    lassign [D $m d] a b yd
    set k 0
    foreach x [lsort -real -decreasing $xs] {
        if {$x > $a + 0.3 && $x < $b - 0.3 && $k < 2} { V m2 $x $yd 165.0 0.3; via 1 $x 165.0; incr k; set xs [lsearch -all -inline -not -real $xs $x] }
    }
    if {$k == 0} { error "cs: no pair source strip over $m" }
}

# ---- the gm pair's gates and drains (y 172.0 .. 175.2), ports gp gn on the left ----
set gp {}; set gn {}
foreach n {MG1_0 MG1_1 MG1_2 MG1_3} { lappend gp [gto $n 172.0]; dto $n 174.4 }
foreach n {MG2_0 MG2_1 MG2_2 MG2_3} { lappend gn [gto $n 172.8]; dto $n 175.2 }
T 172.0 -0.5 [lindex $gp end]; pin gp m3 0.0 172.0
T 172.8 -0.5 [lindex $gn end]; pin gn m3 0.0 172.8
T 174.4 [lindex [D MG1_0 dx] 0] [expr {[lindex [D MG1_3 d] 1] + 0.5}]
T 175.2 [lindex [D MG2_0 dx] 0] [expr {[lindex [D MG2_3 d] 1] + 0.5}]

# ---- the quad: sources down to sp/sn, drains and gates up to if_p/if_n and gq_p/gq_n ----
# Q1 row (sources at 96): sp 92.0, sn 92.8; if_p 108.0, if_n 108.8, gq_p 110.4, gq_n 111.2
# Q2 row (sources at 118): sp 113.6, sn 114.4; if_p 130.6, if_n 131.4, gq_p 133.0, gq_n 133.8
# Risers right of the array: tail 134.2, sp 135.4, sn 136.1, if_p 136.8, if_n 137.5, gq_p 139.6,
# gq_n 140.3. The IF and LO tracks and risers are kept apart by a vss shield (track 109.6 and
# 132.2, riser 138.5): the LO beside one IF line only put the LO on the IF differentially
# (-22.7 dBc at tt; docs/notes/layout-lo-at-if.md).
set quad {
    MQ1 {sp if_p gq_p} MQ2 {sp if_n gq_n} MQ3 {sn if_n gq_p} MQ4 {sn if_p gq_n}
}
array set rk {tail 134.2 sp 135.4 sn 136.1 if_p 136.8 if_n 137.5 gq_p 139.6 gq_n 140.3}
array set tq1 {sp 92.0 sn 92.8 if_p 108.0 if_n 108.8 gq_p 110.4 gq_n 111.2}
array set tq2 {sp 113.6 sn 114.4 if_p 130.6 if_n 131.4 gq_p 133.0 gq_n 133.8}
array set first {}
foreach u {a b c d} {
    foreach {m nets} $quad {
        lassign $nets s dn g
        set n $m$u
        if {$u in {a b}} { set t tq1 } else { set t tq2 }
        set xs [sto $n [set ${t}($s)]]; set xd [dto $n [set ${t}($dn)]]; set xg [gto $n [set ${t}($g)]]
        foreach net [list $s $dn $g] xx [list $xs $xd $xg] {
            set k "$net,[expr {$u in {a b}}]"
            if {![info exists first($k)] || $xx < $first($k)} { set first($k) $xx }
        }
    }
}
foreach net {sp sn if_p if_n gq_p gq_n} {
    T $tq1($net) $first($net,1) $rk($net)
    T $tq2($net) $first($net,0) $rk($net)
}
R $rk(sp) $tq1(sp) $tq2(sp)
R $rk(sn) $tq1(sn) $tq2(sn)
R $rk(if_p) $tq1(if_p) $tq2(if_p)
R $rk(if_n) $tq1(if_n) $tq2(if_n)
R $rk(gq_p) $tq1(gq_p) $tq2(gq_p)
R $rk(gq_n) $tq1(gq_n) $tq2(gq_n)
# the vss shield between the IF and the LO: a track over each row, a riser between the IF and
# LO risers, down to the substrate tie under Q1
T 109.6 [expr {$xq + 0.5}] 138.5; T 132.2 [expr {$xq + 0.5}] 138.5
stack 1 3 138.5 94.45; R 138.5 94.45 109.6; R 138.5 109.6 132.2

# ---- the tail: MT's drains up by a riser to the port on the top edge ----
dto MT 88.0 $rk(tail); stack 2 4 $rk(tail) 88.0

# ---- the LO feeds: RLO1/RLO2 from vbg (riser at x 127 from the vbg track) to gq_p/gq_n ----
# (a short rppd each, the LO's DC return to the quad's gate bias vbg)
T 54.4 124.8 127.0; R 127.0 54.4 97.0
res RLO1 0.5 5.6 141.0 100.0
res RLO2 0.5 5.6 142.4 100.0
T 97.0 127.0 142.4
foreach n {RLO1 RLO2} { lassign [dict get [res_get $n] b] x y; via 1 $x $y; V m2 $x $y 97.0; via 2 $x 97.0 }
lassign [dict get [res_get RLO1] t] x y; via 1 $x $y; via 2 $x $y; T $y $rk(gq_p) $x; R $rk(gq_p) $y $tq1(gq_p)
lassign [dict get [res_get RLO2] t] x y; via 1 $x $y; V m2 $x $y 104.2; via 2 $x 104.2; T 104.2 $rk(gq_n) $x; R $rk(gq_n) 104.2 $tq1(gq_n)

# ---- cap_cmim (Metal5 bottom plate, TopMetal1 top plate) ----
# A top plate comes down through a TopVia1 beside the cap onto a Metal5 island, then Via4.
proc topdown {x y} { tv $x $y; via 4 $x $y }
# LO coupling caps CLO1 (lo_p -> gq_p) and CLO2 (lo_n -> gq_n), 17 um, one above the other at the
# right edge: the same shape, the same distance from the quad's gate risers; the LO ports on
# their top plates.
cap CLO1 20 154.0 101.0
cap CLO2 20 154.0 122.5
foreach {c y net} {CLO1 101.0 gq_p CLO2 122.5 gq_n} {
    P m5 142.6 [expr {$y - 0.5}] 145.5 [expr {$y + 0.5}]
    via 4 143.0 $y; via 3 143.0 $y; T $y $rk($net) 143.0
    R $rk($net) $y [expr {$net eq "gq_p" ? $tq1(gq_p) : $tq1(gq_n)}]
}
# IF caps CIFP (if_p), CIFN (if_n) to vss, 16 um, side by side over the LO caps and as far from
# each: each IF line sees the LO caps alike. Their bottom plates are one vss sheet.
cap CIFP 16 145.0 150.0
cap CIFN 16 163.0 150.0
P m5 153.0 146.0 155.0 154.0
V m6 145.0 137.58 142.6 1.64; topdown 145.0 138.4
V m6 163.0 157.4 161.32 1.64; topdown 163.0 160.5
# IF loads RL1 (vdd -> if_p), RL2 (vdd -> if_n): rppd 4.72 x 2 um
res RL1 4.72 2 120.0 140.0
res RL2 4.72 2 127.0 146.0
lassign [dict get [res_get RL1] b] x y; via 1 $x $y; via 2 $x $y; T $y $x 176.0; via 3 $rk(if_p) $y; R $rk(if_p) $tq2(if_p) $y
via 3 145.0 138.4; pin if_p m3 175.8 $y
lassign [dict get [res_get RL2] b] x y; via 1 $x $y; via 2 $x $y; T $y $x $rk(if_n); via 3 $rk(if_n) $y
# the pair's tuning cap CP (dp over dn) over the sinks' top
cap CP $cp 48.0 154.0
P m6 [expr {48.0 + $cp/2.0 - 1.0}] 153.18 57.0 154.82; topdown 56.5 154.0
P m5 38.9 153.5 [expr {48.0 - $cp/2.0}] 154.5; via 4 39.5 154.0
# the secondary's tuning cap CS (sp over sn)
cap CS $cs 113.0 152.0
V m6 113.0 152.0 158.82 1.64
topdown 113.0 158.0; via 3 113.0 158.0; T 158.0 113.0 $rk(sp)
P m5 108.2 151.5 [expr {113.0 - $cs/2.0}] 152.5; via 4 108.6 152.0; via 3 108.6 152.0; T 152.0 108.6 $rk(sn)
# the tail's bypass CT (tail to vss), 3 x 20.785 um over MT
set ctx [expr {([lindex [D MT d] 0] + [lindex [D MT d] 1])/2.0}]
foreach dx {-22.5 0 22.5} { cap CT_[incr ctn] 20.785 [expr {$ctx + $dx}] 72.45 }
H m6 72.45 [expr {$ctx - 22.5}] [expr {$ctx + 22.5}] 2.0
V m6 $rk(tail) 80.0 87.12 1.64; topdown $rk(tail) 86.3
P m5 [expr {$ctx - 33.5}] 58.65 [expr {$ctx + 33.5}] 83.44
foreach x {110.0 150.0} { stack 1 4 $x 58.85; via 4 $x 58.85 }
# the quad's gate bypass CQB (vbg to vss), 3 x 3 caps of 26.665 um over MGS on one Metal5 sheet
foreach cy {76.0 104.5 133.0} { foreach cx {20.6 49.1 77.6} { cap CQB_[incr cqn] 26.665 $cx $cy } }
P m5 6.66 58.65 91.54 146.94
foreach cy {76.0 104.5 133.0} { H m6 $cy 20.6 77.6 2.0 }
V m6 49.1 56.2 133.0 2.0
topdown 49.1 57.0; R 49.1 50.4 57.0
foreach x {20.0 35.0 55.0 85.0} { stack 1 4 $x 58.85; via 4 $x 58.85 }
# CNF (gnb to vss) and CGB (vb_gm to vss), 26 um, over the rppd array
cap CNF 26 80.0 31.0
cap CGB 26 108.0 31.0
V m6 80.0 43.0 49.32 1.64; topdown 80.0 48.5; R 80.0 48.5 56.0
V m6 108.0 43.0 49.32 1.64; topdown 108.0 48.5; R 108.0 47.2 48.5
foreach x {70.0 110.0} {
    ptap [expr {$x - 0.5}] 6.25 [expr {$x + 0.5}] 6.55
    stack 1 4 $x 6.4; via 4 $x 6.4; V m5 $x 6.4 18.0 1.0
}

# ---- dp, dn to the top edge ----
R 56.5 154.0 174.4
R 39.5 154.0 175.2

# ---- ports on the edges, rails around ----
# The core's outline: vss guard ring (p+ tie, Metal1, Metal2) and the vdd ring on Metal5 over it,
# 2 um wide, centred 2.5 um outside the content; ports cross them on Metal3, Metal4, TopMetal1.
set X0 -3.5; set Y0 -3.5; set X1 176.0; set Y1 179.5
foreach {layer} {m1 m2 m5} {
    P $layer $X0 $Y0 $X1 [expr {$Y0 + 2.0}]
    P $layer $X0 [expr {$Y1 - 2.0}] $X1 $Y1
    P $layer $X0 $Y0 [expr {$X0 + 2.0}] $Y1
    P $layer [expr {$X1 - 2.0}] $Y0 $X1 $Y1
}
ptap [expr {$X0 + 0.85}] [expr {$Y0 + 0.85}] [expr {$X1 - 0.85}] [expr {$Y0 + 1.15}]
ptap [expr {$X0 + 0.85}] [expr {$Y1 - 1.15}] [expr {$X1 - 0.85}] [expr {$Y1 - 0.85}]
ptap [expr {$X0 + 0.85}] [expr {$Y0 + 0.85}] [expr {$X0 + 1.15}] [expr {$Y1 - 0.85}]
ptap [expr {$X1 - 1.15}] [expr {$Y0 + 0.85}] [expr {$X1 - 0.85}] [expr {$Y1 - 0.85}]
pin vss m1 [expr {$X0 + 1.0}] 20.0
pin vdd m5 [expr {$X0 + 1.0}] 20.0
# the rows' substrate ties out to the ring
H m1 38.45 [expr {$X0 + 1.0}] 6.0 0.4
H m1 58.85 [expr {$X0 + 1.0}] 6.0 0.4
H m1 58.85 162.0 [expr {$X1 - 1.0}] 0.4
H m1 86.95 162.0 [expr {$X1 - 1.0}] 0.4
foreach y {94.45 116.45 129.75} { H m1 $y 137.0 [expr {$X1 - 1.0}] 0.4 }
foreach y {162.95 173.65} { H m1 $y [expr {$X0 + 1.0}] 21.0 0.4 }
# the n-well ties and the PMOS sources (vdd) up to the vdd ring
V m1 5.6 5.55 30.65 0.3
foreach x {15.0 30.0 45.0} { stack 1 4 $x 6.75; via 4 $x 6.75; V m5 $x [expr {$Y0 + 1.0}] 6.75 1.0 }
# the IF loads' tops to the vdd ring
foreach n {RL1 RL2} {
    lassign [dict get [res_get $n] t] x y
    stack 1 4 $x $y; via 4 $x $y; V m5 $x $y [expr {$Y1 - 1.0}] 1.0
}
# the IF caps' bottom plates to the vss ring
P m5 171.0 149.5 173.2 150.5; stack 1 4 172.8 150.0; via 4 172.8 150.0; H m1 150.0 172.8 [expr {$X1 - 1.0}] 0.4
# bottom edge: en, ib_gm, ib_quad (Metal4)
foreach {name x} [list en 4.8 ib_gm [lindex [dict get [res_get R1_0] b] 0] ib_quad [lindex [dict get [res_get R1Q_0] b] 0]] {
    V m4 $x $Y0 0.0; pin $name m4 $x [expr {$Y0 + 0.2}]
}
# left edge: gp, gn, vb_gm (Metal3)
foreach {name y} {gp 172.0 gn 172.8 vb_gm 47.2} { H m3 $y $X0 0.0; pin $name m3 [expr {$X0 + 0.2}] $y }
# top edge: dp, dn (Metal4, from CP), the quad's sp, sn and the tail (Metal4 risers)
R 56.5 174.4 174.4; V m4 56.5 174.4 $Y1
R 39.5 175.2 175.2; V m4 39.5 175.2 $Y1
via 3 $rk(sp) 158.0; V m4 $rk(sp) $tq2(sp) $Y1
via 3 $rk(sn) 152.0; V m4 $rk(sn) $tq2(sn) $Y1
V m4 $rk(tail) 86.3 $Y1
foreach {name x} [list dp 56.5 dn 39.5 sp $rk(sp) sn $rk(sn) tail $rk(tail)] { pin $name m4 $x [expr {$Y1 - 0.2}] }
# right edge: lo_p, lo_n on TopMetal1 from the LO caps' top plates; if_p, if_n on Metal3
H m6 101.0 161.0 $X1 2.0; pin lo_p m6 [expr {$X1 - 0.2}] 101.0
H m6 122.5 161.0 $X1 2.0; pin lo_n m6 [expr {$X1 - 0.2}] 122.5
R $rk(if_n) $tq2(if_n) 160.5; T 160.5 $rk(if_n) $X1; via 3 163.0 160.5; pin if_n m3 [expr {$X1 - 0.2}] 160.5
# GDS of the flattened cell: Magic's hierarchical output leaves the implant (pSD) off an rppd
# whose area the top cell's wiring crosses; flat, every implant is generated as the generator
# draws it.
flatten mixer_core
load mixer_core
gds write mixer_core_magic.gds
quit -noprompt
