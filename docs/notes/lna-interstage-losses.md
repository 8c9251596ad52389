# LNA: lossy cascode gate and coupling capacitor

**What failed.** In the first tuned cut, the resistance at d1 stayed at 68 ohm with RD1 at
121 ohm, and the gain from d1 to gp-gn was 2.6 dB under the hand estimate.

**Causes.** (1) The cascode gate was bypassed by 1.35 pF (34 ohm at 3.5 GHz): the cascode's
gate moved with its source through Cgs, and the cascode's output at d1 became a 630 ohm loss
in parallel with RD1 and the coil. (2) The coupling cap from d1 to M2's gate (0.94 pF) against
M2's input capacitance (about 0.33 pF with its overlap Miller part) made a divider of 0.74.

**Fixes.** Cascode gate bypass 5.4 pF (8 ohm): R at d1 rose from 98 to 111 ohm at the same RD1,
and RD1 was then raised to 193 ohm for 98 ohm and a loaded Q of 3.1 to 3.2. Coupling cap 3.0 pF:
under 0.9 dB of divider loss.

**Runs.** Scratch ngspice decks of the LNA level (tt, 27 C) with a 1 A AC current into d1.
