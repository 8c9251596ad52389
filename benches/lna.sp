* Kahsep lna bench: input match and noise figure of the LNA at 3.5 GHz (rows s11, lna_nf)
*
* Cells ref_cgm (instance xref, en at {vdd}), the lna level (en at {vdd}) and the mixer level as
* the load of gp/gn (its gm pair's gates, biased from the same reference; LO legs each 50 ohm to
* ground, no LO; IF load as the Bench conventions say). Prints, all from this run:
*   iref_ua       current of the reference's gm NMOS (xref.M1), from the operating point
*   s11_db        S11 at 3.5 GHz on 50 ohm, from .ac: S11 = 2 v(rf_in)/EMF - 1
*   nf_db         noise figure at 3.5 GHz by the IEEE definition: the differential output noise
*                 v(gp)-v(gn) from every source over the part due to the 50 ohm source, which is
*                 held at 290 K (temp=16.85 C) whatever the corner's temperature
*   stage1_share  share of the excess output noise (total less the source's) made by stage 1's
*                 devices: every device of lna_cs1 (M1 and its 24 repeated instances, the cascode,
*                 DC degeneration and its bypass, replica, level shift, cascode-gate generator,
*                 enable switches, gate feed, input DC block, RD1, CD1) and the level's Lg, Ls and
*                 Ld1 (review R2: >= 0.8)
*   input_share   the same for stage 1 without its load (RD1, CD1, Ld1)
*   stage2_share  the same for every device of lna_cs2; balun_share for the balun's windings and RB
* The device lists are written out below, cell by cell; a name that is missing from the noise
* analysis is an ngspice error, which voids the run (post fails on it).
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
Xl rf_in gp gn vb_gm ib_lna1 ib_lna2 en vdd 0 lna
Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd 0 mixer
* Gmin stepping first (noopiter), as the frontend bench.
.option noopiter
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
* stage 1 ahead of its load: every device of lna_cs1 but RD1 and CD1, and the level's Lg, Ls
let sin = onoise_r.xl.xlg.r1^2 + onoise_r.xl.xls.r1^2
foreach d xm1 xm1_2 xm1_3 xm1_4 xm1_5 xm1_6 xm1_7 xm1_8 xm1_9 xm1_10 xm1_11 xm1_12 xm1_13 xm1_14 xm1_15 xm1_16 xm1_17 xm1_18 xm1_19 xm1_20 xm1_21 xm1_22 xm1_23 xm1_24 xm1_25 xmc xmr1 xmr1_2 xmr1_3 xmr1_4 xmr1_5 xmr1_6 xmr1_7 xmr1_8 xmr1_9 xmr1_10 xmr1_11 xmr1_12 xmrc xms xmn xmnc xmk xmin xmob xmoc
  let sin = sin + onoise_n.xl.xs1.{$d}.nsg13_lv_nmos^2
end
foreach d xmpd xmpo xmip
  let sin = sin + onoise_n.xl.xs1.{$d}.nsg13_lv_pmos^2
end
foreach d xrs1 xrsr xrl xrms xrg xrmn xrk
  let sin = sin + onoise_n.xl.xs1.{$d}.nr1^2
end
foreach d xcdc xcs1 xcb xcvc
  let sin = sin + onoise_r.xl.xs1.{$d}.r1^2
end
* stage 1's load: RD1, CD1, Ld1
let sld = onoise_n.xl.xs1.xrd1.nr1^2 + onoise_r.xl.xs1.xcd1.r1^2 + onoise_r.xl.xld1.r1^2
* stage 2: every device of lna_cs2
let s2 = 0
foreach d xm2 xm2_2 xm2_3 xm2_4 xm2_5 xm2_6 xm2_7 xm2_8 xm2_9 xm2_10 xm2_11 xm2_12 xm2_13 xm2_14 xm2_15 xm2_16 xm2_17 xm2_18 xm2_19 xm2_20 xm2_21 xm2_22 xm2_23 xm2_24 xm2_25 xmc2 xmr2 xmr2_2 xmr2_3 xmr2_4 xmr2_5 xmr2_6 xmrc2 xms2 xmn2 xmnc2 xmk2 xmin2 xmob2 xmoc2
  let s2 = s2 + onoise_n.xl.xs2.{$d}.nsg13_lv_nmos^2
end
foreach d xmpd2 xmpo2 xmip2
  let s2 = s2 + onoise_n.xl.xs2.{$d}.nsg13_lv_pmos^2
end
foreach d xrs2 xrs2r xrl2 xrms2 xrg2 xrmn2 xrk2
  let s2 = s2 + onoise_n.xl.xs2.{$d}.nr1^2
end
foreach d xcc xcb2 xcvc2
  let s2 = s2 + onoise_r.xl.xs2.{$d}.r1^2
end
* the balun: its four half windings and RB
let sbal = onoise_r.xl.xbal.rp1^2 + onoise_r.xl.xbal.rp2^2 + onoise_r.xl.xbal.rs1^2 + onoise_r.xl.xbal.rs2^2 + onoise_n.xl.xrb.nr1^2
let ex = ntot - nsrc
let stage1_share = (sin + sld)/ex
let input_share = sin/ex
let stage2_share = s2/ex
let balun_share = sbal/ex
echo "nf_db = $&nf_db"
echo "stage1_share = $&stage1_share"
echo "input_share = $&input_share"
echo "stage2_share = $&stage2_share"
echo "balun_share = $&balun_share"
.endc
.end
