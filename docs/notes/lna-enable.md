# LNA: branches left on with en low (review C6)

**What failed.** In the first cut en switched off only the reference: the cascode clamps of both
stages (RA, MK1, MK2 and RA2, MK3, MK4, fed from vdd) drew 10.6 uA each at tt, and M1 leaked at
fast; the whole circuit drew 21.6 uA at tt and 69.7 uA at fast with en low.

**Fix.** The clamps are gone: each cascode gate comes from a mirror of the unit current (MN,
MNC, MPD, MPO into MK and RK), which carries nothing when the reference outputs are off. Both
cells take en: an inverter (MIP, MIN) drives MOB, which holds the replica gate, and so the main
device and MN, at vss, and MOC, which holds the cascode gate at vss, so that the main device and
its cascode are two stacked off devices.

**Result** (scratch operating point of the LNA with ref_cgm and the mixer level, en at 0 V, the
LNA on a supply of its own): the LNA draws 7.3 nA at tt, 0.28 nA at slow, 0.79 uA at fast
(1.3 V, 105 C: the stacked M1 and MC leak 0.49 uA, M2 and MC2 0.24 uA) and 0.75 uA at ff,
0.9 V, 105 C. The whole circuit's current with en low is measured by the whole-circuit
power-down bench, not here.
