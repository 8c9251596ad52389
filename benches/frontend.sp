* Kahsep frontend bench: the whole circuit, -40 dBm RF at 3.5 GHz, LO 3.2 GHz at 0 dBm
*
* Prints (Kahsep architecture, Bench conventions): cg_db, if_purity_db, lo_if_dbc, power_mw,
* settle_db, i_quad_ma and if_cm_v (computed by meas/post.tcl from tran.raw), and iref_ua, gmr,
* ota_mv, istart_ua (from the operating point). The run fails on a failed or fallback operating
* point, on a wrong operating point of the reference by what the run shows (gm*R out of its band,
* its amplifier unbalanced, its injector on: design review C2), and on a conversion gain that has
* not settled.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

* RF: 50 ohm source, EMF amplitude vs: available power vs^2/(8*50) = -40 dBm.
.param vs = {sqrt(8*50*1e-3*pow(10, -40/10))}
Vrf src 0 dc 0 sin(0 {vs} 3.5g)
Rrf src rf_in 50

* LO: each leg 50 ohm from a +-0.316 V square wave about 0 V, 30 ps edges, 3.2 GHz, legs in
* antiphase, both starting at 0 V (their mean), so the operating point holds no LO offset.
.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
* rppd 1 um wide: 70 ohm of heads + 258.4 ohm/um; 7.47 um long gives 2.0 kohm.
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* Supply: {vdd} through the package model, the bench's and not the IP's: 1 nH and 0.3 ohm of
* bond wire and lead (Kahsep architecture, Bench conventions; design review C5).
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Ven en 0 {vdd}
Xdut rf_in lo_p lo_n if_p if_n en vdd 0 kahsep

* The operating point starts from gmin stepping (noopiter): in mismatch sample 2 at tt the direct
* Newton step, both gmin steppings and source stepping failed and only ngspice's transient
* fallback found it, which voids the run; with noopiter all 25 points and samples of the
* sign-off converge without the fallback (docs/notes/sim-operating-point-time.md).
.option noopiter

* The transient's own tolerance: reltol 3e-4 and steps of 4 ps at most (71 points a 3.5 GHz
* cycle) over 60 ns, four 10 ns windows after the 20 ns settle (Kahsep architecture, Bench
* conventions). reltol 1e-3 was faster but its windows scattered by 0.003 dB; and at slow, 105 C,
* 1.3 V the quad tail's bias (ib_quad) still rings from the LO's onset in the window at 20 ns,
* so the settle check reads the three windows from 30 ns (docs/notes/sim-operating-point-time.md).
.option reltol=3e-4
* KLU, ngspice's other sparse solver: the same transient in 223 s of one core against 497 s
* with the default solver at tt, the figures equal (docs/notes/sim-klu-transients.md). This
* deck has no .ac or .noise, which KLU would spoil.
.option klu

.control
save v(vsup) v(src) v(if_p) v(if_n) v(xdut.xref.e) v(xdut.xref.a) i(vdd) l.xdut.xmix.xt2.ls1#branch l.xdut.xmix.xt2.ls2#branch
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
let vdd_v = v(vsup)
echo "vdd_v = $&vdd_v"
tran 2p 60n 0 4p
write tran.raw v(src) v(if_p) v(if_n) i(vdd) l.xdut.xmix.xt2.ls1#branch l.xdut.xmix.xt2.ls2#branch
.endc
.end
