# Model: the mixer block's pre-roll was too short at slow

**Seen.** In the first `make records` (2026-12-24, extracted mixer core) 5 of 27 grid points
gave no block parameters, all at the slow corner's process and passives: the mixer block's
pre-roll gain (benches/model_mixer.sp, windows 20-30, 30-40 and 40-50 ns) did not settle. At
27 C it still rose 6 to 8 mdB a window (3.146, 3.152, 3.160 dB at 0.9 V; 0.20 dB left to move
at 1.3 V); at 105 C it alternated by 5 mdB (2.858, 2.853, 2.858 dB at 1.2 V).

**Cause.** The quad tail's bias (ib_quad, the mixer core's own loop) still moves from the LO's
onset in the window at 20 ns at slow, as the frontend bench found (docs/notes/
sim-operating-point-time.md); the mixer bench reads its last three windows from 30 ns and
settled at those points (settle_db 0.0013 and 0.0015 dB at slow, 105 C, in the CI run of
1339bc4).

**Fix.** The pre-roll is 60 ns, read on 30-40, 40-50 and 50-60 ns, as the mixer bench; the
staircase follows it. The settle check itself is unchanged.
