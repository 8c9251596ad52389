# Mixer: the gm sink under the 0.75 V limit

**What failed.** The first cut's gm sink MGS (57 units of 16 um / 1 um) sat 41 to 87 mV under
its Vdsat at every corner (design review C4): Vds 0.085 V against Vdsat 0.126 V at slow. Its
gate came from the quad's tail replica MTR, held at another Vds (0.23 V), so the gm pair's
current moved -6.8 / +5.0% against the reference over the corners and followed cs.

**Cause.** Two, one of them hard.
- The replica: a diode-type replica with a resistor level shift sits where its resistor puts it,
  not where the sink is; a long device of this kit still moves 0.7 to 1 % of its current per
  10 mV of Vds (drain-induced barrier lowering of the halo implant), so 0.12 V apart is 10 %.
- The headroom: cs = vb_gm - Vgs(pair). At slow (ss, 0.9 V, -40 C) the pair's unit carries
  39 uA at Vgs 0.617 V with cs at 0.13 V (body effect included), so vb_gm <= 0.75 V leaves
  cs <= 0.133 V. The PSP model's Vdsat (its vdss) does not fall below about 4.2 kT/q in weak
  inversion: 0.085 V at -40 C, 0.109 V at 27 C, 0.136 V at 105 C, whatever the width (a sink of
  any size at 0.1 uA/um: 0.087 V at slow). Its vdss is a sound estimate: the current is within
  2 % of its saturated value there, and the output conductance reaches its barrier-lowering
  floor about 50 mV above it. So 50 mV over Vdsat needs cs >= 0.135 to 0.145 V at slow: with
  vb_gm <= 0.75 V it is out of reach by 5 to 15 mV, at ss and 0.9 V at every temperature.
  Raising vb_gm past 0.75 V at slow (a row, and the reference outputs' compliance), a gm pair
  at a lower density than the unit (decision 1), or a sink without the body effect (no
  isolated p-well in this flow) would each be needed.

**Fix (what this cut does).**
- Sink units of W 100 um / L 1 um at the unit current (0.5 uA/um): Vdsat near the floor.
  MGS is 51 units (5100 um of gate); the quad's tail MT uses quad-line units (24 um / 1 um, four
  times the density), 42 of them.
- Each sink's replica at its own Vds: the gm replica MGR (2 units, fed by ib_gm = 2 Iu) sits
  under three pair units MCG whose gate is vb_gm, so its drain follows cs at every corner and
  supply (within 20 mV; three units, not two, to make up for the pair's lower Vgs at its higher
  Vds). The stack's top is lifted above the line by R1 and a small diode DG, so that MCG stays
  saturated at 105 C, where the line is only 0.17 V. The quad's replica MTQ (2 units, ib_quad =
  2 Iu) sits likewise under MQC, a quad switch at its LO-off density. ("Mixer: bias lines and
  replica stacks".)
- vb_gm and the quad gates' DC come from a local mirror (MPD, MPO) of a current that grows with
  temperature more than the reference's (MNB across RS, on the quad line at four times its
  density: about n kT/q ln 4 over RS), into two RF-type diodes and RGS: 0.745 V at slow, so that
  cs rises with temperature as Vdsat does.

| Point (the mixer bench on this cut) | vb_gm | least Vds - Vdsat | gm current / reference current (design 50) |
|---|---|---|---|
| tt, 1.2 V, 27 C | 0.735 V | 72.5 mV | 50.01 |
| tt, 0.9 V, 27 C | 0.718 V | 48.5 mV | 49.26 |
| tt, 1.2 V, -40 / 105 C | 0.732 / 0.746 V | 66.6 / 80.2 mV | 49.61 / 50.37 |
| slow (ss, 0.9 V, -40 C) | 0.745 V | 36.1 mV (MGS) | 48.74 |
| ss, 0.9 V, 105 C | 0.748 V | 39.9 mV (MGS) | 49.44 |
| ss, 1.3 V, -40 C | 0.764 V | 64.9 mV | 49.68 |
| fast (ff, 1.3 V, 105 C) | 0.718 V | 88.9 mV | 50.63 |
| ff, 0.9 V, 105 C | 0.695 V | 66.2 mV | 49.74 |
| ff, 1.3 V, -40 C | 0.698 V | 75.5 mV | 49.92 |

The first cut's -6.8 / +5.0 % became -2.5 / +1.3 % over these points (the rest is the pair's own
barrier lowering, which the replica does not see, mostly with vdd). Over the eight-sample
mismatch run at tt the ratio is 49.34 to 50.49 (0.8 % one sigma), the quad's 0.9 %. The margin row stands at 50 mV and
is missed at ss and 0.9 V (36 to 40 mV) and just at tt, 0.9 V (48.5 mV); it is in
signoff/pending with this reason.

**Runs.** Scratch operating-point decks (mixer_core netlist with ref_cgm, ib_gm and ib_quad at
2 Iu) at tt, ss and ff, -40 / 27 / 105 C, 0.9 / 1.2 / 1.3 V; device sweeps of vdss against
density, length and temperature; the mixer bench (`signoff sim ... mixer --corner tt|slow|fast`).
