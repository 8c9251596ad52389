# PGA: switched degeneration does not hold its ratio at 0.9 V

**What was planned.** The architecture's table gives the IF PGA thermometer-switched source
degeneration: resistors between the sources of a pair, each source on its own tail, shorted
code by code by NMOS switches near vss (design review E2).

**Cause.** At 0.9 V the tails sit at 0.1 to 0.2 V (the pair's gate cannot be much over 0.8 V
at slow, ss, 0.9 V, -40 C, with a unit's Vgs of 0.63 V). There a tail unit (8u/0.5u at the unit
current Iu) has an output resistance of only 20 to 25 kohm, and 24 to 38 kohm at L 1 to 2 um
(operating points at Vds 0.2 V, tt 27 C, slow -40 C and fast 105 C, scratch runs on the kit).
A first stage of 12 units a side then has about 2 to 3 kohm of tail on each source, in
parallel with the degeneration it is meant to leave alone, while 21 dB of range in one stage
needs about 3 kohm of degeneration at code 0 (computed from the stage's gain, RL over 1/gm plus
half the degeneration); the tails' resistance moves by a fifth to a quarter between the corners,
and with it every low code. A cascoded tail does not fit at slow, 0.9 V.

**Fix.** The gain is switched where no DC flows: the 2 kohm input load (E4) is a tapped rppd
ladder, 1 kohm a side from the AC-coupled input to vss, one tap a code, 3 dB apart; the tap
switches have their sources and drains at 0 V (E2). The amplifier behind it is fixed, on
common tails, whose resistance reaches only its common mode. The steps are then ratios of one
ladder's rppd segments, all 2.0 um long: 2.994 to 3.001 dB at tt (pga bench, schematic).

What this note claims is the tails' resistance, measured; the switched-degeneration PGA itself
was not simulated.
