# Mixer: conversion gain 6.5 dB against a 2 to 4 dB budget

**What failed.** The first mixer_core, with 245 ohm rppd IF loads (RL1, RL2), gave 6.5 dB from
the differential gp-gn at 3.5 GHz to the differential IF at 300 MHz, LO 0 dBm, tt, 1.2 V, 27 C,
against the 2 to 4 dB of the mixer's budget (Kahsep architecture, "Budgets"). Too much mixer gain
spends the input compression budget of the front end.

**Cause.** T2 transfers the gm pair's signal current to the quad almost whole (about 7.8 mS from
gp-gn to the quad's differential current against gm/2 = 7.4 mS: the 5 nH : 2 nH step-down makes
up the coils' loss), so the gain is (2/pi) * 7.8 mS * (2 RL || 2 kohm); with 245 ohm that is
about 2.2, 6.8 dB, less a little switching loss.

**Fix.** RL1, RL2 at 142 ohm (rppd 8 um x 4.11 um): 2 RL || 2 kohm = 248 ohm, 4.0 dB lower;
142 rather than 135 ohm keeps the slow corner (ref_cgm at 39 uA, T2's peak moved to 3.34 GHz by
the cap_cmim corner) above 2 dB. The IR drop falls to 0.15 V, which also widens the IF
common-mode margin at 0.9 V.

**Run.** Scratch transient in /tmp (mixer_core netlist, T2 from spice/coils.spice, ideal 50 uA
bias sources, LO 0 dBm, single-bin DFT over 50-60 ns by ngspice measures): 6.49 dB with 245 ohm;
with the final core, benches/mixer.sp with ref_cgm: mix_cg_db = 3.26 (tt), 2.31 (slow), 3.06
(fast); with 135 ohm, 2.88 (tt) and 1.93 (slow).
