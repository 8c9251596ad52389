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
