# Simulation: operating points with the extracted mixer core

**Seen.** The first whole sign-off run with the extracted core (clean-clone CI of commit
20c0afa, 2026-12-23) lost runs to ngspice's transient fallback, which the post voids: the lna_ac
bench at six cold box points (tt, -40 C), the reference bench at tt, -40 C, 0.9 V, mismatch
sample 2 of the frontend bench, and the supply bench at slow, where the operating points at
1.2 and 1.3 V after `alter` failed every stepping. With the schematic core every one converged.
The rows on those runs had no figure, and the goals over them none either.

**Cause.** Not found in full. The drawn core has one device per finger (51 sink fingers in weak
inversion at -40 C among them) and its bias loop (MPD/MPO mirror, MNC/MNB, the MVB diodes over
RGS) has a state with no current, which the start-up feed RST leaves only slowly; gmin and
source stepping wandered off in those runs. Tried on the supply deck at slow (scratch copies of
the CI run's deck): more gmin and source steps and iterations, a looser reltol, abstol and
vntol, a larger gmin, a smaller rshunt, no noopiter: none converged at 1.3 V.

**Tried.** A first guess of 0.74 V for the quad-gate level vbg (`.nodeset`) in every deck that
holds the mixer core, with gmin stepping first (noopiter): the lna_ac, reference and frontend
decks that had failed then converged with no fallback (scratch copies of the CI run's decks),
and the supply bench, whose separate operating points after `alter` still failed at 1.3 V, now
takes its three supplies from one DC sweep of Vdd from 0.9 to 1.3 V, each point starting from
the one before (en tied to the die's vdd through a 0 V source); it converges at tt and slow.
Without rshunt one failed lna_ac deck converged and two other decks did not.

**Still open.** The next clean-clone CI run (commit bc4d13a) lost other points instead: mismatch
sample 4 of the frontend bench, the frontend at tt and 1.3 V and at slow, -40 C, 1.3 V, three
cold lna_ac points, the reference at tt, -40 C, 1.3 V, the mixer at slow, -40 C, 1.3 V. Most are
at 1.3 V or -40 C. The post still voids every run whose log shows a fallback; the rows and goals
that lose a figure so stand in signoff/pending with this note as their reason.
