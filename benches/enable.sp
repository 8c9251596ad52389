* Kahsep enable bench: ref_cgm switched off by en for 5 us and back on
*
* Supply at {vdd}. en (CMOS level, from an ideal source with 10 ns edges) is high at the
* operating point, falls at 2 us, stays low for 5 us and rises at 7 us; the transient runs to
* 40 us. Each output is loaded by its unit NMOS diodes (12, 6, 2, 2), as in the reference bench.
* The reference current Iu is the mean drain current of M1's six units
* (@n.xref.xm1_1.nsg13_lv_nmos[ids] .. xm1_6), saved as a waveform.
*
* Prints:
*   iref_ua        Iu at the first operating point (en high), uA
*   ioff_ua        vdd's current with en low, averaged over 6 to 7 us (4 us after en fell), uA
*   en_restart_us  from en rising (its mid-swing crossing) until Iu last enters +-2% of its value
*                  at 40 us; printed only when that value is within 2% of iref_ua, so a
*                  reference that stays off, or comes back elsewhere, prints no figure
* Post: tclsh meas/post.tcl enable (void run on a failed or fallback operating point, or on a
* wrong operating point of the reference: gmr, ota_mv, istart_ua; meas/figures.tcl, check_op).

Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
XDlna1_1 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_2 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_3 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_4 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_5 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_6 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_7 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_8 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_9 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_10 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_11 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna1_12 ib_lna1 ib_lna1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_1 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_2 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_3 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_4 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_5 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDlna2_6 ib_lna2 ib_lna2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDgm_1 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDgm_2 ib_gm ib_gm 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDquad_1 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XDquad_2 ib_quad ib_quad 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 7u 0 7.01u {vdd})

.control
op
let iref_op = (@n.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xref.xm1_6.nsg13_lv_nmos[ids])/6
let en_mid = 0.5 * v(vdd)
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
* kept as variables: the operating point's vectors are not visible from the transient's plot
set iref_op_v = $&iref_op
set en_mid_v = $&en_mid
save v(en) i(Vdd) @n.xref.xm1_1.nsg13_lv_nmos[ids] @n.xref.xm1_2.nsg13_lv_nmos[ids] @n.xref.xm1_3.nsg13_lv_nmos[ids] @n.xref.xm1_4.nsg13_lv_nmos[ids] @n.xref.xm1_5.nsg13_lv_nmos[ids] @n.xref.xm1_6.nsg13_lv_nmos[ids]
* 20 ns steps at most, as in the start-up bench
tran 10n 40u 0 20n
let iref = (@n.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xref.xm1_6.nsg13_lv_nmos[ids])/6
let idd = -i(Vdd)
meas tran t_en_rise when v(en)=$en_mid_v rise=1
meas tran iref_end find iref at=40u
meas tran idd_off avg idd from=6u to=6.99u
let ioff_ua = idd_off * 1e6
echo "ioff_ua = $&ioff_ua"
let dev = abs(iref / iref_end - 1)
meas tran t_settle when dev=0.02 cross=last
let back = abs(iref_end / $iref_op_v - 1)
if back < 0.02
  let en_restart_us = (t_settle - t_en_rise) * 1e6
  echo "en_restart_us = $&en_restart_us"
else
  echo "enable: the reference current at 40 us is not that of the operating point; no en_restart_us"
end
.endc
.end
