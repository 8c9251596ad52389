# Simulation: operating points with the extracted mixer core

**Seen.** Since the extracted core replaced the schematic in every bench, some runs' operating
points failed the direct Newton step, both gmin steppings and source stepping, and ended in
ngspice's transient fallback, which the post voids (design review R6, C2). Clean-clone CI of
20c0afa: lna_ac at six cold points, reference at tt, -40 C, 0.9 V, frontend sample 2, supply at
slow. CI of 1339bc4 (bc4d13a lost the same kinds of points): frontend sample 4, tt 1.3 V and slow
-40 C 1.3 V; lna_ac at tt -40 C 1.2 and 1.3 V and slow -40 C 1.2 V; reference at tt -40 C 1.3 V;
mixer at slow -40 C 1.3 V. Each of those eight logs of the 1339bc4 run holds the fallback. With
the schematic core every point converged.

**Cause.** Two folds, one on each of ngspice's stepping paths (scratch ngspice runs on copies of
the 1339bc4 decks, operating point alone):

- Gmin stepping. Gmin to ground on every node holds the core's local mirror (MPD/MPO, MNC, MVB
  over RGS) in its zero-current state, and that branch ends at gmin = 5.0e-8 S (frontend sample
  4), 3.7e-8 S (lna_ac tt -40 C 1.2 V), 3.1e-8 S (mixer slow -40 C 1.3 V); ngspice shrank its step
  against that end until it gave up. The circuit at gmin 5.2e-8 S (as rshunt) shows the state: vbg
  0.275 V instead of 0.737 V, 79 nA in MVB/RGS and 0.25 uA in MNB/MNC instead of 42 uA. The drawn
  core loads that loop with far more nodes than the schematic: pd carries the internal gate nodes
  of the 16 MPD/MPO fingers (17 nodes, 0.8 uA of gmin at 0.9 V, three times MNC's current), about
  20 nodes sit at vbg's level (nine CQB pieces, vb_gm, the balun's secondary), and RST is 27 rppd
  pieces of 42.73 um, along which 2.5 of the 3.1 uA drawn at rst went to gmin. The schematic core
  on the same deck stepped gmin down to 1e-12 S without a stall (1.9 s). Below the branch's end
  the zero-current state is gone: at 1e-12 S the circuit has only the biased state, the one the
  transient fallback also found.
- Source stepping. ref_cgm's own start-up: at 33.6% of 1.2 V (0.40 V) its zero-current branch ends
  and the PMOS gate line g falls from 0.14 to 0.02 V between 0.400 and 0.404 V of a DC sweep of
  the supply (en with it). This fold is the same with either core; ngspice's source stepping
  crosses it by luck (it did in some CI runs, not in these).

With ngspice's default of 50 Newton iterations a step (itl2), the step off the core's ended branch
onto its biased state did not converge, so every later gmin step failed too.

**Fix.** `itl2=400` in the project's spice options (signoff configuration, [spice]): the same gmin
steps as before up to 5.5e-8 S in frontend sample 4, then the step at 3.9e-8 S, which failed at 50
iterations, lands on the biased state and gmin stepping completes to 1e-12 S. An iteration limit,
not a tolerance; reltol, abstol, vntol, rshunt and the post's checks are as they were. The node
voltages are those the fallback had found to 0.12 mV.

**Checked** (scratch copies of the 1339bc4 decks with the new option; the frontend and mixer decks
with their transient cut to 4 ps so that its own operating point runs too, the lna_ac and
reference decks whole): every listed point converges by dynamic gmin stepping, every operating
point of each deck, no fallback, no "source stepping failed" - frontend sample 4 (13 s), tt 1.3 V
(108 s), slow -40 C 1.3 V (11 s); lna_ac tt -40 C 1.2 V (14 s), tt -40 C 1.3 V (19 s), slow -40 C
1.2 V (48 s); reference tt -40 C 1.3 V (15 s); mixer slow -40 C 1.3 V (17 s). The frontend's
operating point alone at tt, slow and fast: 32, 4 and 24 s, gmin stepping. The figures agree with
the CI's fallback figures (largest moves: mixer i_gm_ma 2.013 -> 2.005 mA, frontend ota_mv 1.493
-> 1.494 mV). `signoff sim` of the reference bench at tt, -40 C, 1.3 V with the committed
configuration: clean log, gmr 1.9147, 17 s.

**The vbg nodeset is gone.** The first guess of 0.74 V for vbg did not steer anything: under
noopiter ngspice's dynamic gmin stepping sets every node to zero before its first step and holds a
nodeset only within that first step (gmin 1e-3 S); in the reference bench, which runs the direct
Newton step first, that step failed in all 23 runs of the 1339bc4 CI with the guess. Where decks
converged after it was added, they had most likely been moved onto another path through the same
fold. Also tried here: no noopiter, with first guesses for vbg and for ref_cgm's a, e and g: the
direct Newton step ends in NaN (the other nodes start at zero).

**Then.** The clean-clone CI run of e865a9a with itl2=400 and no vbg nodeset: every point of
every bench converged without the fallback but one, the frontend at tt, -40 C, 1.3 V (dynamic
and true gmin stepping failed, then source stepping). With itl2=1000 its dynamic gmin stepping
completes (scratch copy of that run's deck, operating point alone, 49 s); the option is now 1000.

**Still open.**
- The power_down bench at slow (en low, ss, -40 C, 0.9 V) still ended in the transient fallback
  with itl2=400: every block is off, a different state; see the note "Bench: the power-down
  operating point at slow" (cause, fix, and the post that now checks that bench's log).

**Proposed circuit change (not made).** The local mirror's start-up feed, 0.77 uA into vbg from
RST, is weak against the gmin that ngspice's stepping puts on the drawn core's nodes. In a scratch
copy of the extracted core (frontend sample 4) with the 27 RST pieces at 1 um instead of 0.5 um
(half the resistance), gmin stepping ran through with no stall at 50 iterations; vbg moved from
0.737 to 0.742 V, so RGS would need retuning against the vb_gm limit of 0.75 V. A second MNC
beside the first (8 um against MVB's 4 um) did not help (the branch then ended at 5.8e-8 S).

**Since.** The fold of the gmin path is gone with its cause: the local mirror's start-up is a
switched branch (MSP, MSN, MSD, MSU) in place of RST's feed, and the whole circuit's operating
point converges by dynamic gmin stepping at every point of the box for the five processes and
the three passive corners (note "Simulation: the local mirror's start-up"; docs/crossings.md).
