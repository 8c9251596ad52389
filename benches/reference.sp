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
* Post: tclsh meas/post.tcl reference (void run on a failed or fallback operating point, or on
* iref_ua outside 47.5 to 52.5 uA).

Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XD1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD3 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XD4 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Vdd vdd 0 {vdd}
Ven en 0 {vdd}

.control
op
let iref_ua = @n.xref.xm1.nsg13_lv_nmos[ids] * 1e6
let gmr = @n.xref.xm1.nsg13_lv_nmos[gm] * @n.xref.xr1.nr1[r_dc]
let r1_ohm = @n.xref.xr1.nr1[r_dc]
let ib_lna1_ua = @n.xd1.nsg13_lv_nmos[ids] * 1e6
let ib_lna2_ua = @n.xd2.nsg13_lv_nmos[ids] * 1e6
let ib_gm_ua = @n.xd3.nsg13_lv_nmos[ids] * 1e6
let ib_quad_ua = @n.xd4.nsg13_lv_nmos[ids] * 1e6
let itotal_ua = -i(Vdd) * 1e6
let istart_ua = @n.xref.xm16.nsg13_lv_nmos[ids] * 1e6
echo "gmr = $&gmr"
echo "iref_ua = $&iref_ua"
echo "r1_ohm = $&r1_ohm"
echo "ib_lna1_ua = $&ib_lna1_ua"
echo "ib_lna2_ua = $&ib_lna2_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_quad_ua = $&ib_quad_ua"
echo "itotal_ua = $&itotal_ua"
echo "istart_ua = $&istart_ua"
.endc
.end
