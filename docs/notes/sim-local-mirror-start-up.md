# Simulation: the local mirror's start-up (operating points at -40 C, 1.3 V)

**Seen.** Design review D4: at -40 C and 1.3 V, with processes or passives other than the three
corners', the whole circuit's operating point failed dynamic gmin stepping, true gmin stepping
and source stepping, and fell to ngspice's transient fallback, which voids a run. The op bench
(benches/op.sp, the whole circuit as the frontend bench holds it, operating point alone; 2026-12-24,
commit ff29756, extracted mixer core, `signoff sim` of a scratch configuration with the box's
process and passive corners) at -40 C, 1.3 V: 4 of 13 corners void - ss wcs (90 s), fs wcs
(95 s), fs bcs (91 s), tt with typical passives (129 s); ff wcs converged only by source
stepping after both gmin steppings failed (269 s). tt bcs, ss bcs, ff bcs, sf wcs, sf bcs, sf and
fs typical converged by gmin stepping (12 to 67 s).

**Cause.** The mixer core's local mirror (MNB into MNC, the PMOS mirror MPD/MPO, the diodes MVB over
RGS; vbg is MNC's own gate) has a zero-current state: vbg low, MNC off, no current in MPD, so MPO
leaves vbg low. Its only way out was RST, 0.6 Mohm from vdd into vbg, about 1 uA. In gmin
stepping every node carries gmin to ground, and the drawn core has many nodes at vbg's level and
along RST (27 segments, each with the rppd model's internal nodes): at gmin of a few 1e-8 S they
take RST's whole current, and the circuit keeps its zero-current state. That state ends at
4.265e-8 S (tt, typical passives, -40 C, 1.3 V; ngspice's trace under `set ngdebug`: 38 dynamic
gmin steps, the last 19 between 4.78e-8 and 4.265e-8 S, 4.2651e-8 S converged and 4.2650e-8 S
did not); below it the circuit has only the
biased state, far from the last solution, and Newton did not reach it within itl2 = 1000
iterations. True gmin stepping met the same fold; source stepping then stalled at 2% of the
supplies (its own numerical stall, also seen in "Bench: the power-down operating point at slow").
The note "Simulation: operating points with the extracted mixer core" found the same fold at
3 to 6e-8 S and raised itl2 to step across it: an iteration limit, and the fold was still there,
so other points fell on it.

**Fix** (the circuit). A switched start-up in place of RST and its switch MPEN: MSP (PMOS, W/L
0.5/8 um, gate enbm) pulls a node su up while en is high, MSN (1 um, gate vbg) pulls it down
once vbg is up, MSD (gate enbm) holds it down with en low, and MSU (0.5 um, gate su) pulls MPD's
gate pd down while su is high, so that MPO lifts vbg. Once started, su sits 3 to 5 mV over vss
(MSU off, 8 pA at tt, 1.5 nA at fast) and MSP carries 0.9, 2.1 and 2.4 uA at slow, tt and fast
(schematic, scratch operating points; at W/L 0.5/2 um it was 3.5 to 9.7 uA). With en low MSP is
off and su is at vss: nothing more is drawn from vdd. With vbg low, MSP lifts su and MSU draws tens
of microamps from pd: the gmin of the stepping (a few 1e-8 S on each of a few hundred nodes, a
few microamps in all) no longer holds the mirror in its zero-current state. RGS 15.7 um (was 15.5)
makes up for RST's feed, which added to MVB's current: vb_gm 0.7369 -> 0.7387 V at slow,
0.7345 -> 0.7369 V at tt, as before the change (0.7387, 0.7394 V).

**Checked.** The same op runs on the drawn start-up (`make layout`; DRC clean and LVS matched,
`signoff run signoff/mixer_core.toml -j 2 --only drc,lvs`): tt typical, ss wcs, fs wcs, fs bcs and
ff wcs at -40 C, 1.3 V each converge by dynamic gmin stepping in 17 to 27 s, no fallback, no
failed stepping; first tried on scratch copies of the failing decks with the four devices added
to the extracted netlist (15 to 42 s, same path). The whole box, every process with every passive
corner, is in docs/crossings.md (`make crossings`).

**itl2 back to its default.** With the cause gone, the iteration limit raised for it (itl2=1000
in the project's spice options, note "Simulation: operating points with the extracted mixer
core") is no longer needed, and it is taken out. Checked with ngspice's default (itl2 50), on a
scratch configuration equal to signoff/kahsep.toml but for that option (2026-12-24, extracted
core): the op bench at -40 C and 1.3 V and at -40 C and 0.9 V for the five processes with wcs,
bcs and typical passives (28 points, 8 to 15 s each), the op bench over eight mismatch samples at
tt (31 s for all eight), the frontend deck's own operating point (its KLU solver, the transient
cut) over the same eight samples and at -40 C, 1.3 V at tt typical, ss wcs, fs bcs and ff wcs,
the supply bench at slow (its DC sweep of vdd), lna_ac at tt, -40 C, 1.3 V and at slow, -40 C,
1.2 V, the reference bench at tt, -40 C, 1.3 V: every one by dynamic gmin stepping, none by the
fallback or a failed stepping. The rest of the box is in docs/crossings.md, run with the default.
