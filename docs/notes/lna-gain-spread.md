# LNA: the gain over the box (review C3), what moves it and what is left

**Goal.** The LNA's gain, Vs/2 to gp-gn at 3.5 GHz (lna_ac, glna_db), within 1.0 dB over every
corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (goal lna_gain_spread_db).

**What the first cut did.** 14.75 dB (slow, 0.9 V, 105 C) to 16.98 dB (tt, 1.3 V, -40 C): 2.23 dB
(its lna_ac bench at the same 27 points, signoff sim on the commit before this work).

**What was designed out.**
- *Contact heads.* Every gain-setting rppd (RD1, RS2 and RS2R, RSR, RS1, RB) is one segment of
  2.0 um, the head share of R_ref (design decision 3); RB had been 31% heads.
- *The coils' fixed loss against the res corner, and the cap corner.* Loaded Q of d1 went from
  3.1 to 1.9 (Ld1 1.37 to 2.2 nH) and of the balun secondary from 3.1 to 2.0 (secondary 0.24 to
  0.45 nH, primary 3.5 to 6 nH): a coil's share of its node's conductance is its node's loaded Q
  over the coil's Q of 10, so RD1 and RB now set 62% and 77% of their nodes, and the cap_cmim
  corner moves each node by 1.0 to 1.5% and costs at most 0.15 dB (d1) and 0.08 dB (balun) at 3.5 GHz at every point of the
  box (rows lna_d1_detune, lna_sec_detune; the first cut: 0.52 dB at the balun).
- *The cascode gate's RF ground.* See "LNA: the cascode gate bypass".

**One factor at a time** (lna_ac on the schematic, scratch runs, around tt, 1.2 V, 27 C,
16.57 dB; each line changes one thing):

| factor | gain change | where |
|---|---|---|
| vdd 0.9 / 1.3 V | -0.55 / +0.10 dB | stage 1: R(d1) -4.9% at 0.9 V |
| temperature -40 / 105 C | +0.08 / -0.37 dB | at 105 C: stage 1 -0.13 dB, stage 2 and balun -0.24 dB |
| process ss / ff | +0.27 / -0.19 dB | stage 1: +0.19 / -0.13 dB |
| res wcs / bcs | -0.20 / +0.18 dB | stage 2: R(gp-gn) follows RB by 63% |
| cap wcs / bcs | +0.10 / -0.15 dB | the tuned nodes |

**What is left, and why.**
- *Supply.* At 0.9 V the cascode MC, with 0.55 V across it instead of 0.85 V, loads d1 with
  1.59 mS instead of 1.31 mS at 3.5 GHz (0.29 mS at 0.3 GHz: the RF part comes through the
  cascode source node's capacitance), and the input of stage 2 with 0.61 instead of 0.53 mS
  (admittances of each branch at d1, scratch run). A cascode of 100 units loads d1 with 1.0 mS
  but, with the Vgs of its denser cascode, leaves 11 mV of headroom at slow, 0.9 V, 105 C even with RS1 at 3 ohm; an ideal 2 nH at the cascode source took the
  load to 0.95 mS (a fourth coil was not taken). Each stage's current is also 2.2% lower at 0.9 V
  (0.4% from the reference; the rest because the cascode's Vgs moves with its Vds and the
  replica cascode's does not).
- *Temperature.* The reference's gm R_ref falls 2.5% from -40 to 105 C at tt (1.792 to
  1.747), and every stage's gm with it; stage 2's transconductance at 3.5 GHz falls about 4%.
- *Process.* The matched input's gain goes as the square root of the unit's fT, which the
  constant-gm reference does not hold.

**Result** (`signoff sim signoff/kahsep.toml lna_ac --corner C --at vdd=0.9,1.2,1.3
--at temp=-40,27,105` at tt, slow and fast): 15.48 dB (tt, 0.9 V, 105 C) to 16.87 dB (slow,
1.3 V, -40 C): 1.39 dB, against 1.0 dB. The goal is missed; it stands in signoff/pending with
this figure. The cap_cmim corner's cost at 3.5 GHz is at most 0.15 dB at d1 and 0.08 dB at the
balun over the box.
