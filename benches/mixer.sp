* Kahsep mixer bench: the mixer level (mixer_core and T2) biased by ref_cgm, 3.5 GHz to 300 MHz
*
* RF: gp and gn each driven from vb_gm through an ideal sine source, 2 mV amplitude, antiphase,
* 3.5 GHz, in series with 25 ohm: a stand-in for the LNA's balun, in this bench only (4 mV
* differential at the gm pair's gates). LO and IF load as the Kahsep architecture's bench
* conventions give them. ref_cgm sources ib_gm and ib_quad into the mixer's replicas; its two LNA
* outputs are loaded by one RF-unit diode each, as the LNA's replicas would load them.
*
* Prints from the operating point (LO legs at 0 V: the quad at its LO-off bias):
*   iref_ua, gmr, ota_mv, istart_ua  the reference's operating point (judged by post)
*   vdd_v, i_gm_ma (the gm pair's current, T2's primary: MGS's), i_quad_off_ma (the quad's
*                                    tail current, T2's secondary: MT's, LO off)
*   if_cm_off_v                      the IF common mode, LO off
*   gm_per_iref, quad_per_iref       those two currents over the reference current (design 50
*                                    and 40 at every corner: the mismatch rows take their spread)
*   vb_gm_v                          vb_gm, the balun's centre tap (under the mirrors' 0.75 V)
*   ibgm_v, ibq_v                    the two nodes that the reference's outputs feed
* and writes core_op.txt (every device's operating values and the sinks' net voltages), from
* which meas/post.tcl prints
*   vdsat_margin_mv                  least Vds - Vdsat (the PSP model's vds and vdss) over the
*                                    current-setting devices: the sinks MGS and MT and their
*                                    replicas MGR0, MGR1, MTQ0, MTQ1 (review C4, C10); and each
*                                    sink's own: margin_mgs_mv, margin_mt_mv
* No device inside mixer_core is named, so that the deck runs as well on the core's extracted
* netlist, whose devices are renumbered (Kahsep note "Benches: no device named inside a drawn
* cell").
* Then an .ac from 2 to 6 GHz at that operating point, the quad at its LO-off bias (its four
* switches at one current: the input it shows T2's secondary on average over an LO period):
*   t2_peak_ghz   frequency of the largest |v(sp,sn) / v(gp,gn)|, T2's network gain
*   t2_cost_db    that largest gain less the gain at 3.5 GHz: what T2's tuning costs at this
*                 corner (review R4; the cap_cmim corner moves the peak)
* Then 60 ns transients (4 ps steps at most, reltol 3e-4, as the frontend bench), each written
* to its own raw file: time, v(if_p), v(if_n), v(gp), v(gn), i(vdd), and the T2 secondary
* half-winding currents
* l.xmix.xt2.ls1#branch and l.xmix.xt2.ls2#branch, whose difference is the quad tail current
* (ls1 runs from sp into the centre tap, ls2 from the centre tap towards sn):
*   tran.raw       LO at {lo} (0.316 V legs: 0 dBm)
*   and with lo_sweep = 1 (the default) two more (review R1): tran_m3.raw (0.224 V, -3 dBm),
*   tran_p3.raw (0.447 V, +3 dBm); the LO-off state is the operating point's (its tail current
*   and IF common mode above): a transient with the LO off gave the same tail current to 5
*   digits at slow and cost a sixth of the sign-off's mixer time (docs/notes/sim-klu-transients.md)
* meas/post.tcl computes from them mix_cg_db, settle_db, i_quad_ma, if_cm_v, lo_if_dbc and, with
* the sweep, mix_lo_spread_db and i_quad_lo_spread_pct (::kahsep::bench::mixer). The deck prints
* lo_sweep so that the post knows which files it must find. `--at lo_sweep=0` runs the 0 dBm
* transient alone (the rows over the whole box and the mismatch run).
.include spice/coils.spice
.include spice/mixer.spice

.param lo = 0.316
.param lo_sweep = 1
.param vrf = 2m
.param lorun = {lo}

* lo_sweep as a node voltage, so that the control section can read the parameter
Vsweep lsw 0 {lo_sweep}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XMl1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMl2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* RF: 3.5 GHz, 35 cycles in 10 ns, starting at 0; ac 0.5 V each side in antiphase for the .ac
Vrfp rfp vb_gm dc 0 ac 0.5 sin(0 {vrf} 3.5g)
Vrfn rfn vb_gm dc 0 ac 0.5 180 sin(0 {-vrf} 3.5g)
Rrfp rfp gp 25
Rrfn rfn gn 25

* LO: each leg 50 ohm from a square wave +-lorun about 0 V, 30 ps edges, 3.2 GHz (32 cycles in
* 10 ns), legs in antiphase, both starting at 0 V (their mean), so the operating point holds
* no LO offset.
Vlop lop_s 0 pwl(0 0 15p {lorun} 141.25p {lorun} 171.25p {-lorun} 297.5p {-lorun} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lorun} 141.25p {-lorun} 171.25p {lorun} 297.5p {lorun} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
* rppd 1 um wide: 70 ohm of heads + 258.4 ohm/um; 7.47 um long gives 2.0 kohm.
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd 0 mixer
* Gmin stepping first (noopiter), as the frontend bench.
.option noopiter

* the transients' own tolerance, as the frontend bench (docs/notes/sim-operating-point-time.md)
.option reltol=3e-4

.control
op
* the reference's operating point, judged by post (meas/figures.tcl, check_op): gm*R of
* ref_cgm's gm NMOS M1 (its six units M1_1..M1_6, gm summed) with R_ref (R1, from its own V/I:
* M2's source voltage over the current of M4_1..M4_6, which is R1's), its regulating amplifier's
* inputs e - a, and the start-up injector M16; the reference current (M1's mean unit current,
* Iu) is printed, not judged
let iref_ua = (@n.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xref.xm1_6.nsg13_lv_nmos[ids])*1e6/6
let gmr = (@n.xref.xm1_1.nsg13_lv_nmos[gm]+@n.xref.xm1_2.nsg13_lv_nmos[gm]+@n.xref.xm1_3.nsg13_lv_nmos[gm]+@n.xref.xm1_4.nsg13_lv_nmos[gm]+@n.xref.xm1_5.nsg13_lv_nmos[gm]+@n.xref.xm1_6.nsg13_lv_nmos[gm])*@n.xref.xm2.nsg13_lv_nmos[vsb]/(@n.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xref.xm4_6.nsg13_lv_pmos[ids])
let ota_mv = (v(xref.e)-v(xref.a))*1e3
let istart_ua = @n.xref.xm16.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
echo "gmr = $&gmr"
echo "ota_mv = $&ota_mv"
echo "istart_ua = $&istart_ua"
let vdd_v = v(vdd)
* The gm pair's and the quad tail's DC currents, from T2's windings, outside mixer_core (no
* device inside the core is named: a drawn core's extracted netlist renumbers them, one device
* a finger). spice/coils.spice's xfmr_ct: LP1 runs from the end p1 (dp) to the centre tap (vdd),
* LP2 from the tap to p2 (dn); LS1 from s1 (sp) to the tap (tail), LS2 from the tap to s2 (sn).
* At DC the drains dp, dn carry only MG1 and MG2, whose sources carry the sink MGS; tail carries
* only the sink MT:
*   I_gm   = i(LP2) - i(LP1)   the current from vdd into dp and dn: the gm pair's, MGS's
*   I_quad = i(LS1) - i(LS2)   the current out of the tap into tail: MT's (the LO is off here)
let i_gm_ma = (i(l.xmix.xt2.lp2) - i(l.xmix.xt2.lp1))*1e3
let i_quad_off_ma = (i(l.xmix.xt2.ls1) - i(l.xmix.xt2.ls2))*1e3
let gm_per_iref = i_gm_ma*1e3/iref_ua
let quad_per_iref = i_quad_off_ma*1e3/iref_ua
* the IF common mode with the LO off: the operating point is the LO-off state (both LO legs at
* 0 V), so it stands for a transient with the LO off (docs/notes/sim-klu-transients.md)
let if_cm_off_v = (v(if_p) + v(if_n))/2
let vb_gm_v = v(vb_gm)
let ibgm_v = v(ib_gm)
let ibq_v = v(ib_quad)
echo "vdd_v = $&vdd_v"
echo "i_gm_ma = $&i_gm_ma"
echo "i_quad_off_ma = $&i_quad_off_ma"
echo "if_cm_off_v = $&if_cm_off_v"
echo "gm_per_iref = $&gm_per_iref"
echo "quad_per_iref = $&quad_per_iref"
echo "vb_gm_v = $&vb_gm_v"
echo "ibgm_v = $&ibgm_v"
echo "ibq_v = $&ibq_v"
let lo_sweep = v(lsw)
echo "lo_sweep = $&lo_sweep"
set dosweep = 0
if lo_sweep > 0.5
  set dosweep = 1
end
* Vds - Vdsat of the current-setting devices: the PSP model's own vds and vdss of every device
* (show), and the voltages of the nets that the sinks and their replicas sit on, into
* core_op.txt; meas/post.tcl picks each sink's fingers by those nets, its length and its drawn
* width (meas/devices.tcl) and prints margin_mgs_mv, margin_mt_mv and vdsat_margin_mv.
show n : vds vgs vsb vdss l w > core_op.txt
print v(xmix.xcore.gsh) v(xmix.xcore.gl) v(xmix.xcore.gt) v(xmix.xcore.cs) v(xmix.xcore.cr) v(xmix.xcore.tq) v(xmix.tail) >> core_op.txt

* T2's network gain, quad at its LO-off bias
ac lin 401 2g 6g
let t2_db = db((v(xmix.sp)-v(xmix.sn))/(v(gp)-v(gn)))
meas ac t2_max max t2_db from=2e9 to=6e9
meas ac t2_35 find t2_db at=3.5e9
let t2_edge = t2_max - 0.001
meas ac t2_f1 when t2_db=t2_edge rise=1
meas ac t2_f2 when t2_db=t2_edge fall=1
let t2_peak_ghz = (t2_f1 + t2_f2)/2e9
let t2_cost_db = t2_max - t2_35
echo "t2_peak_ghz = $&t2_peak_ghz"
echo "t2_cost_db = $&t2_cost_db"

save v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch
tran 2p 60n 0 4p
write tran.raw time v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch
if $dosweep > 0
  alterparam lorun = 0.224
  reset
  tran 2p 60n 0 4p
  write tran_m3.raw time v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch
  alterparam lorun = 0.447
  reset
  tran 2p 60n 0 4p
  write tran_p3.raw time v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch
end
.endc
.end
