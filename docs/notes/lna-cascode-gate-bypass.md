# LNA: the cascode gate bypass, again

**What failed.** With the cascode MC at 200 units (half the unit density, for headroom) and its
gate bypassed by the first cut's 5.4 pF (8 ohm at 3.5 GHz), R(d1) was 95 ohm where an ideal RF
ground on the gate gave 104 ohm at the same RD1, and the LNA gain was 1.1 dB lower.

**Cause.** As in the first cut (note "LNA: lossy cascode gate and coupling capacitor"): the
cascode's gate moves with its source through Cgs, and the loss it makes grows with the Cgs of the
cascode, which doubled.

**Fix.** CVC and CVC2 are 20 pF (2.3 ohm at 3.5 GHz): R(d1) is set by RD1 again (152.5 ohm for
95 ohm at d1).

**Runs.** Scratch lna_ac decks (tt) with the cascode gate held by an ideal source (an ideal RF
ground) and with CVC at 5.4 and 20 pF.
