* Kahsep reference bench: operating point of ref_cgm, the constant-gm reference
*
* ref_cgm is instance xref, enabled (en from a source at {vdd}) and fed from {vdd}. Each of its
* four outputs is loaded by a unit NMOS diode (sg13_lv_nmos 4u/0.13u, gate = drain), the stand-in
* of a stage replica (Kahsep design plan, "The RF unit device and the bias currents").
*
* Prints:
*   gmr          gm of M1 (the gm NMOS) from the operating point times R1's resistance from its
*                own V/I ([r_dc] of the rppd)
*   iref_ua      M1's current, uA (Kahsep architecture, bench conventions)
*   ib_*_ua      the current of each output, taken from its load diode, uA
*   itotal_ua    the current drawn from vdd, outputs included, uA
*   istart_ua    the start-up injector's current (ref_cgm instance M16), uA
*   stage1_gmr   100 x gm of lna_cs1's replica (one unit) x RD1, its d1 load rppd
*   stage2_gmr   50 x gm of lna_cs2's replica x RB, the balun's damping rppd
*   gmpair_gmr   gm of mixer_core's MG1 (one side of the gm pair, 25 units) x RL1, its IF load rppd
*                (design review R8: each stage's gm tracks 1/R_ref, so each of these holds
*                within +-5% over the corners; taken from a second instance, the whole circuit
*                xfe with its RF and LO sources idle, where each replica sits in its own stage)
* Post: tclsh meas/post.tcl reference (void run on a failed or fallback operating point, or on
* iref_ua outside 47.5 to 52.5 uA).

Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XD1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD3 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD4 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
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

.control
op
* the reference's operating point, judged by post (meas/figures.tcl, check_op): gm*R of
* ref_cgm's gm NMOS M1 with R_ref (R1), its regulating amplifier's inputs e - a, and the
* start-up injector M16; the reference current is printed, not judged
let iref_ua = @n.xref.xm1.nsg13_lv_nmos[ids]*1e6
let gmr = @n.xref.xm1.nsg13_lv_nmos[gm]*@n.xref.xr1.nr1[r_dc]
let ota_mv = (v(xref.e)-v(xref.a))*1e3
let istart_ua = @n.xref.xm16.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
echo "gmr = $&gmr"
echo "ota_mv = $&ota_mv"
echo "istart_ua = $&istart_ua"
let r1_ohm = @n.xref.xr1.nr1[r_dc]
let ib_lna1_ua = @n.xd1.nsg13_lv_nmos[ids] * 1e6
let ib_lna2_ua = @n.xd2.nsg13_lv_nmos[ids] * 1e6
let ib_gm_ua = @n.xd3.nsg13_lv_nmos[ids] * 1e6
let ib_quad_ua = @n.xd4.nsg13_lv_nmos[ids] * 1e6
let itotal_ua = -i(Vdd) * 1e6
echo "r1_ohm = $&r1_ohm"
echo "ib_lna1_ua = $&ib_lna1_ua"
echo "ib_lna2_ua = $&ib_lna2_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_quad_ua = $&ib_quad_ua"
echo "itotal_ua = $&itotal_ua"
let stage1_gmr = 100 * @n.xfe.xlna.xs1.xmr1.nsg13_lv_nmos[gm] * @n.xfe.xlna.xs1.xrd1.nr1[r_dc]
let stage2_gmr = 50 * @n.xfe.xlna.xs2.xmr2.nsg13_lv_nmos[gm] * @n.xfe.xlna.xrb.nr1[r_dc]
let gmpair_gmr = @n.xfe.xmix.xcore.xmg1.nsg13_lv_nmos[gm] * @n.xfe.xmix.xcore.xrl1.nr1[r_dc]
echo "stage1_gmr = $&stage1_gmr"
echo "stage2_gmr = $&stage2_gmr"
echo "gmpair_gmr = $&gmpair_gmr"
.endc
.end
