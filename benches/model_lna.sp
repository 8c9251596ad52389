* Kahsep model_lna bench: the LNA block's parameters for the behavioural model (model/kahsep.tcl)
*
* Run by the command bench model (model/bench.tcl) at each fit point of the model's law, which
* puts the corner's models, with that point's temperature and vdd, and the cells before this
* deck. Cells ref_cgm (instance xref), the lna level and the mixer level as the load of gp/gn
* (its gm pair's gates, biased from the same reference; LO legs each 50 ohm to ground, no LO; IF
* load as the Bench conventions say), as the lna and lna_ac benches. Prints from the operating
* point iref_ua, gmr, ota_mv, istart_ua (judged by the command as by every bench's post), then
*   glna_db     the LNA's small-signal gain, Vs/2 to the differential gp-gn at 3.5 GHz (.ac,
*               Vs the RF source's EMF), as the lna_ac bench's glna_db
* and writes lna_ac.raw: v(gp), v(gn) and T2's secondary v(xmix.sp), v(xmix.sn) from 3.0 to
* 4.0 GHz for 1 V of EMF (.ac at the same operating point, the quad at its LO-off bias: the
* LNA's gain and T2's network gain against RF frequency, for the records),
* and tran.raw: time, v(src), v(gp), v(gn) of an RF staircase at 3.5 GHz from the 50 ohm source
* (available power): a pre-roll of 4 ns at -45 dBm, then steps of 4 ns at -29, -25, -21 and
* -17 dBm. The command reads the gp-gn amplitude over 2 ns windows (7 carrier cycles) against
* Vs/2 over the same window: the pre-roll's 1-3, 1.5-3.5 and 2-4 ns (its settle check; the last
* is the reference for the drops) and the last 2 ns of each step: the LNA's gain against its
* input, from which the model takes its 1 dB compression amplitude. The LNA settles within 2 ns
* of its start and of each step (within 0.0005 dB at tt and slow, 2 ns windows slid by 0.5 ns
* over the staircase of 10 + 5 x 6 ns that this one replaced). Steps rise in 20 ps (with 10 ps
* the LNA's staircase stopped with 'timestep too small' at the -17 dBm step at tt, its
* breakpoints 10 ps apart). Step changes fall where the carrier crosses zero (every 1/7 ns).
* Steps of at most 6 ps (48 a carrier cycle): 31% faster than 4 ps at tt, the transient's
* gain 0.03 dB lower and the 1 dB amplitude 0.054 dB higher, the .ac gain (the model's G0)
* untouched; 10 ps moved them 0.21 and 0.31 dB. The default solver throughout: KLU would spoil
* the .ac, and it saved nothing on this transient (note "Model: the law's block runs").
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
Xl rf_in gp gn vb_gm ib_lna1 ib_lna2 en vdd 0 lna
Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd 0 mixer
* Gmin stepping first (noopiter), as the lna_ac bench (docs/notes/sim-op-extracted-core.md).
.option noopiter
* LO legs at rest: 50 ohm each to ground
Rlop lo_p 0 50
Rlon lo_n 0 50
* IF load: 2 kohm rppd across (1 um wide: 70 ohm of heads + 258.4 ohm/um), 200 fF cap_cmim each side
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* RF: 50 ohm source; AC 1 V EMF for the .ac; the staircase's EMF amplitude from amp
.func emf(p) {sqrt(8*50*1e-3*pow(10, p/10))}
.param pre = 4n
.param st = 4n
.param e = 20p
Vamp amp 0 pwl(
+ 0 {emf(-45)} {pre} {emf(-45)}
+ {pre+e} {emf(-29)} {pre+1*st} {emf(-29)}
+ {pre+1*st+e} {emf(-25)} {pre+2*st} {emf(-25)}
+ {pre+2*st+e} {emf(-21)} {pre+3*st} {emf(-21)}
+ {pre+3*st+e} {emf(-17)} {pre+4*st} {emf(-17)})
Brf src0 0 v = v(amp)*sin(2*3.141592653589793*3.5e9*time)
Vrf src src0 dc 0 ac 1
Rs src rf_in 50
.meas tran preroll_ns param='pre*1e9'
.meas tran step_ns param='st*1e9'

* the transient's tolerance as the frontend bench's; its step limit 6 ps (see above)
.option reltol=3e-4
.tran 2p {pre+4*st} 0 6p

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
let glna_db = db(2*(v(gp)-v(gn)))
echo "glna_db = $&glna_db"
* the same gain, and T2's network gain v(xmix.sp, xmix.sn) over v(gp, gn), from 3.0 to 4.0 GHz
* (25 MHz steps), for the model's gain against RF frequency (model/records.tcl)
ac lin 41 3.0e9 4.0e9
write lna_ac.raw frequency v(gp) v(gn) v(xmix.sp) v(xmix.sn)
save v(src) v(gp) v(gn)
run
write tran.raw time v(src) v(gp) v(gn)
.endc
.end
