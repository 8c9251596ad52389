# LNA: stage currents against the supply (review R3), and the fast, hot, low-supply crossing

**What was measured.** One RF unit (4 um, 0.13 um) with the Vgs that gives 50 uA at Vds = Vgs
(diode) carries 1.24, 1.42 and 1.47 times that current at Vds 0.9, 1.2 and 1.3 V (tt, 27 C):
+19% from 0.9 to 1.3 V and +42% at 1.2 V against the diode. A stage at vdd fed from a plain
diode replica would run 40% hot and move 19% with the supply. A cascode whose gate is fed from
a reference output cannot give M1 enough Vds at slow: its gate sits at Vds1 + Vgs, about
0.85 V at ss, -40 C, above the 0.75 V that a reference output can reach at 0.9 V.

**Design.** Each stage has a cascode, and its replica has its own cascode on the same gate
(a wide-swing mirror): M1 and MR1 (M2 and MR2, with the scaled degeneration) sit at the same
Vds and density wherever the cascode gate lies, so the cascode gate need not be supply
independent. It comes from a two-diode clamp fed from vdd through an rppd, so the node fed by
the reference stays at about one Vgs (0.63 V at slow). The coil Ls lifts M1's source by its
model resistance (1.1 ohm, 5.5 mV at 5 mA, 6% of the current); the replica's source resistor
RSR does the same to MR1.

**What failed.** With the first clamp (two 8 um diodes, vc about 2 Vgs - 0.1 V), the fast
corner at 0.9 V (ff, 105 C; lna_ac bench with ref_cgm, --at vdd=0.9,1.3) left the cascode sources at
0.205 V: M2 sat at Vds 0.15 V under its Vdsat of 0.2 V and the LNA gain fell to 13.6 dB against
15.6 dB at 1.3 V of the same corner. **Cause:** at 0.9 V the clamp's feed carries only a few uA,
so vc drops with vdd just where the fast, hot devices need the most Vdsat. **Fix:** 2 um
diodes (vc about 2 Vgs): at that crossing the gain is 15.5 dB against 16.2 dB at 1.3 V, and the
cascode sources clear M1's Vdsat by 0.1 V. The replica cascodes now sit at the edge of
saturation at tt and below it at ff, 1.3 V; the replica loop still holds the current there
(+1.1% against 1.2 V).

**Result** (lna_ac bench with ref_cgm and the mixer level, signoff sim, --at vdd=0.9,1.2,1.3):
M1 4.99 / 5.09 / 5.13 mA at tt, 3.89 / 3.95 / 3.97 mA at slow, 6.32 / 6.48 / 6.55 mA at fast; M2
2.48 / 2.52 / 2.54, 1.93 / 1.96 / 1.97, 3.15 / 3.21 / 3.23 mA. Every stage moves -2.5% to +1.1%
from its 1.2 V value, the reference's own movement included.

**Superseded clamp.** The clamp fed from vdd (RA and two diodes in each stage) is gone: it left
the replica cascodes under their Vdsat at fast and drew 10.6 uA with en low (reviews C6, C10).
Each cascode gate now comes from a mirror of the unit current into a diode at the cascode's
density and a resistor, x = I RK (note "LNA: room for the replica cascodes, and the cascode-gate
bias"); the replica still shares the cascode gate with its stage. Stage currents over vdd 0.9 to
1.3 V, largest move from 1.2 V (supply bench, signoff sim, the reference's own movement
included): M1 2.17 / 2.21 / 2.04% and M2 2.41 / 2.56 / 2.20% at tt / slow / fast. The supply
bench reads M1 and M2 by their first instances (M1 and M2 are now 25 instances each), so its
i_m1_ma and i_m2_ma are a 25th of each stage's current; its percentages are unchanged by that.
