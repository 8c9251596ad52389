# Mixer: the gm pair at half the unit's density (mixer_vdsat_margin, attempt 3 of 3)

**What is missed.** After attempt 1 (note "Mixer: the gm replica stack's top") the row
mixer_vdsat_margin (50 mV) is missed at slow: MGR 28.6 mV, MGS 32.0 mV (schematic core). cs =
vb_gm - Vgs(pair) is 0.127 V at slow and vb_gm is held at 0.739 V (attempt 2: raising it takes
the local mirror's output MPO out of saturation and passes the row mixer_bias_headroom).

**Change** (scratch only, not kept). The design review's other lever: the gm pair at a lower
density than the RF unit, so that its Vgs falls and cs rises at the same vb_gm. MG1 and MG2
200 um each (40 fingers of 5 um; 100 um before), so 6.25 uA/um for the same 1.25 mA a side;
the replica's pair units MCG five instead of three (20 um at 100 uA, near the pair's density,
for cr to follow cs). RGS 15.7 um as in attempt 1.

**Run.** Scratch operating points of the mixer bench's circuit at tt, slow and fast, and the
mixer bench at tt with the LO at 0 dBm alone (`--at lo_sweep=0`), schematic core, `signoff sim`
of a scratch configuration, 2026-12-24:

| | cs at slow | MGS slow | MGR slow | MGR tt / fast | gm / Iu (tt) | mixer gain, tt | T2's network gain at 3.5 GHz, its peak |
|---|---|---|---|---|---|---|---|
| pair 100 um, MCG x 3 | 0.127 V | 32.0 mV | 28.6 mV | 61.6 / 98.9 mV | 51.8 | 3.533 dB | 2.026 dB, 3.80 GHz |
| pair 200 um, MCG x 5 | 0.165 V | 70.3 mV | 52.8 mV | 89.5 / 130.8 mV | 52.6 | 5.259 dB | 4.020 dB, 3.56 GHz |

**Result.** The margins meet the row at the three corners (52.8 mV at slow, MPO still 51 mV),
but the mixer is no longer the mixer that its other rows hold: at half the density the pair's
gm per current rises, T2's network gain at its peak by 1.5 dB (2.53 -> 4.04 dB; the schematic's
T2 peaks at 3.80 GHz without the drawn wiring, the wider pair's drains pull it to 3.56 GHz), and
the mixer's gain at tt comes to 5.26 dB against its 2 to 4 dB budget (row mixer_gain_top, 4.0 dB;
the drawn core is at 3.57 dB). Landing it asks for a new T2 tuning (CP, with twice the pair's
drain capacitance), a new balun tuning (CS in spice/lna.spice, with twice the pair's gate
capacitance on gp-gn), IF loads RL about 1.5 dB lower, a new pair row in the layout (10 um
fingers), and the gm tracking of design review R8 rechecked, since the pair is no longer a unit
of the reference's device; then every whole-circuit row again. Not kept in this branch; it is
the lever left for the slow corner.
