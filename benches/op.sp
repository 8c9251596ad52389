* Kahsep op bench: the whole circuit's operating point, alone
*
* The whole front end (kahsep) as the frontend bench holds it at its operating point: RF source
* and LO legs at 0 V behind their 50 ohm, IF loaded by the next stage's input, vdd from {vdd}
* through the package model (1 nH, 0.3 ohm), en at {vdd}. An operating point and nothing else,
* so that the box (vdd 0.9, 1.2, 1.3 V x -40, 27, 105 C) can be run at every process and
* passive corner in seconds a point (tools/crossings.tcl, `make crossings`; design review D4).
* The post (meas/post.tcl op) voids a run whose log shows ngspice's transient fallback, a
* failed stepping or an error, and judges the reference's operating point by what the run
* printed (design review R6, C2).
*
* Prints:
*   iref_ua, gmr, ota_mv, istart_ua  the reference's operating point (judged by post)
*   idd_ma                           the supply's current, mA
*   vb_gm_v                          vb_gm, the balun's centre tap and the gm pair's gate level
*   i_gm_ma, i_quad_ma               the gm pair's and the quad tail's currents, from T2's
*                                    windings (no device inside the drawn core is named: its
*                                    extracted netlist renumbers them)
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
Ven en 0 {vdd}
Xdut rf_in lo_p lo_n if_p if_n en vdd 0 kahsep

* Gmin stepping first (noopiter), as the frontend bench.
.option noopiter

.control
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
let idd_ma = -i(Vdd)*1e3
let vb_gm_v = v(xdut.vb_gm)
* spice/coils.spice's xfmr_ct: LP1 from dp to the centre tap (vdd), LP2 from the tap to dn; LS1
* from sp to the tap (tail), LS2 from the tap to sn. At DC dp and dn carry only the gm pair,
* tail only the tail sink.
let i_gm_ma = (i(l.xdut.xmix.xt2.lp2) - i(l.xdut.xmix.xt2.lp1))*1e3
let i_quad_ma = (i(l.xdut.xmix.xt2.ls1) - i(l.xdut.xmix.xt2.ls2))*1e3
echo "idd_ma = $&idd_ma"
echo "vb_gm_v = $&vb_gm_v"
echo "i_gm_ma = $&i_gm_ma"
echo "i_quad_ma = $&i_quad_ma"
.endc
.end
