# PGA: the tail bias

**What failed.** The first bias of the PGA's tails: ib (ref_cgm's ib_gm, 2 Iu) into a wide-swing
diode (two tail units under a cascode, a resistor setting the diode's Vds to about 0.2 V), and
the pairs' gate level vb from its own branch, a PMOS mirror output into a pair unit over an
rppd. The tails' Vds is the pairs' common source, vb less a unit's Vgs; the diode's Vds was
fixed by its resistor. At 0.9 V the PMOS feeding vb is near triode, so vb, and the tails' Vds
with it, moved with vdd while the diode's did not.

**Figures** (scratch runs of a SPICE prototype of the three-stage PGA with the kit's devices
and ref_cgm's netlist, code 7): at fast (ff, 105 C) the first pair's unit carried
62.3 uA at 0.9 V and 67.6 uA at 1.3 V (+8.5%; the reference unit 63.8 and 64.0 uA), and the
code-7 gain went from 16.0 to 17.5 dB between the two supplies.

**Fix.** A replica at the pairs' own source voltage: ib flows through MR (two pair units under
vb) into TR (two tail units whose gate is ib). ib settles where TR carries 2 Iu with its drain
at vb less a unit's Vgs at Iu, which is where every pair's common source sits; every tail unit
then carries Iu at TR's Vds at any vb, supply and corner. In the same prototype the fast
corner's code-7 gain moved 16.53 to 17.29 dB from 0.9 to 1.3 V. In the pga bench on the
schematic one unit of the first pair carried -4.1 to +6.5% of the reference unit's current at
the three corner points and the box, and -7.7 to +6.4% over the eight mismatch samples (its own
mismatch). The bench's tail_err_pct, which the post holds to 10%, is now the first stage's tail
T1 against 24 reference units: +3.3% at tt, +6.5% at fast (105 C, 1.3 V), +2.2 to +5.2% over the
eight samples (signoff sim, 2026-12-24).
