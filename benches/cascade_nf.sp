* Kahsep cascade_nf bench: cascade DSB noise figure, an estimate from .noise in the quad's static states
*
* ngspice has no periodic noise analysis and its devices are silent in a transient, so the
* noise of the switching mixer is estimated from .noise at operating points where the LO is
* held still, and the states are combined by the equations in meas/noise.tcl (Kahsep note
* "Bench: the cascade noise estimate"). The whole circuit, as the frontend bench: the four
* leaves through spice/coils, lna, mixer and kahsep; the supply through the package model; the
* RF port's 50 ohm at 290 K (temp=16.85 C, whatever the corner's temperature: the IEEE
* definition); each LO leg 50 ohm from a square wave of +-0.316 V (0 dBm), 30 ps edges; the IF
* load of the Bench conventions.
*
* The LO reaches the quad's gates through CLO1/CLO2 (AC coupling, gates biased at vbg through
* RLO1/RLO2), so a static LO level at the LO pins never reaches the gates. A frozen instant of
* the LO is a charge on CLO: the bench holds it with Igq, a DC current from gq_n into gq_p (the
* core's gate nets, reached by their names), which flows through RLO1 and RLO2 and so sets the
* gates' difference vgd = v(gq_p) - v(gq_n) while their mean stays vbg's (the currents into vbg
* cancel). Igq is a test fixture, not a signal path: an ideal current source has no admittance
* and ngspice gives it no noise, so every small-signal path and every noise source at the
* operating point is the circuit's own. It is zero in the transient and in the balanced state.
*
* Runs, in this order, each writing its own file into the run folder:
*   op           the reference's operating point (iref_ua, gmr, ota_mv, istart_ua; judged by
*                post, meas/figures.tcl check_op) and vdd_v: the balanced state, vgd = 0
*   noise        balanced state, output v(if_p, if_n), input Vrf, 0.3 to 3.5 GHz in 0.2 GHz steps
*                (the IF 0.3, the image 2.9 and the RF 3.5 GHz among them), every device's
*                contribution: nz_bal.raw
*   dc           Igq from -120 to 120 uA: vgd and the quad's common sources sp, sn (dc.raw); the
*                slope of v(sp) against vgd is the switches' share of the pair's small-signal
*                current (meas/noise.tcl, switching)
*   tran         the LO alone, 0 to tlo, steps of 2 ps at most: vgd (lotran.raw); hold_a_v and
*                hold_b_v, the highest and lowest vgd over the last 8 LO periods
*   noise        LO held one way (vgd = hold_a_v, Igq from the dc sweep): nz_a.raw
*   noise        LO held the other way (vgd = hold_b_v): nz_b.raw
* meas/post.tcl (::kahsep::bench::cascade_nf, meas/noise.tcl) reads them and prints nf_dsb_db,
* the estimate, with its terms.
.include spice/coils.spice
.include spice/lna.spice
.include spice/mixer.spice
.include spice/kahsep.spice

* the transient's length: 16 LO periods, the last 8 of which are read; a node voltage, so that
* the control section can read it
.param tlo = 5n
Vtlo ntlo 0 {tlo}
* the held gate difference (V) and the current that holds it (A), set by the control section
.param igs = 0
.param vgs0 = 0.02

* RF: 50 ohm source at 290 K, AC 1 V EMF, no tone (the noise runs' input)
Vrf src 0 dc 0 ac 1
Rrf src rf_in 50 temp=16.85

* LO: each leg 50 ohm from a +-0.316 V square wave about 0 V, 30 ps edges, 3.2 GHz, legs in
* antiphase, both starting at 0 V (their mean): at the operating point the LO pins are at 0 V.
.param lo = 0.316
Vlop lop_s 0 pwl(0 0 15p {lo} 141.25p {lo} 171.25p {-lo} 297.5p {-lo} 312.5p 0) r=0
Vlon lon_s 0 pwl(0 0 15p {-lo} 141.25p {-lo} 171.25p {lo} 297.5p {lo} 312.5p 0) r=0
Rlop lop_s lo_p 50
Rlon lon_s lo_n 50

* IF load, the next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss.
* rppd 1 um wide: 70 ohm of heads + 258.4 ohm/um; 7.47 um long gives 2.0 kohm. Its noise is a
* white current across the IF port, so its output noise at two frequencies gives the ratio of the
* port's impedance at them (meas/noise.tcl).
XRif if_p if_n 0 rppd w=1u l=7.47u m=1 b=0
XCifp if_p 0 cap_cmim w=11.5u l=11.5u m=1
XCifn if_n 0 cap_cmim w=11.5u l=11.5u m=1

* Supply: {vdd} through the package model (1 nH, 0.3 ohm; Kahsep architecture, Bench
* conventions).
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Ven en 0 {vdd}
Xdut rf_in lo_p lo_n if_p if_n en vdd 0 kahsep

* The LO held still: a DC current from gq_n into gq_p through RLO2 and RLO1 (see above).
Igq xdut.xmix.xcore.gq_n xdut.xmix.xcore.gq_p dc {igs}

* Gmin stepping first (noopiter), as the frontend bench, and a first guess of 0.74 V for the
* quad-gate level vbg (docs/notes/sim-operating-point-time.md, docs/notes/sim-op-extracted-core.md).
* The gates' first guesses follow the held difference, vbg +- vgs0/2; in the balanced state
* they are 20 mV apart, not equal: with both at 0.74 V every stepping failed at tt and only
* ngspice's transient fallback found the point, which voids the run. Guesses only: the
* solution is the circuit's (vgd = 0 in the balanced state). The held states' operating points
* are the weak part of this bench: held at levels from 0.455 to 0.4675 V either way, 4 of 30
* tries at tt ended in the transient fallback (none of 30 at fast), whatever the guesses (the
* gates; the gates and the quad's sources; fifteen nodes of the core at the dc sweep's own
* solution) or itl1; a rerun of one point ends the same way (docs/notes/bench-cascade-nf.md).
.option noopiter
.nodeset v(xdut.xmix.xcore.vbg)=0.74 v(xdut.xmix.xcore.gq_p)={0.74+vgs0/2} v(xdut.xmix.xcore.gq_n)={0.74-vgs0/2}

.control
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
let vdd_v = v(vsup)
echo "vdd_v = $&vdd_v"
let vgd_bal_v = v(xdut.xmix.xcore.gq_p)-v(xdut.xmix.xcore.gq_n)
echo "vgd_bal_v = $&vgd_bal_v"
let tlo = v(ntlo)
set tstop = "$&tlo"

* A multi-point noise analysis leaves two plots, the spectral densities and then their
* integrals, and makes the latter current: the last plot but one is written.
noise v(if_p,if_n) vrf lin 17 0.3e9 3.5e9 1
set prev = none
set last = none
foreach pl $plots
  set prev = $last
  set last = $pl
end
setplot $prev
write nz_bal.raw

dc igq -120u 120u 1u
let vgd = v(xdut.xmix.xcore.gq_p)-v(xdut.xmix.xcore.gq_n)
set dcplot = $curplot
write dc.raw vgd v(xdut.xmix.sp) v(xdut.xmix.sn)

save v(xdut.xmix.xcore.gq_p) v(xdut.xmix.xcore.gq_n)
tran 1p $tstop 0 2p
let vgd = v(xdut.xmix.xcore.gq_p)-v(xdut.xmix.xcore.gq_n)
let tend = time[length(time)-1]
let tlo_ns = tend*1e9
let tread = tend - 2.5e-9
meas tran hold_a_v max vgd from=$&tread to=$&tend
meas tran hold_b_v min vgd from=$&tread to=$&tend
echo "tlo_ns = $&tlo_ns"
echo "hold_a_v = $&hold_a_v"
echo "hold_b_v = $&hold_b_v"
set va = "$&hold_a_v"
set vb = "$&hold_b_v"
write lotran.raw vgd

* the hold currents, from the dc sweep: where vgd crosses the held levels
setplot $dcplot
meas dc igq_a when vgd=$va
meas dc igq_b when vgd=$vb
let igq_a_ua = igq_a*1e6
let igq_b_ua = igq_b*1e6
echo "igq_a_ua = $&igq_a_ua"
echo "igq_b_ua = $&igq_b_ua"
set ia = "$&igq_a"
set ib = "$&igq_b"

* LO held one way, then the other: the circuit reloaded with the hold current and the gates'
* first guesses, each from its own operating point
alterparam igs = $ia
alterparam vgs0 = $va
reset
noise v(if_p,if_n) vrf lin 17 0.3e9 3.5e9 1
set prev = none
set last = none
foreach pl $plots
  set prev = $last
  set last = $pl
end
setplot $prev
write nz_a.raw

alterparam igs = $ib
alterparam vgs0 = $vb
reset
noise v(if_p,if_n) vrf lin 17 0.3e9 3.5e9 1
set prev = none
set last = none
foreach pl $plots
  set prev = $last
  set last = $pl
end
setplot $prev
write nz_b.raw
.endc
.end
