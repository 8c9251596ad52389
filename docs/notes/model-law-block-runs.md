# Model: the law's block runs, and what they cost

**Seen.** The model's law of supply and temperature (Kahsep architecture, "The model's law, and
the sign-off's cost") takes each block's G0 and A1 at six fit points a corner and the whole
circuit at the corner and at two check points. With the block decks as they were (the LNA's
staircase of 10 + 5 x 6 ns, about 100 s; the mixer's pre-roll of 60 ns and four steps of 15 ns,
about 300 s; the whole circuit about 250 s, all of one core under a load of 5 to 8 on 8 cores)
that is about 6 x 400 + 3 x 250 = 3150 s a corner, some 160 CPU-minutes for the three, where
the model bench has a budget of about 50 (the old bench, one point a corner: 627, 627 and
766 s of CPU at tt, slow and fast, `/usr/bin/time signoff sim signoff/kahsep.toml model
--corner C --samples 0 -j 1` on be02134, 2026-12-24).

**Cause: what sets each run's length.** Read off scratch copies of the model bench's decks
(`ngspice -b`, 2026-12-24, extracted mixer core):

- The mixer block answers the LO's onset for 40 to 50 ns: the quad's bias loop (the tail
  sink's gate network) moves when the quad starts to switch. Its gain over 10 ns windows that
  start at t (dB):

  | point | 0 ns | 10 | 20 | 30 | 35 | 40 | 50 |
  |---|---|---|---|---|---|---|---|
  | tt, 1.2 V, 27 C | 3.3161 | 3.7180 | 3.6892 | 3.6943 | 3.6966 | 3.6975 | 3.6972 |
  | ss, 0.9 V, -40 C (slow) | 3.1855 | 3.5061 | 3.4545 | 3.4707 | 3.4767 | 3.4790 | 3.4782 |
  | ss, 0.9 V, 32.5 C | 2.8085 | 3.1671 | 3.1131 | 3.1181 | 3.1228 | 3.1255 | 3.1265 |
  | ss, 1.3 V, 105 C | 2.5762 | 2.9889 | 2.9382 | 2.9337 | 2.9361 | 2.9383 | 2.9401 |

  At ss, 0.9 V, 32.5 C the windows from 20, 30 and 40 ns rise by 5 and 7 mdB (ratio 1.5: not
  settling; the first `make records` met the same at ss, 27 C, note "Model: the mixer block's
  pre-roll was too short at slow"); the windows from 30, 35 and 40 ns settle (0.0006, 0.0014,
  0.0036 and 0.024 dB to move, down the table) and the last reads within 0.002 dB of the 60 ns
  pre-roll's (from 50 ns) at all four points. The
  settle check is the project's (meas/figures.tcl), on three 10 ns windows 5 ns apart. An LO
  whose amplitude rose over 15 ns only moved the dip 10 ns later.
- The LNA block settles within 2 ns of its start and of each step: 2 ns windows slid by 0.5 ns
  over its staircase read within 0.0005 dB of the step's last window from 2 ns after each
  step, at tt and slow.
- 90% of each run is the devices' evaluation (the reference's 249 MOS are in both block decks,
  the drawn core's 227 in both), so time goes with the number of time points. KLU: the LNA
  deck's transient 50.2 s with the default solver, 51.4 s with KLU switched on for it; the
  mixer deck (30 ns, tt) 97.6 s against 92.7 s with KLU. The step limit: the LNA deck at tt
  took 74.5 s at 4 ps, 51 s at 6 ps, 50 s at 10 ps (its transient gain 16.5704, 16.5398,
  16.3558 dB; its 1 dB amplitude 23.873, 24.022, 24.765 mV); the mixer deck at fast 258 s at
  4 ps, 231 s at 6 ps (gain 3.4661, 3.4608 dB; 1 dB amplitude 188.93, 188.54 mV).
- The 1 dB amplitude: near its 1 dB point a block's drop follows a power of the amplitude
  (2.2 to 2.5 here). A straight line in drop (dB) against dB of amplitude between two steps, as
  model/kahsep.tcl read it, lies under that curve: it read the mixer 0.27 dB low at tt (156.14
  mV where the power law through the same steps gives 161.04), the LNA 0.26 dB (22.49 against
  23.87 mV), and its answer moved with where the fixed steps fell, which would put kinks into
  a law over the box.

**Fix.** (Cuts to the existing figures; the law's own runs are new.)

- LNA block (benches/model_lna.sp): pre-roll 4 ns, windows 1-3, 1.5-3.5, 2-4 ns; four steps
  of 4 ns at -29, -25, -21, -17 dBm (the -33 dBm step dropped: the 1 dB point lies between -29
  and -17 dBm at every point run); steps of at most 6 ps; T2's network .ac moved here from
  the mixer deck (the records' gain against RF). G0 is still the .ac gain.
- Mixer block (benches/model_mixer.sp): pre-roll 50 ns, windows 30-40, 35-45, 40-50 ns; two
  steps of 15 ns at 120 and 200 mV (the 1 dB point lies between them at every point run: 125
  to 190 mV); steps of at most 6 ps; KLU; no .ac. Two steps at 120 and 250 mV read 0.11 dB low
  at fast (186.58 against 188.93 mV from 120, 200 and 250 mV), 120 and 200 mV within 0.02.
- A1 (model/kahsep.tcl, a1_from_steps): the power law through the two steps around 1 dB, or
  through the last two beyond them.
- The model bench (model/bench.tcl) runs its 15 decks two at a time, the longest first.

Figures of the model bench before (be02134, the old bench) and after (this bench), at tt, slow
and fast (`signoff sim signoff/kahsep.toml model --corner C --samples 0 -j 1`, 2026-12-24):

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| cg_transistor_db (whole circuit at the corner) | 20.349 | 20.217 | 19.536 | 19.478 | 19.841 | 19.461 |
| cg_model_db | 20.244 | 20.097 | 19.510 | 19.418 | 19.717 | 19.333 |
| cg_error_db (row model_agreement, 1 dB) | 0.105 | 0.120 | 0.026 | 0.060 | 0.124 | 0.128 |
| LNA A1, mV of Vs/2 | 22.5 | 24.03 | 18.0 | 18.35 | 27.8 | 28.04 |
| mixer A1, mV at gp-gn | 156 | 162.1 | 125 | 130.0 | 185 | 197.7 |
| ip1db_model_dbm | - | -25.018 | - | -26.929 | - | -23.348 |
| law_p1_error_db (1.1 V, 60 C) | - | 0.110 | - | 0.084 | - | 0.102 |
| law_p2_error_db (1.0 V, -10 C) | - | 0.133 | - | 0.135 | - | 0.136 |

"Before" is the CI run of d956b00 (the old bench on the core before commit 0176b4b); "after" is
this bench on the core after it (the local mirror's start-up and R1, note "Mixer: the mixer and
frontend benches before and after the core's start-up and R1"), run on 9d48273 with the
uncommitted out_of_reach lists. The core's change moved the whole circuit's gain (the frontend
bench at tt 20.349 to 20.217 dB, at fast about 0.4 dB), and the model follows it: the agreement
moved by under 0.04 dB at each corner. The A1 figures moved by the power-law reading (the old
straight line read 0.26 to 0.27 dB low, above) and by the core. The law's check points are new:
within 0.136 dB of the transistors at all six (own goal 0.5 dB).

**Cost.** CPU of the whole bench (user + system, `/usr/bin/time` over `signoff sim`, its
children included; 8 cores shared with three other sessions' runs): 1835 + 4 s at tt, 1947 + 4 s at slow, 1920 + 4 s at fast (31 to 33 CPU-minutes a corner, 96 for
the three; wall 957, 989 and 974 s with the three corners run side by side beside two crossings
runs on 8 cores), against 627, 627 and 766 s for the old bench's one point a corner. Each run's
own time (command.log): the whole circuit 194 to 212 s, the mixer block 162 to 212 s, the LNA
block 35 to 48 s.
