# Mixer: a cascoded tail (mixer_quad_lo_spread, attempt 3 of 3)

**What is missed.** Row mixer_quad_lo_spread (10%): 10.5% at slow on the drawn core, 11.0% on
the schematic core with this branch's start-up and R1; the LO-off current is the one that moves
(note "Mixer: a quad replica driven by the LO", attempt 1).

**Change** (scratch only, not kept). The design review's lever: a cascode MTC between the tail
node and MT, at the density of the replica's cascode MQC (640 um at L 0.13 um for 2 mA, as MQC's
32 um for 100 uA) with its gate on vbg as MQC's, so that MT's drain would sit at tq, as the
replica's does, whatever the tail does with the LO.

**Run.** Scratch operating points of the mixer bench's circuit, LO off (schematic core, `signoff
sim` of a scratch configuration, 2026-12-24):

| Corner | tail | MT's drain | MTC Vds - Vdsat | MT Vds - Vdsat | quad / Iu |
|---|---|---|---|---|---|
| slow | 0.177 V | 0.147 V | -93.9 mV | 31.4 mV | 39.8 |
| tt | 0.256 V | 0.215 V | -111.3 mV | 66.2 mV | 39.5 |
| fast | 0.335 V | 0.288 V | -136.4 mV | 96.7 mV | 39.5 |

**Result.** The cascode has 30 to 48 mV across it, in triode at every corner, and it takes that
much from MT (60 -> 31 mV over Vdsat at slow): with its gate at the quad gates' DC, the tail sits
a quad switch's Vgs under vbg and MT's drain a cascode's Vgs under it, and the two differ by only
their densities. A saturated cascode needs the tail at Vdsat(MT) + Vdsat(MTC) + 2 x 50 mV, about
0.095 + 0.12 + 0.10 = 0.32 V at slow, 0.14 V over the 0.177 V that the quad leaves with the LO
off; that would put the quad gates' DC near 0.88 V on a 0.9 V supply, where MPO (vbg's source)
has no room (51 mV over its Vdsat at 0.739 V). The mixer bench's LO sweep was not run on this
variant: the tail is not cascoded at its operating point. Not kept.
