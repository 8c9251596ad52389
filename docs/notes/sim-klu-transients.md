# Sign-off cost: KLU in the whole-circuit transients, a shorter compression staircase

**Failure.** A clean-clone CI run of 7a9f37d took 56 min 29 s on 8 cores and 417 CPU-minutes
(design review D2); the specification aims at 30 minutes, and on a 2-core machine the run would
pass CI's 2-hour limit. The whole-circuit transients (frontend, compression, iip3 and the model
bench's whole-circuit run) and the mixer bench are most of it.

**Cause.** Read off the frontend deck at tt with ngspice's `rusage all` (a scratch copy of the
run folder of `signoff sim signoff/kahsep.toml frontend --corner tt --samples 0 --at temp=27
--at vdd=1.2`, 2026-12-24, extracted mixer core, one thread): 90% of the run is loading the
devices (PSP's evaluation alone about 62%, `perf record` over a 6 ns piece), and the number of
loads is the number of Newton iterations. The 4 ps step limit, which the LO's 30 ps edges need,
fixes the number of time points (23 487 over 60 ns, 3 053 of them rejected). With ngspice's
default sparse solver the run took 119 398 iterations; with KLU 70 824, on the same time
points: the default solver's solutions are less exact on this matrix, and Newton needs more
iterations a point to converge.

| frontend at tt, 60 ns (one thread, 4 to 6 runs on 8 cores) | iterations | time | cg_db |
|---|---|---|---|
| default solver | 119 398 | 430 s | 20.3485 |
| KLU | 70 824 | 223 s (208 to 258 s over four runs) | 20.3485 |
| KLU, reltol 1e-3 | 68 145 | 224 s | 20.3474 |
| KLU, trtol 10 | 66 179 | 229 s | 20.3459 |
| KLU, reltol 1e-3, trtol 10 | 67 506 | 215 s | 20.3457 |
| KLU, the reference's M2 (192 unit instances) as one device of 192 fingers | - | 217 s (beside a 223 s run of the deck as it is) | - |

Looser tolerances cut time points but not iterations, and moved the gain by up to 3 mdB: not
taken. The reference's 249 transistors cost little (its nodes barely move in a transient), so
merging its unit instances, which its mismatch rows need, would save about 3%: not taken. The
mixer bench (mixer_core, T2 and the reference, no LNA) took 172 s with the default solver and
178 s with KLU at tt (`--at lo_sweep=0`, its figures equal): there the default solver needs no
extra iterations, and the deck keeps it (it also runs an .ac, which KLU would spoil).

**Fix.** `.option klu` in the three whole-circuit transient decks, which hold no .ac or .noise
(KLU spoils .noise; the lna, lna_ac, cascade_nf and mixer decks keep the default solver):
benches/frontend.sp, benches/compression.sp, benches/iip3.sp. The compression staircase runs
-36, -30, -27, -24 and -21 dBm (160 ns) in place of -36 to -15 dBm in 3 dB steps (220 ns): the
1 dB point is read between the two steps around it (-27 and -24 dBm at tt and slow), so the
steps above -21 dBm and the one at -33 dBm only cost time; -21 dBm still finds a 1 dB point up
to 3 dB above the present one, and -36 dBm shows the gain before compression.

**What it moved.** Before: the clean-clone CI run of d956b00 (2026-12-24, default solver,
220 ns staircase; the figures of docs/records/*.dat and docs/records.md, which that run made).
After: `signoff sim signoff/kahsep.toml BENCH --corner C --samples 0` on this tree, 2026-12-24,
one run a core, 2 to 6 runs at once on 8 cores. Extracted mixer core, other leaves schematic.

| figure | corner | before | after | moved |
|---|---|---|---|---|
| frontend cg_db | tt | 20.3485 dB (default solver, scratch copy of the same deck) | 20.3485 dB | 0 |
| frontend cg_db | slow | 19.5355 dB | 19.5355 dB | 0 |
| frontend cg_db | fast | 19.8405 dB | 19.8405 dB | 0 |
| frontend if_purity_db, lo_if_dbc, power_mw, i_quad_ma, if_cm_v | tt | 69.270 dB, -52.712 dBc, 16.9942 mW, 2.1825 mA, 1.0597 V (scratch, default solver) | the same | 0 |
| compression ip1db_dbm | tt | -25.042 dBm | -25.039 dBm | 0.003 dB |
| compression ip1db_dbm | slow | -26.951 dBm | -26.949 dBm | 0.002 dB |
| compression step gains -36 / -30 / -27 / -24 / -21 dBm | tt | 20.3036 / 20.0852 / 19.7829 / 19.1401 / 17.8068 dB | 20.3036 / 20.0856 / 19.7832 / 19.1406 / 17.8074 dB | at most 0.0006 dB |
| compression step gains, the same | slow | 19.4542 / 19.0737 / 18.5712 / 17.5882 / 15.8541 dB | 19.4542 / 19.0748 / 18.5721 / 17.5893 / 15.8550 dB | at most 0.0011 dB |
| compression return to -45 dBm against the pre-roll | tt, slow | within 0.1 dB (the bench's check) | -0.0006 dB, +0.0012 dB | - |
| compression ip1db_dbm (not a CI point: the row holds tt and slow) | fast | -23.419 dBm (the old deck, default solver, 220 ns, a scratch copy of the project) | -23.418 dBm | 0.001 dB |
| compression step gains -36 / -30 / -27 / -24 / -21 dBm | fast | 19.8110 / 19.6649 / 19.4643 / 19.0349 / 18.0779 dB | 19.8110 / 19.6650 / 19.4645 / 19.0353 / 18.0784 dB | at most 0.0005 dB |
| compression return to -45 dBm | fast | +0.0126 dB (after -15 dBm) | +0.0012 dB (after -21 dBm) | - |
| iip3 iip3_dbm | tt | -15.64 dBm | -15.639 dBm | under 0.01 dB |
| iip3 iip3_dbm | slow | -17.93 dBm | -17.932 dBm | under 0.01 dB |
| iip3 iip3_dbm | fast | -13.661 dBm (default solver, a scratch copy of the project with the deck's KLU line taken out) | -13.660 dBm | 0.001 dB |

**Time.** Compression at tt 471 s, at slow 536 s and at fast 581 s of one core for the 160 ns
staircase with KLU; at fast the 220 ns staircase with the default solver took 868 s beside it (it
passed 30 minutes at tt under CI's load in an earlier run); iip3 503 s at tt, 490 s at slow and 439 s at fast with KLU, 518 s at fast with the default
solver. The whole sign-off's time after these
changes is in README, "Run times".

## The LNA's rows over the box: the operating point and one frequency

**Cost.** The lna_ac bench runs at 27 box points (rows lna_headroom, lna_gain_high and
lna_gain_low) and in 8 mismatch samples (lna_stage1_mismatch, lna_stage2_mismatch), besides the
three corners; each run took 40 s of one core (tt, 2026-12-24), most of it five .ac sweeps
(1,460 frequencies) and the control section's loops over them, of which those rows read
nothing.

**Fix.** `.param full` in benches/lna_ac.sp: with full = 0 (those rows' `at`) the deck prints the
operating point's figures and g1_db, glna_db from a one-point .ac at 3.5 GHz, the point of the
full sweep's grid that full = 1 reads them from. The corners' rows (peak, single peak,
stability, d1 and the balun's tuning, overdrive) keep the full run.

**What it moved.** At tt, 1.2 V, 27 C (`signoff sim ... lna_ac --corner tt --samples 0 --at
temp=27 --at vdd=1.2`, with and without `--at full=0`): glna_db 16.583 dB, g1_db 18.5217 dB,
headroom_mv 89.7302 mV, ratio1 0.999801, ratio2 0.976894 in both; 18.6 s against 40 s. The two
runs solve the same operating point and the same .ac at the same frequency, so the figures are
equal at every point, not only at tt.

## The mixer's LO-off state from its operating point

**Cost.** With its LO sweep (the three corners and the crossing ff, 0.9 V, 105 C) the mixer
bench ran four 60 ns transients, the fourth with the LO off: 805 to 813 s of one core a run
(tt, slow, fast, 2026-12-24, beside 4 other runs on 8 cores). A transient of the mixer alone
costs about 2.6 ms a Newton iteration (64 623 iterations, 23 133 time points at tt, `rusage`
on a scratch copy): the extracted core's 227 transistors and 50 rppd segments are most of every
whole-circuit run's cost, and KLU does not cut this deck's iterations (172 s with the default
solver, 178 s with KLU), so it keeps the default solver.

**Fix.** With both LO legs at 0 V the operating point is the LO-off state; the deck prints its
tail current (`i_quad_off_ma`, from T2's secondary halves, as the transients' tail current) and
IF common mode (`if_cm_off_v`), and the LO-off transient is gone.

**What it moved** (`signoff sim ... mixer --corner C --samples 0 --at lo_sweep=1`, the old deck
in a scratch copy of the project beside the new one, 2026-12-24):

| corner | i_quad_lo_spread_pct before / after | if_cm_v | mix_lo_spread_db | mix_cg_db | time (one core) |
|---|---|---|---|---|---|
| tt | 7.317 / 7.318 % | 1.0589 / 1.0589 V | 0.3068 / 0.3068 dB | 3.6992 / 3.6992 dB | 813 / 621 s |
| slow | 10.482 / 10.484 % | 0.7773 / 0.7773 V | 0.2445 / 0.2445 dB | 3.4851 / 3.4851 dB | 806 / 636 s |
| fast | 4.931 / 4.932 % | 1.1410 / 1.1410 V | 0.4380 / 0.4380 dB | 3.4677 / 3.4677 dB | 805 / 637 s |

At slow the LO-off transient's tail current over its last window was 1.54532 mA and the
operating point's 1.5453 mA (as printed). The spread moved by 0.002 points of 10.5%, 0.02% of
the figure.
