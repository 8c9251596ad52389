# Kahsep: the design review's findings and what answers them

The *Kahsep design review of the plan* found ten faults (R1 to R10); each needs a test or a run.
This table names, for each, the test or run that answers it in the project, and its result.
Figures in the two tables are from the schematic (the leaves as xschem netlists with estimated
wire loads), from the clean-clone CI run of commit b93a435 (2026-12-23), before the mixer core
was drawn; the run that made each is named. The mixer core is now drawn and every
whole-circuit bench simulates its extraction: the figures with the extracted core, and what
moved, are in README's Results and docs/notes/layout-*.md. "CI" means a row or goal of
`signoff run signoff/kahsep.toml`, run on every landing; a figure from a single
`signoff sim ... --corner C` run names it so.

The cases of the second review of the plan, with the runs that check them, are in
[review-plan-cases.md](review-plan-cases.md).

| Finding | Fix in the design | Test or run | Result |
|---|---|---|---|
| R1: the LO set the quad's current | NMOS tail sink MT at T2's secondary centre tap, bypassed by CT; quad switches at half the unit density | `mixer` bench at every corner: LO -3, 0, +3 dBm and off in one deck (rows `mixer_lo_gain_spread`, `mixer_quad_lo_spread` at every corner and at (ff, 105 C, 0.9 V), `mixer_quad_current` at tt, CI) | Gain within 0.31 / 0.24 / 0.46 dB of 0 dBm's (tt / slow / fast; 0.48 dB at the crossing; limit 0.5 dB); tail current spread 7.8 / 11.0 / 5.3% (5.5% at the crossing; limit 10%); tail 2.07 mA at 0 dBm, tt. **Open:** 11.0% at slow (pending `mixer_quad_lo_spread`). Whole sign-off run of 2026-12-23 (README, Results). |
| R2: the gain split failed the noise row at 105 C | Stage 1 carries about 18 dB to d1; stage 2 cascoded and source-degenerated | `lna` bench (.noise with per-device parts: `stage1_share`; rows `lna_nf`, `lna_nf_budget`, `lna_nf_budget_hot`, `lna_stage1_share`, and `lna_stage1_share_low_supply` at (ff, 105 C, 0.9 V), CI); `lna_ac` (`lna_stage1_gain`, CI) | NF 1.94 dB tt, 1.70 slow, 2.28 fast (105 C); stage 1 share 0.81 to 0.82 at the corners, 0.807 at the crossing; stage 1 gain 18.08 to 18.52 dB. **Open:** stage 2's overdrive is 0.118 V at slow against 0.2 V (pending `lna_stage2_overdrive`, three recorded attempts). Whole sign-off run of 2026-12-23. |
| R3: diode replicas set devices at Vds = vdd | Cascode with a Vds-matched cascoded replica in each LNA stage; tail sinks under the gm pair and the quad with replicas at their own Vds; the reference's amplifier holds its loop NMOS drains equal | `supply` bench, each stage's current at vdd 0.9, 1.2, 1.3 V at every corner (rows `supply_*`, CI); `frontend` at tt, 0.9 and 1.3 V (goals `cg_supply_rise_db`, `cg_supply_fall_db`, CI) | Gain 18.94 / 19.79 / 19.98 dB at 0.9 / 1.2 / 1.3 V (tt): rise 0.19 dB, fall 0.85 dB (limit 1 dB). Each stage's current over 0.9 to 1.3 V moves at most 2.13% (M1), 2.46% (M2), 1.81% (gm pair), 1.87% (quad) over the corners (limit 5%; CI run of README, Results). |
| R4: transformers tuned as two tanks split | Balun: primary untuned, secondary tuned and damped by RB; T2: tuned across both windings as one network, with little cap_cmim in its tuning | `lna_ac` (`n_peaks`, `peak_ghz`; rows `lna_single_peak`, `lna_peak_low/high`, and the cap corner's cost `lna_d1_detune`, `lna_sec_detune`, CI); `mixer` (T2's network gain from an .ac: row `mixer_t2_cap_cost`, CI) | Balun: one peak at every corner, 3.55 GHz at tt. What the cap_cmim corner costs at 3.5 GHz: d1 0.089 dB, balun secondary 0.031 dB, T2 0.280 dB (worst corner each; limit 0.3 dB, design review C3). Whole sign-off run of 2026-12-23. |
| R5: the start-up row could pass a dead reference | Start-up injector M16 with sensor M15; runs to 60 us; `en` rows | `startup` (rows `startup`, `startup_box`, CI); `enable` (rows `enable_restart`, `enable_restart_box`, `enable_off_current`, CI); the fault `open_injector` (CI) | Start-up 8.92 us tt, 13.49 slow, 7.78 fast, at most 13.49 us over the box (limit 20 us); restart from `en` 0.76 / 2.61 / 0.82 us; the reference with `en` low 0.015 / 0.008 / 0.894 uA. The fault is caught: with the injector's drain open the start-up row fails at every corner. Whole sign-off run of 2026-12-23. |
| R6: a wrong operating point passed silently | `post` (meas/post.tcl) voids a run on a failed or fallback operating point or an ngspice error, and judges the reference's operating point from the run itself (C2 below); settling from three windows | tcltest `post.test` (fallback log, partial current, dead, latched, injecting, missing and garbled figures); every bench that needs the reference runs the post (CI) | The tests pass (`tclsh tests/all.tcl`). The first cut's band of +-5% on the reference current was replaced by C2's check. Run once outside CI on the first cut (2026-12-23, a copy with the open-injector patch, `lna` at tt): with a .nodeset at half current (the PMOS gate at 0.80 V) and with one at the zero state, the operating point still came to the full current (50.016 uA) and the bench printed its usual figures; this reference's operating point does not stop at a partial current, so the case did not arise. The frontend and compression benches were not run so. |
| R7: the compression reference was read before the circuit settled | LO legs start at 0 V; 40 ns pre-roll with its own settle check; return step within 0.1 dB | `compression` (row `input_p1db` at tt and slow, CI); synthetic cases in `benches.test` | ip1db -25.05 dBm at tt, -27.07 at slow (limit -30 dBm); returns within 0.014 dB, pre-roll settled to 0.002 dB (whole sign-off run of 2026-12-23). Pre-roll doubled to 80 ns (`make r7`), run on the first cut only: -23.50 dBm at tt (moved 0.018 dB) and -26.40 at slow (0.041 dB). |
| R8: constant gm fixed on a long device | Reference gm NMOS M1 is six RF units (4 um, 0.13 um); PMOS mirrors 2 um long | `reference` bench: `gmr` and each stage replica's gm times its load rppd at every corner (goals `gmr_spread_pct`, `stage1_gmr_spread_pct`, `stage2_gmr_spread_pct`, `gmpair_gmr_spread_pct`, CI), and over the box (`ref_gmr_box_*`, goal `ref_gmr_box_spread_pct`) | gm*R 1.9315 at tt, 1.905 to 1.922 over the corners and the box: 1.37% spread (limit 10%). Stage products: 2.90% (stage 1), 3.14% (stage 2), 0.44% (gm pair) (limit 5%). Whole sign-off run of 2026-12-23. |
| R9: CI time | Benches' `minutes` set from timed runs; the whole circuit's operating point and transient made cheaper (docs/notes/sim-operating-point-time.md) | README, "Run times" | See README. |
| R10: the plan's second step (corners closed and the core drawn) did not fit its time | Corner closure first, the core's drawing next | CI with only recorded misses and unbuilt parts pending | See signoff/pending: the open rows. The core's layout, its fault and the iip3 bench are built (README, Results); so are the model with its agreement row, its circuit fault and records, the cascade_nf estimate and the datasheet (README, Model). |

## The review of the first cut (C1 to C10)

The *Kahsep design review*, "Review of the first cut", found ten more cases. Figures are from
the schematic, the CI run of 2026-12-23 named in README's Results, unless a line names another
run.

| Finding | Fix in the design | Test or run | Result |
|---|---|---|---|
| C1: mismatch moved the gain more than the whole range | The reference core and every replica built of repeated unit instances (no m=, no one instance of many fingers where the length draw matters): M1 six RF units, M2 192 units, R1 eight segments; LNA stage 1 M1 25 instances, its replica 12; stage 2 25 and 6; the mixer's sinks and replicas at their own Vds | Rows `ref_ib_*_mismatch`, `lna_stage1_mismatch`, `lna_stage2_mismatch`, `mixer_gm_current_mismatch`, `mixer_quad_current_mismatch`, `conversion_gain_mismatch` (8 fixed seeds at tt, CI); 300 seeds of the reference bench (docs/notes/ref-mismatch.md) | Reference unit current 1.76% one sigma (300 seeds, the reference bench, scratch); its outputs against it 0.10 to 0.27%; stage 1 0.84%, stage 2 1.82%, gm pair 0.92%, quad 0.65% (sigma over mean of 8 samples; limit 2%). Conversion gain over the 8 samples 19.47 to 20.03 dB, every sample giving a figure (row `conversion_gain_mismatch`). |
| C2: the operating-point check was a table of three corners | `post` judges the run's own operating point: gm*R of M1 with R1 within +-10% of its design value 1.931, the regulating amplifier's inputs within 20 mV, the injector under 1 uA, no fallback or failed stepping in the log; no table | tcltest `post.test` (a case for each way it fails: partial current, dead, latched amplifier, injecting, missing gm*R, missing amplifier figure, garbled figure, fallback, error, and the start-up bench's final state), `figures.test` (op-*), every bench that needs the reference (CI) | The tests pass (`tclsh tests/all.tcl`: 88 run, 0 failed). Every corner, box point and mismatch sample of the sign-off run gives its figure, once the whole-circuit decks start the operating point from gmin stepping (docs/notes/sim-operating-point-time.md). With the extracted mixer core some points fell back to the transient operating point again, and the post voided them; `itl2=400` (400 Newton iterations a gmin or source step) lets gmin stepping pass the core's bias loop's zero-current state (docs/notes/sim-op-extracted-core.md); the power-down bench now has a post too, and its slow corner converges with `itl1=4000` (docs/notes/bench-power-down-op.md). |
| C3: the three corners did not bracket the gain | Every gain-setting rppd of 2.0 um segments (the reference resistor's head share); the LNA's tuned nodes damped to loaded Q about 2; T2 tuned with little cap_cmim; on-chip decoupling (C5) | Rows `cg_box_low`, `cg_box_high` (frontend at every corner with vdd 0.9 and 1.3 V and -40 and 105 C), goal `cg_box_spread_db` over corners, box and mismatch, at most 3 dB; the locked goal `cg_spread_db`; the cap corner's cost `lna_d1_detune`, `lna_sec_detune`, `mixer_t2_cap_cost`; block goals `lna_gain_spread_db`, `mixer_gain_spread_db` (CI); `make crossings` (docs/crossings.md) | Conversion gain 17.63 dB (slow, 0.9 V, 105 C) to 20.00 dB (tt, 1.3 V, -40 C) over the corners and the box; with the mismatch run's 19.47 to 20.03 dB, the whole spread is 2.40 dB (limit 3; the first cut 4.47 dB over the box alone). `cg_spread_db` (corners and mismatch) 1.42 dB. At the crossings of passives against transistors (`make crossings`, docs/crossings.md) the gain is 17.99 to 19.47 dB; five headroom and resistor rows miss there (pending `crossing_misses`). Cap corner: 0.089, 0.031, 0.280 dB (limit 0.3). **Open:** the LNA spans 1.31 dB (project goal 1.0) and the mixer 1.76 dB (project goal 0.8): pending with their causes. |
| C4: the gm pair's sink was in triode | Sink MGS of 100 um / 1 um units at 0.5 uA/um, its replicas MGR0, MGR1 held at the sink's own Vds; RGS raises vb_gm to 0.742 V at slow | Row `mixer_vdsat_margin` (least Vds - Vdsat of the sinks and their replicas, PSP's own vds and vdss, every corner, CI) | 72.5 mV tt, 90.1 mV fast (limit 50 mV); **open:** 35.4 mV at slow (the first cut was 41 mV under): pending `mixer_vdsat_margin`, with the headroom analysis in docs/notes/mixer-sink-headroom.md. |
| C5: no supply decoupling, ideal supplies | `kahsep_decap` in the top level, eight of them: 7.35 pF cap_cmim across the supply and 22 pF behind an 11.8 ohm rppd damper each (235 pF in all) | Every whole-circuit bench (frontend, compression, supply, power_down) feeds vdd through 1 nH and 0.3 ohm stated in the deck; rows `lo_if` and `function` at every corner (CI) | At tt with the package model: 19.92 dB and the LO at the IF -73.1 dBc with the decoupling, 18.36 dB and -31.7 dBc without (scratch runs, docs/notes/top-supply-decoupling.md). CI: LO at the IF -76.4 to -71.0 dBc at the corners; purity at least 62.4 dB. |
| C6: `en` switched off only the reference | Every leaf takes `en`: the LNA's cascode clamps replaced by mirrors that carry nothing when the reference is off, its replica and cascode gates held at vss; the mixer's start-up feed RST switched by MPEN and vbg held at vss by MOQ | `power_down` bench: the whole circuit, en low, transient 2 us (rows `off_current` at tt, stretch `off_current_leakage` at every corner, CI) | 0.039 uA at tt (limit 1 uA; the first cut 21.6 uA), 0.0006 uA at slow, 4.31 uA of leakage at fast (1.3 V, 105 C) (docs/notes/lna-enable.md, docs/notes/mixer-enable.md). |
| C7: six slips passed the measurement tests | A known-answer case for each | tcltest `slips.test` (mixer scale, gain from the last window, unsettled pre-roll, a 1 GHz line for purity, windows alternating in sign, start-up with no injector figure) | Each slip, applied to a copy of meas/, fails exactly its case (run once, 2026-12-23); all six pass on the project's code. |
| C8: the reference's regulating loop had no bench | `ref_loop`, a command bench: the loop broken at the amplifier's output with a large L and C, Tian's method | Rows `ref_loop_phase_margin`, `ref_loop_gain_margin` at every corner and `_box` over the box, stretch `ref_loop_crossover` (CI) | Phase margin 73.6 to 77.3 degrees at the corners, at least 60.2 over the box (limit 45); gain margin 23.2 to 25.8 dB, at least 18.3 over the box (limit 10); crossover 2.6 to 4.1 MHz. |
| C9: the LO reached the IF under mismatch, unseen | The frontend prints `lo_if_dbc`, the 3.2 GHz line of the differential IF over the 300 MHz line | Rows `lo_if_mismatch` (every sample of the 8-seed run at tt) and `lo_if` (every corner), at most -20 dBc: the specification's IF purity of 20 dB carried to the LO's line above the IF band (CI); stretch `mixer_lo_if` on the mixer alone | -45.4 to -21.0 dBc over the 8 samples (the CI run); -76.4 to -71.0 dBc at the corners. The mixer alone, whose IF is 17 dB smaller, shows -23.8 to -5.9 dBc over its own samples (stretch, printed). |
| C10: devices at the edge | Stage 2's M2 and the replica cascodes given room; the noise split held at the crossing | Rows `lna_headroom` (least Vds - Vdsat of the LNA's current-setting devices over 27 points of the box), `ref_headroom`, `ref_headroom_box`, `lna_stage1_share_low_supply`, `mixer_vdsat_margin` (CI); the rppd vmax warnings read in docs/notes/lna-vmax-warnings.md | LNA at least 51.0 mV over Vdsat over the box; reference at least 51.6 mV; stage 1 share 0.807 at (ff, 105 C, 0.9 V) (limit 0.8). **Open:** the mixer's sink at slow (C4). |

## The review of the drawn core (D1 to D8)

The *Kahsep design review*, "Review of the drawn core", found eight more cases. Figures are from
the whole circuit with the mixer core's extracted layout, in the clean-clone CI run named in
README's Results, unless a line names another run.

| Finding | Fix | Test or run | Result |
|---|---|---|---|
| D1: the settle check refused settled runs, so the main figure had no figure in CI | The settle check's noise floor is a tenth of the bench's settle criterion (0.005 dB of 0.05 dB): moves under it count as the integration's noise whatever their signs; a move over it must shrink (docs/notes/meas-settle-noise.md) | tcltest `figures.test`: the floor read from the criterion, the three windows 19.93655, 19.93748, 19.93624 dB settle, the drift 18.0, 18.0005, 18.04 dB refused, a growing alternation above the floor refused, one move under the floor both ways round; the frontend at every corner, box point and sample (goal `cg_box_spread_db`, CI) | The tests pass (`tclsh tests/all.tcl`: 315 run, 0 failed). Every corner, box point and sample gives its gain; the frontend at fast, -40 C, 0.9 V gives 19.83 dB. `cg_box_spread_db` 2.37 dB (18.16 dB at slow, 0.9 V, 105 C to 20.53 dB at tt, 1.3 V, -40 C; limit 3): met. `mixer_gain_spread_db` has its figure, 1.67 dB against the project's 0.8 dB: pending with its cause. |
| D2: CI took 56 minutes and 417 CPU-minutes | `.option klu` in the frontend, compression and iip3 transients (not in .ac or .noise decks; docs/notes/sim-klu-transients.md); the compression staircase -36 to -21 dBm in 160 ns; the mixer bench's LO-off state from its operating point, not a fourth transient; `lna_ac` without its full-band sweep; benches' `minutes` at least twice their timed runs; each cut recorded with the figures it moved | A clean-clone `.ci/run` on 8 cores, timed with `time` (README, "Run times") | 46 min 50 s and 299 CPU-minutes with other jobs beside it (the run of 2c7a280; the same tree 41 min 1 s and 296 on a quiet machine; 56 min 29 s and 417 before): **open** against 30 minutes and about 200 CPU-minutes, pending `ci_time` with what still costs the most (frontend, mixer and model benches, about 100 CPU-minutes each). KLU: the frontend at tt 311 s against 497 s, the gain equal to 0.001 dB (the design review's measurement, "Review of the drawn core", D2); the other cuts' figures before and after at tt, slow and fast in docs/notes/sim-klu-transients.md and docs/notes/model-law-block-runs.md. |
| D3: the model had no supply or temperature law | The law of the architecture, "The model's law", in model/kahsep.tcl (equations 7 to 9): each block's G0 and A1 in dB with quadratic terms in dV and dT and a cross term dV·dT, fitted inside the model bench from the corner's block runs at its own point, the box vertices next to it and opposite it and a midpoint on each axis (docs/notes/model-law-block-runs.md) | tcltest `law.test` (a law with known coefficients, a fit from synthetic points with a known answer, too few or garbled points refused); the model bench at tt, slow and fast: the model against the frontend bench at 1.1 V / 60 C and 1.0 V / -10 C, points no fit used (own goals `model_law`, `model_law_p1`, `model_law_p2`, at most 0.5 dB, CI); the locked `model_agreement` at the corners; `make records` draws the law's curves with the transistor points | The tests pass. The law at the check points: within 0.133 / 0.135 / 0.136 dB of the transistors at tt / slow / fast (limit 0.5): met; `model_agreement` 0.120 / 0.060 / 0.128 dB (limit 1). Over every box point of the run, within 0.157 dB (docs/records.md, docs/gain_supply_temp.png). |
| D4: the operating point failed off the corners | The mixer core's local mirror starts from a switched start-up (MSP, MSN, MSD, MSU) in place of a resistor feed, R1 0.75 Mohm, RGS 15.7 um (docs/notes/sim-local-mirror-start-up.md, docs/notes/mixer-core-start-up-r1-benches.md); bench `op`: the whole circuit's operating point alone, voided on a transient fallback or failed stepping | `make crossings` (outside CI): bench `op` at every point of the box (0.9, 1.2, 1.3 V by -40, 27, 105 C) for tt, ss, ff, sf, fs with wcs, bcs and typical passives, 135 runs; docs/crossings.md | All 135 points converge with no transient fallback: 132 by gmin stepping, 3 by source stepping (tt-wcs 27 C 0.9 V, ff-typ -40 C 0.9 V, sf-bcs 105 C 0.9 V); reference gm*R 1.879 to 1.963 over them (`make crossings` of 2026-12-24). Every point of the CI run's benches gives its figure. |
| D5: the drawn core's margins were open | Three recorded attempts each (docs/notes/mixer-vdsat-margin-attempt1.md to 3, docs/notes/mixer-quad-lo-spread-attempt1.md to 3); the LO at the IF also printed in dBm at the frontend's -40 dBm RF (stretch rows `lo_if_level`, `lo_if_level_mismatch` and `mixer_lo_if_level`, printed) | Rows `mixer_vdsat_margin`, `mixer_quad_lo_spread` at every corner (CI, `out_of_reach` with their attempts); the frontend's and the mixer's `lo_if_dbm` at every corner and sample (CI) | Three attempts each, recorded; both rows **open** and `out_of_reach`: the sinks' least margin 61.7 / 28.6 / 99.1 mV (tt / slow / fast; the replicas no longer in triode at fast, -1.0 mV before), the tail's LO spread 7.35 / 10.51 / 4.95%. The LO at the IF in dBm at -40 dBm RF: -88.4 / -88.7 / -88.1 dBm at the corners, -73.6 to -65.0 dBm over the 8 samples; the mixer alone -91.8 to -63.1 dBm over its samples (stretch, -56 dBm). |
| D6: the crossings were not rerun on the drawn core | `make crossings` on the extracted core | docs/crossings.md; pending `crossing_misses` | 180 runs on the extracted core (commit a4c5557 (a commit that was not kept: its work is in 2c7a280, and the commits between it and that one changed documents and pending rows, by their messages) with the pending list's changes, 10 min 56 s), every run with its figures. The gain holds at every crossing (18.33 to 20.05 dB); six rows held at every corner miss at the crossings of passives against transistors (headroom of the LNA and of the mixer's sinks, vb_gm, stage 2's supply move, the mixer's gain top, R_d1 at ff-wcs): **open**, pending `crossing_misses` with their figures (docs/notes/crossings-passives-against-transistors.md). |
| D7: four slips of 36 passed the tests | A known-answer case for each | tcltest `slips.test`: the DFT window's start interpolated on a coarse grid (the mean of a ramp 0 to 3 over 0.5 to 2.0 s is 1.5), the frontend's last whole window counted (four in 60 ns, a rounding under, at and over; three in 59.5 ns), a binary complex raw file read as {re im} in order, a layout with no parasitics key read as the schematic by the datasheet (`datasheet.test`); `figures.test` `settle-one-under` | The tests pass on the project's code (315 run, 0 failed). Each slip, applied to a scratch copy on 2026-12-24, fails its case (docs/notes/meas-slips-drawn-core.md); the datasheet's case is tests/datasheet.test `ds-sources-layout-no-parasitics`. |
| D8: the documents | docs/datasheet.md names its run by date and commit and its sources relative to the project; doc/design_review.rst moved into docs/ (docs/review-plan-cases.md); tools/datasheet.tcl cut from 1,530 to 1,093 lines, reading signoff's report.json and spec/values.csv (spec/table.md is not read: its Row column holds a row's words, not its name) | `make datasheet` from the CI run; tcltest `datasheet.test` | docs/datasheet.md generated from the CI run of 2c7a280 names no machine path; one docs/ tree; the datasheet tests pass. |

## The review of the receive-chain plan (E1 to E5)

The *Kahsep design review*, "Review of the receive-chain plan", found five cases in the plan for
the receive chain (the IF programmable-gain amplifier, its gain logic and the LO buffer). The
architecture holds their fixes. The IF PGA, its gain logic and the chain's top are built; the LO
buffer is not (signoff/pending: `lo_buf`, `kahsep_rx_grid`). Figures: `signoff sim` runs of 2026-12-24 on the tree of fcdad3b (schematic of if_pga; README, "The receive chain").

| Finding | Fix | Test or run | Result |
|---|---|---|---|
| E1: one degenerated pair cannot give 21 dB at 0.9 V | Three fixed AC-coupled, cascoded rppd-loaded stages (12, 6, 6 RF units a side), the gain switched by a tapped input ladder; no feedback, so no stability row | The pga bench (benches/pga.sp), first at code 7, 0.9 V, 105 C at tt, slow and fast; then every code over the box (vdd 0.9/1.3 x dvdd 1.08/1.32 x -40/105 C) at each corner and 8 mismatch samples | Three stages give 21.66 dB at code 7 at tt and 20.24 dB at slow, 105 C, 0.9 V (first run: 19.14 / 19.37 / 19.57 dB at slow / tt / fast, 0.9 V, 105 C, with the first switches); steps 2.87 to 3.16 dB over the box (met); the spread to tt, bandwidth, 1 dB point, noise and current are pending with figures (signoff/pending, docs/notes/pga-*.md) |
| E2: the PGA's switches hang on two independent supplies | Tap switches with source and drain at 0 V, gates level-shifted into vdd inside if_pga (no dvdd pin); vdd and dvdd swept apart in the PGA's rows; the logic behind one clock gate, idle once at its code | The pga bench over vdd by dvdd; the chain bench's off run (en low, clock running); the flow bench's idle current | Gains equal at dvdd 1.08 and 1.32 V at every vdd (to 0.01 dB); codes 0 and 7 differ by at most 110 nA of supply current; chain off current at tt 0.090 uA on vdd and 0.0012 uA on dvdd, with the logic idle at 0.700 uA from its flow (28.0 uA with the clock gate held open): goal rx_off_dvdd_ua under 1 uA |
| E3: the LO buffer cannot give the drive the quad was signed off with | Rows at the quad gates: at least 0.4 V peak differential and edges of at most 50 ps at slow from -10 dBm, up to 6 mA | The LO buffer's bench, loaded by the extracted quad | Not built yet |
| E4: the chain's budgets did not close on the measured front end | The PGA's input is 2 kohm of rppd, a tapped ladder, 1 kohm a side; codes held to their tt values by goals; the chain bench at -60 dBm | The pga bench's input impedance at 300 MHz; the pga goals pga_above_tt_cK_db and pga_below_tt_cK_db; the chain bench | The PGA's input at 300 MHz, tt: 2.19 kohm and 330 fF a side at code 7, 2.05 kohm and 93 fF at code 0, which moves the front end's IF voltage by -0.03 to +0.10 dB (computed from the impedance, within the 0.2 dB); the chain's spread over tt, slow and fast 1.43 to 1.58 dB a code (3 dB); the PGA's codes within 0.3 dB of tt: not met (pending) |
| E5: the law and the cost did not close | The law's cross term and fit points (built: D3); the chain's transient in CI at three corners only, the PGA's codes over the box from PGA-only runs | The model bench (D3); the chain's bench | The law: D3. The chain's cost: not built yet |
