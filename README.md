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

From the schematic: the four leaf cells as xschem netlists with estimated wire loads
(cap_cpara) and the kit's junction areas; no layout is drawn or extracted yet. Every figure is
from the CI run of 2026-12-23 on a clean clone of commit b93a435 with an empty HOME (`bash
.ci/run`, whose `signoff run signoff/kahsep.toml` prints them; 38 min 56 s on 8 cores, verdict
SIGNOFF OPEN: every failing item is on the pending list). "Worst" is over the three corners tt
(1.2 V, 27 C), slow (ss, 0.9 V, -40 C, rppd and cmim wcs) and fast (ff, 1.3 V, 105 C, bcs); "box"
adds every corner at 0.9 and 1.3 V and -40 and 105 C.

| Row (specification) | Limit | tt | Worst | Source | State |
|---|---|---|---|---|---|
| function_tt: IF purity, 300 MHz over other IF lines | >= 20 dB, tt | 72.98 dB | - | schematic | met |
| function: the same at every corner | >= 20 dB | 72.98 dB | 62.44 dB (slow) | schematic | met |
| conversion_gain | >= 12 dB | 19.79 dB | 18.61 dB (slow); box 17.63 dB (slow, 0.9 V, 105 C) | schematic | met |
| conversion_gain_mismatch (8 samples, tt) | >= 12 dB | 19.47 to 20.03 dB | - | schematic | met |
| cg_spread_db (goal): corners and mismatch | <= 3 dB | - | 1.42 dB (18.61 to 20.03 dB) | schematic | met |
| cg_box_spread_db (the project's goal): corners, box and mismatch | <= 3 dB | - | 2.40 dB (17.63 to 20.03 dB; the first cut 4.47 dB over the box) | schematic | met |
| lo_if_mismatch (design review C9): LO line at the IF, 8 samples | <= -20 dBc | -45.4 to -21.0 dBc | -71.0 dBc at the corners (fast) | schematic | met |
| s11 at 3.5 GHz | <= -8 dB | -16.53 dB | -15.95 dB (fast) | schematic | met |
| lna_nf (.noise, source at 290 K) | <= 4.5 dB | 1.94 dB | 2.28 dB (fast) | schematic | met |
| input_p1db | >= -30 dBm, tt and slow | -25.05 dBm | -27.07 dBm (slow) | schematic | met |
| gmr_spread_pct (goal): gm*R of the reference | <= 10% | gm*R 1.9315 | 1.37% (corners and box) | schematic | met |
| startup from a 10 us ramp | <= 20 us | 8.92 us | 13.49 us (slow) | schematic | met |
| power at 1.2 V | <= 18 mW, tt | 16.67 mW | - | schematic | met |
| off current, en low, whole circuit (design review C6) | <= 1 uA, tt | 0.039 uA | 4.31 uA of leakage at fast (stretch row) | schematic | met |
| model_agreement | <= 1 dB | - | - | model | pending: the model is not built |
| iip3 (stretch) | >= -20 dBm | - | - | extracted | not built |
| cascade_nf (stretch, estimate) | <= 7 dB | - | - | schematic | not built |

Open in that run, each in signoff/pending with its cause: the mixer's gm sink 35.4 mV over
Vdsat at slow (50 mV), its quad tail current moving 11.0% with the LO at slow (10%), the LNA's
stage-2 overdrive 0.118 V (0.2 V, three recorded attempts), and the project's own block goals on
the gain over the box: LNA 1.31 dB (1.0) and mixer 1.76 dB (0.8). The crossings of passives
against transistors, run outside CI (`make crossings` of 2026-12-23, docs/crossings.md, schematic),
keep the conversion gain at 17.99 to 19.47 dB but miss five headroom and resistor rows, listed in
signoff/pending (docs/notes/crossings-passives-against-transistors.md).

The project's own rows (review findings, budgets, the coil models) are in
signoff/kahsep.toml; the review's findings and what answers each are in docs/review.md. What is
not met or not built is in signoff/pending, which CI prints.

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

Tests (what CI runs, `bash .ci/run` on a clean clone: netlists, the measurement code's tcltest
suite, and the whole sign-off run):

    make check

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
`startup`, `iip3` (the specification's rows), and the project's own `enable`, `mixer`, `lna_ac`,
`supply`, `coils`. Layout tools: tools/extblock.py (EXTBlock over the rppd of Magic's GDS),
tools/layout_png.py (the layout's picture); planted faults in tests/faults/ (a circuit slip in
ref_cgm, caught by the startup row; a layout slip in the cross-quad, caught by LVS). Measurement code (Tcl, meas/): raw-file reading, single-bin DFT, conversion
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

The benches' `minutes` are set from these: 20 for frontend, 30 for compression and mixer. On 2
cores CI would take about 2 hours 25 minutes (its CPU time over two), over CI's 120-minute
limit: the whole circuit's transient costs 7 ms an iteration in the devices' equations (about
470 transistors and rppd, most of them the unit instances that mismatch needs).
