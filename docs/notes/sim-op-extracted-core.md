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

**Fix.** A first guess of 0.74 V for the quad-gate level vbg (`.nodeset`) in every deck that
holds the mixer core, with gmin stepping first (noopiter): the lna_ac, reference and frontend
decks that had failed then converged with no fallback (scratch copies of the CI run's decks).
The supply bench still failed at 1.3 V with it, so it now takes its three supplies from one DC
sweep of Vdd from 0.9 to 1.3 V, each point starting from the one before, with en tied to the
die's vdd through a 0 V source. The post still voids any run whose log shows a fallback.
