* Kahsep LNA: two cascaded common-source stages and the balun (Kahsep architecture, "Blocks,
* files and ports"; the leaf cells lna_cs1 and lna_cs2 are xschem schematics).
*
*   rf_in -> CDC -> Lg -> M1 (RS1 || CS1, Ls to vss) -> d1 (Ld1 || RD1 || CD1) -> CC -> M2 (RS2) -> d2
*   d2 -> balun primary (to vdd) ; balun secondary gp-gn, centre tap vb_gm, tuned by CS, damped by RB
*   en (high = on) switches off every branch of both stages (their replicas, cascode gates and
*   cascode-gate generators); the reference outputs ib1, ib2 are off with it.
*
* Needs spice/coils.spice (coil, xfmr_ct) and the cells lna_cs1, lna_cs2. Coils are the lumped
* models of spice/coils.spice (Q 10 at 3.5 GHz, whole-winding k 0.7); resistors and capacitors
* are the kit's.
*
* Why these values (tt, 1.2 V, 27 C, loaded by mixer_core's gm pair; figures from scratch runs
* of the lna_ac and lna decks on the schematic):
* - Input: M1's own gate capacitance (with the cascode's Miller part about 0.65 pF) is the whole
*   input capacitance; Lg + Ls resonate it at 3.5 GHz with the 3.75 pF DC block in series; Ls
*   sets Re(Zin) = gm Ls / Cgs = 50 ohm with the 15 pF of CS1 in series (it takes 0.04 nH off
*   Ls at 3.5 GHz). S11 -16.6 dB. Lg's loss (7.9 ohm) is the largest single noise source.
* - d1: Ld1 2.2 nH (wL 48 ohm, coil parallel loss 484 ohm) with RD1 in lna_cs1: 95 ohm at d1,
*   loaded Q 1.9. The low loaded Q keeps the coil's fixed loss at a fifth of the node's
*   conductance, so that R(d1) follows RD1 and R_ref over the res corners, and makes the
*   cap_cmim corner cost under 0.1 dB (review C3, R4); the cascode drain (0.49 pF, no cap
*   corner) is most of the node's capacitance.
* - Balun: xfmr_ct, primary 6 nH from vdd to d2, secondary 0.45 nH (turns ratio 0.27,
*   step-down). The primary is driven by the cascode MC2 and left without a capacitor of its
*   own; with the cascode drain on d2 the coupled pair has one peak in 2 to 6 GHz, set by the
*   secondary and CS (review R4: never two tanks tuned apart). The noise of the secondary's loss
*   referred to d1 goes as 1/(Gm2^2 k^2 Q w0 Lp): a large primary keeps RB and the winding quiet
*   at the low loaded Q that the cap corner asks, and holds stage 1's share of the noise over 0.8.
*   RB 16.7 ohm, 12.9 ohm at gp-gn with the coil and the gm pair; loaded Q at gp-gn 2.0; the LNA
*   gives 16.6 dB, from d1 to gp-gn about -2 dB, so that the mixer's gm pair keeps its
*   compression margin.
* - Tuning: d1 and gp-gn are centred near 3.52 GHz; the cap corners (+-10%) move each by 1.0 to
*   1.5% and cost at most 0.15 dB (d1) and 0.08 dB (balun) at 3.5 GHz over the box (lna_ac:
*   d1_detune_db, sec_detune_db); the input network (loaded Q under 1) barely moves.
* - Warnings: the kit's rppd model may print "V(i1,c) voltage is greater than specified by vmax"
*   for resistors of this level and its cells (at the fast corner in most runs). Its vmax is the
*   model's default, 9.9e9 V (the kit's rppd sets none): the voltages are those of the first
*   iterates of the direct Newton solve of the operating point, not of the circuit; with that
*   step skipped (.option noopiter) none is printed and the figures are the same (note "LNA:
*   rppd vmax warnings at the fast corner").

.subckt lna rf_in gp gn vb_gm ib1 ib2 en vdd vss
* stage 1: input DC block, M1 with its DC degeneration, cascode, replica, RD1 and CD1
Xs1 rf_in lg_a lg_b ls d1 ib1 en vdd vss lna_cs1
* Lg: series gate coil; with CDC and the gate capacitance resonant at 3.5 GHz
XLg lg_a lg_b coil l=3.6n
* Ls: source degeneration, Re(Zin) = 50 ohm
XLs ls vss coil l=0.5n
* Ld1: drain coil of stage 1, loaded Q 1.9 with RD1
XLd1 vdd d1 coil l=2.2n
* stage 2: coupling cap, M2 with RS2, cascode, replica
Xs2 d1 d2 ib2 en vdd vss lna_cs2
* balun: primary d2 to vdd (its tap pc unconnected), secondary gp-gn with centre tap vb_gm
XBal d2 vdd pc gp gn vb_gm xfmr_ct lp=6n ls=0.45n
* CS: tunes the secondary (0.45 nH) to 3.52 GHz with the gm pair's gates and the primary, 0.99 pF
XCS gp gn cap_cmim w=25.71e-6 l=25.71e-6 m=1
* RB: damping of the secondary, one rppd segment of 2.0 um (the head share of R_ref, review C3),
* 35.4 um wide, 16.7 ohm at tt; with the coil and the gm pair 12.9 ohm, loaded Q 2.0
XRB gp gn vss rppd w=35.43e-6 l=2e-6 m=1 b=0
* wire loads: gp/gn from the balun to the level's ports are in the top level
.ends lna
