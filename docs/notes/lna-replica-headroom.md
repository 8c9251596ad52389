# LNA: room for the replica cascodes, and the cascode-gate bias (review C4, C10)

**What failed.** In the first cut the replica cascodes MRC and MRC2 sat under their Vdsat at the
fast corner, and M2 cleared its Vdsat by only 54 mV at slow and 40 mV at ff, 0.9 V, 105 C. Three
later cuts failed on the way:

1. *The wide-swing replica has no room at fast, 105 C.* With the reference current into the
   replica gate node (MRC's drain on it), MR1 and MRC share one unit Vgs: 0.466 V at ff, 105 C
   (63 uA). The PSP model's [vdss] of the unit there is 0.198 V and of a half-density cascode
   0.179 V, so both at 50 mV over Vdsat need 0.48 V: no vc works (scratch unit runs of one
   4 um device at the corner's reference current).
2. *A cascode gate from a PMOS mirror lost 15% of its current at 0.9 V.* vc = Vgs(MK) +
   I(MPO) RK with MPO 20 um / 1 um at 12.5 uA: at 0.9 V MPO has 0.11 to 0.15 V across it and
   leaves saturation, and MN (its drain on the PMOS diode) loses current by DIBL; x fell 40 to
   85 mV from 1.2 to 0.9 V and MR1 went to 4 mV over Vdsat at slow, 0.9 V.
3. *A cascode on MN with its gate on vc latched.* MNC with its gate on vc closes a loop through
   vc itself: with vc at 0 no current flows and none is needed, and the operating point found
   that state at tt, 1.2 V, -40 C and at slow, 1.2 V, 27 C (x = 0, headroom -373 mV).

**Fixes.** (1) The reference output feeds the replica node ib, 50 to 60 mV above the replica
gate b through a level shift (RL, with MS, a quarter unit, as its sink): the room becomes
Vgs + I RL, and ib stays near the output's 0.71 V compliance at slow, 0.9 V: 0.706 V in stage 1, 0.725 V in stage 2, whose output then gives 2.3% less than six times the reference current (1.7% in stage 1); a smaller RL2 would take that room from MRC2 at fast, 105 C. The
cascodes run at half the unit density (MC 200 units, MRC 24), so that their Vgs fits under the
0.9 V rail at slow. (2) MPO is 80 um / 2 um at 6.25 uA (1/8 of MPD), near weak inversion, and
MN, one RF unit with the replica's degeneration, copies the unit current. (3) MNC's gate is on
ib, a node the reference holds: no second state. x = I(MPO) RK follows I/gm of the unit over
the corners (0.29 V at slow, 0.34 V at tt, 0.39 V at ff, 105 C), and moves under 40 mV from
1.2 to 0.9 V.

**Result** (lna_ac, signoff sim, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C):
least Vds - Vdsat over M1, MC, MR1, MRC, M2, MC2, MR2, MRC2 61.4 mV at tt (0.9 V, 105 C),
51.8 mV at slow (0.9 V, 105 C, MR2) and 56.1 mV at fast (1.3 V, 105 C, MRC); row lna_headroom.
Over the fixed-seed mismatch run at tt (7 samples that ran) the least is 68.7 mV; over 40 seeds
with every device in mismatch it reached 47.8 mV in one seed (scratch loop): the margin is thin.

**Runs.** Scratch ngspice decks of lna_ac on the cells' netlists at the 27 points of the box,
then `signoff sim signoff/kahsep.toml lna_ac --corner C --at vdd=0.9,1.2,1.3
--at temp=-40,27,105`.
