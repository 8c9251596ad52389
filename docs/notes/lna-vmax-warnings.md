# LNA: rppd vmax warnings at the fast corner (review C10)

**What was seen.** At the fast corner the kit's rppd model printed "WARNING: V(i1,c) voltage is
greater than specified by vmax" (and V(i2,c)) for LNA resistors: in the first cut RG2 and RS2
(lna_ac) and five resistors in the lna bench; in scratch runs of the new cells RS1, RD1, RL,
RMS, RMN and RG of lna_cs1; in sign-off runs of the new cells RL2 and, in other runs and at
other corners, the mixer's RL1, RL2, RLO1, RLO2, RGF, RQ2 and the bench's IF load. They appear
at the start of each analysis, before the operating point converges.

**Cause.** The rppd model (r3_cmc) warns when a terminal is more than vmax from its body. The
kit's model card sets no vmax, so it is the model's default, 9.9e9 V: no node of the circuit
comes near it. The voltages come from the first iterates of ngspice's direct Newton solve of
the operating point, which start from all nodes at 0 V and overshoot before the solve falls
back to gmin stepping; which resistors they reach depends on the corner and the circuit around
them, not on an LNA node. The solution itself has every resistor within the supply.

**Check.** The lna bench's run at fast (copied from its sign-off run folder) printed 48 such
lines; with `.option noopiter` added (no direct Newton solve: gmin stepping at once) it printed
none, and every figure was the same to five digits (ota_mv differed by 3e-5 mV).

**Decision.** Nothing in the circuit to change; the sign-off options are not changed for it.
The warning is named in a comment of spice/lna.spice.
