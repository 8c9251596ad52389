# Whole-circuit runs: a 115 s operating point and a 9-minute transient

**Failure.** The sign-off run of the whole project took 56 minutes on 8 cores and still failed:
every frontend run was stopped at its 5-minute limit, so the conversion-gain rows and the goals
on them had no figure.

**Cause.** Two, read off the frontend deck at tt (schematic; `ngspice -b` on the run folder's deck,
8 cores shared by 4 runs):

- The operating point. Dynamic and true gmin stepping both failed and source stepping finished
  it (115 s). The rppd's internal nodes and the reference's zero-current branch make the first
  Newton step singular. With `rshunt=1e12` (1 Tohm from every node to ground, 1.3 pA a node at
  1.3 V) the operating point takes 8 s and gives the same figures (Iu 50.016 uA, gm*R 1.93151,
  amplifier inputs 1.35 mV apart either way).
- The transient. `rusage` over a 2 ns piece: 90% of the time is loading the ~470 transistors and
  rppd (7 ms an iteration, 2.7 iterations a point); the matrix is not the cost. The deck asked
  for reltol 1e-4 (the project's default) and 2 ps steps over 60 ns: 35 000 points.

| transient settings | points | time | cg_db |
|---|---|---|---|
| reltol 1e-4, 2 ps, 60 ns (before) | 35 234 | 540 s | 19.806 |
| reltol 1e-4, 2 ps, 50 ns | 29 403 | 592 s (3 runs at once) | 19.807 |
| reltol 1e-4, 4 ps, 50 ns | 21 917 | 538 s (3 runs at once) | 19.792 |
| reltol 1e-3, 2 ps, 50 ns | - | 383 s | 19.822 |
| reltol 1e-3, 4 ps, 50 ns | 15 310 | 268 s | 19.785 |

**Then.** At reltol 1e-3 the window gains scatter by about 0.003 dB, and at slow, 105 C the
settle check refused them (17.621, 17.618, 17.621 dB: ratio -1.15). Runs of 100 ns at slow, 105 C
(scratch copies of the signoff deck, window gains read with the project's DFT code):

| point, settings | windows from 20 ns (dB) |
|---|---|
| 0.9 V, reltol 1e-4 | 17.6513, 17.6450, 17.6464, 17.6473, 17.6473, ... 17.6463 |
| 0.9 V, reltol 3e-4, 50 ns | 17.6340, 17.6283, 17.6302 |
| 0.9 V, reltol 1e-3 | 17.6210, 17.6181, 17.6215, 17.6237, ... 17.6251 |
| 1.3 V, reltol 1e-4 | 19.0899, 19.0923, 19.0975, 19.0987, 19.0980, ... 19.0971 |

At 1.3 V even the tight run moves 0.005 dB from its 30 ns window to its 40 ns one: the quad
tail's bias node ib_quad rings from 0.544 V to 0.645 V and back to 0.638 V over the first 50 ns
after the LO starts (the LO's onset moves the tail's DC, and MT's gate network answers slowly).
It is the circuit's own LO turn-on settling, about 50 ns, and the gain it moves is under 0.01 dB.

**Fix.** `rshunt=1e12` joins the project's spice options. The frontend and mixer decks set their
own reltol 3e-4 and 4 ps steps over 60 ns (four windows after the 20 ns settle, so the settle
check reads the windows from 30 ns); compression keeps its staircase with the same tolerance.
At tt the frontend gives 19.787 dB against 19.806 dB before, and a run of the whole box at tt
(`signoff sim signoff/kahsep.toml frontend --corner tt --samples 0`, 7 runs on 8 cores) took
348 s.

**And then.** In the first whole sign-off run with these settings, mismatch sample 2 of the
frontend at tt gave no figure: the direct Newton step, dynamic and true gmin stepping and source
stepping all failed, ngspice's transient fallback found the operating point (gm*R 1.965, the
amplifier's inputs 0.12 mV apart), and the post voids a fallback (review R6). itl1 500 or 2000
and gminsteps 50 did not help; srcsteps 40 failed outright. With `.option noopiter` (gmin
stepping first) every one of the 25 frontend decks of that run converged without the fallback
(operating point alone, scratch copies of the decks: 4 to 11 s each). The frontend and
compression decks set it.
The supply bench (the whole circuit's operating point at 0.9, 1.2 and 1.3 V) fell back the same
way at tt in that run; with noopiter its decks at tt, slow and fast converged in 16, 5 and 17 s.

**What it did to the gain** (schematic). The settings move the conversion gain by about 0.02 dB,
the same way everywhere, so the spread does not move:

| point | before | after (CI run of README, Results) |
|---|---|---|
| tt, 1.2 V, 27 C | 19.806 dB (reltol 1e-4, 2 ps, 60 ns; scratch copy of the deck) | 19.787 dB |
| ss, 0.9 V, 105 C | 17.646 dB (reltol 1e-4, 4 ps, 100 ns, window at 50 ns; scratch) | 17.632 dB |
| ff, 1.3 V, -40 C | 19.942 dB (reltol 1e-3, 4 ps, 50 ns; `signoff sim` of the whole box at fast) | 19.920 dB |

The mismatch samples that converged without noopiter (7 of 8, whole sign-off run on commit
ad6f88c) gave the same gains to 0.001 dB with it (CI run); sample 2, which gave no figure
before, gives 20.018 dB. The mixer's `en` switch (docs/notes/mixer-enable.md) drops 2.9 mV across
MPEN at tt; the gain at tt was 19.785 dB before it (reltol 1e-3, 50 ns) and 19.787 dB after it
(reltol 3e-4, 50 ns), inside the settings' own 0.02 dB.
