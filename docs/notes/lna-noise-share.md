# LNA: stage 1's share of the noise (review R2)

**What failed.** The first tuned cut (12 dB from Vs/2 to d1, a 1.2:1.2 nH balun with 130 ohm
across the secondary, RS2 30 ohm) gave an LNA noise figure of 4.9 dB at tt with stage 1 only 28%
of the excess output noise; the balun's loss made 37%, stage 2 22%.

**Cause.** Noise behind d1 divides by the square of stage 1's gain, and that gain was low (note
"LNA: the input network sized on the operating point's gate capacitance"). The balun's loss,
referred to d1, is R_sec / g2^2 with g2 the gain from d1 to gp-gn; at a fixed loaded Q of the
secondary this equals 1 / (Gm2^2 k^2 Q w0 Lp): it does not depend on the turns ratio, only on
the primary's inductance.

**Fix.** Stage 1 at 18.5 dB to d1 (device capacitance only, 97 ohm at d1); a step-down balun
with a 3.5 nH primary and a 0.24 nH secondary (ratio 0.26), whose ratio sets about -1.9 dB from
d1 to gp-gn so that the LNA gives about 16.7 dB; RS2 17.5 ohm (the effective overdrive of stage
2, 2 Id / Gm2, stays at 0.21 V at slow).

**Result** (lna bench, ref_cgm and the mixer level, signoff sim): NF 1.79 / 1.53 / 2.15 dB and
stage-1 share 0.824 / 0.813 / 0.812 at tt / slow / fast, stage 1 counted as every device of
lna_cs1 with Lg, Ls and Ld1. Without its load (RD1, CD1, Ld1) the share is 0.66 / 0.64 / 0.65:
what is left behind d1 is mostly stage 2 (M2, RS2 and its cascode, about 13% of the excess) and
stage 1's own load (17%). An intermediate cut with a 3 nH primary and RS2 at 19 ohm gave 0.808 /
0.795 / 0.795, short at slow and fast. A 4 nH primary would add about 0.01 more but brings the
output closer to lossless at high frequency (mu nearer 1); it was not taken.

**After the redesign for review C1, C3 and C10.** The lower loaded Q of the balun secondary
(2.0, for the cap corner) raises the noise of its loss referred to d1, and the new rows ask the
share at ff, 0.9 V, 105 C too (0.794 in the first cut). Two changes hold it: the primary is
6 nH (3.5 nH before; 0.803 against 0.799 at ff, 0.9 V, 105 C with a 5 nH primary, scratch), and
R(d1) is 95 ohm with stage 1 at 18.5 dB. Result (lna bench, ref_cgm and the mixer level,
signoff sim): NF 1.94 / 1.67 / 2.29 dB and stage-1 share 0.824 / 0.815 / 0.820 at tt / slow /
fast; at ff, 0.9 V, 105 C 2.35 dB and 0.805 (row lna_stage1_share_low_supply). At ss, 0.9 V,
105 C, which no row names, the share is 0.796 (scratch): there stage 1's gain is lowest, as the
cascode's load on d1 grows at 0.9 V (note "LNA: the gain over the box"). Behind d1, stage 2 makes
14 to 16% of the excess noise (M2 7%, RS2 6%, the cascode MC2 2 to 3%) and the balun 3.5 to 4%.
