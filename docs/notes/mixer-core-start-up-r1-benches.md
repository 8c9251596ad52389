# Mixer: the mixer and frontend benches before and after the core's start-up and R1

**Changed** (commit 0176b4b, xschem/mixer_core.sch and layout/mixer_core.tcl; DRC clean, LVS
matched, the layout fault quad_gates_straight still caught: `signoff run signoff/mixer_core.toml
-j 2 --only lock,pex,lvs,drc,faults`, 2026-12-24). The local mirror's start-up is the switched
branch MSP, MSN, MSD, MSU in place of RST and MPEN (note "Simulation: the local mirror's
start-up"); R1 0.75 Mohm in place of 0.15 Mohm (note "Mixer: the gm replica stack's top"); RGS
15.7 um in place of 15.5 um.

**Run.** Extracted core, the other leaves as schematics: `signoff sim signoff/kahsep.toml mixer
--corner C --samples 0 --at temp=T --at vdd=V --at lo_sweep=1 -j 1` at tt, slow and fast, and
`signoff sim signoff/kahsep.toml frontend --corner tt --samples 0 --at temp=27 --at vdd=1.2 -j 1`,
2026-12-24. "Before" is the core of commit be02134: at slow and for the frontend rerun the same
day from a scratch configuration on that commit's layout and schematic; at tt and fast the clean-
clone CI run of d956b00 (same core and mixer deck; its frontend gave 20.349 dB at tt, as the rerun).

| Mixer bench | mix_cg_db before / after | vdsat_margin_mv | i_quad_lo_spread_pct | gm pair / Iu | mix_lo_spread_db after | t2_cost_db after |
|---|---|---|---|---|---|---|
| tt | 3.699 / 3.566 dB | 37.2 / 61.7 mV | 7.32 / 7.35% | 53.2 / 51.8 | 0.308 dB | 0.021 dB |
| slow | 3.485 / 3.426 dB | 22.5 / 28.6 mV | 10.48 / 10.51% | 52.8 / 52.2 | 0.245 dB | 0.087 dB |
| fast | 3.468 / 3.091 dB | -1.0 / 99.1 mV | 4.9 / 4.95% | 55.7 / 51.5 | 0.439 dB | 0.274 dB |

Frontend at tt: cg_db 20.349 -> 20.217 dB, power_mw 16.994 -> 16.912 mW, if_purity_db 69.27 ->
69.63 dB, lo_if_dbc -52.71 -> -52.58 dBc, settle_db 0 in both.

**Why the gain moved.** The gm pair's current came back toward its design ratio of 50 reference
units (2.5 mA at tt): with MCG saturated, MGR's drain follows the pair's common source, so the
mirror MGR-MGS is at one Vds again. The pair carried 53.2 units at tt and 55.7 at fast, now 51.8 and 51.5
(-2.7% and -7.5%); the mixer's gain follows the pair's gm, and at this density the gm goes with the
current to a power between 1/2 (strong inversion) and 1 (weak): -2.7% of current is -0.12 to
-0.24 dB, -7.5% is -0.34 to -0.68 dB, and the runs give -0.13 and -0.38 dB. Every mixer row is
met at the corners where signoff/kahsep.toml holds it but mixer_vdsat_margin at slow (28.6 mV, note
"Mixer: the gm replica stack's top") and mixer_quad_lo_spread at slow (10.51%); the mixer's gain
stays inside its 2 to 4 dB budget (3.09 to 3.57 dB). The start-up itself moves no figure: vb_gm
0.7369 / 0.7386 / 0.7351 V at tt / slow / fast against 0.7394 / 0.7387 / 0.7377 V before.

**Not run.** The frontend at slow and fast, compression, iip3, cascade_nf, the model bench and the
mismatch runs: the whole sign-off run gives them. The gain at fast falls about 0.4 dB in the
frontend too, where the box's spread goal (cg_box_spread_db) has its top at ff, 1.3 V, -40 C.

**The whole run.** The clean-clone CI run of 2c7a280 (2026-12-24, extracted core) gives the
frontend's gain at the points not run above: 19.478 dB at slow (19.54 in the run of d956b00),
19.461 dB at fast; at the box's crossings 18.162 dB (ss, 0.9 V, 105 C; 18.367 before) and
20.389 dB (ff, 1.3 V, -40 C; 20.478 before); over the 8 mismatch samples 19.869 to 20.500 dB
(20.03 to 20.68 before). The box's spread goal cg_box_spread_db is 2.37 dB (limit 3), met.
