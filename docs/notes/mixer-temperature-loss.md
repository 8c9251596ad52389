# Mixer: gain lost over temperature (open)

**What fails.** The mixer's gain (gp-gn to IF) falls with temperature: 0.77 dB from -40 to
105 C at tt in the first cut; 1.17 dB in this cut (3.67 / 3.16 / 2.50 dB at -40 / 27 / 105 C,
mixer bench, tt, 1.2 V, lo_sweep 0). Over the whole box it spans 1.66 dB (ss, 0.9 V, 105 C) to
3.94 dB (ff, 1.3 V, -40 C): 2.3 dB against the 0.8 dB goal.

**Cause (measured on a scratch copy of this cut's first T2, at tt, -40 and 105 C, the
3.5 GHz voltages of the primary and secondary and the IF taken from the same windows).**
- The gm pair: gm x RL follows the reference's own gm x R_ref, which falls 2.5 % from -40 to
  105 C (gmr 1.792 to 1.747, the reference bench), and R_ref's heads (1.2 % of it, against
  RL's 11.9 % in 2.0 um segments) give RL / R_ref another -1.8 %: -0.42 dB on the primary.
- T2 itself: primary to secondary is flat over temperature (0.01 dB).
- The quad is a second transconductor: T2's secondary is a tuned node whose impedance is the
  coils' (no resistor sets it), and the quad's input current is its voltage times the on
  switches' gm. That gm is a unit device's at the unit current, so it falls as the pair's does,
  with nothing to cancel it: -0.5 dB from the secondary's voltage to the IF.
So the mixer's gain goes as gm^2 x RL x (a coil impedance): one gm x R product tracks, the
other does not, and the reference's own gm x R drift counts twice.

**Not fixed in this cut.** A rppd across T2's primary large enough to set the node (so that
the gain goes as (gm x R)^2) costs 5 to 7 dB of gain (scratch .ac: RD 250 to 450 ohm). What
remains: a tail current for the quad that grows with temperature faster than the reference's
(the cut already has such a current, MNB's, for vb_gm), wider switches so that the quad still
switches at -3 dBm, and the reference's own gm x R drift (ref_cgm). Listed in signoff/pending.

**Runs.** The mixer bench (lo_sweep 0) at tt -40 / 27 / 105 C and at the box's crossings; a
scratch copy of the bench with dp, dn, sp, sn saved (single-bin DFTs over 50 to 60 ns).
