# coils: the coil rows could not be judged

**What failed.** In the first whole sign-off run the four coil rows (coil_q, coil_q_top, xfmr_k,
xfmr_k_top) were errors: "the deck of bench coils never uses {vdd}, which this row or its
corners set".

**Cause.** The rows ran at every corner, and a corner sets the supply, which the lumped coils
do not have; `signoff sim` of the one bench had not shown it.

**Fix.** The rows are held at tt alone, with the reason that the coil models have no supply,
process or temperature. The next whole run measured Q 10.000 and k 0.6965 for every winding.
