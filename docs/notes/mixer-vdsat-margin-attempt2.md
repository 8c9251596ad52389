# Mixer: vb_gm raised for the sinks at slow (mixer_vdsat_margin, attempt 2 of 3)

**What is missed.** After attempt 1 (note "Mixer: the gm replica stack's top") the row
mixer_vdsat_margin (50 mV) is missed at slow only: MGR 28.6 mV, MGS 32.0 mV (schematic core,
scratch operating points). cs = vb_gm - Vgs(pair) is 0.127 V there, and 50 mV over the sinks'
Vdsat (0.095 V) needs about 0.145 V.

**Change** (scratch only, not kept). The level vbg raised by RGS, 15.7 -> 18.4 um (4.1 -> 4.8 k),
so that vb_gm and with it cs rise about 20 mV at slow; the design review's first lever
("vb_gm's headroom, with the reference outputs' compliance checked").

**Run.** The same scratch operating points as attempt 1 (mixer bench's circuit, schematic core,
`signoff sim` of a scratch configuration, 2026-12-24):

| Corner | vb_gm | cs | MGS margin | MGR margin | MPO Vds - Vdsat | ib_gm | ib_quad |
|---|---|---|---|---|---|---|---|
| tt | 0.7698 V | 0.229 V | 107.3 mV | 88.3 mV | 285 mV | 0.413 V | 0.433 V |
| slow | 0.7611 V | 0.147 V | 51.9 mV | 47.7 mV | 28.3 mV | 0.380 V | 0.454 V |
| fast | 0.7798 V | 0.313 V | 159.8 mV | 133.2 mV | 333 mV | 0.462 V | 0.417 V |

**Result.** The sinks come to 51.9 mV (MGS) and 47.7 mV (MGR) at slow, and MGR would need about
3 mV more of vb_gm; but vb_gm is 0.761 to 0.780 V at the three corners, over the row
mixer_bias_headroom (0.75 V) at every one, and what that row guards gives way: MPO, the local
mirror's output that sets vbg from vdd, has 0.139 V across it at slow, 28.3 mV over its Vdsat
(51 mV before), so it leaves the saturation that the architecture asks of every current-setting
device (Kahsep architecture, How it works: headroom). The reference outputs themselves are not
what limits here: the nodes they feed (ib_gm 0.38 V, ib_quad 0.45 V at slow) stay inside their
0.41 to 0.71 V band but for ib_gm's 0.38 V, which attempt 1 left there too. At 0.9 V the stack
vdd - Vdsat(MPO) - 50 mV over vbg, and Vgs(pair) + Vdsat(sink) + 50 mV under it, do not fit at
ss, -40 C: about 0.90 - 0.11 - 0.05 = 0.74 V against 0.612 + 0.095 + 0.05 = 0.757 V (Vgs of the pair with its body effect at cs 0.13 V). Not kept.
