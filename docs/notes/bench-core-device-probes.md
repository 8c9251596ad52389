# Benches: no device named inside a drawn cell

**What failed.** Three benches named devices inside mixer_core: the mixer bench read the gm
sink's and the tail sink's currents and the Vds - Vdsat of MGS, MT, MGR0, MGR1, MTQ0 and MTQ1 as
`@n.xmix.xcore.xmgs.nsg13_lv_nmos[ids]`, `[vds]`, `[vdss]`; the supply bench read the same two
currents at 0.9, 1.2 and 1.3 V; the reference bench read gm*R of the gm pair as MG1's `[gm]`
times RL1's `[r_dc]`. Once the core is drawn, every bench simulates Magic's extracted netlist of
it, whose devices are flat and renumbered (X0, X1, ..., one a gate finger): none of these
devices exists there. On a stand-in for that netlist (below) the old reference deck stopped with
`no such device or model name n.xfe.xmix.xcore.xmg1.nsg13_lv_nmos`, and the old supply deck
went on to print `dev_gm_pct = 2.34342` and `dev_quad_pct = 2.34342`: lna_cs2's move, left in
the vectors that the failed lines should have rewritten. Only the log checks voided that run.

**Cause.** Device probes inside a cell that gets a layout.

**Fix.** Each figure keeps its name and is measured from what stays in the extracted netlist:
the core's ports and net names, the devices outside it (T2, the reference, the bench's own),
and the PSP model's operating values of every device, whatever its name.

- Currents (mixer `i_gm_ma`, `i_quad_off_ma` and the two ratios to the reference current; supply
  `dev_gm_pct`, `dev_quad_pct`, `i_gm_ma`, `i_quad_ma`): T2's windings. In spice/coils.spice's
  `xfmr_ct` LP1 runs from dp to the tap (vdd), LP2 from the tap to dn, LS1 from sp to the tap
  (tail), LS2 from the tap to sn. At DC dp and dn carry only the gm pair, whose sources carry
  MGS, and tail carries only MT, so the pair's current is i(LP2) - i(LP1) and the tail's
  i(LS1) - i(LS2), as the transient benches already took the tail current.
- gm*R of the pair (reference `gmpair_gmr`, with its factors `gmpair_gm_ms` and
  `gmpair_rl_ohm` now printed): RL = (v(vdd) - v_if_cm) / (I_quad/2), the IF loads carrying the
  tail current at DC with the LO idle; gm from two .ac runs at 1 kHz of a 1 mA probe current,
  first between the pair's gates (xfe.gp to xfe.gn), then between its drains (xfe.xmix.dp to
  xfe.xmix.dn), neither carrying DC. Each side obeys id = gm vg + gds vd (differential drive,
  cs at AC ground), with id = -i(LP1) - i(LP2) - 2 I_drain-probe, so
  gm = (id_a vd_b - id_b vd_a) / (vg_a vd_b - vg_b vd_a). The first run alone, id/vg, reads
  0.7% low: gds times the winding's 10 ohm at each drain.
- Vds - Vdsat (mixer `margin_mgs_mv`, `margin_mt_mv`, `vdsat_margin_mv`): the deck writes
  `show n : vds vgs vsb vdss l w` and the sinks' net voltages to core_op.txt, and the post picks
  each class by what it is (meas/devices.tcl): every PSP device under n.xmix.xcore. whose vgs is
  v(gate net), vds is v(drain net), vsb is 0 (within 0.1 mV) and L is 1 um; MGS on gsh and cs,
  MGR on gl and cr, MT on gt and tail, MTQ on gt and tq, with the line diodes DG and DQ as
  classes too. The fingers of a class must add up to its drawn width within 1% (5100, 200,
  1008 and 48 um), so a class with no device, a missing finger or a foreign device fails the
  run; classes whose nets sit at one voltage share their devices, which then stand at one Vds.
  The test mixer-classes-schematic holds the table to xschem/mixer_core.sch.

**Checked on the schematic** (tt, `make netlist`, then `signoff sim signoff/kahsep.toml BENCH
--corner tt --samples 0` with the old and the new decks, every box point of each bench's rows):
the mixer's currents and ratios are unchanged at all six points (tt, tt 0.9 V, and 0.9 and
1.3 V at -40 and 105 C), the margins within 0.001 mV (show prints six digits: 72.502 against
72.5018 mV at tt, 42.6928 against 42.6923 at -40 C 0.9 V), every other figure unchanged;
`gmpair_gmr` within 1e-5 at all five points (1.80703 against 1.80704 at tt); `dev_gm_pct` 1.81023
against 1.80983 % (the deck holds each current at six digits between operating points; at full
precision the two differ by 1e-5 points), every other supply figure unchanged. The
reference bench's run takes about twice the CPU time (two .ac runs, each with its operating
point: 63 s for its five points on one core, against 14 s on two cores before).

**Checked on stand-ins for the extracted netlist**: the run folder's cells.spice with
mixer_core's devices renamed X0, X1, ... in reverse order, nets unchanged, run by hand
(`ngspice -b run.sp`, SPICE_USERINIT_DIR at the run's spice folder, then the post):
- renamed only: every figure of the three benches equals the schematic's to its printed digits
  (the reference amplifier's input difference moved 2e-5 mV);
- MGS as 51 devices of w=100u ng=25: the same within 2e-5 (i_gm_ma 2.50071 against 2.50073), but
  for the LO line at the IF, -116.27 against -118.55 dBc, a residue of the symmetric circuit;
- every multi-finger device as one device a finger (1834 devices; MGS 1275 of 4 um): the post
  found 1275, 50, 252 and 12 fingers; the DC figures agree within 0.014%: margins 75.499,
  72.504, 91.269 mV (75.489, 72.502, 91.271 on the schematic), i_gm_ma 2.50038 (2.50073),
  gmpair_gmr 1.80685 (1.80703), dev_gm_pct 1.81048 % (1.81023). The RF figures do not: finger by
  finger the kit gives the devices more capacitance, T2's peak moved from 3.53 to 3.38 GHz
  (t2_cost_db 0.103 against 0.005 dB) and the conversion gain fell from 3.15 to 2.61 dB (the
  quad's tail current in the 0 dBm run from 2.069 to 2.051 mA, its LO spread from 7.8 to 7.0%).
  An extracted core will read so before any wire is added. The run took 46 min on one core
  against 6.3 min for the one with MGS in 51 devices beside it: over the mixer bench's 30
  minutes;
- MGS as 51 devices of w=100u ng=1, one 100 um finger each: the benches ran and the post found
  the 51 devices, but it is another circuit: a 100 um finger carries 3.3 times the current of
  25 fingers of 4 um at the same gate voltage in the kit's model, so the pair's current read
  8.13 mA, MGS's margin -59.2 mV, gm*R 4.09, and the supply bench's run fell back to a
  transient operating point (void). The sink must be drawn in the replica's 4 um fingers.

**Limits.** The match by net voltage assumes one voltage a net, as Magic's extraction with
capacitance only (the default) gives; with resistance ("rc") the fingers on cs sit apart by the
metal's drop, and the width check fails the run rather than pick a part of them. The mixer deck
now prints v() of six inner nets of the core (gsh, gl, gt, cs, cr, tq; tail is a port): under a
layout fault signoff reaches only nets labelled in the top cell, so the layout labels them.
