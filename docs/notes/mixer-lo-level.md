# Mixer: gain and tail current over the LO level at every corner (review R1)

**What failed.** At fast the gain at LO -3 dBm was 0.70 dB under 0 dBm's, and R1's LO runs
(-3, 0, +3 dBm and off) were rows at tt only.

**Cause.** At ff, 105 C the on switch carries 1.3 mA at a larger overdrive, and 0.21 V of LO
on its gate (0 dBm through 0.3 pF) no longer commutates it fully at -3 dBm.

**Fix.** CLO 0.43 pF (more of the LO on the gates). The bench now runs LO -3, 0, +3 dBm and off
in one deck and prints mix_lo_spread_db and i_quad_lo_spread_pct, rows at every corner and at
(ff, 105 C, 0.9 V). Results (mixer bench): gain spread 0.31 dB tt, 0.24 dB slow, 0.46 dB fast,
0.48 dB at the crossing; tail current spread 7.5 % tt, 5.1 % fast, 5.3 % at the crossing, and
10.55 % at slow: LO off leaves the tail lowest, where MT (L 1 um) is nearest its knee.

**Open.** Slow misses 10 % by 0.55 points. A longer tail unit (L 2 um) gave 7.6 % but made the
quad line four times slower (settle_db 0.04 at slow) and cost MT 10 to 20 mV of margin; a
smaller CLO brings back the fast corner's gain spread. Listed in signoff/pending.
