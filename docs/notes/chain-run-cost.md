# Chain bench: what its transient costs, and the tolerances it runs with

**Failure.** The chain's transient (benches/chain.sp) steps the PGA through its eight codes,
each held two 32 MHz clock periods: 503.75 ns of the whole front end (extracted mixer core), the
PGA and its reference, the buffers and the logic in d_cosim. Its first full run, at the frontend
bench's tolerances (reltol 3e-4, steps of 4 ps at most) with an off current taken from 60 ns of
the same transient after en fell, took 2486 s of one core at tt (564 ns, 192 607 time points,
1.0 GB; a scratch PGA that stood in for if_pga, which was not in the project yet, 2026-12-24,
with the machine loaded by other runs for its first 20 minutes), and its off current did not
settle: vdd's current after en fell, less the stand-in's own 2 mA, went from 13.5 mA to 0.26 mA
in 56 ns and kept falling.

**Causes.**
- ngspice cuts the transient's trtol from 7 to 1 when the circuit holds an XSPICE device ("Reducing
  trtol to 1 for xspice 'A' devices"): seven times tighter a truncation-error bound than the
  frontend bench runs with, for the bridges and d_cosim, which have no truncation error.
- The step limit and reltol set the number of time points, and each point is a few Newton
  iterations of the whole front end (docs/notes/sim-klu-transients.md).
- The front end's supply current after en falls has a long tail: in a scratch run of the front
  end alone (tt, no LO, no RF, en falling at 10 ns) it read 298 uA 40 ns after, 19 uA at 90 ns,
  3.5 uA at 190 ns, 0.41 uA at 490 ns, 0.18 uA at 1 us and 0.085 uA at 3 us. Measured in the same
  transient, with the 4 ps limit the gain needs, the off current would have cost a microsecond
  of 4 ps steps (250 000 points, more than the codes).

**What was measured.** 135 ns of the deck (codes 0 and 1 with their windows), tt, one ngspice
run at a time, the machine's load about 2 on 8 cores, the scratch PGA, `signoff sim` on a
scratch configuration, 2026-12-24. Gains from the three windows
ending 1 ns before each code change.

| run | reltol | step limit | trtol | CPU time | time points | code 0 windows (dB), settle | code 1 windows (dB), settle |
|---|---|---|---|---|---|---|---|
| A | 3e-4 | 4 ps | 7 (xtrtol) | 618 s | 46 782 | 19.4461 19.4467 19.4451, 0.0017 | 22.4420 22.4411 22.4412, 0.0009 |
| E | 3e-4 | 4 ps | 1 (ngspice's with XSPICE) | 976 s | 68 727 | 19.4571 19.4579 19.4565, 0.0014 | 22.4537 22.4529 22.4529, 0.0009 |
| B | 3e-4 | 50 ps | 7 | 603 s | - | 19.2596 19.2669 19.2579, not settling | - |
| C | 1e-3 | 50 ps | 7 | 354 s | - | 18.9248 18.9409 18.9234, not settling | - |
| D | 1e-3 | 4 ps | 7 | 463 s | 41 594 | 19.4430 19.4447 19.4438, 0.0017 | 22.4430 22.4424 22.4427, 0.0006 |
| F | 3e-3 | 4 ps | 7 | 414 s | 40 691 | 19.4517 19.4554 19.4563, 0.0037 | 22.4602 22.4605 22.4615, 0.0011 |
| G | 1e-3 | 4 ps | 20 | 452 s | 40 691 | 19.4410 19.4426 19.4417, 0.0017 | 22.4408 22.4402 22.4406, 0.0006 |

- trtol back to 7 (`set xtrtol=7`, A against E): 37% less time; the gains moved 11 to 12 mdB, the
  error that the frontend bench, which runs at trtol 7, carries as well.
- A 50 ps step limit (B, C) saved little at reltol 3e-4 and moved the gain 0.19 dB at 3e-4 and
  0.52 dB at 1e-3, with windows scattering by 7 to 18 mdB: the settle check refuses them. The
  4 ps limit stays, as in the frontend bench.
- reltol 1e-3 (D against A): 25% less time, the gains moved under 2 mdB, the windows' scatter
  unchanged. reltol 3e-3 (F) saved 11% more but moved the gains 11 to 20 mdB and doubled the
  code 0 settle figure, to 0.0037 dB against the settle check's 0.005 dB noise floor. trtol 20
  (G) saved 2%. Taken: reltol 1e-3, 4 ps, trtol 7 (D).
- Saved vectors: the main run writes 15 vectors to tran.raw (the source, the outputs, the
  supplies' currents, the seven g lines and gain_now) and keeps in memory, besides, the two
  references' device values that the post reads at the first point (40 vectors).

**Fix.** The deck runs at reltol 1e-3 with steps of 4 ps at most and `set xtrtol=7`. The off
current is no longer the same transient's tail: a second ngspice session of the same deck (the
main run's last command, `ngspice -b -D chain_off`, since d_cosim's Icarus runs once a process)
starts from the operating point with en low and the RF and LO at rest, the clock running, the
logic loaded to code 7 as in the main run, 1 us at steps of up to 1 ns (about 5 500 time points).

**What it costs now.** `signoff sim signoff/kahsep.toml chain --corner C --samples 0 -j 1`,
if_pga's schematic as netlisted on 2026-12-24 (build/xschem/if_pga.spice), extracted mixer core,
one run at a time on 8 cores (other work raised the load to about 10 for a few minutes of the tt
run), 2026-12-24:

| corner | CPU time (user) | wall | main run's time points | off run's |
|---|---|---|---|---|
| tt | 2106 s | 35 min 44 s | 155 251 | 5 499 |
| slow | 2097 s | 35 min 40 s | 153 403 | 5 502 |
| fast | 2192 s | 38 min 15 s | 155 737 | 5 514 |

The off run's figures, from its last 200 ns window: vdd 0.0898 / 0.0011 / 7.51 uA and dvdd
0.0012 / 0.0001 / 0.104 uA at tt / slow / fast (the row holds tt; fast is leakage at 105 C, as
the front end's 5.06 uA there). The chain's transient is the longest single run of the
sign-off: three corners add about 107 CPU-minutes, and each run took 36 to 38 minutes alone, so
the chain by itself holds CI past the specification's 30-minute aim.
