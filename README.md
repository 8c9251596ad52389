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
behavioural model's. Every figure is from the clean-clone CI run of commit 2c7a280
(2026-12-24, `bash .ci/run` with an empty HOME, which runs `signoff run` on
signoff/kahsep.toml and signoff/mixer_core.toml; 46 min 50 s on 8 cores, exit 0: kahsep
SIGNOFF OPEN, every failing item on the pending list; mixer_core SIGNOFF PASS), unless a line
names another run. signoff prints "on the schematic" for the kahsep rows because three of the
four leaves are schematics; the mixer core in them is its extracted layout. The datasheet,
docs/datasheet.md, is generated from that run's output, with each row's typical, worst, corner
and source. "Worst" is over the corners tt (1.2 V, 27 C), slow (ss, 0.9 V, -40 C, rppd and cmim
wcs) and fast (ff, 1.3 V, 105 C, bcs); "box" adds the corners at 0.9 and 1.3 V and -40 and 105 C.

| Row (specification) | Limit | tt | Worst | Source | State |
|---|---|---|---|---|---|
| function_tt / function: IF purity | >= 20 dB | 69.63 dB | 63.16 dB (slow) | extracted core | met |
| conversion_gain | >= 12 dB | 20.22 dB | 19.46 dB (fast); box 18.16 dB (slow, 0.9 V, 105 C) | extracted core | met |
| conversion_gain_mismatch (8 samples, tt) | >= 12 dB | 19.87 to 20.50 dB (8 samples) | - | extracted core | met |
| cg_spread_db (goal: corners and samples) | <= 3 dB | - | 1.04 dB | extracted core | met |
| cg_box_spread_db (own goal: corners, box and samples) | <= 3 dB | - | 2.37 dB: 18.16 dB (slow, 0.9 V, 105 C) to 20.53 dB (tt, 1.3 V, -40 C) | extracted core | met |
| lo_if (every corner), lo_if_mismatch (samples) | <= -20 dBc | -52.6 dBc | -51.6 dBc (fast); samples -37.7 to -28.9 dBc | extracted core | met |
| lo_if_level (stretch, the same leak in dBm at -40 dBm RF) | <= -56 dBm | -88.4 dBm | -88.1 dBm (fast); samples -73.6 to -65.0 dBm | extracted core | met |
| s11 at 3.5 GHz | <= -8 dB | -16.53 dB | -15.95 dB (fast) | LNA with the extracted core as its load | met |
| lna_nf (.noise) | <= 4.5 dB | 1.94 dB | 2.28 dB (fast) | LNA with the extracted core as its load | met |
| input_p1db | >= -30 dBm, tt and slow | -24.96 dBm | -26.93 dBm (slow) | extracted core | met |
| gmr_spread_pct (goal) | <= 10% | gm*R 1.9315 | 1.37% | reference bench (extracted core in its whole-circuit part) | met |
| startup from a 10 us ramp | <= 20 us | 8.92 us | 13.49 us (slow) | schematic (ref_cgm alone) | met |
| power at 1.2 V | <= 18 mW, tt | 16.91 mW | - | extracted core | met |
| off current, en low (design review C6) | <= 1 uA, tt | 0.046 uA | 5.06 uA at fast (leakage, own stretch row) | extracted core | met |
| model_agreement | <= 1 dB | 0.120 dB | 0.128 dB (fast); 0.060 dB slow | model against the extracted core | met |
| model_law (own goal: the law at 1.1 V / 60 C and 1.0 V / -10 C, points no fit used) | <= 0.5 dB | 0.133 dB | 0.136 dB (fast); 0.135 dB slow | model against the extracted core | met |
| iip3 (stretch) | >= -20 dBm | -15.57 dBm | -17.92 dBm (slow) | extracted core | met |
| cascade_nf (stretch, an estimate from .noise) | <= 7 dB | 3.43 dB | 4.04 dB (fast); 3.11 dB slow | extracted core, estimate | met |
| mixer core's own row core_gain (signoff/mixer_core.toml) | >= 1 dB | 3.57 dB | 3.09 dB (fast) | extracted core | met |

The main figure, the conversion gain's spread over the whole box, the corners and the mismatch
run (goal `cg_box_spread_db`), has its figure in CI now: the frontend at fast, -40 C, 0.9 V,
whose windows scatter by about 1 mdB, settles under the settle check's floor of a tenth of its
criterion (design review D1) and gives 19.83 dB. The mixer's own spread (goal
`mixer_gain_spread_db`) has its figure too: 1.67 dB (2.41 dB at slow, 0.9 V, 105 C to 4.09 dB
at fast, 1.3 V, -40 C) against the project's 0.8 dB, pending with its cause; the LNA's 1.31 dB
against 1.0 dB likewise.

What moved since the previous whole run (the clean-clone CI run of d956b00, the same extracted
layout flow before the mixer core's switched start-up, R1 0.75 Mohm and RGS 15.7 um;
docs/notes/mixer-core-start-up-r1-benches.md): the gm pair's current came back toward its design
ratio, and the conversion gain fell with it: 20.35 to 20.22 dB at tt, 19.54 to 19.48 dB at slow;
at the box's crossings 18.37 to 18.16 dB (ss, 0.9 V, 105 C) and 20.48 to 20.39 dB (ff, 1.3 V,
-40 C); over the mismatch samples 20.03-20.68 to 19.87-20.50 dB. The spreads moved little:
`cg_spread_db` 1.15 to 1.04 dB, the box's whole spread 2.31 dB (without its refused point) to
2.37 dB. Every gain row stays met.

The mixer alone on its extracted core: gain 3.09 to 3.57 dB at the corners (budget 2 to 4),
T2's tuning 0.02 to 0.27 dB under its peak (limit 0.3), the gain's LO spread at most 0.44 dB
(0.5), the tail current's LO spread 7.35 / 10.51 / 4.95% (tt / slow / fast; 10%: pending, out
of reach after three recorded attempts), the sinks' and replicas' least margin over Vdsat
61.7 / 28.6 / 99.1 mV (50 mV: pending, out of reach after three recorded attempts); the LO at
the IF, each mismatch sample of the mixer alone, -91.8 to -63.1 dBm (stretch). What moved from
the schematic, and why, is in docs/notes/layout-*.md. Open, each in signoff/pending with its
cause: those two, the LNA's stage-2 overdrive, the block gain-spread goals, the crossings of
passives against transistors (`make crossings` of 2026-12-24 on the extracted core,
docs/crossings.md: the operating point converges at all 135 points of the box over five
processes and three passive corners; six rows held at every corner miss at the crossings), the
run time (41 minutes against 30) and the LO buffer, not built yet. The receive chain's IF PGA and gain logic are built (section The receive chain).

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
points). No constant is fitted to the whole circuit.

**The law of supply and temperature** (Kahsep architecture, "The model's law"; design review
D3). At a process corner with its own point (V0, T0), each block's G0 in dB and A1 in dB of
volts is

    y(V, T) = y0 + a_T dT + b_T dT^2 + a_V dV + b_V dV^2 + c_VT dV dT,   dV = V - V0, dT = T - T0

with the cross term, which the transistors need (at ss the gain rises 0.80 dB from 0.9 to
1.3 V at -40 C but 1.40 dB at 105 C). The six coefficients are fitted (least squares, Householder
QR on scaled columns; an undetermined column is an error) from the block runs at six points of
the corner: its own, the two box vertices next to it, the one opposite, and a midpoint on each
axis (tt, inside the box: the ends of both axes through its point and the vertex of largest
|dV dT|). The model then gives the conversion gain and the compression point anywhere in the box.

The command bench `model` (model/bench.tcl) runs at each corner, through signoff's header and
cells, 15 ngspice runs two at a time: the LNA block (benches/model_lna.sp: operating point, .ac,
a staircase of four 4 ns steps to -17 dBm) and the mixer block (benches/model_mixer.sp: a 50 ns
pre-roll for the small-signal gain, then two 15 ns steps at 120 and 200 mV at gp-gn) at the six
fit points, and the whole circuit (benches/frontend.sp) at the corner and at two check points
inside the box that no fit used, 1.1 V / 60 C and 1.0 V / -10 C. It prints the block parameters
at the corner, `cg_model_db` (the model at the frontend bench's -40 dBm), `ip1db_model_dbm`,
`cg_transistor_db`, `cg_error_db` (the locked row `model_agreement`, 1 dB), and at each check
point the law's gain, the transistors' and their difference, `law_error_db` the larger (own goal
`model_law`, 0.5 dB); it exits non-zero when a run voids or a fit fails. Tests:
tests/model.test (cascade answers, staircase fits, missing or garbled parameters, blocks at
different biases) and tests/law.test (a law of known coefficients, exact fits from six synthetic
points at slow, tt and fast, a least-squares fit, too few, singular, repeated, garbled and
outside points). How the block runs were cut to what the law needs, with the figures before and
after: docs/notes/model-law-block-runs.md.

Results (clean-clone CI run of 2c7a280, the model against the whole circuit with the extracted
mixer core; each line tt / slow / fast):

| Figure | tt | slow | fast | Row |
|---|---|---|---|---|
| cg_transistor_db: the frontend bench at the corner | 20.217 dB | 19.478 dB | 19.461 dB | - |
| cg_model_db: the model at -40 dBm | 20.097 dB | 19.418 dB | 19.333 dB | - |
| cg_error_db | 0.120 dB | 0.060 dB | 0.128 dB | `model_agreement`, 1 dB (locked) |
| law at 1.1 V / 60 C: model, transistors | 19.593, 19.704 dB | 19.488, 19.573 dB | 19.491, 19.592 dB | `model_law_p1`, 0.5 dB |
| law at 1.0 V / -10 C: model, transistors | 19.876, 20.009 dB | 19.656, 19.791 dB | 19.824, 19.960 dB | `model_law_p2`, 0.5 dB |
| law_error_db, the larger | 0.133 dB | 0.135 dB | 0.136 dB | `model_law`, 0.5 dB |
| A1 of the LNA (Vs/2), of the mixer (gp-gn) | 24.0, 162.1 mV | 18.4, 130.0 mV | 28.0, 197.7 mV | - |
| ip1db_model_dbm (the compression bench: -24.96 tt, -26.93 slow) | -25.02 dBm | -26.93 dBm | -23.35 dBm | - |

Over every point of the box and the check points that the sign-off run gives, the law stays
within 0.157 dB of the transistors, 0.153 dB at the points that no fit used (docs/records.md).
The circuit fault `rd1_half_width` (stage 1's load RD1 drawn at half its width, tests/faults/)
is caught in the same run by the row `lna_r_d1_high`: 131.3 to 138.3 ohm at the corners against
at most 100.

`make records` (model/records.tcl) draws each corner's laws from a whole sign-off run's model
bench output over the box, with the transistors' points of that run beside them (docs/records.md,
docs/gain_supply_temp.png, docs/compression.png, docs/gain_rf.png).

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

## The receive chain (kahsep_rx)

Beyond the specification (Kahsep architecture, "Beyond the specification: the receive chain";
design review E1 to E5): the front end `kahsep`, unchanged, feeds an IF programmable-gain
amplifier `if_pga` (0 to 21 dB in 3 dB steps, a thermometer code g1..g7), set by the gain logic
`pga_ctrl` on its own supply dvdd. The LO buffer is not built: the chain takes its LO from the
bench.

```
kahsep_rx: rf_in --[kahsep front end]-- if_p/if_n --[if_pga]-- out_p/out_n --> next stage (2 kohm || 200 fF a side)
           lo_p/lo_n (from outside; the LO buffer is not built)   ^ g1..g7 thermometer, level-shifted into vdd
           clk, rst_n, gain_set[2:0], ld --[pga_ctrl, dvdd]-------+  gain_now[2:0]
           ref_cgm (second instance) --ib_gm--> if_pga ib
```

| Cell | File | Ports (order) |
|---|---|---|
| `if_pga` | xschem/if_pga.sch | `in_p in_n out_p out_n g1 g2 g3 g4 g5 g6 g7 ib en vdd vss` |
| `pga_ctrl` | rtl/pga_ctrl.sv, rtl/pga_ctrl_cg.sv (the flow's clock gate: flow/pga_ctrl/pga_ctrl_cg.v) | `clk rst_n gain_set[2:0] ld g[6:0] gain_now[2:0]` |
| `kahsep_rx` | spice/kahsep_rx.spice | `rf_in lo_p lo_n out_p out_n clk rst_n gain_set2 gain_set1 gain_set0 ld gain_now2 gain_now1 gain_now0 en vdd dvdd vss` |

- **if_pga** (schematic): three fixed AC-coupled, cascoded, rppd-loaded stages (12, 6 and 6 RF
  units a side; one stage gives about 10 dB at 0.9 V, so 21 dB and the losses take three: E1),
  biased by a tail replica from a second ref_cgm's ib_gm, so that each stage's gain is gm*R held
  by the constant-gm loop. The gain is switched at the input: the 2 kohm rppd load that the front
  end is specified into (E4) is a tapped ladder, 1 kohm a side to vss, a tap a code, its switches
  NMOS with source and drain at 0 V and their gates level-shifted into vdd inside the cell (E2;
  no dvdd pin, no static current in either state). Switched degeneration was not used: at 0.9 V
  the tail units' own resistance (20 to 38 kohm) shunts it (docs/notes/pga-switched-degeneration.md).
- **pga_ctrl**: on `ld` it takes gain_set and steps the thermometer code one bit a clock toward
  it; a new `ld` retargets; every output from a flop; reset asserts asynchronously and releases
  through two flops; all flops sit behind one clock gate enabled only by ld, a ramp short of its
  target or a reset not yet released, so that the idle logic's clock pins stand still (E2).
  Benches: `pga_ctrl_tb` (self-checking, against a separate reference model, tb/pga_ctrl_ref.svh,
  on the RTL and on the kit's cells), `pga_ctrl_reset` (no unknown output), `pga_ctrl_flow` (the
  kit's stock ORFS flow by flow/pga_ctrl/run.sh: routed, DRC, OpenSTA at slow_1p08V_125C and
  fast_1p32V_m40C with a 5% derate, the idle current from a gate-level VCD). Planted fault:
  tests/faults/pga_ctrl_therm_reversed.patch (g filled from the wrong end), caught by
  `pga_ctrl_failures`. `make pga-ctrl-tb`, `make pga-ctrl-reset`, `make pga-ctrl-flow`,
  `make pga-ctrl-cosim` (what d_cosim loads).
- **kahsep_rx** and its bench `chain`: the front end, if_pga with its reference, the logic in
  Icarus through ngspice's d_cosim, its outputs through the kit's sg13g2_buf_1 on dvdd; one
  transient at -60 dBm RF steps the code 0 to 7, each held two clock periods (62.5 ns), gain by
  10 ns DFT windows at the end of each hold with the settle check; a second session with en low
  and the clock running gives each supply's off current (docs/notes/chain-run-cost.md,
  docs/notes/chain-cosim-one-analysis.md). At tt, slow and fast only (E5).

Results (own rows, not locked; schematic of if_pga, the mixer core extracted in the chain; the
clean-clone CI run of fcdad3b, 2026-12-24, had not ended when this was written, so these are
`signoff sim` runs of the same tree of 2026-12-24, one bench at one corner):
- Chain gain, codes 0 to 7 (RF source EMF/2 to out, 300 MHz, -60 dBm): tt 20.92, 23.92, 26.92,
  29.91, 32.90, 35.88, 38.86, 41.83 dB (the PGA before its second attempt, whose code-7 gain at
  tt is the same to 0.01 dB); slow 19.44 ... 40.40 dB; fast 19.93 ... 40.80 dB. Spread over the
  three corners 1.43 to 1.58 dB a code (goal 3 dB); every step 2.9 to 3.1 dB, monotonic. Power at
  tt 21.0 mW (28); off current with en low and the clock running at tt 0.090 uA on vdd, 0.0012 uA
  on dvdd, plus the logic's idle 0.700 uA from its flow (goal rx_off_dvdd_ua, 1 uA). One chain
  run takes 36 to 38 minutes of one core (docs/notes/chain-run-cost.md).
- if_pga alone (the pga bench over the whole box and 8 samples): codes at tt 0.66 to 21.66 dB,
  within 1 dB of nominal (met); steps 2.87 to 3.16 dB everywhere (met); common-mode move 0 mV
  (met); not met (signoff/pending): each code within 0.3 dB of tt (1.66 dB below at fast and
  slow, 105 C, 0.9 V; 0.70 dB above in sample 3), bandwidth at code 7 548.5 MHz at slow (600),
  1 dB point at 0.9 V 196.3 mV (300), noise 3.03 nV/rtHz at tt (2.5), current 2.67 mA at tt (2.0).
- pga_ctrl (`signoff sim` of its three benches): 0 failures in 236,040 checks (RTL and cells),
  0 unknowns in 19,396 reset-test samples, routed with 0 DRC and antenna violations, slack at
  slow_1p08V_125C setup 22.35 ns / hold 0.465 ns, at fast_1p32V_m40C 23.74 / 0.161 ns with a 5%
  derate, idle current 0.700 uA at tt; 92 cells. The planted fault (g filled from the wrong end)
  gave 67,300 failures on a patched copy.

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
`mixer`, `lna_ac`, `supply`, `coils`, `power_down`, and `op` (the whole circuit's operating point
alone, which `make crossings` runs over the whole box); the command benches `model` (model/bench.tcl,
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

## Run times (design review R9, D2)

Measured on this machine (8 cores). CPU-minutes are user plus system time from `time` or
`/usr/bin/time` over the whole command, its children included; "-" where a run was timed by the
clock alone.

| Run | Wall time | CPU-minutes |
|---|---|---|
| `bash .ci/run` on a clean clone of commit fcdad3b with an empty HOME, 2026-12-25 (the receive chain added: the pga bench over the box and samples, the logic's three benches, the chain at three corners; both sign-offs complete, kahsep SIGNOFF OPEN, mixer_core SIGNOFF PASS; exit 2: its last step, the datasheet, failed on a quote in spice/kahsep_rx.spice, mended in 46e4c79, whose whole CI was not run) | 71 min 12 s | 435 |
| `bash .ci/run` on a clean clone of commit 2c7a280 with an empty HOME, 2026-12-24 (netlists, layout, 315 tests, both sign-off runs, the datasheet; the kahsep sign-off's benches 42 min 37 s of it), with other simulation and flow jobs of one thread each running beside it on the machine | 46 min 50 s | 299 |
| the same tree in an earlier clean-clone run on a machine with nothing beside it (its commit, 4845ef1, was not kept; the figures of both runs are equal, digit for digit, in the datasheet) | 41 min 1 s | 296 |
| `bash .ci/run` on a clean clone of commit 7a9f37d (before the cuts of design review D2; the model with no law) | 56 min 29 s | 417 |
| `bash .ci/run` on a clean clone of commit d956b00 (frontend time-out 45 minutes, model 60, itl2=1000) | 64 min 27 s | - |
| the model bench, one corner (`signoff sim ... model --corner C --samples 0 -j 1`, the three corners side by side beside two other ngspice runs), 2026-12-24 | 16 min 0 s to 16 min 29 s | 31 to 33 |
| the model bench before its law (one LNA block, one mixer block, one whole circuit a corner), 2026-12-24 | - | 10.5 / 10.5 / 12.8 (tt / slow / fast) |
| one chain run (503.75 ns with the logic in d_cosim, then a 1 us off run; reltol 1e-3, KLU), tt / slow / fast, beside other runs, 2026-12-24 (docs/notes/chain-run-cost.md) | 35 min 44 s / 35 min 40 s / 38 min 15 s | 35.3 / 35.2 / 38.2 |
| one pga run (all eight codes, .noise, the compression transients), one core, 2026-12-24 | about 55 s | about 0.9 |
| the gain logic's flow bench (ORFS, OpenSTA at two corners, the idle VCD), 2026-12-24 | 48 s | 0.95 |
| one frontend run (60 ns, KLU), alone or beside a few others, 2026-12-24 | 3 min 45 s to 3 min 56 s | 3.7 to 3.9 |
| the same with ngspice's default sparse solver (docs/notes/sim-klu-transients.md) | 7 min 10 s | about 7.2 |
| one mixer run with the LO sweep (LO off from the operating point, three LO levels), tt / slow / fast | 10 min 21 s to 10 min 37 s | about 10.5 |
| one mixer run at one LO level (`lo_sweep=0`) | about 2 min 52 s | about 2.9 |
| one compression run (KLU, staircase -36 to -21 dBm, 160 ns), tt / slow / fast | 7 min 51 s to 9 min 41 s | about 8 to 9.7 |
| one iip3 run (KLU), fast / slow / tt | 7 min 19 s to 8 min 23 s | about 7.3 to 8.4 |
| lna_ac at one point with `full = 0` (the operating point and the gains at 3.5 GHz) against the full sweep | 19 s, 40 s | 0.3, 0.7 |
| `make crossings` on the extracted core (8 at a time: 45 bench runs and 135 operating points), 2026-12-24 | 10 min 56 s | 82 |
| `make layout` (Magic draws the core, then EXTBlock) | 3 s | 0.05 |

Where the sign-off's time goes, and what each cut moved (each figure it touches at tt, slow and
fast, before and after): docs/notes/sim-klu-transients.md (KLU in the frontend, compression and
iip3 decks; the compression staircase; lna_ac's `full = 0`; the mixer's LO-off state from its
operating point) and docs/notes/model-law-block-runs.md (the model bench's block runs). The
benches' `minutes` (signoff/kahsep.toml) are at least twice their runs under CI's load: frontend
20, compression 40, iip3 30, mixer 30, model 60, cascade_nf 10.

CI takes 41 minutes, against the specification's aim of 30 and the design review's (D2) about
200 CPU-minutes: the cuts took it from 417 to 296 CPU-minutes and from 56 to 41 minutes, and the
model bench's law added about 60 CPU-minutes of it back. What still costs the most, each a
single-threaded run of the whole circuit with the extracted core: the frontend bench (25 runs of
about 4 minutes: corners, box and the 8 mismatch samples, about 96 CPU-minutes), the mixer bench
(4 LO-sweep runs of about 10.5 minutes and 20 single-LO runs of about 3, about 100) and the model
bench (15 runs a corner, about 96). The run time stays open in signoff/pending (`ci_time`).
