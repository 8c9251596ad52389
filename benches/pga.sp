* Kahsep pga bench: the IF PGA (if_pga) alone with its own constant-gm reference
*
* The receive chain's IF PGA (Kahsep architecture, Beyond the specification: the receive chain),
* biased as the chain biases it: a ref_cgm of its own feeds if_pga's ib from its ib_gm output
* (2 Iu); that reference's other outputs are left open. Supply {vdd} through the package model
* (1 nH, 0.3 ohm) as in the frontend bench; en from a source at {vdd}; g1..g7 from sources at
* {dvdd} (the gain logic's supply, a corner parameter: --at dvdd=1.32), 0 V when low.
*
* Source: an ideal differential source behind the front end's IF output impedance, 113.5 ohm and
* 0.61 pF a side (227 ohm and 0.30 pF differential): the .ac impedance at if_p-if_n at 300 MHz of
* the whole front end at tt (mixer core extracted, RF terminated in 50 ohm, LO legs idle at 0 V),
* that is the mixer core's IF loads RL1, RL2 (125 ohm each) in parallel with the quad's drains
* (2.5 kohm differential in that state) and the IF node capacitance (CIFP, CIFN and the quad's and
* wiring's). The source resistors are noiseless (noisy=0): the noise below is the PGA's and its
* 2 kohm input load's. The source's common mode is {vdd} - 0.12 V (the IF's, RL times half the quad
* current); the PGA is AC-coupled.
* Load: the next stage's input, 2 kohm rppd across out_p-out_n and 200 fF cap_cmim from each side
* to vss, as the front end's IF load in the frontend bench.
*
* Prints (name = number), from ngspice:
*   iref_ua, gmr, ota_mv, istart_ua  the reference's operating point (judged by post: check_op)
*   iu_pga_ua      the current of one unit of the first pair (M1P), uA
*   tail_err_pct   the first stage's tail T1 (24 tail units) against 24 reference units (24 times
*                  iref_ua), %: the PGA's tail line in its biased state (judged by post: within
*                  10%; one pair unit's own current moved -7.7 to +6.4% over eight mismatch samples)
*   ipga_ma        the PGA's supply current (its vdd pin), code 0, mA; itotal_ma with the reference
*   out_cm_vK      the output common mode at code K (0..7), V, from each code's operating point
*   gain_dbK       the gain at 300 MHz at code K, v(out_p,out_n) / v(in_p,in_n), dB (.ac)
*   bw_mhzK        the -1 dB bandwidth at code K: the upper frequency where the gain is 1 dB under
*                  its 300 MHz value (.ac, 100 MHz to 10 GHz, 40 points a decade), MHz
*   noise_nv       at code 7 the output noise density at 300 MHz (.noise) over the in-to-out
*                  gain: the input-referred noise at the PGA's pins, nV/rtHz
*   ioff_ua        the PGA's supply current with en low (reference and PGA off), uA
* and writes the transients p1db7.raw and p1db0.raw (codes 7 and 0): a 300 MHz tone whose
* differential amplitude at the source steps every 10 ns through eight levels chosen from that
* code's .ac gain so that the output would be 60, 120, 180, 240, 300, 360, 480 and 600 mV peak
* differential if the PGA were linear, the first held 20 ns (the pre-roll), 90 ns in all; steps of
* 19 ps at most (175 a period): with 20 ps both transients ended in 'timestep too small' at their
* last point (tt, 27 C, 1.2 V, by hand); with 19 ps they did not.
* meas/pga.tcl (the post) judges the run and prints the steps, the common-mode move and the output
* 1 dB compression points p1db_mv7 and p1db_mv0 from those raw files.
*
* The deck holds no .option klu: KLU breaks .noise. One run: 52 s of one core at tt (ngspice by
* hand with num_threads=1 on the schematic, 2026-12-24), about 47 s a point under signoff sim.

.param vamp = 0

* vdd and dvdd as node voltages, so that the control section can read the parameters
Vdd vsup 0 {vdd}
Lpkg vsup vpkg 1n
Rpkg vpkg vdd 0.3
Vdv dvn 0 {dvdd}
Ven en 0 {vdd}

Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd 0 ref_cgm
* the PGA's supply current is read through Vpga
Vpga vdd vddp 0
Xdut in_p in_n out_p out_n g1 g2 g3 g4 g5 g6 g7 ib_gm en vddp 0 if_pga

* The source: AC 1 V differential for .ac and .noise; for the transients Bs carries the tone,
* its amplitude the staircase v(stair) (1 in the pre-roll) times v(amp) (set per code).
Vcm cm 0 {vdd-0.12}
Vac sac 0 dc 0 ac 1
Vamp amp 0 0
Vstair stair 0 pwl(0 1 20n 1 20.05n 2 30n 2 30.05n 3 40n 3 40.05n 4 50n 4 50.05n 5 60n 5 60.05n 6 70n 6 70.05n 8 80n 8 80.05n 10 100n 10)
Bs sd 0 v = v(sac) + v(amp)*v(stair)*sin(2*3.141592653589793*300e6*time)
Esp sp cm sd 0 0.5
Esn sn cm sd 0 -0.5
Rsp sp in_p 113.5 noisy=0
Rsn sn in_n 113.5 noisy=0
Csp in_p 0 0.61p
Csn in_n 0 0.61p

* The next stage's input: 2 kohm rppd across, 200 fF cap_cmim from each side to vss
* (rppd 1 um wide: 70 ohm of heads + 258.4 ohm/um; 7.47 um long gives 2.0 kohm).
XRo out_p out_n 0 rppd w=1u l=7.47u m=1 b=0
XCop out_p 0 cap_cmim w=11.5u l=11.5u m=1
XCon out_n 0 cap_cmim w=11.5u l=11.5u m=1

Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 0
Vg6 g6 0 0
Vg7 g7 0 0

.control
op
let dvv = v(dvn)
set dv = $&dvv
* the reference's operating point, judged by post (meas/figures.tcl, check_op), as in the
* frontend bench: gm*R of ref_cgm's gm NMOS M1 (M1_1..M1_6) with R1 from its own V/I, the
* regulating amplifier's inputs e - a, the start-up injector M16; iref_ua is M1's mean unit current
let iref_ua = (@n.xref.xm1_1.nsg13_lv_nmos[ids]+@n.xref.xm1_2.nsg13_lv_nmos[ids]+@n.xref.xm1_3.nsg13_lv_nmos[ids]+@n.xref.xm1_4.nsg13_lv_nmos[ids]+@n.xref.xm1_5.nsg13_lv_nmos[ids]+@n.xref.xm1_6.nsg13_lv_nmos[ids])*1e6/6
let gmr = (@n.xref.xm1_1.nsg13_lv_nmos[gm]+@n.xref.xm1_2.nsg13_lv_nmos[gm]+@n.xref.xm1_3.nsg13_lv_nmos[gm]+@n.xref.xm1_4.nsg13_lv_nmos[gm]+@n.xref.xm1_5.nsg13_lv_nmos[gm]+@n.xref.xm1_6.nsg13_lv_nmos[gm])*@n.xref.xm2.nsg13_lv_nmos[vsb]/(@n.xref.xm4_1.nsg13_lv_pmos[ids]+@n.xref.xm4_2.nsg13_lv_pmos[ids]+@n.xref.xm4_3.nsg13_lv_pmos[ids]+@n.xref.xm4_4.nsg13_lv_pmos[ids]+@n.xref.xm4_5.nsg13_lv_pmos[ids]+@n.xref.xm4_6.nsg13_lv_pmos[ids])
let ota_mv = (v(xref.e)-v(xref.a))*1e3
let istart_ua = @n.xref.xm16.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
echo "gmr = $&gmr"
echo "ota_mv = $&ota_mv"
echo "istart_ua = $&istart_ua"
* the PGA's tail line: the first stage's tail T1 (24 tail units) against 24 reference units
let iu_pga_ua = @n.xdut.xm1p.nsg13_lv_nmos[ids]*1e6
let it1_ua = @n.xdut.xt1.nsg13_lv_nmos[ids]*1e6
let tail_err_pct = (it1_ua/(24*iref_ua) - 1)*100
echo "iu_pga_ua = $&iu_pga_ua"
echo "tail_err_pct = $&tail_err_pct"
let ipga_ma = i(Vpga)*1e3
let itotal_ma = -i(Vdd)*1e3
echo "ipga_ma = $&ipga_ma"
echo "itotal_ma = $&itotal_ma"

* each code: its operating point (output common mode), then .ac
foreach k 0 1 2 3 4 5 6 7
  if $k > 0
    alter Vg$k dc = $dv
  end
  op
  let cm = (v(out_p)+v(out_n))/2
  echo "out_cm_v$k = $&cm"
  ac dec 40 100e6 10e9
  let gdb = db(v(out_p,out_n)/v(in_p,in_n))
  meas ac g300 find gdb at=300e6
  let target = g300 - 1
  meas ac bw when gdb=$&target fall=1 from=300e6
  let bw_mhz = bw/1e6
  echo "gain_db$k = $&g300"
  echo "bw_mhz$k = $&bw_mhz"
  if $k = 7
    set g7 = $&g300
  end
  if $k = 0
    set g0 = $&g300
  end
end

* code 7 (every g high): the noise at 300 MHz, referred to the PGA's pins by the .ac gain
noise v(out_p,out_n) Vac lin 1 300e6 300e6
let noise_nv = mean(onoise_spectrum)/10^($g7/20)*1e9
echo "noise_nv = $&noise_nv"

* code 7: the 1 dB compression transient, levels from the .ac gain (60 mV out at the first)
let a7 = 0.06/10^($g7/20)
alter Vac dc = 0
alter Vamp dc = $&a7
tran 10p 90n 0 19p
write p1db7.raw time v(in_p) v(in_n) v(out_p) v(out_n)
* code 0 (every g low)
alter Vg1 dc = 0
alter Vg2 dc = 0
alter Vg3 dc = 0
alter Vg4 dc = 0
alter Vg5 dc = 0
alter Vg6 dc = 0
alter Vg7 dc = 0
let a0 = 0.06/10^($g0/20)
alter Vamp dc = $&a0
tran 10p 90n 0 19p
write p1db0.raw time v(in_p) v(in_n) v(out_p) v(out_n)

* en low: the PGA's supply current (the reference is off too)
alter Vamp dc = 0
alter Ven dc = 0
op
let ioff_ua = i(Vpga)*1e6
echo "ioff_ua = $&ioff_ua"
.endc
.end
