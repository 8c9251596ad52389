# LNA: M2 overdrive at slow, three attempts (a standing miss)

**What is unmet.** The architecture asks stage 2 for at least 0.2 V of overdrive at slow
(row lna_stage2_overdrive). M2 is 50 RF units at 2.5 mA, the density of every gm device
(12.5 uA/um, review R8); there its Vgs - Vth is 0.117 V at tt and 0.120 V at slow (lna_ac,
vov2_v, signoff sim), whatever the stage around it: the density is fixed and the device is in
moderate inversion.

**Why it is out of reach with this reference.** Vgs - Vth = 0.2 V at slow needs about three to
four times the unit's density, so the replica of stage 2, at that density, sits at about
0.73 V plus its source lift at slow, 0.9 V: over the 0.71 V a reference output can drive there
(note "ref_cgm: the outputs lose current when the replica sits near vdd"). A denser replica of
6 narrow units also misses the 2% mismatch goal of review C1 unless RS2 grows, which lifts the
replica node further. A longer device barely moves the overdrive. The three attempts:
"M2's overdrive, attempt 1: narrower units" (0.192 V; output starved, mismatch 2.27%),
"attempt 2: four times the density and heavier degeneration" (0.206 V, but M2 at 1.05 mA,
headroom -37 mV, gain 9.2 dB at slow) and "attempt 3: a longer gain device" (0.129 V).

**What stands in.** The linear range of a degenerated stage is set by 2 Id / Gm2 = 2 Id (1/gm +
RS2), the overdrive of a square-law stage with the same current and transconductance: with RS2
at 22 ohm it is 0.269 V at tt and 0.224 V at slow (vov2_eff_v). Compression is a whole-circuit
row (input_p1db, tt and slow).

**Earlier measurement** (first cut, scratch transients of the LNA level with ideal bias sources
at each corner's reference current): stage 1 stays linear and stage 2's current sets the LNA's
compression; at slow and -24 dBm the signal current's peak exceeds M2's current and the stage
clips on one side. With the earlier 1.5 nH balun, RS2 at 40 ohm against 7 ohm gave -24.3
against -23.6 dBm at slow, no better, and cost 5 dB of gain.
