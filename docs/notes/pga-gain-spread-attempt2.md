# PGA: the gain over the box, second attempt (taken)

**Goal.** pga_above_tt_cK_db and pga_below_tt_cK_db: every code within 0.3 dB of its tt value
over the corners, the box and the mismatch run (note "PGA: the gain over the box is not within
0.3 dB of tt"), without making any other row worse.

**Cause found.** At slow, 105 C, 0.9 V the three stages each gave 0.79 to 0.84 dB less than at
1.3 V (scratch .ac of the netlist, stage by stage), and one unit of the first pair carried
47.1 uA there against 51.5 uA at 1.3 V: the tails' current, not only gm at a low Vds, follows
vdd. The replica MR has its drain at ib, far above the pairs' drains (q1..q3, 0.21 V over the
common source at that point), so at 0.9 V a pair unit needs more Vgs than MR, the common source
sits under sr, and the near-triode tails carry less: T1 4.8% under twelve times TR at 0.9 V and
4.0% over at 1.3 V (slow, 105 C, operating points of the netlist).

**Tried** (each on the schematic's netlist, scratch .ac runs at code 7 unless named):
- *MR's drain at the pairs' drain level.* A replica cascode KR (two cascode units, 16u/0.13u,
  ng 2) between ib and MR's drains. With KR's gate at vcg the tail line has a second state:
  vcg is drawn from ib by MCG, so with ib high vcg fell to vss, KR and every stage turned off,
  and the operating point at tt, 1.2 V settled there (code 7 at -203 dB). With KR's gate at vdd
  and RQ (rppd 1u x 0.89u, 300 ohm, 2 Iu) under it, MR's drain is vdd less a cascode unit's Vgs
  less the cascode gate's own drop: no loop through vcg.
- *A smaller drop on vcg.* RCG 1.4 kohm (1u x 5.15u) into MCG at a quarter unit (2u/0.5u):
  vcg 24 mV under vdd at tt (59 mV before); code 7 at slow, 105 C, 0.9 V 20.41 dB. A quarter of
  the old drop gave 20.51 dB there but 0.16 V across the cascode at fast, 105 C, 0.9 V; cascodes
  1.5 times wider gave 20.80 dB but a -1 dB bandwidth of 503 MHz at slow, 105 C, 0.9 V (543
  before).
- *Stage 3's loads* 0.735 um wide in place of 0.7056 (800 ohm): code 7 back to its tt value and
  the bandwidth at slow back over its old figure.
- Earlier levers measured for comparison: no cascodes in any stage, code 7 18.36 dB at slow,
  105 C, 0.9 V, 19.35 dB at tt and 17.61 dB at fast, 105 C, 0.9 V (the gain 2.3 dB lower and the
  spread 1.7 dB); the pairs' gate level vb lower (RT 3.5 and 2.0 um): no gain at slow, 105 C,
  0.9 V (19.02 and 18.82 dB against 19.08).

**Figures** of the last version (KR and RQ, RCG 1.4 kohm with MCG 2u/0.5u, R3 0.735 um) against
the schematic in the tree, both from the pga bench on the schematic, signoff sim of 2026-12-24 at
each point (`--at`); mismatch samples 1 to 3 with KR and RQ last in the netlist, so that the
other devices keep their draws (with KR and RQ beside MR, sample 3 gave 22.40 dB at code 7):

| point | code 7 dB before / after | code 0 dB before / after | other rows before / after |
|---|---|---|---|
| tt, 27 C, 1.2 V | 21.66 / 21.66 | 0.66 / 0.66 | current 2.71 / 2.67 mA; noise 3.03 / 3.03 nV/rtHz; bw 598 / 601 MHz; P1dB (no row at 1.2 V) 229.0 / 226.5 mV |
| slow, -40 C, 0.9 V | 19.89 / 21.00 | -1.20 / -0.09 | bw 545 / 549 MHz; P1dB 185.5 / 196.3 mV; noise 2.90 / 2.78 |
| slow, 105 C, 0.9 V | 19.08 / 20.24 | -2.03 / -0.87 | bw 543 / 546 MHz; P1dB 223.7 / 240.7 mV; noise 3.86 / 3.70; steps 2.868-3.156 / 2.867-3.157 dB |
| fast, -40 C, 1.3 V | 21.41 / 21.32 | 0.47 / 0.38 | noise 2.63 / 2.63; bw 666 / 671 MHz |
| mismatch sample 1 | 21.60 / 21.64 | 0.53 / 0.58 | |
| mismatch sample 2 | 21.77 / 21.79 | 0.80 / 0.82 | |
| mismatch sample 3 | 22.34 / 22.36 | 1.28 / 1.30 | |

At more points (same kind of runs): tt, 27 C, 0.9 V code 7 20.95 dB, P1dB 229.0 mV (220 before, signoff sim
of 2026-12-24); fast, 105 C, 0.9 V code 7 20.01 dB, P1dB 252.7 and 272.1 mV (249 and 272
before); fast, 105 C, 1.3 V code 7 21.34 dB (21.32 before), bw 659 MHz (659), noise
3.40 (3.42), tail_err_pct +8.2% (+6.5%
before, same point; the post holds it to 10%).

So at slow, 105 C, 0.9 V code 7's distance below tt went from 2.58 to 1.42 dB, code 0's from
2.69 to 1.53 dB and the worst code's (codes 1 to 3) from 2.82 to 1.66 dB; the current at tt fell
by 0.04 mA. Above tt, sample 3 went from 0.68 to 0.70 dB (code 7) and from 0.63 to 0.65 dB
(code 0): that row is 0.02 dB worse.

**Taken.** This version is the schematic in the tree: the row it was made for, below tt, moved
by 1.2 dB, and the 0.02 dB above tt lies on a goal that misses by 0.35 dB either way. Then the
whole box and all eight samples were run with it (`signoff sim signoff/kahsep.toml pga` at tt,
slow and fast with every `at` point, and `--samples 8` at tt, of 2026-12-24, schematic): every
run passed its checks; code 7's lowest 20.01 dB (fast, 105 C, 0.9 V, dvdd 1.08 V), 1.65 dB
under tt; code 0 -0.94 dB at the same point; the steps 2.867 to 3.157 dB over the box;
samples: code 7 21.43 to 22.36 dB, code 0 0.41 to 1.30 dB; bandwidth at slow 548.5 MHz;
1 dB point at 0.9 V 196.3 mV (slow), 229.0 mV (tt), 252.7 mV (fast); noise 3.03 / 2.78 / 3.40
nV/rtHz at tt / slow / fast; current 2.67 / 1.97 / 3.53 mA. At fast, 105 C, 1.3 V (not a
row's point) P1dB was 274.8 and 286.1 mV against 278.0 and 288.8 before, and with en low the
current 2.08 uA against 2.36 uA.

**Left.** Where sample 3's extra 0.02 dB comes from was not found (its tail_err_pct rose 1.0%
over tt against 0.9% before); larger KR and RQ, or MCG back at a full unit with a smaller RCG,
were not tried. The rest below tt (1.4 dB at slow, 105 C, 0.9 V) is gm at a fixed current with
0.23 V across the pairs there: a gain loop (a replica stage whose gain is compared with a
resistor ratio) remains untried. The above-tt spread (0.7 dB in sample 3) needs larger pair and
tail units.
