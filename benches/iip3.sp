* Kahsep IIP3 bench: the whole circuit, two tones at 3.5 and 3.6 GHz, LO 3.2 GHz at 0 dBm
*
* Two tones of equal available power from one 50 ohm source (Kahsep specification, stretch rows:
* IIP3 from a two-tone transient). With the LO at 3.2 GHz they give IF lines at 300 MHz (f1, the
* product's IF) and 400 MHz (f2), and their third-order products at 2*f1 - f2 = 3.4 GHz and
* 2*f2 - f1 = 3.7 GHz give IF lines at 200 and 500 MHz: every line on the 100 MHz grid, so all
* are coherent on the 10 ns window. 100 MHz is the least spacing that grid allows, so the four
* RF lines stay within 3.4 to 3.7 GHz, inside the LNA's band, and every IF line within 200 to
* 500 MHz. The four IF lines and the tones' difference (100 MHz) are distinct lines.
*
* Levels (available power of each tone): a pre-roll of 40 ns at -42 dBm (the settle check of
* compression on the f1 line's gain, windows 10-20, 20-30 and 30-40 ns), then steps of 20 ns at
* -40, -38, -36 and -34 dBm, each measured on its second half (the pre-roll on its last window).
* The range is where, at tt on the schematic, the IM3 lines stand 16 dB or more above the
* transient's own error floor (about -72 dBc at the IF, the spurious lines of the frontend bench)
* and the fundamentals are under 0.4 dB compressed (the input P1dB is -25 dBm for one tone).
* meas/post.tcl fits the lines over -42 to -34 dBm and prints iip3_dbm, the lower of the two
* sides (docs/notes/bench-iip3.md). Step changes fall on the 10 ns grid, where both tones cross
* zero.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

* each tone's EMF amplitude for an available power of p dBm: Vs^2/(8*50)
.func emf(p) {sqrt(8*50*1e-3*pow(10, p/10))}
.param f1 = 3.5g
.param f2 = 3.6g
.param pre = 40n
.param st = 20n
.param e = 10p
Vamp amp 0 pwl(
+ 0 {emf(-42)} {pre} {emf(-42)}
+ {pre+e} {emf(-40)} {pre+1*st} {emf(-40)}
+ {pre+1*st+e} {emf(-38)} {pre+2*st} {emf(-38)}
+ {pre+2*st+e} {emf(-36)} {pre+3*st} {emf(-36)}
+ {pre+3*st+e} {emf(-34)} {pre+4*st} {emf(-34)})
* The post reads the staircase's timing and the tones from these.
.meas tran preroll_ns param='pre*1e9'
.meas tran step_ns param='st*1e9'
.meas tran f1_mhz param='f1*1e-6'
.meas tran f2_mhz param='f2*1e-6'
Brf src 0 v = v(amp)*(sin(2*3.141592653589793*f1*time) + sin(2*3.141592653589793*f2*time))
Rrf src rf_in 50

* LO: each leg 50 ohm from a +-0.316 V square wave about 0 V, 30 ps edges, 3.2 GHz, legs in
* antiphase, both starting at 0 V (as the frontend bench).
.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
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
* operating point is this one (docs/notes/sim-operating-point-time.md).
.option noopiter

* The transient: the pre-roll and four steps, 120 ns, 4 ps at most a step, with the transient's
* own reltol 3e-4, as the frontend bench (docs/notes/sim-operating-point-time.md); KLU, as the
* frontend bench (this deck has no .ac or .noise; docs/notes/sim-klu-transients.md).
.option reltol=3e-4
.option klu
.tran 2p {pre+4*st} 0 4p

.control
save v(src) v(if_p) v(if_n) v(xdut.xref.e) v(xdut.xref.a)
op
* the reference's operating point, judged by post (meas/figures.tcl, check_op), as in the
* frontend bench: gm*R of ref_cgm's M1 (six units) with R_ref from its own V/I, its amplifier's
* inputs e - a and the start-up injector M16; Iu printed, not judged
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
