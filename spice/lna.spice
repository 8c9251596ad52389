* Kahsep LNA: two cascaded common-source stages and the balun (Kahsep architecture, "Blocks,
* files and ports"; the leaf cells lna_cs1 and lna_cs2 are xschem schematics).
*
*   rf_in -> CDC -> Lg -> M1 (Ls to vss) -> d1 (Ld1 || RD1 || CD1) -> CC -> M2 (RS2) -> d2
*   d2 -> balun primary (to vdd) ; balun secondary gp-gn, centre tap vb_gm, tuned by CS, damped by RB
*
* Needs spice/coils.spice (coil, xfmr_ct) and the cells lna_cs1, lna_cs2. Coils are the lumped
* models of spice/coils.spice (Q 10 at 3.5 GHz, whole-winding k 0.7); resistors and capacitors
* are the kit's.
*
* Why these values (tt, 1.2 V, 27 C, loaded by mixer_core's gm pair):
* - Input: M1's own gate capacitance (0.48 pF at 100 units, most of it overlap; with the cascode
*   the Miller part of Cgd is about 2 Cgd) is the whole input capacitance, about 0.65 pF; no extra
*   gate-source cap is needed. Lg + Ls resonate it at 3.5 GHz with the 3.75 pF DC block in series;
*   Ls sets Re(Zin) = gm Ls / Cgs + coil losses = 50 ohm. Lg's Q 10 loss (7.9 ohm) is the largest
*   single noise source of the LNA.
* - d1: Ld1 1.37 nH (wL = 30 ohm, coil parallel loss 301 ohm) with RD1 in lna_cs1: about 97 ohm,
*   loaded Q 3.15, the coil's loss a third of the node's conductance (review R2).
* - Balun: xfmr_ct, primary 3.5 nH from vdd to d2, secondary 0.24 nH (turns ratio 0.26, step-down).
*   The primary is driven by the cascode MC2 as a current and left untuned (only the cascode
*   drain and its wire load on d2), so the coupled pair has one resonance in 2 to 6 GHz, set by
*   the secondary and CS (review R4: never two tanks tuned apart). At a fixed loaded Q the
*   noise of the secondary's loss referred to d1 goes as 1/(Gm2^2 k^2 Q w0 Lp), whatever the
*   turns ratio: a large primary keeps RB and the winding quiet, and the ratio alone sets the
*   gain of stage 2 and balun (about -1.9 dB from d1 to gp-gn, so that the LNA gives about
*   16.7 dB and the mixer's gm pair keeps its compression margin). RB 22 ohm, about 16 ohm at
*   gp-gn with the coil; loaded Q at gp-gn 3.1, the winding's loss under a third of the node's.
* - Tuning: d1 and gp-gn are each centred near 3.52 GHz, so that the gain peaks at 3.5 GHz. A
*   +-10% cap_cmim shift moves the peak to 3.38 / 3.64 GHz and costs 0.52 / 0.47 dB at 3.5 GHz
*   (review R4: 0.5 dB); the input network (loaded Q under 1) barely moves.

.subckt lna rf_in gp gn vb_gm ib1 ib2 vdd vss
* stage 1: input DC block, M1, cascode, replica, RD1 and CD1 inside the cell
Xs1 rf_in lg_a lg_b ls d1 ib1 vdd vss lna_cs1
* Lg: series gate coil; with CDC and the gate capacitance resonant at 3.5 GHz
XLg lg_a lg_b coil l=3.6n
* Ls: source degeneration, Re(Zin) = 50 ohm
XLs ls vss coil l=0.5n
* Ld1: drain coil of stage 1, loaded Q 3.2 with RD1
XLd1 vdd d1 coil l=1.37n
* stage 2: coupling cap, M2 with RS2, cascode, replica
Xs2 d1 d2 ib2 vdd vss lna_cs2
* balun: primary d2 to vdd (its tap pc unconnected), secondary gp-gn with centre tap vb_gm
XBal d2 vdd pc gp gn vb_gm xfmr_ct lp=3.5n ls=0.237n
* CS: tunes the secondary (0.24 nH) to 3.5 GHz with the gm pair's gates, 7.4 pF
XCS gp gn cap_cmim w=70.1e-6 l=70.1e-6 m=1
* RB: damping of the secondary, rppd 10 um x 0.59 um, 22 ohm at tt; with the coil 16 ohm, loaded Q 3.1
XRB gp gn vss rppd w=10e-6 l=0.59e-6 m=1 b=0
* wire loads: gp/gn from the balun to the level's ports are in the top level
.ends lna
