# ref_cgm: the plain beta multiplier moved its current with the supply

**What failed.** The plan's reference (Kahsep architecture, "How it works": a beta multiplier
with a PMOS diode on the degenerated branch, long-L PMOS mirrors) could not hold its outputs
within +-2% over vdd 0.9 to 1.3 V at a fixed corner. In that circuit the loop NMOS M2 has its
drain at vdd - Vsg(PMOS diode), so its Vds moves by the whole 0.4 V supply range, while the
PMOS that feeds M1 sits at Vsd = vdd - Vgs(M1) and the PMOS diode at Vsd = Vsg.

**Cause.** Two short-channel effects, each alone larger than the budget:
- DIBL of the 0.13 um loop NMOS: Vgs at 50 uA falls by 45 mV/V of Vds (tt). With M1 fixed at
  12.5 uA/um (design review R8) the loop works in moderate inversion with I*R of only 0.08 to
  0.12 V, and the reference current moved by 2.8% for each 10 mV on M2's drain (K = 4 units,
  p = 1.5, tt). A 0.4 V swing is about 100%; even a cascode with gm*ro of 20 to 50 leaves 2
  to 6%.
- Channel-length modulation of the PMOS: the two mirror PMOS at unequal Vsd changed their
  ratio by 1.4 to 2.2% over the supply range (L = 2 to 4 um), which the loop multiplies by
  about 1.7 to 3.
A cascode or regulated cascode on M2 does not fit at slow (ss, 0.9 V, -40 C): the stack
R1 + M2 + cascode + PMOS diode needs about 1.0 V.

**Fix.** M4, the PMOS of M2's branch, is no longer a diode. A five-transistor OTA (M9-M13,
NMOS input, 1.7 uA at tt) drives the PMOS gates g so that M2's drain e equals M1's drain a. Then
M2's Vds (a - I*R1), the Vsd of M3 and M4 (both vdd - a) and that of every output (vdd -
Vgs of a unit replica, which equals a) are the same at every supply, and the OTA's own
offset is fixed by symmetry (its drains move together with vdd). The outputs moved from
49.81 to 50.05 uA over 0.9 to 1.3 V at tt (-0.41%, +0.07% about 1.2 V), 38.98 to 39.13 uA at
slow and 62.84 to 63.16 uA at fast.

**Runs.** The failure was shown by scratch ngspice runs outside the project: the core with an
ideal current mirror and M2's drain held by a source (dI/dVd2 at fixed R1), and a PMOS mirror
swept in Vsd at tt, ss -40 C and ff 105 C. The fix was run with the reference bench at tt
with `--at vdd=0.9,1.0,1.1,1.2,1.3`, and at the slow and fast processes with both supply ends
in a scratch copy of the same netlist.
