* Kahsep chain bench: the receive chain kahsep_rx, its gain at every PGA code in one transient
*
* The chain (spice/kahsep_rx.spice): the front end, the IF PGA with its own ref_cgm, the gain
* logic pga_ctrl in Icarus through d_cosim on its own supply dvdd (Kahsep architecture, "Beyond
* the specification: the receive chain"; design review E4, E5). RF at -60 dBm and 3.5 GHz from
* 50 ohm (linear at code 7), the LO as the frontend bench gives it, the next stage's input at
* out_p/out_n, vdd through the package model, dvdd from its own source at {dvdd}.
*
* The main run, one transient: the logic leaves reset, then ld loads gain_set = 1, 2, ... 7 in
* turn, one code every two clock periods (32 MHz: a code changes on a rising clock edge and
* stands 62.5 ns); the run ends with code 7's hold. meas/chain.tcl reads the code from the PGA's
* pins g1..g7 in the run itself, takes each code's gain by single-bin DFTs over three whole
* 10 ns windows at the end of its hold (the bench conventions' settle check per code), the
* steps and the power.
*
* The off run: d_cosim's Icarus runs one simulation a process (docs/notes/chain-cosim-one-
* analysis.md), so the main run's last command starts a second ngspice session on this same
* deck, as the sign-off writes it into the run folder (run.sp), with the variable chain_off set:
* en low, RF and LO at rest from the operating point, the same clock, reset and loads, 1 us.
* Its log is off.log and its raw file off.raw; meas/chain.tcl takes each supply's current from
* its end, with the logic idle at code 7 and the clock running.
*
* Prints from the main run's operating point (its first point): iref_ua, gmr, ota_mv, istart_ua
* (the front end's reference), the same as pga_iref_ua, pga_gmr, pga_ota_mv, pga_istart_ua (the
* PGA's), vdd_v and dvdd_v; writes tran.raw, and the off run off.log and off.raw.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice
.include spice/kahsep_rx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Timing. The clock rises at tc0 + m * tclk. pga_ctrl leaves reset on the second rising edge
* after rst_n rises and acts on an ld sampled from the third on, taking its first step on the
* edge that samples ld (rtl/pga_ctrl.sv): code 1 comes on edge 2 (t_on = 66.25 ns), code k on
* edge 2k, and code 7 stands until the main run ends, t_end = 503.75 ns (the tran line below).
.param tclk = 31.25n
.param tc0 = 3.75n
.param thold = {2*tclk}
.param t_on = {tc0 + 2*tclk}
* te(k): the rising edge on which code k comes. ld and gain_set change on the falling edge half
* a period before it and hold across it.
.func te(k) {t_on + (k-1)*thold}
.func tl(k) {te(k) - tclk/2}
.param tr = 100p

* RF: 50 ohm source, EMF amplitude vs: available power vs^2/(8*50) = -60 dBm.
.param vs = {sqrt(8*50*1e-3*pow(10, -60/10))}
Vrf src 0 dc 0 sin(0 {vs} 3.5g)
Rrf src rf_in 50

* LO: each leg 50 ohm from a +-0.316 V square wave about 0 V, 30 ps edges, 3.2 GHz, legs in
* antiphase, both starting at 0 V, their mean (the frontend bench's).
.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* The next stage's input at out_p/out_n: 2 kohm rppd across, 200 fF cap_cmim from each side
* to vss (the bench conventions' IF load). rppd 1 um wide: 7.47 um long gives 2.0 kohm.
XRout out_p out_n 0 rppd w=1u l=7.47u m=1 b=0
XCoutp out_p 0 cap_cmim w=11.5u l=11.5u m=1
XCoutn out_n 0 cap_cmim w=11.5u l=11.5u m=1

* Supplies: vdd from {vdd} through the package model (1 nH, 0.3 ohm: the bench's); dvdd from
* its own source at {dvdd}; en from a source at {vdd}.
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Vdvdd dvdd 0 {dvdd}
Ven en 0 {vdd}

* The logic's inputs at dvdd levels. Clock: 32 MHz, rising at tc0 + m * tclk (edges of tr).
Vclk clk 0 pulse(0 {dvdd} {tc0-tr/2} {tr} {tr} {tclk/2-tr} {tclk})
* rst_n: low from 0.5 to 1.5 ns (the reset asserts on its fall; the logic starts unknown).
Vrst rst_n 0 pwl(0 {dvdd} 0.5n {dvdd} {0.5n+tr} 0 1.5n 0 {1.5n+tr} {dvdd})
* ld: high across the edges te(1) .. te(7), one period each.
Vld ld 0 pwl(0 0
+ {tl(1)} 0 {tl(1)+tr} {dvdd} {tl(1)+tclk} {dvdd} {tl(1)+tclk+tr} 0
+ {tl(2)} 0 {tl(2)+tr} {dvdd} {tl(2)+tclk} {dvdd} {tl(2)+tclk+tr} 0
+ {tl(3)} 0 {tl(3)+tr} {dvdd} {tl(3)+tclk} {dvdd} {tl(3)+tclk+tr} 0
+ {tl(4)} 0 {tl(4)+tr} {dvdd} {tl(4)+tclk} {dvdd} {tl(4)+tclk+tr} 0
+ {tl(5)} 0 {tl(5)+tr} {dvdd} {tl(5)+tclk} {dvdd} {tl(5)+tclk+tr} 0
+ {tl(6)} 0 {tl(6)+tr} {dvdd} {tl(6)+tclk} {dvdd} {tl(6)+tclk+tr} 0
+ {tl(7)} 0 {tl(7)+tr} {dvdd} {tl(7)+tclk} {dvdd} {tl(7)+tclk+tr} 0)
* gain_set = k from tl(k): bit 0 high at the odd codes, bit 1 at 2, 3, 6, 7, bit 2 from 4 on.
Vgs0 gain_set0 0 pwl(0 0
+ {tl(1)} 0 {tl(1)+tr} {dvdd} {tl(2)} {dvdd} {tl(2)+tr} 0
+ {tl(3)} 0 {tl(3)+tr} {dvdd} {tl(4)} {dvdd} {tl(4)+tr} 0
+ {tl(5)} 0 {tl(5)+tr} {dvdd} {tl(6)} {dvdd} {tl(6)+tr} 0
+ {tl(7)} 0 {tl(7)+tr} {dvdd})
Vgs1 gain_set1 0 pwl(0 0
+ {tl(2)} 0 {tl(2)+tr} {dvdd} {tl(4)} {dvdd} {tl(4)+tr} 0
+ {tl(6)} 0 {tl(6)+tr} {dvdd})
Vgs2 gain_set2 0 pwl(0 0 {tl(4)} 0 {tl(4)+tr} {dvdd})

Xdut rf_in lo_p lo_n out_p out_n clk rst_n gain_set2 gain_set1 gain_set0 ld
+ gain_now2 gain_now1 gain_now0 en vdd dvdd 0 kahsep_rx

* The operating point from gmin stepping, as in the frontend bench; with en low (the off run)
* Newton's last solve needs more than ngspice's 100 iterations at slow (the power-down bench's
* itl1, docs/notes/bench-power-down-op.md).
.option noopiter itl1=4000
* The transient's tolerance: reltol 1e-3 and steps of 4 ps at most (the frontend bench's limit,
* which the LO's 30 ps edges need). Against the frontend bench's reltol 3e-4 it cut a 135 ns
* run by 25% and moved codes 0 and 1 by under 2 mdB; a 50 ps step limit moved the gain by
* 0.2 to 0.5 dB and its windows no longer settled (docs/notes/chain-run-cost.md).
.option reltol=1e-3
* KLU: this deck has no .ac or .noise.
.option klu

.control
if $?chain_off
* ---- the off run: en low, RF and LO at rest, from the operating point ----
alter ven = 0
alter @vrf[sin] = [ 0 0 3.5e9 ]
alter @vlop[pwl] = [ 0 0 1e-9 0 ]
alter @vlon[pwl] = [ 0 0 1e-9 0 ]
save i(vdd) i(vdvdd) v(clk) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
set xtrtol=7
tran 1n 1u
write off.raw i(vdd) i(vdvdd) v(clk) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
else
* ---- the main run ----
* d_cosim runs its Verilog once a session: the transient is the session's only analysis, and
* the operating point is read from its first point (t = 0), which is the operating point.
save v(vsup) v(dvdd) v(src) v(out_p) v(out_n) i(vdd) i(vdvdd) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(gain_now2) v(gain_now1) v(gain_now0)
save v(xdut.xfe.xref.e) v(xdut.xfe.xref.a) v(xdut.xrefp.e) v(xdut.xrefp.a)
save @n.xdut.xfe.xref.xm1_1.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_2.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_3.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_4.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_5.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_6.nsg13_lv_nmos[ids] @n.xdut.xfe.xref.xm1_1.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm1_2.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm1_3.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm1_4.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm1_5.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm1_6.nsg13_lv_nmos[gm] @n.xdut.xfe.xref.xm2.nsg13_lv_nmos[vsb] @n.xdut.xfe.xref.xm4_1.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm4_2.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm4_3.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm4_4.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm4_5.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm4_6.nsg13_lv_pmos[ids] @n.xdut.xfe.xref.xm16.nsg13_lv_nmos[ids]
save @n.xdut.xrefp.xm1_1.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_2.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_3.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_4.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_5.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_6.nsg13_lv_nmos[ids] @n.xdut.xrefp.xm1_1.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm1_2.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm1_3.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm1_4.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm1_5.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm1_6.nsg13_lv_nmos[gm] @n.xdut.xrefp.xm2.nsg13_lv_nmos[vsb] @n.xdut.xrefp.xm4_1.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm4_2.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm4_3.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm4_4.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm4_5.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm4_6.nsg13_lv_pmos[ids] @n.xdut.xrefp.xm16.nsg13_lv_nmos[ids]
* With XSPICE devices in the circuit ngspice cuts the transient's trtol from 7 to 1, a seven
* times tighter truncation-error bound than the frontend bench runs with: xtrtol keeps 7.
set xtrtol=7
tran 2p 503.75n 0 4p
* each reference's operating point, judged by post (::kahsep::fig::check_op): gm*R of its gm
* NMOS M1 (six units) with R1 from its own V/I, its amplifier's inputs e - a, its injector M16;
* the front end's as iref_ua, gmr, ota_mv, istart_ua, the PGA's with the prefix pga_
let iref_t = (@n.xdut.xfe.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xdut.xfe.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xdut.xfe.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xdut.xfe.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xdut.xfe.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xdut.xfe.xref.xm1_6.nsg13_lv_nmos[ids])*1e6/6
let gmr_t = (@n.xdut.xfe.xref.xm1_1.nsg13_lv_nmos[gm]+@n.xdut.xfe.xref.xm1_2.nsg13_lv_nmos[gm]+@n.xdut.xfe.xref.xm1_3.nsg13_lv_nmos[gm]+@n.xdut.xfe.xref.xm1_4.nsg13_lv_nmos[gm]+@n.xdut.xfe.xref.xm1_5.nsg13_lv_nmos[gm]+@n.xdut.xfe.xref.xm1_6.nsg13_lv_nmos[gm])*@n.xdut.xfe.xref.xm2.nsg13_lv_nmos[vsb]/(@n.xdut.xfe.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xdut.xfe.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xdut.xfe.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xdut.xfe.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xdut.xfe.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xdut.xfe.xref.xm4_6.nsg13_lv_pmos[ids])
let ota_t = (v(xdut.xfe.xref.e)-v(xdut.xfe.xref.a))*1e3
let istart_t = @n.xdut.xfe.xref.xm16.nsg13_lv_nmos[ids]*1e6
let iref_ua = iref_t[0]
let gmr = gmr_t[0]
let ota_mv = ota_t[0]
let istart_ua = istart_t[0]
echo "iref_ua = $&iref_ua"
echo "gmr = $&gmr"
echo "ota_mv = $&ota_mv"
echo "istart_ua = $&istart_ua"
let pga_iref_t = (@n.xdut.xrefp.xm1_1.nsg13_lv_nmos[ids]+@n.xdut.xrefp.xm1_2.nsg13_lv_nmos[ids]+@n.xdut.xrefp.xm1_3.nsg13_lv_nmos[ids]+@n.xdut.xrefp.xm1_4.nsg13_lv_nmos[ids]+@n.xdut.xrefp.xm1_5.nsg13_lv_nmos[ids]+@n.xdut.xrefp.xm1_6.nsg13_lv_nmos[ids])*1e6/6
let pga_gmr_t = (@n.xdut.xrefp.xm1_1.nsg13_lv_nmos[gm]+@n.xdut.xrefp.xm1_2.nsg13_lv_nmos[gm]+@n.xdut.xrefp.xm1_3.nsg13_lv_nmos[gm]+@n.xdut.xrefp.xm1_4.nsg13_lv_nmos[gm]+@n.xdut.xrefp.xm1_5.nsg13_lv_nmos[gm]+@n.xdut.xrefp.xm1_6.nsg13_lv_nmos[gm])*@n.xdut.xrefp.xm2.nsg13_lv_nmos[vsb]/(@n.xdut.xrefp.xm4_1.nsg13_lv_pmos[ids]+@n.xdut.xrefp.xm4_2.nsg13_lv_pmos[ids]+@n.xdut.xrefp.xm4_3.nsg13_lv_pmos[ids]+@n.xdut.xrefp.xm4_4.nsg13_lv_pmos[ids]+@n.xdut.xrefp.xm4_5.nsg13_lv_pmos[ids]+@n.xdut.xrefp.xm4_6.nsg13_lv_pmos[ids])
let pga_ota_t = (v(xdut.xrefp.e)-v(xdut.xrefp.a))*1e3
let pga_istart_t = @n.xdut.xrefp.xm16.nsg13_lv_nmos[ids]*1e6
let pga_iref_ua = pga_iref_t[0]
let pga_gmr = pga_gmr_t[0]
let pga_ota_mv = pga_ota_t[0]
let pga_istart_ua = pga_istart_t[0]
echo "pga_iref_ua = $&pga_iref_ua"
echo "pga_gmr = $&pga_gmr"
echo "pga_ota_mv = $&pga_ota_mv"
echo "pga_istart_ua = $&pga_istart_ua"
let vdd_v = v(vsup)[0]
let dvdd_v = v(dvdd)[0]
echo "vdd_v = $&vdd_v"
echo "dvdd_v = $&dvdd_v"
write tran.raw v(src) v(out_p) v(out_n) i(vdd) i(vdvdd) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7) v(gain_now2) v(gain_now1) v(gain_now0)
* the off run, a second session of this deck (see the top)
shell ngspice -b -D chain_off -o off.log run.sp
end
.endc
.end
