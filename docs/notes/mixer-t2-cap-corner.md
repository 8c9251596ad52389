# Mixer: T2's tuning against the cap corner

**What failed.** With T2 at 5 nH : 2 nH and 0.3 pF of cap_cmim across each winding, the
cap_cmim corner moved the network's single peak from 3.53 GHz (tt) to 3.36 GHz (slow, wcs) and
3.73 GHz (fast, bcs): the secondary's gain at 3.5 GHz stood 0.29 dB and 0.47 dB under its own
peak (design review R4, C3: at most 0.3 dB a tuned node).

**Cause.** Most of each node's tuning capacitance was cap_cmim, which moves +-10 % at the
corners (+-5 % in frequency), and the loaded Q of the coupled network was about 3.5.

**Fix.** Primary 9 nH, secondary 3 nH, with 0.18 pF (CP) and 0.054 pF (CS): most of the
tuning is now the devices' and wires' own capacitance, which the cap corner does not move. The
peak is 3.53 GHz at tt; the cost at 3.5 GHz is 0.005 dB (tt), 0.21 dB (slow), 0.28 dB (fast).
The larger primary also gives 1.2 dB more on the secondary, so the IF loads went from 155 to
125 ohm for the same gain. The bench now prints the figure from its own run (t2_cost_db, an
.ac of v(sp,sn) / v(gp,gn) with the quad at its LO-off bias) and it is a row at every corner.

**Runs.** A scratch .ac grid (primary 5, 7, 9 nH; secondary 2, 3 nH; CP, CS from 4 to 14 um
squares) at tt, then the best candidates at slow and fast; the mixer bench at tt, slow, fast.
