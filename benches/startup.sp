* Kahsep start-up bench: ref_cgm from a 10 us supply ramp, en tied to vdd
*
* vdd rises from 0 at t = 0 to {vdd} at 10 us (en is the same net, so the reference is enabled
* all along); the transient runs to 60 us (Kahsep architecture, bench conventions; design review
* R5). Each output is loaded by its unit NMOS diodes (12, 6, 2, 2), as in the reference bench.
*
* Currents are device operating values saved as waveforms: the reference current Iu is the mean
* drain current of M1's six units (@n.xref.xm1_1.nsg13_lv_nmos[ids] .. xm1_6), the start-up
* injector's is ref_cgm's M16 (@n.xref.xm16.nsg13_lv_nmos[ids], the NMOS that pulls the PMOS
* gates down while the core is off). This ngspice (45, OSDI PSP) saves [ids], [gm] and [vsb] in
* a transient; the deck prints nothing when it can't, because the measures below then fail and
* void the run.
*
* Prints:
*   settle_us        from t = 0 until Iu last enters +-2% of its value at 60 us
*   run_us           the run's length, us
*   iref_final_ua    Iu at 60 us, uA
*   final_istart_ua  the injector's (M16) current at 60 us, uA
*   final_gmr        gm of M1 (six units summed) times R1 (M2's source voltage over the current
*                    of M4_1..M4_6, R1's current) at 60 us
*   final_ota_mv     the regulating amplifier's input difference, e - a, at 60 us, mV
* Post: tclsh meas/post.tcl startup prints startup_us: settle_us when the final state is a right
* operating point (gm*R in its band, the amplifier balanced, the injector under 1 uA; the same
* check as every bench's, meas/figures.tcl check_op); otherwise the reference has not started
* within the run (dead, latched or still injecting), and startup_us is the run's length, 60 us,
* a lower bound that fails the 20 us row. A dead reference never reads as started (design
* review R5 and C2).

Xref vdd ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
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
Vdd vdd 0 pwl(0 0 10u {vdd})

.control
save v(vdd) v(xref.e) v(xref.a) @n.xref.xm1_1.nsg13_lv_nmos[ids] @n.xref.xm1_2.nsg13_lv_nmos[ids] @n.xref.xm1_3.nsg13_lv_nmos[ids] @n.xref.xm1_4.nsg13_lv_nmos[ids] @n.xref.xm1_5.nsg13_lv_nmos[ids] @n.xref.xm1_6.nsg13_lv_nmos[ids]
+ @n.xref.xm1_1.nsg13_lv_nmos[gm] @n.xref.xm1_2.nsg13_lv_nmos[gm] @n.xref.xm1_3.nsg13_lv_nmos[gm] @n.xref.xm1_4.nsg13_lv_nmos[gm] @n.xref.xm1_5.nsg13_lv_nmos[gm] @n.xref.xm1_6.nsg13_lv_nmos[gm] @n.xref.xm4_1.nsg13_lv_pmos[ids] @n.xref.xm4_2.nsg13_lv_pmos[ids] @n.xref.xm4_3.nsg13_lv_pmos[ids] @n.xref.xm4_4.nsg13_lv_pmos[ids] @n.xref.xm4_5.nsg13_lv_pmos[ids] @n.xref.xm4_6.nsg13_lv_pmos[ids]
+ @n.xref.xm2.nsg13_lv_nmos[vsb] @n.xref.xm16.nsg13_lv_nmos[ids]
* 20 ns steps at most: the core's loop crosses over at 3 to 12 MHz, so a step resolves it
tran 10n 60u 0 20n
let iref = (@n.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xref.xm1_6.nsg13_lv_nmos[ids])/6
let istart = @n.xref.xm16.nsg13_lv_nmos[ids]
meas tran iref_final find iref at=60u
meas tran istart_final find istart at=60u
* distance from the final current, as a share of it; the last crossing of 0.02 is the start-up
let dev = abs(iref / iref_final - 1)
meas tran t_settle when dev=0.02 cross=last
let settle_us = t_settle * 1e6
let iref_final_ua = iref_final * 1e6
let final_istart_ua = istart_final * 1e6
let run_us = time[length(time) - 1] * 1e6
* the reference's state at the end, judged as every bench's operating point is: gm*R of M1
* with R_ref (R1's resistance from its own V/I: M2's source voltage over M4's current), the
* regulating amplifier's inputs e - a
let gm1 = @n.xref.xm1_1.nsg13_lv_nmos[gm]+@n.xref.xm1_2.nsg13_lv_nmos[gm]+@n.xref.xm1_3.nsg13_lv_nmos[gm]+@n.xref.xm1_4.nsg13_lv_nmos[gm]+@n.xref.xm1_5.nsg13_lv_nmos[gm]+@n.xref.xm1_6.nsg13_lv_nmos[gm]
let ir1 = @n.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xref.xm4_6.nsg13_lv_pmos[ids]
let vr1 = @n.xref.xm2.nsg13_lv_nmos[vsb]
let ota = (v(xref.e) - v(xref.a)) * 1e3
meas tran final_gm1 find gm1 at=60u
meas tran final_vs find vr1 at=60u
meas tran final_i2 find ir1 at=60u
meas tran ota_end find ota at=60u
let final_ota_mv = ota_end
let final_gmr = final_gm1 * final_vs / final_i2
echo "settle_us = $&settle_us"
echo "run_us = $&run_us"
echo "iref_final_ua = $&iref_final_ua"
echo "final_istart_ua = $&final_istart_ua"
echo "final_gmr = $&final_gmr"
echo "final_ota_mv = $&final_ota_mv"
.endc
.end
