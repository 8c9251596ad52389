* Kahsep model_mixer bench: the mixer block's parameters for the behavioural model (model/kahsep.tcl)
*
* Run by the command bench model (model/bench.tcl) at each fit point of the model's law, which
* puts the corner's models, with that point's temperature and vdd, and the cells before this
* deck. The mixer level (mixer_core and T2) biased by ref_cgm, LO and IF load as the mixer bench
* (benches/mixer.sp) and the Bench conventions give them: LO 3.2 GHz at 0 dBm, a square wave of
* 0.316 V a leg through 50 ohm. RF into gp and gn, each from vb_gm through a source in series
* with 25 ohm (the stand-in for the LNA's balun of the mixer bench), in antiphase, at 3.5 GHz,
* whose amplitude steps: a pre-roll of 50 ns at 10 mV differential, then steps of 15 ns at 120
* and 200 mV. Prints iref_ua, gmr, ota_mv, istart_ua from the operating point (judged by the
* command as by every bench's post) and writes tran.raw: time, v(if_p), v(if_n), v(gp), v(gn).
* The command takes the gain, the IF's differential amplitude at 300 MHz over the gp-gn
* differential amplitude at 3.5 GHz (the mixer bench's mix_cg_db), over 10 ns windows: the
* pre-roll's 30-40, 35-45 and 40-50 ns (its settle check; the last is the small-signal gain)
* and the last 10 ns of each step (its input 1 dB amplitude, from the two steps' drops).
* Why these lengths (note "Model: the law's block runs"): the quad's bias loop answers the LO's
* onset for 40 to 50 ns (the gain dips 0.02 to 0.03 dB at 20 to 30 ns and comes back); at ss,
* 0.9 V, 32.5 C the windows 20-30, 30-40, 40-50 ns still rose by 5 and 7 mdB (not settling),
* while 30-40, 35-45, 40-50 ns settle (0.0003 dB to move) and the last reads within 0.001 dB of
* a 60 ns pre-roll's. 120 and 200 mV bracket the 1 dB point (125 to 190 mV at every point run:
* tt's six fit points, the three corners, ss at 0.9 V and 32.5 C and at 1.3 V and 105 C); the
* 1 dB amplitude from them lies within 0.05 dB of that from 120, 200 and 250 mV or from the four
* steps of 15 ns at 60 to 250 mV that this staircase replaced (read as model/kahsep.tcl reads
* them), where 120 and 250 mV alone read 0.11 dB low at fast. Steps rise in 20 ps, as the LNA's
* staircase (benches/model_lna.sp); step changes fall where the carrier crosses zero (every 1/7 ns).
* Steps of at most 6 ps: 10% faster than 4 ps at fast, the gain 0.005 dB and the 1 dB amplitude
* 0.02 dB lower. The deck is a transient alone, so it takes KLU (5% faster here than the
* default solver).
.include spice/coils.spice
.include spice/mixer.spice

.param pre = 50n
.param st = 15n
.param e = 20p
.param tend = {pre + 2*st}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XMl1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMl2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* RF: the amplitude of each side (half the differential) from amp
Vamp amp 0 pwl(
+ 0 5m {pre} 5m
+ {pre+e} 60m {pre+1*st} 60m
+ {pre+1*st+e} 100m {pre+2*st} 100m)
Brfp rfpb vb_gm v = v(amp)*sin(2*3.141592653589793*3.5e9*time)
Brfn rfnb vb_gm v = -v(amp)*sin(2*3.141592653589793*3.5e9*time)
Rrfp rfpb gp 25
Rrfn rfnb gn 25
.meas tran preroll_ns param='pre*1e9'
.meas tran step_ns param='st*1e9'

* LO: each leg 50 ohm from a square wave +-lo about 0 V, 30 ps edges, 3.2 GHz, legs in
* antiphase, both starting at 0 V, as the frontend and mixer benches.
.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd 0 mixer
* Gmin stepping first (noopiter), as the mixer bench (docs/notes/sim-op-extracted-core.md).
.option noopiter

* the transient's tolerance as the frontend and mixer benches'; its step limit 6 ps (see above)
.option reltol=3e-4
.option klu
.tran 2p {tend} 0 6p

.control
save v(if_p) v(if_n) v(gp) v(gn) v(xref.e) v(xref.a)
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
run
write tran.raw time v(if_p) v(if_n) v(gp) v(gn)
.endc
.end
