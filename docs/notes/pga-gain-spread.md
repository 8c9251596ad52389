# PGA: the gain over the box is not within 0.3 dB of tt

**Goals.** pga_above_tt_cK_db and pga_below_tt_cK_db (K = 0..7): every code within 0.3 dB of its
tt value over the corners, the box (temperature -40 and 105 C, vdd 0.9 and 1.3 V, dvdd 1.08 and
1.32 V) and the 8-sample mismatch run (design review E4).

**Figures** (pga bench on the schematic, signoff sim of 2026-12-24: the three corners, all 24
box points and the eight samples). Below tt: 2.58 dB (code 7) to 2.82 dB (codes 1 to 3), lowest
at slow, 105 C, 0.9 V (code 7 19.08 dB against 21.66 dB at tt). Above tt: 0.63 to 0.68 dB, from
mismatch sample 3 (code 7 22.34 dB). Over the corners alone code 7 spans 19.89 (slow) to 21.66 dB
(tt). dvdd moves nothing (each box point's two dvdd values give the same gains to 0.01 dB), and
the steps hold: 2.87 to 3.16 dB at every point and sample (rows met).

**Cause.**
- *Supply.* Code 7 is 0.9 to 2.5 dB lower at 0.9 V than at 1.3 V (-40 C: tt 1.29, slow 1.72,
  fast 0.90 dB; 105 C: tt 2.13, slow 2.50, fast 1.82 dB). The pairs' Vds follows vdd through the
  cascode gate vcg (0.20 V at slow, 0.9 V), and the RF unit's gm at a fixed current falls as its
  Vds nears saturation; the tail current does not move (tail_err_pct within the post's band).
- *Temperature at 0.9 V.* At 105 C the pairs' Vdsat is highest and the same Vds leaves less.
- *Mismatch.* 21.45 to 22.34 dB at code 7 at tt: each stage's gain holds only as well as its
  pair units match the reference's gm device and its tail matches the replica TR.

**Tried.** The tail bias at the pairs' own source voltage (note "PGA: the tail bias") and the
cascode gate under vdd (note "PGA: the pairs' rds and the cascode gate"): together they took the
prototype's code-7 spread over seven box points from 3.3 dB to about 1.7 dB.

**Left.** A cascode gate that does not follow vdd needs about 0.85 V at slow, 0.9 V, which no
current source from vdd reaches there; a gain loop (a replica stage whose DC gain is compared with
a resistor ratio, steering the tails' current) was not tried. Mismatch: larger pair and tail
units (capacitance, bandwidth).
