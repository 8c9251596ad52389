# Kahsep: the design review's findings and what answers them

The *Kahsep design review of the plan* found ten faults (R1 to R10); each needs a test or a run.
This table names, for each, the test or run that answers it in the project, and its result.
Figures are from the schematic (the leaves as xschem netlists with estimated wire loads; no
layout is extracted yet); the run that made each is named. "CI" means a row or goal of
`signoff run signoff/kahsep.toml`, run on every landing (figures here from its run of 2026-12-23 on
commit aba5042, unless a line names another run); a figure from a single
`signoff sim ... --corner C` run names it so.

| Finding | Fix in the design | Test or run | Result |
|---|---|---|---|
| R1: the LO set the quad's current | NMOS tail sink MT at T2's secondary centre tap, bypassed by CT; RL 142 ohm | `mixer` bench at tt, LO -3, 0, +3 dBm (rows `mixer_quad_current`, `mixer_quad_current_lo_off`, CI); `frontend` prints `i_quad_ma` and `if_cm_v` at every corner (CI) | Tail 2.003 / 2.058 / 2.132 mA at -3 / 0 / +3 dBm and 1.902 mA with the LO off (tt): within +-10% of 2.0 mA; gain 2.88 / 3.26 / 3.54 dB (within 0.5 dB of 0 dBm); from the sign-off run of 2026-12-23. if_cm_v 0.78 V at slow, 1.05 V at tt, 1.12 V at fast (`mixer`). **Open:** at fast the gain at -3 dBm is 0.70 dB under 0 dBm's (scratch LO runs), and the LO runs at slow, fast and the (ff, 105 C, 0.9 V) crossing are not in CI: pending `r1_lo_corners`. |
| R2: the gain split failed the noise row at 105 C | Stage 1 carries 18.5 dB to d1 (97 ohm, Q 3.15); stage 2 cascoded and source-degenerated | `lna` bench (.noise with per-device parts: `stage1_share`; rows `lna_nf`, `lna_nf_budget`, `lna_nf_budget_hot`, `lna_stage1_share`, CI); `lna_ac` (`lna_stage1_gain`, CI) | NF 1.79 dB tt, 1.53 slow, 2.15 fast (105 C); stage 1 share 0.82 / 0.81 / 0.81. **Open:** stage 2's overdrive is 0.12 V at slow against 0.2 V (row `lna_stage2_overdrive`, pending): the unit density fixes it. Compression at slow: see R7. |
| R3: diode replicas set devices at Vds = vdd | Cascode with a Vds-matched cascoded replica in each LNA stage; tail sinks under the gm pair and the quad; the reference's amplifier holds its loop NMOS drains equal | `supply` bench, each stage's current at vdd 0.9, 1.2, 1.3 V at every corner (rows `supply_*`, CI); `frontend` at tt, 0.9 and 1.3 V (goals `cg_supply_rise_db`, `cg_supply_fall_db`, CI) | At tt: M1 2.08%, M2 1.77%, gm pair 3.82%, quad 1.84% (limit 5%). Gain 19.12 / 19.90 / 20.07 dB at 0.9 / 1.2 / 1.3 V (`frontend`, tt). |
| R4: transformers tuned as two tanks split | Balun: primary untuned, secondary tuned and damped by RB; T2: tuned across both windings as one network | `lna_ac` (`n_peaks`, `peak_ghz`; rows `lna_single_peak` at every corner, `lna_peak_low/high` at tt, CI); T2 from a scratch .ac of the mixer (not in CI) | Balun: one peak, 3.49 GHz at tt (3.37 / 3.63 GHz at slow / fast, the cap_cmim corners). T2: one peak at 3.49 GHz (scratch). **Open:** a +-10% cap_cmim shift costs 0.52 dB (balun) and 0.62 dB (T2) at 3.5 GHz against 0.5 dB (scratch runs): pending `r4_cap_shift`. |
| R5: the start-up row could pass a dead reference | Start-up injector M16 with sensor M15; runs to 60 us; `en` rows | `startup` (row `startup`, CI); `enable` (rows `enable_restart`, `enable_off_current`, CI); the fault `open_injector` (CI) | Start-up 9.08 us tt, 11.70 slow, 8.05 fast; injector 1.4e-5 uA at the end (tt); restart from `en` 0.097 us, 0.0031 uA with `en` low (tt). A reference not at its design current (+-10%), or still injecting, at 60 us reads startup_us = 60, the run's length, a lower bound that fails the row: signoff's fault check counts a run that gives no figure as a crash, not as a catch, so "no figure" became "a failing figure". |
| R6: a wrong operating point passed silently | `post` (meas/post.tcl) voids a run on a failed or fallback operating point, an ngspice error, or a reference current outside +-5% of its corner's design value; settling from three windows | tcltest `post.test` (fallback log, partial current, missing current, garbled figure, wrong corner); every bench that needs the reference runs the post (CI) | The tests pass (`tclsh tests/all.tcl`). Under mismatch the reference current spreads more than +-5% (46 to 55 uA in 8 samples at tt), so 5 of 8 mismatch samples give no figure: pending `conversion_gain_mismatch`. Run once outside CI (2026-12-23, a copy with the open-injector patch, `lna` at tt): with a .nodeset at half current (the PMOS gate at 0.80 V) and with one at the zero state, the operating point still came to the full current (50.016 uA) and the bench printed its usual figures; this reference's operating point does not stop at a partial current, so the case did not arise. The frontend and compression benches were not run so. |
| R7: the compression reference was read before the circuit settled | LO legs start at 0 V; 40 ns pre-roll with its own settle check; return step within 0.1 dB | `compression` (row `input_p1db` at tt and slow, CI); synthetic cases in `benches.test` | ip1db -23.52 dBm at tt, -26.44 at slow, returns within 0.011 dB, pre-roll settled to 0.009 dB (CI). Pre-roll doubled to 80 ns (`make r7`, 2026-12-23): -23.50 dBm at tt (moved 0.018 dB) and -26.40 at slow (0.041 dB), under 0.2 dB. |
| R8: constant gm fixed on a long device | Reference gm NMOS M1 is one RF unit (4 um, 0.13 um); PMOS mirrors 2 um long | `reference` bench: `gmr` and each stage replica's gm times its load rppd at every corner (goals `gmr_spread_pct`, `stage1_gmr_spread_pct`, `stage2_gmr_spread_pct`, `gmpair_gmr_spread_pct`, CI) | gm*R 1.778 / 1.792 / 1.741 (tt / slow / fast): 2.1% spread. Stage products within +0.4 / -2.6% (stage 1), -0.8 / -2.4% (stage 2), +0.2 / -1.8% (gm pair). The crossings are not run yet. |
| R9: CI time | Benches' `minutes` set from timed runs | README, "Run times" | See README. |
| R10: the plan's second step (corners closed and the core drawn) did not fit its time | The review's redesigns are in the first cut, so the next step is closure and drawing | CI green with only planned rows pending | `signoff run` ends SIGNOFF OPEN: four open items, each in `signoff/pending` with its reason, and the parts not built yet (model, iip3, cascade_nf, the core's layout, the layout and model faults). |
