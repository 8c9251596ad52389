* Kahsep mixer bench: the mixer level (mixer_core and T2) biased by ref_cgm, 3.5 GHz to 300 MHz
*
* RF: gp and gn each driven from vb_gm through an ideal sine source, 2 mV amplitude, antiphase,
* 3.5 GHz, in series with 25 ohm: a stand-in for the LNA's balun, in this bench only (4 mV
* differential at the gm pair's gates). LO and IF load as the Kahsep architecture's bench
* conventions give them. ref_cgm sources ib_gm and ib_quad into the mixer's replicas; its two LNA
* outputs are loaded by one RF-unit diode each, as the LNA's replicas would load them.
*
* Prints from the operating point (LO legs at 0 V, so the quad is at its LO-off bias):
* iref_ua, vdd_v, i_gm_ma (gm-pair sink), i_quad_off_ma (quad tail with the LO off), vb_gm_v and
* ibq_v (the two nodes fed by the reference's mirrors). Then a 60 ns transient (2 ps steps at
* most) is written to tran.raw: time, v(if_p), v(if_n), v(gp), v(gn), i(vdd), and the T2
* secondary half-winding currents l.xmix.xt2.ls1#branch and l.xmix.xt2.ls2#branch, whose
* difference is the quad tail current (ls1 runs from sp into the centre tap, ls2 from the centre
* tap towards sn). meas/post.tcl computes mix_cg_db, settle_db, if_cm_v and i_quad_ma from it.
* The LO level is the parameter lo (open-circuit leg amplitude, V): 0.316 is 0 dBm; 0.224,
* 0.447 and 0 are -3 dBm, +3 dBm and LO off (review finding R1), e.g. `signoff sim ... mixer
* --at lo=0.224,0.447`. With the LO off there is no IF line and so no conversion gain: the
* post gives no figure, and the LO-off tail current is i_quad_off_ma from the operating point.
.include spice/coils.spice
.include spice/mixer.spice

.param lo = 0.316
.param vrf = 2m

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XMl1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMl2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* RF: 3.5 GHz, 35 cycles in 10 ns, starting at 0
Vrfp rfp vb_gm dc 0 sin(0 {vrf} 3.5g)
Vrfn rfn vb_gm dc 0 sin(0 {-vrf} 3.5g)
Rrfp rfp gp 25
Rrfn rfn gn 25

* LO: each leg 50 ohm from a square wave +-lo about 0 V, 30 ps edges, 3.2 GHz (32 cycles in
* 10 ns), legs in antiphase, both starting at 0 V (their mean), so the operating point holds
* no LO offset.
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
* rppd 1 um wide: 70 ohm of heads + 258.4 ohm/um; 7.47 um long gives 2.0 kohm.
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad vdd 0 mixer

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
let i_gm_ma = @n.xmix.xcore.xmgs.nsg13_lv_nmos[ids]*1e3
let i_quad_off_ma = @n.xmix.xcore.xmt.nsg13_lv_nmos[ids]*1e3
let vb_gm_v = v(vb_gm)
let ibq_v = v(ib_quad)
echo "vdd_v = $&vdd_v"
echo "i_gm_ma = $&i_gm_ma"
echo "i_quad_off_ma = $&i_quad_off_ma"
echo "vb_gm_v = $&vb_gm_v"
echo "ibq_v = $&ibq_v"
save v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch
tran 1p 60n 0 2p
write tran.raw time v(if_p) v(if_n) v(gp) v(gn) i(vdd) l.xmix.xt2.ls1#branch l.xmix.xt2.ls2#branch

.endc
.end
