# PGA: the bandwidth at code 7 is under 600 MHz at slow

**Row.** pga_bw_c7: the -1 dB bandwidth at code 7 (the upper frequency where the gain is 1 dB
under its 300 MHz value) at least 600 MHz at slow.

**Figure.** 545 MHz at slow (ss, 0.9 V, -40 C, rppd and cmim wcs); 598 MHz at tt and 659 MHz at
fast; 543 to 547 MHz over slow's box points (pga bench on the schematic, signoff sim of
2026-12-24). Codes 0 to 6 are lower still (462 to 509 MHz at slow: the tap's resistance and
the tap switches in series drive the input coupling), which no row asks.

**Cause.** Three poles of the same order: stage 3's output into the next stage's 200 fF and
1 kohm a side (0.36 dB from 300 to 600 MHz at tt), stage 2's load with stage 3's gates and the
cascode's drain (0.18 dB), and each cascode's source node (0.09 to 0.17 dB a stage); each stage
gives 10 dB or less at 0.9 V, so the gain needs three (scratch .ac of the netlist, node by node).

**Tried.** Stage 2 at 7 units with 770 ohm loads in place of 5 with 1080 ohm: 551 MHz at slow for
0.2 mA more (scratch runs); stage 3 at 8 units with 620 ohm: 532 MHz (stage 3's larger gates
lower stage 2's pole); the cascodes at twice a unit's width in place of four times took the
loss from 300 to 600 MHz at slow from 1.62 to 1.11 dB (SPICE prototype, scratch runs), part of
the 545 MHz now.

**Left.** More current in stages 2 and 3 (the current is already over its budget: note "PGA:
the supply current"), or a stage less, which needs more than 10 dB from a stage at 0.9 V.
