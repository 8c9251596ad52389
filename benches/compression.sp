* Kahsep compression bench: the whole circuit, RF staircase at 3.5 GHz, LO 3.2 GHz at 0 dBm
*
* The RF source's available power (Kahsep architecture, Bench conventions; design review R7):
* a pre-roll of 40 ns at -45 dBm (the reference gain, with its own settle check), then steps
* of 20 ns at -36, -30, -27, -24 and -21 dBm (each measured on its second half), then 20 ns
* back at -45 dBm, which must agree with the pre-roll within 0.1 dB. meas/post.tcl prints
* ip1db_dbm: where the gain falls 1 dB under the pre-roll's. Step changes fall on the 10 ns
* grid, where the 3.5 GHz carrier crosses zero.
* The staircase stops at -21 dBm and skips -33: the 1 dB point (-25.0 dBm at tt, -27.0 at slow)
* is read between the two steps around it, and the steps above it (-18, -15) and the one between
* -36 and -30 only cost run time (160 ns against 220; docs/notes/sim-klu-transients.md records
* the figures before and after). -36 dBm still shows the gain before it compresses, and -21 dBm
* a 1 dB point up to 3 dB above the present one.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

.func emf(p) {sqrt(8*50*1e-3*pow(10, p/10))}
.param pre = 40n
.param st = 20n
.param e = 10p
Vamp amp 0 pwl(
+ 0 {emf(-45)} {pre} {emf(-45)}
+ {pre+e} {emf(-36)} {pre+1*st} {emf(-36)}
+ {pre+1*st+e} {emf(-30)} {pre+2*st} {emf(-30)}
+ {pre+2*st+e} {emf(-27)} {pre+3*st} {emf(-27)}
+ {pre+3*st+e} {emf(-24)} {pre+4*st} {emf(-24)}
+ {pre+4*st+e} {emf(-21)} {pre+5*st} {emf(-21)}
+ {pre+5*st+e} {emf(-45)} {pre+6*st} {emf(-45)})
* The post reads the staircase's timing from these two measures.
.meas tran preroll_ns param='pre*1e9'
.meas tran step_ns param='st*1e9'
Brf src 0 v = v(amp)*sin(2*3.141592653589793*3.5e9*time)
Rrf src rf_in 50

.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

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

* The operating point starts from gmin stepping (noopiter), as in the frontend bench, whose
* operating point is this one: there the direct Newton step and every stepping failed in a
* mismatch sample and only ngspice's transient fallback, which voids a run, found it
* (docs/notes/sim-operating-point-time.md).
.option noopiter

* The transient: the pre-roll, six steps, 4 ps at most a step, with the transient's own
* reltol 3e-4, as the frontend bench (docs/notes/sim-operating-point-time.md); KLU, as the
* frontend bench (this deck has no .ac or .noise).
.option reltol=3e-4
.option klu
.tran 2p {pre+6*st} 0 4p

.control
save v(src) v(if_p) v(if_n) v(xdut.xref.e) v(xdut.xref.a)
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
run
write tran.raw v(src) v(if_p) v(if_n)
.endc
.end
