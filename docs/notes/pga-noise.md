# PGA: the noise at code 7 is over 2.5 nV/rtHz

**Row.** pga_noise: the input-referred noise density at 300 MHz at code 7 at most 2.5 nV/rtHz
(the output noise over the in-to-out gain, the source's resistance noiseless).

**Figure.** 3.03 nV/rtHz at tt, 2.90 at slow, 3.42 at fast; 2.63 (fast, -40 C, 1.3 V) to 3.86
(slow, 105 C, 0.9 V) over the box (pga bench on the schematic, signoff sim of 2026-12-24).

**Cause.** The first pair (12 units a side, gm 7.4 mS at tt) gives about 2 nV/rtHz alone, and
its 450 ohm loads about 1.1 nV/rtHz more (their noise over gm squared times RL, computed): at
0.9 V the first stage can drop only about 0.3 V across its load, so its gain, about 10 dB, does
not bury its load's noise or the second stage's. The 2 kohm input load, shunted by the front
end's 113.5 ohm a side, adds about 0.6 nV/rtHz, and the code-7 tap switch (40 um, about 20 ohm)
in series with the input a little more.

**Tried.** The code-7 tap switch at 4 um: its thermal noise was the largest single term, and the
total 3.8 nV/rtHz at tt (scratch runs of a SPICE prototype, noise by device); at 40 um the total
went to 3.0 nV/rtHz.

**Left.** A first stage of more units (noise falls as the square root of its current; the
current is already over its budget) or with more gain (headroom at 0.9 V).
