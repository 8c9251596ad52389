# Kahsep: a 3.5 GHz receive front end on IHP SG13G2

Kahsep is the receive front end of a wireless microcontroller: a two-stage low-noise amplifier,
a transformer balun and a transformer-isolated double-balanced mixer that turn a single-ended
3.5 GHz input from 50 ohm into a 300 MHz differential IF, with a 3.2 GHz LO. A constant-gm
reference biases every stage, so that the conversion gain holds within 3 dB from 0.9 to 1.3 V
and -40 to 105 C. It is built on IHP SG13G2 from sg13_lv MOS, rppd resistors and cap_cmim
capacitors; coils and transformers are lumped models (Q 10, coupling 0.7, whole windings).
The requirements are the *Kahsep specification*; the blocks, ports and budgets the *Kahsep
architecture*; the faults found in the plan the *Kahsep design review of the plan*.

```
         CDC  Lg        lna_cs1                 lna_cs2              balun           mixer_core                 IF load
rf_in --||--LLL--[M1 + cascode, Ls]--d1--||--[M2 + cascode, RS2]--Lp ):( Ls|RB--[gm pair, sink]--T2 ):(--[quad]--RL--+-- if_p/if_n
 50 ohm                        Ld1 | RD1                            ct = vb_gm          pri ct = vdd   sec ct = tail sink   lo_p/lo_n
ref_cgm (regulated beta multiplier, start-up, enable) --> ib_lna1, ib_lna2, ib_gm, ib_quad
```

## Results

The whole circuit with the mixer core's **extracted layout** (Magic's devices and wiring
capacitance of layout/mixer_core.tcl; coils lumped outside it) and the other leaves (ref_cgm,
lna_cs1, lna_cs2) as xschem netlists with estimated wire loads; **model** figures are the Tcl
behavioural model's. Every figure is from the clean-clone CI run of commit d956b00
(2026-12-24, `bash .ci/run` with an empty HOME, which runs `signoff run` on
signoff/kahsep.toml and signoff/mixer_core.toml; 64 min 27 s on 8 cores, exit 0: kahsep
SIGNOFF OPEN, every failing item on the pending list; mixer_core SIGNOFF PASS). The datasheet,
docs/datasheet.md, is generated from that run's output, with each row's typical, worst, corner
and source. "Worst" is over the corners tt (1.2 V, 27 C), slow (ss, 0.9 V, -40 C, rppd and cmim
wcs) and fast (ff, 1.3 V, 105 C, bcs); "box" adds the corners at 0.9 and 1.3 V and -40 and 105 C.

| Row (specification) | Limit | tt | Worst | Source | State |
|---|---|---|---|---|---|
| function_tt / function: IF purity | >= 20 dB | 69.27 dB | 62.80 dB (slow) | extracted core | met |
| conversion_gain | >= 12 dB | 20.35 dB | 19.54 dB (slow); box 18.37 dB (slow, 0.9 V, 105 C) | extracted core | met |
| conversion_gain_mismatch (8 samples, tt) | >= 12 dB | 20.03 to 20.68 dB (8 samples) | - | extracted core | met |
| cg_spread_db (goal) | <= 3 dB | - | 1.1455 dB | extracted core | met |
| cg_box_spread_db (own goal, corners, box and samples) | <= 3 dB | - | no figure: the frontend at fast, -40 C, 0.9 V swings +0.9/-1.2 mdB between windows, which the settle check refuses (design review C7); every other point spans 18.37 to 20.68 dB | extracted core | pending |
| lo_if (every corner), lo_if_mismatch (samples) | <= -20 dBc | -52.7 dBc | -51.9 dBc (fast); samples -47.4 to -23.4 dBc (8) | extracted core | met |
| s11 at 3.5 GHz | <= -8 dB | -16.53 dB | -15.95 dB (fast) | LNA with the extracted core as its load | met |
| lna_nf (.noise) | <= 4.5 dB | 1.94 dB | 2.28 dB (fast) | LNA with the extracted core as its load | met |
| input_p1db | >= -30 dBm, tt and slow | -25.04 dBm | -26.95 dBm (slow) | extracted core | met |
| gmr_spread_pct (goal) | <= 10% | gm*R 1.9315 | 1.37% | reference bench (extracted core in its whole-circuit part) | met |
| startup from a 10 us ramp | <= 20 us | 8.92 us | 13.49 us (slow) | schematic (ref_cgm alone) | met |
| power at 1.2 V | <= 18 mW, tt | 16.99 mW | - | extracted core | met |
| off current, en low (design review C6) | <= 1 uA, tt | 0.046 uA | 5.06 uA at fast (leakage, own stretch row) | extracted core | met |
| model_agreement | <= 1 dB | 0.105 dB | 0.124 dB (fast); 0.026 dB slow | model against the extracted core | met |
| iip3 (stretch) | >= -20 dBm | -15.64 dBm | -17.93 dBm (slow) | extracted core | met |
| cascade_nf (stretch, an estimate from .noise) | <= 7 dB | 3.39 dB | 3.94 dB (fast); 3.09 dB slow | extracted core, estimate | met |
| mixer core's own row core_gain (signoff/mixer_core.toml) | >= 1 dB | 3.70 dB | 3.47 dB (fast) | extracted core | met |

The model against the transistors over the whole box (docs/records.md, `make records`): the
model's small-signal gain from block parameters measured at each point agrees with the frontend
bench within 0.122 dB at every corner and box point that both give; its input 1 dB point is
-25.47 dBm at tt and -27.16 dBm at slow against the compression bench's -25.04 and -26.95 dBm.
The curves: docs/gain_supply_temp.png, docs/compression.png, docs/gain_rf.png.

This change moved no gain: at the box's crossings ss, 0.9 V, 105 C gives 18.3669 dB and ff,
1.3 V, -40 C 20.4777 dB, as in the CI run of 1339bc4; the mismatch samples give 20.03 to 20.68
dB, the seven that the run of 1339bc4 measured to the same four decimals and sample 4, which
voided there, 20.03 dB (CI run of d956b00, extracted core). The model's figures sit beside them.

The runs that ended in ngspice's transient operating point with the extracted core (the CI runs
of bc4d13a and 1339bc4) converge now: gmin stepping stalled where the core's local bias loop
leaves its zero-current state, and 1000 Newton iterations a step (`itl2`) carry it across
(docs/notes/sim-op-extracted-core.md); the power-down bench has a post now and its slow corner
converges too (docs/notes/bench-power-down-op.md). The rows that had lost figures to it
(conversion_gain_mismatch, lo_if_mismatch, lna_headroom, ref_headroom_box and the goals over
them) are met: LNA headroom at least 51.0 mV over 27 box points, the reference's at least
51.6 mV over 12.

The mixer alone on its extracted core: gain 3.47 to 3.70 dB at the corners (budget 2 to 4),
T2's tuning 0.02 to 0.27 dB under its peak (limit 0.3), the gain's LO spread at most 0.44 dB
(0.5), the tail current's LO spread 10.5% at slow (10%: pending), the sinks' replicas at most
37 mV over Vdsat, -1 mV at fast (50 mV: pending). What moved from the schematic, and why, is in
docs/notes/layout-*.md. Open, each in signoff/pending with its cause: those, the LNA's stage-2
overdrive, the block gain-spread goals (LNA 1.31 dB, mixer 1.55 dB over the box), the box goal's
one point that the settle check refuses, and the crossings of passives against transistors
(`make crossings`, docs/crossings.md), run on the schematic before the core was drawn and not
since.

The project's own rows (review findings, budgets, the coil models) are in
signoff/kahsep.toml; the review's findings and what answers each are in docs/review.md. What is
not met or not built is in signoff/pending, which CI prints.

## Model

model/kahsep.tcl is the front end's behavioural model in Tcl: two memoryless blocks in cascade,
the LNA with its balun (Vs/2 to gp-gn) and the mixer (gp-gn to the differential IF), each with
its small-signal gain G0 and its input 1 dB compression amplitude A1, and the reference's current
and gm*R, which the model holds both blocks to (the same bias, a running loop). Each block is odd
to third order, G(A) = G0 (1 - c A^2) with c = (1 - 10^(-1/20)) / A1^2; the conversion gain is
CG(A) = G_lna(A) G_mix(G_lna(A) A), and the input 1 dB point solves CG(A) = CG(0) 10^(-1/20)
(to first order 1/A1^2 = 1/A1_lna^2 + G_lna^2/A1_mix^2, the field's cascade of compression
points). Supply, temperature and process enter only through the block parameters, measured at
the point in question; no constant is fitted to the whole.

The command bench `model` (model/bench.tcl, row `model_agreement`) runs at each corner, through
signoff's header and cells: the LNA block (benches/model_lna.sp: operating point, .ac, a 40 ns RF
staircase to -17 dBm), the mixer block (benches/model_mixer.sp: a 60 ns pre-roll for the
small-signal gain, then a staircase to 250 mV at gp-gn) and the whole circuit once
(benches/frontend.sp); it prints the block parameters, `cg_model_db` (the model at the frontend
bench's -40 dBm), `ip1db_model_dbm`, `cg_transistor_db` and `cg_error_db`, and exits non-zero when
a block's run voids. Its tests are in tests/model.test (cascade answers, staircase fits, missing
or garbled parameters, blocks measured at different biases). `--at stair=0 --at whole=0` gives
the block parameters alone, which `make records` uses over the box.

At the corners (CI run of d956b00): cg_model_db 20.244 / 19.510 / 19.717 dB against the
transistors' 20.349 / 19.536 / 19.841 dB at tt / slow / fast, cg_error_db 0.105 / 0.026 / 0.124
dB (limit 1 dB); the LNA's input 1 dB amplitude 22.5 / 18.0 / 27.8 mV of Vs/2, the mixer's 156 /
125 / 185 mV at gp-gn: the mixer compresses first. The circuit fault `rd1_half_width`
(tests/faults/rd1_half_width.patch: stage 1's load RD1 drawn at half its width) moves the
model's LNA gain from 16.1-16.6 dB to 19.1-19.8 dB and d1's resistance to 131-138 ohm, and the
row lna_r_d1_high (100 ohm) catches it at every corner.

## Layout of the mixer core

![mixer_core layout](docs/mixer_core_layout.png)

The mixer core (cell mixer_core) is drawn in Magic by layout/mixer_core.tcl with the kit's device
generators: the gm pair as four units a side in the order A B B A A B B A between dummies, over
its sink MGS (three 17-finger units of 100 um fingers between substrate tie columns, its
replicas at the row's ends); the quad as a common-centroid cross-quad of sixteen 20 um units in
two rows, over the tail MT (42 fingers, replicas at its ends); the bias row, the rppd array
(long resistors as series segments), the LO coupling caps and the IF caps at the right edge, a
vss shield between the IF and LO wiring; cap_cmim on Metal5/TopMetal1 over the sinks; a p+
guard ring with Metal1/Metal2 (vss) and a Metal5 ring (vdd) around; every port labelled on
metal on the edges (gp, gn, vb_gm left; dp, dn, sp, sn, tail on top, where T2 sits; lo_p, lo_n,
if_p, if_n right; ib_gm, ib_quad, en at the bottom). 179.7 x 183.0 um, 32,885 um^2 (the
sign-off's mixer_core.area_um2). signoff/mixer_core.toml (kind analog): DRC clean in the kit's
KLayout deck, LVS matched against the xschem netlist, capacitance extracted (227 MOS, 50 rppd
segments, 20 cap_cmim and the wiring's capacitors), and its own row `core_gain` (the mixer's
conversion gain on the extracted core, at least 1 dB, every corner); the planted fault
`quad_gates_straight` (the cross-quad's sn-side gates wired straight, tests/faults/) fails its
LVS. What the drawing changed and why: docs/notes/layout-*.md.

## Commands

Set-up and the main run (netlists from xschem, the layout, then both sign-offs; see "Run times"):

    make signoff

The mixer core's layout: `make layout` (Magic draws layout/mixer_core.tcl; tools/extblock.py adds
EXTBlock over its rppd, into build/layout/mixer_core.gds, which signoff/mixer_core.toml signs off
and signoff/kahsep.toml simulates); `make layout-png` renders it into docs/mixer_core_layout.png.
`make signoff` runs both configurations.

Tests (what CI runs, `bash .ci/run` on a clean clone: netlists, the layout, the tcltest suite
of the measurement code, the model and the datasheet generator, the whole sign-off run, then the
datasheet of that run into build/datasheet.md):

    make check

The datasheet, docs/datasheet.md, is generated from a sign-off run's output by
tools/datasheet.tcl (`make datasheet`). The model's records, too long for CI, are `make -j N
records` after `make signoff` (model/records.tcl: docs/records.md, docs/records/*.dat and the
curves docs/gain_supply_temp.png, docs/compression.png, docs/gain_rf.png, drawn by gnuplot).

The project needs the sign-off command `signoff` (with ngspice 45, xschem and the IHP SG13G2
kit under PDK_ROOT, as this machine has them). Its last line is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list; SIGNOFF FAIL, that something else failed. While working, one bench at one corner:
`signoff sim signoff/kahsep.toml BENCH --corner tt --samples 0`.

## Files

| Cell | File | Ports (order) |
|---|---|---|
| `ref_cgm` | xschem/ref_cgm.sch | `en ib_lna1 ib_lna2 ib_gm ib_quad vdd vss` |
| `lna_cs1` | xschem/lna_cs1.sch | `rf_in lg_a lg_b ls d1 ib en vdd vss` |
| `lna_cs2` | xschem/lna_cs2.sch | `d1 d2 ib en vdd vss` |
| `mixer_core` | xschem/mixer_core.sch, layout/mixer_core.tcl (drawn) | `gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss` |
| coils | spice/coils.spice | `coil a b`, `xfmr p1 p2 s1 s2`, `xfmr_ct p1 p2 pc s1 s2 sc` |
| `lna` | spice/lna.spice | `rf_in gp gn vb_gm ib1 ib2 en vdd vss` |
| `mixer` | spice/mixer.spice | `gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss` |
| `kahsep` | spice/kahsep.spice | `rf_in lo_p lo_n if_p if_n en vdd vss` |

Every leaf takes `en` (design review C6): the architecture's port lists of lna_cs1, lna_cs2 and
mixer_core have none, and en low left branches of them on (the LNA's cascode clamps, the mixer's
start-up feed RST); the whole circuit then drew 21.6 and 2.8 uA.

Benches (plain ngspice decks in benches/): `frontend`, `compression`, `lna`, `reference`,
`startup`, `iip3`, `cascade_nf` (the specification's rows), and the project's own `enable`,
`mixer`, `lna_ac`, `supply`, `coils`, `power_down`; the command benches `model` (model/bench.tcl,
with the block decks benches/model_lna.sp and benches/model_mixer.sp) and `ref_loop`
(benches/ref_loop.tcl). The behavioural model is model/kahsep.tcl (section Model below). Layout tools: tools/extblock.py (EXTBlock over the rppd of Magic's GDS),
tools/layout_png.py (the layout's picture); tools/datasheet.tcl (docs/datasheet.md from a
sign-off run, with docs/pins.csv and docs/area.csv); model/records.tcl (the model's records); planted faults in tests/faults/ (circuit slips: the start-up
injector's drain left open in ref_cgm, caught by the startup row; stage 1's load RD1 drawn at
half its width in lna_cs1, which moves the model's LNA gain by about 3 dB, caught by
lna_r_d1_high; a layout slip in the cross-quad, caught by LVS). Measurement code (Tcl, meas/): raw-file reading, single-bin DFT, conversion
gain, compression point, worst pick, settle extrapolation, the operating-point checks; its tests
in tests/ (`tclsh tests/all.tcl`), their inputs in tests/cases/. The shared design decisions
(RF unit device, bias currents, headroom) are in docs/design.md; each design failure met on the
way has a note in docs/notes/.

## Run times (design review R9)

Measured on this machine (8 cores), 2026-12-23:

| Run | Time |
|---|---|
| the whole circuit's operating point at tt, before and after `rshunt=1e12` (docs/notes/sim-operating-point-time.md) | 115 s, 8 s |
| the frontend bench at every point of the box at tt (`signoff sim ... frontend --corner tt --samples 0`, 7 runs at once) | 5 min 48 s |
| one `compression` run at tt, beside 12 other runs | 14 min |
| the whole `signoff run signoff/kahsep.toml` on commit ad6f88c (25 frontend, 2 compression, 24 mixer and 122 other bench runs, then the fault's start-up runs) | 35 min 24 s (248 CPU-minutes) |
| `make crossings` (45 runs, 8 at a time) | 15 min 33 s |
| `bash .ci/run` on a clean clone of commit b93a435 with an empty HOME (netlists, 88 tests, the whole sign-off run) | 38 min 56 s (286 CPU-minutes) |
| `make layout` (Magic draws the core, then EXTBlock), 2026-12-23 | 3 s |
| signoff/mixer_core.toml's drawn checks on the core: DRC (the kit's KLayout deck), LVS, extraction | 8 s, 5 s, 4 s |
| one frontend run at tt with the extracted core (`signoff sim ... --at temp=27 --at vdd=1.2`, alone) | 3 min 28 s |
| `bash .ci/run` on a clean clone of commit bc4d13a with an empty HOME (the extracted core in every whole-circuit bench; a compression run reached its 30-minute time-out) | 37 min 50 s |
| `bash .ci/run` on a clean clone of commit 1339bc4 with an empty HOME (compression's time-out 60 minutes; exit 0, SIGNOFF OPEN and PASS) | 41 min 15 s |
| the model bench at tt alone, 2026-12-24 (`signoff sim ... model --corner tt`: LNA block, mixer block, whole circuit) | 8 min 42 s |
| the model bench in the CI run of e865a9a, beside the other runs: LNA block, mixer block, whole circuit | tt 108 + 329 + 984 s, slow 122 + 360 + 253 s, fast 124 + 346 + 1552 s |
| one cascade_nf run (`signoff sim ... cascade_nf`), tt / slow / fast, 2026-12-24 | 1 min 41 s / 49 s / 53 s |
| `make -j5 records` (27 model points, stair=0, whole=0), 2026-12-24 | about 45 min |
| `bash .ci/run` on a clean clone of commit e865a9a (the model bench added; failed: the frontend at fast and at mismatch sample 1 passed their 20-minute time-out, one box point still fell back with itl2=400) | 74 min 12 s, exit 2 |
| `bash .ci/run` on a clean clone of commit d956b00 (frontend time-out 45 minutes, model 60, itl2=1000) | 64 min 27 s, exit 0 |

The benches' `minutes` are set from these: 45 for frontend (two runs passed 20 beside the model
bench's), 60 for compression (the extracted core passed 30 at tt under CI's load), 30 for mixer,
60 for the model bench (34 minutes at fast), 10 for cascade_nf. On 2 cores CI would take
several hours, far over CI's 120-minute limit (the run of e865a9a kept 8 cores busy for most
of its 74 minutes): the whole circuit's transient costs 7 ms an iteration in the devices'
equations (about 470 transistors and rppd, most of them the unit instances that mismatch
needs), and the model bench adds three whole-circuit transients of its own.
