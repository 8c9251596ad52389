# Layout: the bias level vb_gm fell 33 mV with the drawn fingers

**Seen.** With the fingers drawn as layout-mixer-core.md lists them, vb_gm (the pair's gate
level and the balun's centre tap) fell from 0.739 to 0.706 V at tt in the mixer bench, and
every sink's Vds with it: the gm replicas MGR0/MGR1 came to 15 mV over Vdsat at tt, 1 mV at slow
and -11 mV at fast (the row mixer_vdsat_margin, 50 mV), and the pair's current rose to 53.0
times the reference unit's (design 50). The schematic with the same fingers (ng) gave the same
0.706 V, so the cause is the devices' geometry, not the wiring (scratch runs of the mixer bench
at tt, extracted and `--schematic`, LO off in the operating point).

**Cause.** vb_gm = vbg = Vgs(MVB0, MVB1) + I(MPO) * RGS, and I(MPO) mirrors MNB's current,
(V(gt) - Vgs(MNB)) / RS with about 40 mV across RS: MNB (now 12.5 um fingers) against the tail
line gt set by MT's units (now 24 um fingers) moved Vgs(MNB) against V(gt) by a few millivolts,
which took 16% off MNB's current (rg 0.176 -> 0.146 V).

**Fix.** RGS 12.8 -> 15.5 um (3.4 -> 4.1 kohm): vb_gm 0.739 V at tt and at slow (row
mixer_bias_headroom: at most 0.75 V), the sinks' margins back to 78 mV (MGS) and 108 mV (MT) at
tt, the replicas' to 37 mV at tt and 23 mV at slow. The mixer_vdsat_margin row stays pending
(its analysis in mixer-sink-headroom.md holds: the replicas now set the least margin).
