* Kahsep reference bench: operating point of ref_cgm, the constant-gm reference
*
* ref_cgm is instance xref, enabled (en from a source at {vdd}) and fed from {vdd}. Each output
* is loaded by as many unit NMOS diodes (sg13_lv_nmos 4u/0.13u, gate = drain, one instance each)
* as the RF units of the replica it feeds: 12 on ib_lna1, 6 on ib_lna2, 2 on ib_gm, 2 on ib_quad
* (the stand-ins of the stage replicas; Kahsep design plan, "The RF unit device and the bias
* currents", and decision 2 of the blocks).
*
* Prints:
*   iref_ua       Iu, the mean current of M1's six units M1_1..M1_6, uA
*   gmr           gm of M1 (the six units' gm summed) times R1 from its own V/I (M2's source
*                 voltage over the current of M4_1..M4_6, which is R1's current)
*   ota_mv        the regulating amplifier's inputs, e - a, mV
*   istart_ua     the start-up injector's current (M16), uA
*   r1_ohm        R1 from its V/I
*   ib_*_ua       each output's current, the sum of its load diodes' currents, uA
*   ib_*_err_pct  each output against its multiple of Iu (12, 6, 2, 2), %
*   itotal_ua     the current drawn from vdd, outputs included, uA
*   margin_mv     the least Vds - Vdsat over the current-setting devices of ref_cgm (design review
*                 C4, C10): the core M1, M2, its mirror M3, M4, the outputs M5..M8, the amplifier's
*                 tail M9 and tail floor M24, M22, and the start-up pull-up M14; one instance of
*                 each group (its units share every node), Vds and Vdsat as the PSP model gives
*                 them ([vds], [vdss], both positive for either polarity); each also as *_margin_mv
*   stage1_gmr    100 x gm of lna_cs1's replica (one unit) x RD1, its d1 load rppd
*   stage2_gmr    50 x gm of lna_cs2's replica x RB, the balun's damping rppd
*   gmpair_gmr    gm of one side of mixer_core's gm pair (MG1, 25 units) x RL, its IF load rppd,
*                 from the run's nets and T2's currents (below); gmpair_gm_ms and gmpair_rl_ohm
*                 are the two factors
*                 (design review R8: each stage's gm tracks 1/R_ref, so each of these holds
*                 within +-5% over the corners; taken from a second instance, the whole circuit
*                 xfe with its RF and LO sources idle, where each replica sits in its own stage)
* Post: tclsh meas/post.tcl reference (void run on a failed or fallback operating point, or on a
* wrong operating point of the reference: gmr, ota_mv, istart_ua; meas/figures.tcl, check_op).

Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XDlna1_1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_2 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_3 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_4 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_5 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_6 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_7 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_8 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_9 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_10 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_11 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_12 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_1 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_3 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_4 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_5 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_6 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDgm_1 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDgm_2 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDquad_1 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDquad_2 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* The whole circuit, RF and LO idle behind their bench impedances, IF loaded as in the frontend,
* on a supply of its own (vddfe), so that itotal_ua stays the reference's.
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
Vddfe vddfe 0 {vdd}
Xfe rf_in lo_p lo_n if_p if_n vddfe vddfe 0 kahsep
* Probes of the gm pair for gmpair_gmr: a current between its gates and one between its drains,
* both nets outside mixer_core. No DC: the operating point is the circuit's own; each carries an
* AC current in one of two .ac runs.
Igm xfe.gp xfe.gn dc 0 ac 0
Igd xfe.xmix.dp xfe.xmix.dn dc 0 ac 0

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
let ir1 = @n.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xref.xm4_6.nsg13_lv_pmos[ids]
let r1_ohm = @n.xref.xm2.nsg13_lv_nmos[vsb]/ir1
echo "r1_ohm = $&r1_ohm"
let ib_lna1_ua = (@n.xdlna1_1.nsg13_lv_nmos[ids]+@n.xdlna1_2.nsg13_lv_nmos[ids]+@n.xdlna1_3.nsg13_lv_nmos[ids]+@n.xdlna1_4.nsg13_lv_nmos[ids]+@n.xdlna1_5.nsg13_lv_nmos[ids]+@n.xdlna1_6.nsg13_lv_nmos[ids]+@n.xdlna1_7.nsg13_lv_nmos[ids]+@n.xdlna1_8.nsg13_lv_nmos[ids]+@n.xdlna1_9.nsg13_lv_nmos[ids]+@n.xdlna1_10.nsg13_lv_nmos[ids]+@n.xdlna1_11.nsg13_lv_nmos[ids]+@n.xdlna1_12.nsg13_lv_nmos[ids])*1e6
let ib_lna1_err_pct = (ib_lna1_ua/(12*iref_ua) - 1)*100
echo "ib_lna1_ua = $&ib_lna1_ua"
echo "ib_lna1_err_pct = $&ib_lna1_err_pct"
let ib_lna2_ua = (@n.xdlna2_1.nsg13_lv_nmos[ids]+@n.xdlna2_2.nsg13_lv_nmos[ids]+@n.xdlna2_3.nsg13_lv_nmos[ids]+@n.xdlna2_4.nsg13_lv_nmos[ids]+@n.xdlna2_5.nsg13_lv_nmos[ids]+@n.xdlna2_6.nsg13_lv_nmos[ids])*1e6
let ib_lna2_err_pct = (ib_lna2_ua/(6*iref_ua) - 1)*100
echo "ib_lna2_ua = $&ib_lna2_ua"
echo "ib_lna2_err_pct = $&ib_lna2_err_pct"
let ib_gm_ua = (@n.xdgm_1.nsg13_lv_nmos[ids]+@n.xdgm_2.nsg13_lv_nmos[ids])*1e6
let ib_gm_err_pct = (ib_gm_ua/(2*iref_ua) - 1)*100
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_gm_err_pct = $&ib_gm_err_pct"
let ib_quad_ua = (@n.xdquad_1.nsg13_lv_nmos[ids]+@n.xdquad_2.nsg13_lv_nmos[ids])*1e6
let ib_quad_err_pct = (ib_quad_ua/(2*iref_ua) - 1)*100
echo "ib_quad_ua = $&ib_quad_ua"
echo "ib_quad_err_pct = $&ib_quad_err_pct"
let itotal_ua = -i(Vdd) * 1e6
echo "itotal_ua = $&itotal_ua"
* headroom of the current-setting devices: Vds - Vdsat, mV
let m1_margin_mv = (@n.xref.xm1_1.nsg13_lv_nmos[vds]-@n.xref.xm1_1.nsg13_lv_nmos[vdss])*1e3
echo "m1_margin_mv = $&m1_margin_mv"
let m2_margin_mv = (@n.xref.xm2.nsg13_lv_nmos[vds]-@n.xref.xm2.nsg13_lv_nmos[vdss])*1e3
echo "m2_margin_mv = $&m2_margin_mv"
let m3_margin_mv = (@n.xref.xm3.nsg13_lv_pmos[vds]-@n.xref.xm3.nsg13_lv_pmos[vdss])*1e3
echo "m3_margin_mv = $&m3_margin_mv"
let m4_margin_mv = (@n.xref.xm4_1.nsg13_lv_pmos[vds]-@n.xref.xm4_1.nsg13_lv_pmos[vdss])*1e3
echo "m4_margin_mv = $&m4_margin_mv"
let m5_margin_mv = (@n.xref.xm5.nsg13_lv_pmos[vds]-@n.xref.xm5.nsg13_lv_pmos[vdss])*1e3
echo "m5_margin_mv = $&m5_margin_mv"
let m6_margin_mv = (@n.xref.xm6.nsg13_lv_pmos[vds]-@n.xref.xm6.nsg13_lv_pmos[vdss])*1e3
echo "m6_margin_mv = $&m6_margin_mv"
let m7_margin_mv = (@n.xref.xm7.nsg13_lv_pmos[vds]-@n.xref.xm7.nsg13_lv_pmos[vdss])*1e3
echo "m7_margin_mv = $&m7_margin_mv"
let m8_margin_mv = (@n.xref.xm8.nsg13_lv_pmos[vds]-@n.xref.xm8.nsg13_lv_pmos[vdss])*1e3
echo "m8_margin_mv = $&m8_margin_mv"
let m9_margin_mv = (@n.xref.xm9.nsg13_lv_nmos[vds]-@n.xref.xm9.nsg13_lv_nmos[vdss])*1e3
echo "m9_margin_mv = $&m9_margin_mv"
let m24_margin_mv = (@n.xref.xm24.nsg13_lv_nmos[vds]-@n.xref.xm24.nsg13_lv_nmos[vdss])*1e3
echo "m24_margin_mv = $&m24_margin_mv"
let m22_margin_mv = (@n.xref.xm22.nsg13_lv_pmos[vds]-@n.xref.xm22.nsg13_lv_pmos[vdss])*1e3
echo "m22_margin_mv = $&m22_margin_mv"
let m14_margin_mv = (@n.xref.xm14.nsg13_lv_pmos[vds]-@n.xref.xm14.nsg13_lv_pmos[vdss])*1e3
echo "m14_margin_mv = $&m14_margin_mv"
compose margins values $&m1_margin_mv $&m2_margin_mv $&m3_margin_mv $&m4_margin_mv $&m5_margin_mv $&m6_margin_mv $&m7_margin_mv $&m8_margin_mv $&m9_margin_mv $&m24_margin_mv $&m22_margin_mv $&m14_margin_mv
let margin_mv = vecmin(margins)
echo "margin_mv = $&margin_mv"
let stage1_gmr = 100 * @n.xfe.xlna.xs1.xmr1.nsg13_lv_nmos[gm] * @n.xfe.xlna.xs1.xrd1.nr1[r_dc]
let stage2_gmr = 50 * @n.xfe.xlna.xs2.xmr2.nsg13_lv_nmos[gm] * @n.xfe.xlna.xrb.nr1[r_dc]
echo "stage1_gmr = $&stage1_gmr"
echo "stage2_gmr = $&stage2_gmr"
* gm*R of the gm pair, naming no device inside mixer_core, so that the deck runs as well on the
* core's extracted netlist, whose devices are renumbered (Kahsep note "Benches: no device named
* inside a drawn cell"). In spice/coils.spice's xfmr_ct, LP1 runs from the end p1 (dp) to the
* centre tap (vdd) and LP2 from the tap to p2 (dn); LS1 from s1 (sp) to the tap (tail) and LS2
* from the tap to s2 (sn).
*  RL: the IF loads RL1 = RL2 run from vdd to if_p and if_n and, the LO idle, carry at DC the
*    quad's whole tail current I_quad = i(LS1) - i(LS2) between them, so
*      RL = (v(vdd) - (v(if_p) + v(if_n))/2) / (I_quad/2)
*    (the rppd's own V/I, as its r_dc)
*  gm: two .ac runs at 1 kHz, where T2 and the balun are short windings: (a) 1 mA ac from Igm
*    between the gates, (b) 1 mA ac from Igd between the drains. In each, the pair's gate
*    difference vg = v(gp) - v(gn), its drain difference vd = v(dp) - v(dn) and its differential
*    drain current id = id1 - id2 = -i(LP1) - i(LP2) - 2 Igd (Igd takes its current from dp and
*    gives it to dn). Both drives are differential, so the common source cs stays at AC ground,
*    each side gives id = gm vg + gds vd, and the two runs give
*      gm = (id_a vd_b - id_b vd_a) / (vg_a vd_b - vg_b vd_a)
*    one side's gm at its own operating point, as the PSP model's (run a alone, id_a/vg_a,
*    reads 0.7% lower at tt: the windings' 10 ohm at each drain).
*  gmpair_gmr = gm RL
let iquad = i(l.xfe.xmix.xt2.ls1) - i(l.xfe.xmix.xt2.ls2)
let rl_ohm = (v(vddfe) - (v(if_p) + v(if_n))/2)/(iquad/2)
set rl_v = $&rl_ohm
let iprobe = 1e-3
set iprobe_v = $&iprobe
alter igm acmag = $iprobe_v
ac lin 1 1k 1k
let vg = real(v(xfe.gp) - v(xfe.gn))
let vd = real(v(xfe.xmix.dp) - v(xfe.xmix.dn))
let id = real(-i(l.xfe.xmix.xt2.lp1) - i(l.xfe.xmix.xt2.lp2))
set vga_v = $&vg
set vda_v = $&vd
set ida_v = $&id
alter igm acmag = 0
alter igd acmag = $iprobe_v
ac lin 1 1k 1k
let vgb = real(v(xfe.gp) - v(xfe.gn))
let vdb = real(v(xfe.xmix.dp) - v(xfe.xmix.dn))
let idb = real(-i(l.xfe.xmix.xt2.lp1) - i(l.xfe.xmix.xt2.lp2)) - 2*$iprobe_v
let vga = $vga_v
let vda = $vda_v
let ida = $ida_v
let gm_pair = (ida*vdb - idb*vda)/(vga*vdb - vgb*vda)
let rl_ohm = $rl_v
let gmpair_gmr = gm_pair*rl_ohm
let gmpair_gm_ms = gm_pair*1e3
echo "gmpair_gm_ms = $&gmpair_gm_ms"
echo "gmpair_rl_ohm = $&rl_ohm"
echo "gmpair_gmr = $&gmpair_gmr"
.endc
.end
