# Kahsep design plan: shared decisions between the blocks

This page fixes what the four leaf cells agree on, so that each can be designed on its own. The
requirements are the specification's; the block split, ports and budgets are the architecture's
(*Kahsep architecture*, sections "Blocks, files and ports" and "Budgets"). Figures here are
design targets, not results; results are in README.md with the run that made them.

## The RF unit device and the bias currents

- **RF unit**: `sg13_lv_nmos`, one finger, W = 4 um, L = 0.13 um. Every device whose gm sets a
  gain (M1, M2, the gm pair) and the reference's gm NMOS are whole numbers of this unit, in
  fingers (ng) or repeated instances, never m= on a subcircuit of our own.
- **Unit current**: 50 uA per unit-device replica at tt. This fixes the current density of
  every gm device at 12.5 uA/um (Vgs about 0.54 V at tt, about 0.63 V at ss, -40 C; fT about
  21 GHz at tt with the overlap capacitance, 4.8 fF a unit, from Y-parameters), so each stage's
  gm is its number of units times the reference unit's gm.
- **Reference outputs**: `ref_cgm` sources its current out of each of `ib_lna1`, `ib_lna2`,
  `ib_gm` and `ib_quad` (PMOS mirror drains, long L) into the block's replica. A constant-gm
  reference fixes gm*R, not the current: 50.0 uA at tt, 39.0 uA at slow and 63.2 uA at fast
  (the reference bench). `iref_ua` is the current of the reference's gm NMOS; every bench that
  needs the reference fails outside +-5% of its corner's value (meas/design.tcl). The outputs
  hold +-2% of their unit-diode value up to about vdd - 0.19 V at slow and vdd - 0.34 V at 1.2 to
  1.3 V, and down to about 0.41 V at slow (docs/notes/ref-output-compliance.md). Reference
  total, with its four outputs, at most 0.3 mA (286 uA at tt).

| Stage | Current (tt) | Units | Replica fed by |
|---|---|---|---|
| lna_cs1 (M1) | 5.0 mA | 100 | ib_lna1 |
| lna_cs2 (M2) | 2.5 mA | 50 | ib_lna2 |
| gm pair | 2 x 1.25 mA | 2 x 25 | ib_gm |
| quad tail sink | 2.0 mA | 40 (of the tail's own unit) | ib_quad |

## Supply independence (review finding R3)

At L = 0.13 um, drain-induced barrier lowering moves a gate-biased device's current by about
14% from Vds = 0.9 V to 1.3 V (tt; 11% at L = 0.25 um, 9% at 0.35 um): a diode replica alone
cannot hold a stage at vdd within +-5%. Each stage therefore keeps its own gain device's Vds off
vdd (a cascode with a supply-independent gate bias, a tail sink, or DC source degeneration), and
says which beside the devices. The reference's own outputs move at most +-2% over 0.9 to 1.3 V at
a fixed corner, leaving +-3% to each stage.

## Headroom at slow (ss, 0.9 V, -40 C)

Vgs of a unit at 50 uA is about 0.63 V; the PMOS mirror outputs need about 0.19 V there. Any
node a mirror output feeds must stay between about 0.41 and 0.71 V at slow. Stacks are at most
two devices plus a coil or resistor.

## Signal path targets (tt)

| Point | Target |
|---|---|
| Vs/2 to d1 | >= 15 dB; 60 to 100 ohm at d1, loaded Q <= 3.5 |
| d1 to gp-gn (differential) | about 0 dB; one peak at 3.5 +- 0.1 GHz from 2 to 6 GHz |
| gp-gn to if_p-if_n (300 MHz) | 2 to 4 dB |
| Conversion gain, Vs/2 to IF | about 18 dB |

## Bench conventions used by every block

- RF source 50 ohm, 3.5 GHz; LO legs 50 ohm each, +-0.316 V square wave about 0 V, 30 ps
  edges, 3.2 GHz, antiphase, starting at 0 V; IF load 2 kohm rppd across if_p-if_n and 200 fF
  cap_cmim from each to vss. All tones coherent on 10 ns.
- Coils and transformers only from `spice/coils.spice` (Q = 10 and k = 0.7 for whole windings).
- A bench that needs the reference runs `post = "tclsh meas/post.tcl BENCH"`, which fails the
  run on a failed or fallback operating point in the log and on an `iref_ua` outside +-5% of
  50 uA.
