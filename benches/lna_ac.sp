* Kahsep lna_ac bench: the LNA's operating point, gains, tuning and stability
*
* Cells ref_cgm (instance xref, en at {vdd}), the lna level (en at {vdd}) and the mixer level as
* the load of gp/gn (its gm pair's gates; LO legs each 50 ohm to ground, no LO; IF load as the
* Bench conventions say). Prints, all from this run:
*   iref_ua     current of the reference's gm NMOS (xref.M1)
*   i_m1_ma     stage 1's current (through its cascode MC), i_m2_ma stage 2's (through MC2)
*   ratio1      stage 1's current per RF unit (100) over the current per replica unit that the
*               reference output ib_lna1 delivers (12 units: MRC's current and the level-shift
*               sink MS's); ratio2 the same for stage 2 (50 units, ib_lna2 into 6). Their spread
*               over a mismatch run is each stage's current against the reference (review C1).
*   vov2_v      M2's overdrive Vgs - Vth (the kit model's Vth at the operating point)
*   vov2_eff_v  stage 2's effective overdrive 2 Id (1/gm + RS2) = 2 Id / Gm2: the overdrive of a
*               square-law stage with M2's current and stage 2's transconductance
*   headroom_mv least Vds - Vdsat, mV, of the current-setting devices of both stages, from the
*               PSP model's operating values [vds] and [vdss]: M1, its cascode MC, the replica
*               MR1 and its cascode MRC; M2, MC2, MR2, MRC2 (M1, MR1, M2 and MR2 by their first
*               instance; hr_*_mv each of them) (review C4, C10: >= 50 mV)
*   vb1_v, vb2_v the replica nodes fed by ib_lna1, ib_lna2; vx1_v, vx2_v the cascode sources;
*               vc1_v, vc2_v the cascode gates
*   g1_db       Vs/2 to d1 at 3.5 GHz (Vs the RF source's EMF)
*   glna_db     Vs/2 to the differential gp-gn at 3.5 GHz
*   peak_ghz    frequency of the gp-gn gain's maximum in 2 to 6 GHz (10 MHz grid)
*   n_peaks     local maxima of that gain in 2 to 6 GHz
*   glna_detune_db  the gain's maximum in 2 to 6 GHz less its value at 3.5 GHz
*   r_d1_ohm    Re of d1's impedance at 3.5 GHz (a 1 A AC current into d1, RF source at rest)
*   q_d1        loaded Q of d1: centre over the -3 dB width of |Z(d1)|; fd1_ghz its centre;
*               d1_detune_db 20 log of |Z(d1)|'s maximum over |Z(d1)| at 3.5 GHz: what the
*               tuning of d1 at this corner (cap_cmim corner, device capacitance) costs at 3.5 GHz
*   r_sec_ohm, q_sec, fsec_ghz, sec_detune_db   the same at gp-gn (differential 1 A into gp,
*               out of gn)
*   mu_min      least stability factor mu (Edwards and Sinsky) of the two-port rf_in to gp-gn,
*               0.1 to 20 GHz,
*               from Z parameters (open-circuit current drives, source resistor lifted) converted
*               to S parameters on 50 ohm at both ports; > 1: unconditionally stable. With the
*               reverse isolation of the two cascodes (|S12| about -80 dB at 3.5 GHz) mu is near
*               1/|S22|, so away from 3.5 GHz, where the output network is nearly lossless, it
*               stays only a little above 1: the margin is the output's own loss, not a gain.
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

* full = 1 (the default) runs every sweep below; full = 0 (the rows over the box and the
* mismatch run, `at = {full = 0}`) prints the operating point's figures and the two gains at
* 3.5 GHz alone, from a one-point .ac: the figures those rows read, in a quarter of the time.
* full as a node voltage, so that the control section can read the parameter.
.param full = 1
Vfull fl 0 {full}

* RF port: 50 ohm source, AC 1 V EMF
Vrf src 0 dc 0 ac 1
Rs src rf_in 50
* AC test currents, at rest (ac 0) except in the runs that name them
Iq 0 rf_in dc 0 ac 0
Ip 0 gp dc 0 ac 0
In gn 0 dc 0 ac 0
Id1 0 xl.d1 dc 0 ac 0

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
* stage currents through the cascodes; each stage's current per unit over the current per
* replica unit that its reference output delivers
let i_m1_ma = @n.xl.xs1.xmc.nsg13_lv_nmos[ids]*1e3
let i_m2_ma = @n.xl.xs2.xmc2.nsg13_lv_nmos[ids]*1e3
let irep1 = @n.xl.xs1.xmrc.nsg13_lv_nmos[ids] + @n.xl.xs1.xms.nsg13_lv_nmos[ids]
let irep2 = @n.xl.xs2.xmrc2.nsg13_lv_nmos[ids] + @n.xl.xs2.xms2.nsg13_lv_nmos[ids]
let ratio1 = (i_m1_ma*1e-3/100)/(irep1/12)
let ratio2 = (i_m2_ma*1e-3/50)/(irep2/6)
let irep1_ua = irep1*1e6
let irep2_ua = irep2*1e6
* M2 is 25 equal instances (M2, M2_2 .. M2_25): the stage's gm is 25 times the first one's
let vov2_v = @n.xl.xs2.xm2.nsg13_lv_nmos[vgs]-@n.xl.xs2.xm2.nsg13_lv_nmos[vth]
let vov2_eff_v = 2*i_m2_ma*1e-3*(1/(25*@n.xl.xs2.xm2.nsg13_lv_nmos[gm]) + @n.xl.xs2.xrs2.nr1[r_dc])
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "irep1_ua = $&irep1_ua"
echo "irep2_ua = $&irep2_ua"
echo "ratio1 = $&ratio1"
echo "ratio2 = $&ratio2"
echo "vov2_v = $&vov2_v"
echo "vov2_eff_v = $&vov2_eff_v"
* headroom: Vds - Vdsat of the current-setting devices, PSP operating values
let hr_m1_mv = (@n.xl.xs1.xm1.nsg13_lv_nmos[vds] - @n.xl.xs1.xm1.nsg13_lv_nmos[vdss])*1e3
let hr_mc_mv = (@n.xl.xs1.xmc.nsg13_lv_nmos[vds] - @n.xl.xs1.xmc.nsg13_lv_nmos[vdss])*1e3
let hr_mr1_mv = (@n.xl.xs1.xmr1.nsg13_lv_nmos[vds] - @n.xl.xs1.xmr1.nsg13_lv_nmos[vdss])*1e3
let hr_mrc_mv = (@n.xl.xs1.xmrc.nsg13_lv_nmos[vds] - @n.xl.xs1.xmrc.nsg13_lv_nmos[vdss])*1e3
let hr_m2_mv = (@n.xl.xs2.xm2.nsg13_lv_nmos[vds] - @n.xl.xs2.xm2.nsg13_lv_nmos[vdss])*1e3
let hr_mc2_mv = (@n.xl.xs2.xmc2.nsg13_lv_nmos[vds] - @n.xl.xs2.xmc2.nsg13_lv_nmos[vdss])*1e3
let hr_mr2_mv = (@n.xl.xs2.xmr2.nsg13_lv_nmos[vds] - @n.xl.xs2.xmr2.nsg13_lv_nmos[vdss])*1e3
let hr_mrc2_mv = (@n.xl.xs2.xmrc2.nsg13_lv_nmos[vds] - @n.xl.xs2.xmrc2.nsg13_lv_nmos[vdss])*1e3
let hv = vector(8)
let hv[0] = hr_m1_mv
let hv[1] = hr_mc_mv
let hv[2] = hr_mr1_mv
let hv[3] = hr_mrc_mv
let hv[4] = hr_m2_mv
let hv[5] = hr_mc2_mv
let hv[6] = hr_mr2_mv
let hv[7] = hr_mrc2_mv
let headroom_mv = minimum(hv)
echo "hr_m1_mv = $&hr_m1_mv"
echo "hr_mc_mv = $&hr_mc_mv"
echo "hr_mr1_mv = $&hr_mr1_mv"
echo "hr_mrc_mv = $&hr_mrc_mv"
echo "hr_m2_mv = $&hr_m2_mv"
echo "hr_mc2_mv = $&hr_mc2_mv"
echo "hr_mr2_mv = $&hr_mr2_mv"
echo "hr_mrc2_mv = $&hr_mrc2_mv"
echo "headroom_mv = $&headroom_mv"
let vb1_v = v(ib_lna1)
let vb2_v = v(ib_lna2)
let vx1_v = v(xl.xs1.x)
let vx2_v = v(xl.xs2.x2)
let vc1_v = v(xl.xs1.vc)
let vc2_v = v(xl.xs2.vc2)
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vx1_v = $&vx1_v"
echo "vx2_v = $&vx2_v"
echo "vc1_v = $&vc1_v"
echo "vc2_v = $&vc2_v"
let full = v(fl)
echo "full = $&full"

if full < 0.5
* the two gains at 3.5 GHz alone (the point of the full sweep's 10 MHz grid that they read)
ac lin 1 3.5e9 3.5e9
let g1_db = db(2*v(xl.d1))
let glna_db = db(2*(v(gp)-v(gn)))
echo "g1_db = $&g1_db"
echo "glna_db = $&glna_db"
else
* gains, 2 to 6 GHz on a 10 MHz grid
ac lin 401 2e9 6e9
let fr = real(frequency)
let g1 = db(2*v(xl.d1))
let gl = db(2*(v(gp)-v(gn)))
let k = 0
while fr[k] < 3.5e9
  let k = k + 1
end
let g1_db = g1[k]
let glna_db = gl[k]
let s11_ac_db = db(2*v(rf_in)-1)
let s11m_db = s11_ac_db[k]
let n = length(gl)
let n_peaks = 0
let best = gl[0]
let peak_ghz = fr[0]/1e9
let k = 1
while k < n-1
  if gl[k] > gl[k-1]
    if gl[k] >= gl[k+1]
      let n_peaks = n_peaks + 1
    end
  end
  if gl[k] > best
    let best = gl[k]
    let peak_ghz = fr[k]/1e9
  end
  let k = k + 1
end
let glna_detune_db = best - glna_db
echo "g1_db = $&g1_db"
echo "glna_db = $&glna_db"
echo "peak_ghz = $&peak_ghz"
echo "n_peaks = $&n_peaks"
echo "glna_detune_db = $&glna_detune_db"
echo "s11_ac_db = $&s11m_db"

* d1: impedance, its real part at 3.5 GHz and the loaded Q from the -3 dB width of |Z|
alter @vrf[acmag] = 0
alter @id1[acmag] = 1
ac lin 401 2e9 6e9
let fr = real(frequency)
let zm = mag(v(xl.d1))
let zr = real(v(xl.d1))
let k = 0
while fr[k] < 3.5e9
  let k = k + 1
end
let r_d1_ohm = zr[k]
let d1_detune_db = db(maximum(zm)) - db(zm[k])
let zh = maximum(zm)/sqrt(2)
let k = 0
while zm[k] < zh
  let k = k + 1
end
let flo = fr[k]
while zm[k] >= zh
  let k = k + 1
end
let fhi = fr[k]
let q_d1 = sqrt(flo*fhi)/(fhi-flo)
let fd1_ghz = sqrt(flo*fhi)/1e9
echo "r_d1_ohm = $&r_d1_ohm"
echo "q_d1 = $&q_d1"
echo "fd1_ghz = $&fd1_ghz"
echo "d1_detune_db = $&d1_detune_db"

* gp-gn: the same for the balun secondary
alter @id1[acmag] = 0
alter @ip[acmag] = 1
alter @in[acmag] = 1
ac lin 401 2e9 6e9
let fr = real(frequency)
let zm = mag(v(gp)-v(gn))
let zr = real(v(gp)-v(gn))
let k = 0
while fr[k] < 3.5e9
  let k = k + 1
end
let r_sec_ohm = zr[k]
let sec_detune_db = db(maximum(zm)) - db(zm[k])
let zh = maximum(zm)/sqrt(2)
let k = 0
while zm[k] < zh
  let k = k + 1
end
let flo = fr[k]
while zm[k] >= zh
  let k = k + 1
end
let fhi = fr[k]
let q_sec = sqrt(flo*fhi)/(fhi-flo)
let fsec_ghz = sqrt(flo*fhi)/1e9
echo "r_sec_ohm = $&r_sec_ohm"
echo "q_sec = $&q_sec"
echo "fsec_ghz = $&fsec_ghz"
echo "sec_detune_db = $&sec_detune_db"

* stability: Z parameters with the source resistor lifted, port 2 = gp-gn
alter rs 1e12
alter @ip[acmag] = 0
alter @in[acmag] = 0
alter @iq[acmag] = 1
ac dec 40 1e8 2e10
let z11 = v(rf_in)
let z21 = v(gp)-v(gn)
set zp1 = $curplot
alter @iq[acmag] = 0
alter @ip[acmag] = 1
alter @in[acmag] = 1
ac dec 40 1e8 2e10
let z12 = v(rf_in)
let z22 = v(gp)-v(gn)
let a11 = {$zp1}.z11/50
let a21 = {$zp1}.z21/50
let a12 = z12/50
let a22 = z22/50
let dd = (a11+1)*(a22+1) - a12*a21
let s11p = ((a11-1)*(a22+1) - a12*a21)/dd
let s22p = ((a11+1)*(a22-1) - a12*a21)/dd
let s12p = 2*a12/dd
let s21p = 2*a21/dd
let dlt = s11p*s22p - s12p*s21p
let s11c = real(s11p) - j(imag(s11p))
let mu = (1 - mag(s11p)^2)/(mag(s22p - dlt*s11c) + mag(s12p*s21p))
let mu_min = minimum(mu)
echo "mu_min = $&mu_min"
end
.endc
.end
