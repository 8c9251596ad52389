* Kahsep lna bench: input match and noise figure of the LNA at 3.5 GHz (rows s11, lna_nf)
*
* Cells ref_cgm (instance xref, en at {vdd}), the lna level and the mixer level as the load of
* gp/gn (its gm pair's gates, biased from the same reference; LO legs each 50 ohm to ground, no
* LO; IF load as the Bench conventions say). Prints, all from this run:
*   iref_ua       current of the reference's gm NMOS (xref.M1), from the operating point
*   s11_db        S11 at 3.5 GHz on 50 ohm, from .ac: S11 = 2 v(rf_in)/EMF - 1
*   nf_db         noise figure at 3.5 GHz by the IEEE definition: the differential output noise
*                 v(gp)-v(gn) from every source over the part due to the 50 ohm source, which is
*                 held at 290 K (temp=16.85 C) whatever the corner's temperature
*   stage1_share  share of the excess output noise (total less the source's) made by stage 1's
*                 devices: every device of lna_cs1 (M1, its cascode, replica, clamp, gate feed,
*                 input DC block, RD1, CD1) and the level's Lg, Ls and Ld1 (review R2: >= 0.8)
*   input_share   the same for stage 1 without its load (RD1, CD1, Ld1): M1, its cascode, the
*                 input network and the bias feed
* A device name that is missing from the noise analysis is an ngspice error, which voids the run.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
Xl rf_in gp gn vb_gm ib_lna1 ib_lna2 vdd 0 lna
Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad vdd 0 mixer
* LO legs at rest: 50 ohm each to ground
Rlop lo_p 0 50
Rlon lo_n 0 50
* IF load: 2 kohm rppd across (1 um wide: 70 ohm of heads + 258.4 ohm/um), 200 fF cap_cmim each side
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* RF port: 50 ohm source at 290 K, AC 1 V EMF
Vrf src 0 dc 0 ac 1
Rs src rf_in 50 temp=16.85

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

ac lin 1 3.5e9 3.5e9
let s11_db = db(2*v(rf_in)-1)
echo "s11_db = $&s11_db"

noise v(gp,gn) vrf lin 1 3.5e9 3.5e9 1
let ntot = onoise_spectrum^2
let nsrc = onoise_rs^2
let nf_db = 10*log10(ntot/nsrc)
* stage 1 ahead of its load: M1, cascode, input network, bias feed and replica
let sin = onoise_n.xl.xs1.xm1.nsg13_lv_nmos^2 + onoise_n.xl.xs1.xmc.nsg13_lv_nmos^2
let sin = sin + onoise_r.xl.xlg.r1^2 + onoise_r.xl.xls.r1^2 + onoise_r.xl.xs1.xcdc.r1^2
let sin = sin + onoise_n.xl.xs1.xrg.nr1^2 + onoise_r.xl.xs1.xcb.r1^2
let sin = sin + onoise_n.xl.xs1.xmr1.nsg13_lv_nmos^2 + onoise_n.xl.xs1.xmrc.nsg13_lv_nmos^2
let sin = sin + onoise_n.xl.xs1.xrsr.nr1^2
let sin = sin + onoise_n.xl.xs1.xra.nr1^2 + onoise_n.xl.xs1.xmk1.nsg13_lv_nmos^2
let sin = sin + onoise_n.xl.xs1.xmk2.nsg13_lv_nmos^2 + onoise_r.xl.xs1.xcvc.r1^2
* stage 1's load: RD1, CD1, Ld1
let sld = onoise_n.xl.xs1.xrd1.nr1^2 + onoise_r.xl.xs1.xcd1.r1^2 + onoise_r.xl.xld1.r1^2
let ex = ntot - nsrc
let stage1_share = (sin + sld)/ex
let input_share = sin/ex
echo "nf_db = $&nf_db"
echo "stage1_share = $&stage1_share"
echo "input_share = $&input_share"
.endc
.end
