* Kahsep supply bench: each stage's current over vdd 0.9 to 1.3 V at a fixed corner
*
* Design review R3: each stage's current moves at most +-5% over 0.9 to 1.3 V at a fixed
* corner. The whole circuit (kahsep), enabled, no RF or LO (their sources at 0 V, through their
* bench impedances), at the corner's process and temperature; its operating point at vdd = 0.9,
* 1.2 and 1.3 V. Printed, for M1 (lna_cs1), M2 (lna_cs2), the gm pair's sink and the quad's tail
* sink: the largest move from the current at 1.2 V, percent (dev_*_pct), and each current at
* 1.2 V (i_*_ma). iref_ua is the reference's current at the corner's own supply.
*
* The two mixer currents are read in T2's windings, outside mixer_core, so that the deck runs as
* well on the core's extracted netlist, whose devices are renumbered (Kahsep note "Benches: no
* device named inside a drawn cell"). In spice/coils.spice's xfmr_ct, LP1 runs from the end p1
* (dp) to the centre tap (vdd) and LP2 from the tap to p2 (dn); LS1 from s1 (sp) to the tap
* (tail) and LS2 from the tap to s2 (sn). At DC dp and dn carry only the gm pair, whose sources
* carry the sink MGS, and tail only the tail sink MT (the LO is idle):
*   gm pair's current  I_gm   = i(LP2) - i(LP1)
*   quad's tail current I_quad = i(LS1) - i(LS2)
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

Rrf rf_in 0 50
Rlop lo_p 0 50
Rlon lo_n 0 50
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* Supply: {vdd} through the package model, the bench's and not the IP's: 1 nH and 0.3 ohm of
* bond wire and lead (Kahsep architecture, Bench conventions; design review C5).
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Ven en vdd 0
Xdut rf_in lo_p lo_n if_p if_n en vdd 0 kahsep

* The operating points start from gmin stepping (noopiter), as in the frontend bench: at tt the
* direct Newton step and every stepping failed and ngspice's transient fallback voided the run
* (docs/notes/sim-operating-point-time.md).
.option noopiter

.control
* Each op makes a new plot, so each current is kept in a control variable (set) and made a
* vector again at the end.
op
* the reference's operating point, judged by post (meas/figures.tcl, check_op): gm*R of
* ref_cgm's gm NMOS M1 (its six units M1_1..M1_6, gm summed) with R_ref (R1, from its own V/I:
* M2's source voltage over the current of M4_1..M4_6, which is R1's), its regulating amplifier's
* inputs e - a, and the start-up injector M16; the reference current (M1's mean unit current,
* Iu) is printed, not judged
let iref_ua = (@n.xdut.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xdut.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xdut.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xdut.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xdut.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xdut.xref.xm1_6.nsg13_lv_nmos[ids])*1e6/6
let gmr = (@n.xdut.xref.xm1_1.nsg13_lv_nmos[gm]+@n.xdut.xref.xm1_2.nsg13_lv_nmos[gm]+@n.xdut.xref.xm1_3.nsg13_lv_nmos[gm]+@n.xdut.xref.xm1_4.nsg13_lv_nmos[gm]+@n.xdut.xref.xm1_5.nsg13_lv_nmos[gm]+@n.xdut.xref.xm1_6.nsg13_lv_nmos[gm])*@n.xdut.xref.xm2.nsg13_lv_nmos[vsb]/(@n.xdut.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xdut.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xdut.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xdut.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xdut.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xdut.xref.xm4_6.nsg13_lv_pmos[ids])
let ota_mv = (v(xdut.xref.e)-v(xdut.xref.a))*1e3
let istart_ua = @n.xdut.xref.xm16.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
echo "gmr = $&gmr"
echo "ota_mv = $&ota_mv"
echo "istart_ua = $&istart_ua"
* the three supplies in one DC sweep of Vdd, each point starting from the one before (ngspice's
* continuation): separate operating points after 'alter' fell back to ngspice's transient
* operating point at slow with the extracted mixer core (docs/notes/sim-op-extracted-core.md).
* en follows the die's vdd through Ven (0 V). Points 0.9, 1.0, 1.1, 1.2, 1.3 V: index 0, 3, 4.
save @n.xdut.xlna.xs1.xm1.nsg13_lv_nmos[ids] @n.xdut.xlna.xs2.xm2.nsg13_lv_nmos[ids] l.xdut.xmix.xt2.lp1#branch l.xdut.xmix.xt2.lp2#branch l.xdut.xmix.xt2.ls1#branch l.xdut.xmix.xt2.ls2#branch v(vdd)
dc vdd 0.9 1.3 0.1
let i1 = @n.xdut.xlna.xs1.xm1.nsg13_lv_nmos[ids]
let i2 = @n.xdut.xlna.xs2.xm2.nsg13_lv_nmos[ids]
let ig = l.xdut.xmix.xt2.lp2#branch - l.xdut.xmix.xt2.lp1#branch
let iq = l.xdut.xmix.xt2.ls1#branch - l.xdut.xmix.xt2.ls2#branch
let npts = length(i1)
echo "supply_points = $&npts"
let i1a = i1[0]
let i2a = i2[0]
let iga = ig[0]
let iqa = iq[0]
let i1b = i1[3]
let i2b = i2[3]
let igb = ig[3]
let iqb = iq[3]
let i1c = i1[4]
let i2c = i2[4]
let igc = ig[4]
let iqc = iq[4]
* the larger of two moves: max(a, b) = (a + b + |a - b|)/2; each stage has its own vectors, so
* that a current that could not be read leaves no other stage's move under its name
let d1a = abs(i1a/i1b - 1)
let d1c = abs(i1c/i1b - 1)
let dev_m1_pct = 50*(d1a + d1c + abs(d1a - d1c))
let d2a = abs(i2a/i2b - 1)
let d2c = abs(i2c/i2b - 1)
let dev_m2_pct = 50*(d2a + d2c + abs(d2a - d2c))
let dga = abs(iga/igb - 1)
let dgc = abs(igc/igb - 1)
let dev_gm_pct = 50*(dga + dgc + abs(dga - dgc))
let dqa = abs(iqa/iqb - 1)
let dqc = abs(iqc/iqb - 1)
let dev_quad_pct = 50*(dqa + dqc + abs(dqa - dqc))
let i_m1_ma = i1b*1e3
let i_m2_ma = i2b*1e3
let i_gm_ma = igb*1e3
let i_quad_ma = iqb*1e3
echo "dev_m1_pct = $&dev_m1_pct"
echo "dev_m2_pct = $&dev_m2_pct"
echo "dev_gm_pct = $&dev_gm_pct"
echo "dev_quad_pct = $&dev_quad_pct"
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_gm_ma = $&i_gm_ma"
echo "i_quad_ma = $&i_quad_ma"
.endc
.end
