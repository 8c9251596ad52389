# PGA: the pairs' rds and the cascode gate

**What failed.** Without cascodes, each resistor-loaded pair's gain was gm times RL in parallel
with the 0.13 um unit's rds, whose gm/gds is 7 to 20 over the box (lowest at 105 C and 0.9 V,
where the pair's Vds falls to 0.2 to 0.3 V). In a SPICE prototype of the three stages (scratch
runs, code 7, the tail bias of "PGA: the tail bias") the gain spread from 16.5 to 18.9 dB over
seven points of the box.

With cascodes whose gate is vdd, the pair's Vds is vdd less the cascode's Vgs less the common
source, and the cascode's own Vds is its Vgs less the load's drop: at fast (ff, 105 C) the drop
is largest (Iu*R is 13% over tt) and Vgs smallest, and the cascodes were left 0.07 V (code 7 at
20.5 dB at 0.9 V against 22.9 dB at tt, same prototype).

**Fix.** The cascode gate vcg = vdd - Iu*RCG (700 ohm from vdd into a tail unit): 59 mV under
vdd at tt, 66 mV at fast. On the schematic the first stage's cascode has 0.21 V at fast, 0.9 V
and its pair 0.20 V at slow, 0.9 V (operating points, scratch runs of the netlist).

**What is left.** The pair's Vds still follows vdd (vcg does), and the unit's gm at a fixed
current moves with its Vds near the edge of saturation: each stage was about 0.4 dB lower at
0.9 V than at 1.3 V (slow, -40 C; prototype runs). A cascode gate that does not follow vdd needs a bias near
0.85 V at slow, 0.9 V, which no current source from vdd reaches there. See "PGA: the gain over
the box".
