# Kahsep at the crossings (schematic)

Written by tools/crossings.tcl (`make crossings`); do not edit by hand. Each block's shortest
bench, run once with `signoff sim build/crossings.toml BENCH --corner C --at temp=T --at vdd=V --samples 0`
at the
crossings that the three corners and the box rows do not reach (the leaves as xschem netlists
with estimated wire loads: schematic figures). Run of 2026-12-23
on commit 8906115 with uncommitted changes.

| Corner | Process | vdd | temp | passives | crossing |
|---|---|---|---|---|---|
| fast_low | ff | 0.9 V | 105 C | bcs | fast and hot at low supply |
| ss_bcs_cold | ss | 0.9 V | -40 C | bcs | slow transistors, fast passives, cold |
| ss_bcs_hot | ss | 0.9 V | 105 C | bcs | slow transistors, fast passives, hot |
| ff_wcs_cold | ff | 1.3 V | -40 C | wcs | fast transistors, slow passives, cold |
| ff_wcs_hot | ff | 1.3 V | 105 C | wcs | fast transistors, slow passives, hot |

## fast_low

### reference

Printed: `reference fast_low temp=105.0 vdd=0.9: iref_ua=63.771, gmr=1.9069, ota_mv=-0.96768, istart_ua=0.00097953, r1_ohm=487.22, ib_lna1_ua=765.36, ib_lna1_err_pct=0.013872, ib_lna2_ua=382.68, ib_lna2_err_pct=0.013872, ib_gm_ua=127.56, ib_gm_err_pct=0.013871, ib_quad_ua=127.56, ib_quad_err_pct=0.013871, itotal_ua=2182.1, m1_margin_mv=268.03, m2_margin_mv=123.55, m3_margin_mv=231.92, m4_margin_mv=232.89, m5_margin_mv=231.91, m6_margin_mv=231.91, m7_margin_mv=231.91, m8_margin_mv=231.91, m9_margin_mv=67.031, m24_margin_mv=101.81, m22_margin_mv=177.87, m14_margin_mv=357.96, margin_mv=67.031, stage1_gmr=8.8918, stage2_gmr=0.47925, gmpair_gmr=1.8087`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm times R of the reference at the typical corner, for the goal gmr_spread_pct | at least 0 | 1.9069 |  | fast_low temp=105.0 vdd=0.9 | 1.9069 | 1.9069 | met on the schematic (stretch) |
| highest gm times R over the corners (a beta multiplier stays below 2), for the goal gmr_spread_pct | at most 2 | 1.9069 |  | fast_low temp=105.0 vdd=0.9 | 1.9069 | 1.9069 | met on the schematic (stretch) |
| lowest gm times R over the corners, for the goal gmr_spread_pct | at least 0 | 1.9069 |  | fast_low temp=105.0 vdd=0.9 | 1.9069 | 1.9069 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, typical corner | at least 0 | 8.8918 |  | fast_low temp=105.0 vdd=0.9 | 8.8918 | 8.8918 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 8.8918 |  | fast_low temp=105.0 vdd=0.9 | 8.8918 | 8.8918 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, lowest over the corners | at least 0 | 8.8918 |  | fast_low temp=105.0 vdd=0.9 | 8.8918 | 8.8918 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, typical corner | at least 0 | 0.47925 |  | fast_low temp=105.0 vdd=0.9 | 0.47925 | 0.47925 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 0.47925 |  | fast_low temp=105.0 vdd=0.9 | 0.47925 | 0.47925 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, lowest over the corners | at least 0 | 0.47925 |  | fast_low temp=105.0 vdd=0.9 | 0.47925 | 0.47925 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, typical corner | at least 0 | 1.8087 |  | fast_low temp=105.0 vdd=0.9 | 1.8087 | 1.8087 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 1.8087 |  | fast_low temp=105.0 vdd=0.9 | 1.8087 | 1.8087 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, lowest over the corners | at least 0 | 1.8087 |  | fast_low temp=105.0 vdd=0.9 | 1.8087 | 1.8087 | met on the schematic (stretch) |
| least Vds - Vdsat of ref_cgm's current-setting devices (M1-M8, M9, M24, M22, M14) | at least 50 | 67.031 | mV | fast_low temp=105.0 vdd=0.9 | 67.031 | 67.031 | met on the schematic |
| the same at each corner with vdd 0.9 and 1.3 V and -40 and 105 C (the box) | at least 50 | 67.031 | mV | fast_low temp=105.0 vdd=0.9 | 67.031 | 67.031 | met on the schematic |
| highest gm times R over the box, for the goal ref_gmr_box_spread_pct | at most 2 | 1.9069 |  | fast_low temp=105.0 vdd=0.9 | 1.9069 | 1.9069 | met on the schematic (stretch) |
| lowest gm times R over the box, for the goal ref_gmr_box_spread_pct | at least 0 | 1.9069 |  | fast_low temp=105.0 vdd=0.9 | 1.9069 | 1.9069 | met on the schematic (stretch) |

### startup

Printed: `startup fast_low temp=105.0 vdd=0.9: iref_final=6.3771e-05, istart_final=9.7953e-10, t_settle=1.0176e-05, final_gm1=0.0039139, final_vs=0.18646, final_i2=0.00038269, ota_end=-0.96769, settle_us=10.176, run_us=60, iref_final_ua=63.771, final_istart_ua=0.00097953, final_gmr=1.9069, final_ota_mv=-0.96769, startup_us=10.176`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 10.176 | us | fast_low temp=105.0 vdd=0.9 | 10.176 | 10.176 | met on the schematic |
| start-up from a 10 us supply ramp at each corner with vdd 0.9 and 1.3 V and -40 and 105 C | at most 20 | 10.176 | us | fast_low temp=105.0 vdd=0.9 | 10.176 | 10.176 | met on the schematic |

### enable

Printed: `enable fast_low temp=105.0 vdd=0.9: iref_ua=63.771, gmr=1.9069, ota_mv=-0.96768, istart_ua=0.00097953, t_en_rise=7.005e-06, iref_end=6.3771e-05, idd_off=8.1956e-07, ioff_ua=0.81956, t_settle=9.0068e-06, en_restart_us=2.0018`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference back within 2% of its final current after en is low for 5 us and rises again | at most 20 | 2.0018 | us | fast_low temp=105.0 vdd=0.9 | 2.0018 | 2.0018 | met on the schematic |
| supply current of ref_cgm with en low (outputs off), after it settles | at most 1 | 0.81956 | uA | fast_low temp=105.0 vdd=0.9 | 0.81956 | 0.81956 | met on the schematic |
| restart from en over the box | at most 20 | 2.0018 | us | fast_low temp=105.0 vdd=0.9 | 2.0018 | 2.0018 | met on the schematic |

### lna

Printed: `lna fast_low temp=105.0 vdd=0.9: iref_ua=63.77, gmr=1.9069, ota_mv=-0.97677, istart_ua=0.00097953, s11_db=-16.93, nf_db=2.3295, stage1_share=0.80671, input_share=0.659, stage2_share=0.15452, balun_share=0.038599`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at 3.5 GHz, 50 ohm | at most -8 | -16.93 | dB | fast_low temp=105.0 vdd=0.9 | -16.93 | -16.93 | met on the schematic |
| LNA noise figure at 3.5 GHz from .noise, source at 290 K | at most 4.5 | 2.3295 | dB | fast_low temp=105.0 vdd=0.9 | 2.3295 | 2.3295 | met on the schematic |
| S11 at 3.5 GHz, the architecture's budget at every corner (limit -8) | at most -10 | -16.93 | dB | fast_low temp=105.0 vdd=0.9 | -16.93 | -16.93 | met on the schematic |
| LNA noise figure budget at typical (limit 4.5) | at most 3.5 | 2.3295 | dB | fast_low temp=105.0 vdd=0.9 | 2.3295 | 2.3295 | met on the schematic |
| LNA noise figure budget at every corner, 4.0 dB at 105 C (limit 4.5) | at most 4 | 2.3295 | dB | fast_low temp=105.0 vdd=0.9 | 2.3295 | 2.3295 | met on the schematic |
| stage 1's share of the LNA's excess output noise (review R2) | at least 0.8 | 0.80671 |  | fast_low temp=105.0 vdd=0.9 | 0.80671 | 0.80671 | met on the schematic |
| stage 1's share of the LNA's excess output noise at ff, 0.9 V, 105 C (review R2, C10) | at least 0.8 | 0.80671 |  | fast_low temp=105.0 vdd=0.9 | 0.80671 | 0.80671 | met on the schematic |

### lna_ac

Printed: `lna_ac fast_low temp=105.0 vdd=0.9: iref_ua=63.77, gmr=1.9069, ota_mv=-0.97677, istart_ua=0.00097953, i_m1_ma=6.256, i_m2_ma=3.0596, irep1_ua=758.22, irep2_ua=377.92, ratio1=0.99011, ratio2=0.97151, vov2_v=0.12603, vov2_eff_v=0.31615, hr_m1_mv=93.951, hr_mc_mv=351.26, hr_mr1_mv=72.032, hr_mrc_mv=82.324, hr_m2_mv=92.439, hr_mc2_mv=327.8, hr_mr2_mv=73.285, hr_mrc2_mv=94.828, headroom_mv=72.032, vb1_v=0.58649, vb2_v=0.61325, vx1_v=0.34467, vx2_v=0.35701, vc1_v=0.78165, vc2_v=0.79544, g1_db=17.741, glna_db=15.602, peak_ghz=3.47 and 12 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1 gain, Vs/2 to d1 at 3.5 GHz (architecture budget, review R2) | at least 15 | 17.741 | dB | fast_low temp=105.0 vdd=0.9 | 17.741 | 17.741 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at least 3.4 | 3.47 | GHz | fast_low temp=105.0 vdd=0.9 | 3.47 | 3.47 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at most 3.6 | 3.47 | GHz | fast_low temp=105.0 vdd=0.9 | 3.47 | 3.47 | met on the schematic |
| local maxima of the gp-gn gain from 2 to 6 GHz (review R4: one coupled network, never two tanks) | at most 1 | 1 |  | fast_low temp=105.0 vdd=0.9 | 1 | 1 | met on the schematic |
| least stability factor mu of the LNA two-port, rf_in to gp-gn, 0.1 to 20 GHz (> 1: unconditionally stable) | at least 1 | 1.0381 |  | fast_low temp=105.0 vdd=0.9 | 1.0381 | 1.0381 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at least 60 | 83.579 | ohm | fast_low temp=105.0 vdd=0.9 | 83.579 | 83.579 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at most 100 | 83.579 | ohm | fast_low temp=105.0 vdd=0.9 | 83.579 | 83.579 | met on the schematic |
| loaded Q of d1 | at most 3.5 | 1.7172 |  | fast_low temp=105.0 vdd=0.9 | 1.7172 | 1.7172 | met on the schematic |
| loaded Q of the balun secondary, gp-gn | at most 4 | 1.8737 |  | fast_low temp=105.0 vdd=0.9 | 1.8737 | 1.8737 | met on the schematic |
| stage 2's overdrive Vgs - Vth at slow (Kahsep architecture, How it works: noise first) | at least 0.2 | 0.12603 | V | fast_low temp=105.0 vdd=0.9 | 0.12603 | 0.12603 | missed on the schematic |
| least Vds - Vdsat of the LNA's current-setting devices, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (review C4, C10) | at least 50 | 72.032 | mV | fast_low temp=105.0 vdd=0.9 | 72.032 | 72.032 | met on the schematic |
| 20 log of \|Z(d1)\|'s maximum (2 to 6 GHz) over \|Z(d1)\| at 3.5 GHz: what d1's tuning costs at this corner (review R4) | at most 0.3 | 0.12942 | dB | fast_low temp=105.0 vdd=0.9 | 0.12942 | 0.12942 | met on the schematic |
| 20 log of \|Z(gp-gn)\|'s maximum (2 to 6 GHz) over \|Z(gp-gn)\| at 3.5 GHz: what the balun's tuning costs at this corner (review R4) | at most 0.3 | 0.076112 | dB | fast_low temp=105.0 vdd=0.9 | 0.076112 | 0.076112 | met on the schematic |
| LNA gain, Vs/2 to gp-gn at 3.5 GHz, typical corner | at least 0 | 15.602 | dB | fast_low temp=105.0 vdd=0.9 | 15.602 | 15.602 | met on the schematic (stretch) |
| LNA gain over the box, highest (40 dB is only a bar that makes the row report it) | at most 40 | 15.602 | dB | fast_low temp=105.0 vdd=0.9 | 15.602 | 15.602 | met on the schematic (stretch) |
| LNA gain over the box, lowest | at least 0 | 15.602 | dB | fast_low temp=105.0 vdd=0.9 | 15.602 | 15.602 | met on the schematic (stretch) |

### mixer

Printed: `mixer fast_low temp=105.0 vdd=0.9: iref_ua=63.768, gmr=1.9069, ota_mv=-1.0076, istart_ua=0.00097953, vdd_v=0.9, i_gm_ma=3.1698, i_quad_off_ma=2.4139, gm_per_iref=49.709, quad_per_iref=37.854, vb_gm_v=0.69701, ibgm_v=0.49637, ibq_v=0.57448, lo_sweep=1, margin_mgs_mv=66.717, margin_mt_mv=74.628, vdsat_margin_mv=66.717, t2_max=1.9463, t2_35=1.7214, t2_f1=3.7047e+09, t2_f2=3.7331e+09, t2_peak_ghz=3.7189, t2_cost_db=0.2249, settle_db=0.0005, mix_cg_db=2.451, i_quad_ma=2.5539, lo_if_dbc=-127.26, if_cm_v=0.7502, mix_lo_spread_db=0.4829, i_quad_lo_spread_pct=5.482`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer conversion gain, gp-gn at 3.5 GHz to IF at 300 MHz, LO 0 dBm (budget 2 to 4 dB) | at least 2 | 2.451 | dB | fast_low temp=105.0 vdd=0.9 | 2.451 | 2.451 | met on the schematic |
| mixer conversion gain, top of its 2 to 4 dB budget | at most 4 | 2.451 | dB | fast_low temp=105.0 vdd=0.9 | 2.451 | 2.451 | met on the schematic |
| quad tail current at LO 0 dBm, 2.0 mA +-10% (review R1) | at least 1.8, at most 2.2 | 2.5539 | mA | fast_low temp=105.0 vdd=0.9 | 2.5539 | 2.5539 | missed on the schematic |
| IF common mode, lowest of the LO -3, 0, +3 dBm and LO-off runs (review R1) | at least 0.45 | 0.7502 | V | fast_low temp=105.0 vdd=0.9 | 0.7502 | 0.7502 | met on the schematic |
| vb_gm, the pair's gate level and the balun's centre tap, under the mirrors' compliance | at most 0.75 | 0.69701 | V | fast_low temp=105.0 vdd=0.9 | 0.69701 | 0.69701 | met on the schematic |
| least Vds - Vdsat of the mixer's current-setting devices (sinks MGS, MT and their replicas; review C4, C10) | at least 50 | 66.717 | mV | fast_low temp=105.0 vdd=0.9 | 66.717 | 66.717 | met on the schematic |
| T2's network gain at 3.5 GHz below its own peak, quad at its LO-off bias (review R4, C3) | at most 0.3 | 0.2249 | dB | fast_low temp=105.0 vdd=0.9 | 0.2249 | 0.2249 | met on the schematic |
| mixer gain at LO -3 and +3 dBm against its 0 dBm value, largest difference (review R1) | at most 0.5 | 0.4829 | dB | fast_low temp=105.0 vdd=0.9 | 0.4829 | 0.4829 | met on the schematic |
| quad tail current at LO -3, +3 dBm and off against its 0 dBm value, largest move (review R1) | at most 10 | 5.482 | % | fast_low temp=105.0 vdd=0.9 | 5.482 | 5.482 | met on the schematic |
| mixer gain spread over the LO level at ff, 105 C, 0.9 V | at most 0.5 | 0.4829 | dB | fast_low temp=105.0 vdd=0.9 | 0.4829 | 0.4829 | met on the schematic |
| quad tail current spread over the LO level at ff, 105 C, 0.9 V | at most 10 | 5.482 | % | fast_low temp=105.0 vdd=0.9 | 5.482 | 5.482 | met on the schematic |
| IF common mode at ff, 105 C, 0.9 V, lowest over the LO runs | at least 0.45 | 0.7502 | V | fast_low temp=105.0 vdd=0.9 | 0.7502 | 0.7502 | met on the schematic |
| mixer gain at the corners' crossings of temperature and supply, highest (40 dB is only a bar that makes the row report it) | at most 40 | 2.451 |  | fast_low lo_sweep=0 temp=105.0 vdd=0.9 | 2.451 | 2.451 | met on the schematic (stretch) |
| mixer gain at the corners' crossings of temperature and supply, lowest | at least 0 | 2.451 |  | fast_low lo_sweep=0 temp=105.0 vdd=0.9 | 2.451 | 2.451 | met on the schematic (stretch) |

### supply

Printed: `supply fast_low temp=105.0 vdd=0.9: iref_ua=63.765, gmr=1.9068, ota_mv=-1.0511, istart_ua=0.00097311, dev_m1_pct=1.9204, dev_m2_pct=2.1068, dev_gm_pct=1.6781, dev_quad_pct=1.8062, i_m1_ma=0.255, i_m2_ma=0.12493, i_gm_ma=3.2227, i_quad_ma=2.4571`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lna_cs1's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.9204 | % | fast_low temp=105.0 vdd=0.9 | 1.9204 | 1.9204 | met on the schematic |
| lna_cs2's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 2.1068 | % | fast_low temp=105.0 vdd=0.9 | 2.1068 | 2.1068 | met on the schematic |
| the gm pair's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.6781 | % | fast_low temp=105.0 vdd=0.9 | 1.6781 | 1.6781 | met on the schematic |
| the quad's tail current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.8062 | % | fast_low temp=105.0 vdd=0.9 | 1.8062 | 1.8062 | met on the schematic |

### power_down

Printed: `power_down fast_low temp=105.0 vdd=0.9: ioff_op_ua=3.6145, idd_off=3.6145e-06, ioff_ua=3.6145`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole front end's supply current with en low, tt (Kahsep architecture, Budgets) | at most 1 | 3.6145 | uA | fast_low temp=105.0 vdd=0.9 | 3.6145 | 3.6145 | missed on the schematic |
| whole front end's supply current with en low at every corner (1000 uA is only a bar that makes the row report it) | at most 1000 | 3.6145 | uA | fast_low temp=105.0 vdd=0.9 | 3.6145 | 3.6145 | met on the schematic (stretch) |

### frontend

Printed: `frontend fast_low temp=105.0 vdd=0.9: iref_ua=63.765, gmr=1.9068, ota_mv=-1.0511, istart_ua=0.00097311, vdd_v=0.9, settle_db=0.0007, cg_db=18.08, if_purity_db=74.148, lo_if_dbc=-69.03, power_mw=15.715, i_quad_ma=2.5499, if_cm_v=0.7494`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 300 MHz IF over every other IF-band line, typical corner | at least 20 | 74.148 | dB | fast_low temp=105.0 vdd=0.9 | 74.148 | 74.148 | met on the schematic |
| 300 MHz IF over every other IF-band line, every corner | at least 20 | 74.148 | dB | fast_low temp=105.0 vdd=0.9 | 74.148 | 74.148 | met on the schematic |
| conversion gain, RF source EMF/2 to differential IF | at least 12 | 18.08 | dB | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic |
| highest conversion gain over the corners, for the goal cg_spread_db (40 dB is only a bar that makes the row report its highest value) | at most 40 | 18.08 | dB | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| supply power, LO and RF applied, averaged over the measurement window | at most 18 | 15.715 | mW | fast_low temp=105.0 vdd=0.9 | 15.715 | 15.715 | met on the schematic |
| conversion gain at tt, 1.2 V | at least 0 | 18.08 |  | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, highest (40 dB is only a bar that makes the row report it) | at most 40 | 18.08 |  | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, lowest | at least 0 | 18.08 |  | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, lowest | at least 12 | 18.08 | dB | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, highest (40 dB is only a bar that makes the row report it) | at most 40 | 18.08 | dB | fast_low temp=105.0 vdd=0.9 | 18.08 | 18.08 | met on the schematic (stretch) |
| 3.2 GHz line of the differential IF over the 300 MHz line, every corner | at most -20 | -69.03 | dBc | fast_low temp=105.0 vdd=0.9 | -69.03 | -69.03 | met on the schematic |


## ss_bcs_cold

### reference

Printed: `reference ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.187, gmr=1.8827, ota_mv=-1.9782, istart_ua=1.1099e-09, r1_ohm=485.36, ib_lna1_ua=578.46, ib_lna1_err_pct=0.036854, ib_lna2_ua=289.23, ib_lna2_err_pct=0.036853, ib_gm_ua=96.41, ib_gm_err_pct=0.036853, ib_quad_ua=96.41, ib_quad_err_pct=0.036853, itotal_ua=1647.9, m1_margin_mv=483.93, m2_margin_mv=388.58, m3_margin_mv=140.91, m4_margin_mv=142.89, m5_margin_mv=140.88, m6_margin_mv=140.88, m7_margin_mv=140.88, m8_margin_mv=140.88, m9_margin_mv=59.747, m24_margin_mv=87.15, m22_margin_mv=160.91, m14_margin_mv=531.26, margin_mv=59.747, stage1_gmr=8.6706, stage2_gmr=0.46562, gmpair_gmr=1.7787`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm times R of the reference at the typical corner, for the goal gmr_spread_pct | at least 0 | 1.8827 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8827 | 1.8827 | met on the schematic (stretch) |
| highest gm times R over the corners (a beta multiplier stays below 2), for the goal gmr_spread_pct | at most 2 | 1.8827 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8827 | 1.8827 | met on the schematic (stretch) |
| lowest gm times R over the corners, for the goal gmr_spread_pct | at least 0 | 1.8827 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8827 | 1.8827 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, typical corner | at least 0 | 8.6706 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 8.6706 | 8.6706 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 8.6706 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 8.6706 | 8.6706 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, lowest over the corners | at least 0 | 8.6706 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 8.6706 | 8.6706 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, typical corner | at least 0 | 0.46562 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.46562 | 0.46562 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 0.46562 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.46562 | 0.46562 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, lowest over the corners | at least 0 | 0.46562 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.46562 | 0.46562 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, typical corner | at least 0 | 1.7787 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.7787 | 1.7787 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 1.7787 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.7787 | 1.7787 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, lowest over the corners | at least 0 | 1.7787 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.7787 | 1.7787 | met on the schematic (stretch) |
| least Vds - Vdsat of ref_cgm's current-setting devices (M1-M8, M9, M24, M22, M14) | at least 50 | 59.747 | mV | ss_bcs_cold temp=-40.0 vdd=0.9 | 59.747 | 59.747 | met on the schematic |
| the same at each corner with vdd 0.9 and 1.3 V and -40 and 105 C (the box) | at least 50 | 59.747 | mV | ss_bcs_cold temp=-40.0 vdd=0.9 | 59.747 | 59.747 | met on the schematic |
| highest gm times R over the box, for the goal ref_gmr_box_spread_pct | at most 2 | 1.8827 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8827 | 1.8827 | met on the schematic (stretch) |
| lowest gm times R over the box, for the goal ref_gmr_box_spread_pct | at least 0 | 1.8827 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8827 | 1.8827 | met on the schematic (stretch) |

### startup

Printed: `startup ss_bcs_cold temp=-40.0 vdd=0.9: iref_final=4.8187e-05, istart_final=1.1099e-15, t_settle=1.374e-05, final_gm1=0.003879, final_vs=0.14042, final_i2=0.00028931, ota_end=-1.9782, settle_us=13.74, run_us=60, iref_final_ua=48.187, final_istart_ua=1.1099e-09, final_gmr=1.8827, final_ota_mv=-1.9782, startup_us=13.74`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 13.74 | us | ss_bcs_cold temp=-40.0 vdd=0.9 | 13.74 | 13.74 | met on the schematic |
| start-up from a 10 us supply ramp at each corner with vdd 0.9 and 1.3 V and -40 and 105 C | at most 20 | 13.74 | us | ss_bcs_cold temp=-40.0 vdd=0.9 | 13.74 | 13.74 | met on the schematic |

### enable

Printed: `enable ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.187, gmr=1.8827, ota_mv=-1.9782, istart_ua=1.1099e-09, t_en_rise=7.005e-06, iref_end=4.8187e-05, idd_off=8.4261e-09, ioff_ua=0.0084261, t_settle=1.0109e-05, en_restart_us=3.1037`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference back within 2% of its final current after en is low for 5 us and rises again | at most 20 | 3.1037 | us | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.1037 | 3.1037 | met on the schematic |
| supply current of ref_cgm with en low (outputs off), after it settles | at most 1 | 0.0084261 | uA | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.0084261 | 0.0084261 | met on the schematic |
| restart from en over the box | at most 20 | 3.1037 | us | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.1037 | 3.1037 | met on the schematic |

### lna

Printed: `lna ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.187, gmr=1.8827, ota_mv=-1.9786, istart_ua=1.1099e-09, s11_db=-16.253, nf_db=1.6195, stage1_share=0.81786, input_share=0.66448, stage2_share=0.14486, balun_share=0.0371`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at 3.5 GHz, 50 ohm | at most -8 | -16.253 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | -16.253 | -16.253 | met on the schematic |
| LNA noise figure at 3.5 GHz from .noise, source at 290 K | at most 4.5 | 1.6195 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.6195 | 1.6195 | met on the schematic |
| S11 at 3.5 GHz, the architecture's budget at every corner (limit -8) | at most -10 | -16.253 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | -16.253 | -16.253 | met on the schematic |
| LNA noise figure budget at typical (limit 4.5) | at most 3.5 | 1.6195 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.6195 | 1.6195 | met on the schematic |
| LNA noise figure budget at every corner, 4.0 dB at 105 C (limit 4.5) | at most 4 | 1.6195 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.6195 | 1.6195 | met on the schematic |
| stage 1's share of the LNA's excess output noise (review R2) | at least 0.8 | 0.81786 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.81786 | 0.81786 | met on the schematic |
| stage 1's share of the LNA's excess output noise at ff, 0.9 V, 105 C (review R2, C10) | at least 0.8 | 0.81786 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.81786 | 0.81786 | met on the schematic |

### lna_ac

Printed: `lna_ac ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.187, gmr=1.8827, ota_mv=-1.9786, istart_ua=1.1099e-09, i_m1_ma=4.6273, i_m2_ma=2.2561, irep1_ua=566.37, irep2_ua=281.01, ratio1=0.98041, ratio2=0.96341, vov2_v=0.13492, vov2_eff_v=0.23708, hr_m1_mv=54.511, hr_mc_mv=522.02, hr_mr1_mv=47.554, hr_mrc_mv=371.16, hr_m2_mv=51.004, hr_mc2_mv=507.9, hr_mr2_mv=45.309, hr_mrc2_mv=383.62, headroom_mv=45.309, vb1_v=0.72341, vb2_v=0.7426, vx1_v=0.23969, vx2_v=0.24603, vc1_v=0.83743, vc2_v=0.84356, g1_db=18.01, glna_db=15.947, peak_ghz=3.53 and 12 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1 gain, Vs/2 to d1 at 3.5 GHz (architecture budget, review R2) | at least 15 | 18.01 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 18.01 | 18.01 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at least 3.4 | 3.53 | GHz | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.53 | 3.53 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at most 3.6 | 3.53 | GHz | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.53 | 3.53 | met on the schematic |
| local maxima of the gp-gn gain from 2 to 6 GHz (review R4: one coupled network, never two tanks) | at most 1 | 1 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1 | 1 | met on the schematic |
| least stability factor mu of the LNA two-port, rf_in to gp-gn, 0.1 to 20 GHz (> 1: unconditionally stable) | at least 1 | 1.0381 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.0381 | 1.0381 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at least 60 | 89.535 | ohm | ss_bcs_cold temp=-40.0 vdd=0.9 | 89.535 | 89.535 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at most 100 | 89.535 | ohm | ss_bcs_cold temp=-40.0 vdd=0.9 | 89.535 | 89.535 | met on the schematic |
| loaded Q of d1 | at most 3.5 | 1.8084 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8084 | 1.8084 | met on the schematic |
| loaded Q of the balun secondary, gp-gn | at most 4 | 1.9156 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.9156 | 1.9156 | met on the schematic |
| stage 2's overdrive Vgs - Vth at slow (Kahsep architecture, How it works: noise first) | at least 0.2 | 0.13492 | V | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.13492 | 0.13492 | missed on the schematic |
| least Vds - Vdsat of the LNA's current-setting devices, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (review C4, C10) | at least 50 | 45.309 | mV | ss_bcs_cold temp=-40.0 vdd=0.9 | 45.309 | 45.309 | missed on the schematic |
| 20 log of \|Z(d1)\|'s maximum (2 to 6 GHz) over \|Z(d1)\| at 3.5 GHz: what d1's tuning costs at this corner (review R4) | at most 0.3 | 0.023862 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.023862 | 0.023862 | met on the schematic |
| 20 log of \|Z(gp-gn)\|'s maximum (2 to 6 GHz) over \|Z(gp-gn)\| at 3.5 GHz: what the balun's tuning costs at this corner (review R4) | at most 0.3 | 0.0067688 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.0067688 | 0.0067688 | met on the schematic |
| LNA gain, Vs/2 to gp-gn at 3.5 GHz, typical corner | at least 0 | 15.947 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 15.947 | 15.947 | met on the schematic (stretch) |
| LNA gain over the box, highest (40 dB is only a bar that makes the row report it) | at most 40 | 15.947 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 15.947 | 15.947 | met on the schematic (stretch) |
| LNA gain over the box, lowest | at least 0 | 15.947 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 15.947 | 15.947 | met on the schematic (stretch) |

### mixer

Printed: `mixer ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.187, gmr=1.8827, ota_mv=-1.9832, istart_ua=1.1099e-09, vdd_v=0.9, i_gm_ma=2.3467, i_quad_off_ma=1.79, gm_per_iref=48.7, quad_per_iref=37.147, vb_gm_v=0.76388, ibgm_v=0.65269, ibq_v=0.66694, lo_sweep=1, margin_mgs_mv=37.028, margin_mt_mv=51.091, vdsat_margin_mv=37.028, t2_max=2.8943, t2_35=2.6826, t2_f1=3.6755e+09, t2_f2=3.7009e+09, t2_peak_ghz=3.6882, t2_cost_db=0.21165, settle_db=0.0009, mix_cg_db=3.49, i_quad_ma=1.9768, lo_if_dbc=-121.14, if_cm_v=0.7825, mix_lo_spread_db=0.3477, i_quad_lo_spread_pct=9.449`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer conversion gain, gp-gn at 3.5 GHz to IF at 300 MHz, LO 0 dBm (budget 2 to 4 dB) | at least 2 | 3.49 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.49 | 3.49 | met on the schematic |
| mixer conversion gain, top of its 2 to 4 dB budget | at most 4 | 3.49 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.49 | 3.49 | met on the schematic |
| quad tail current at LO 0 dBm, 2.0 mA +-10% (review R1) | at least 1.8, at most 2.2 | 1.9768 | mA | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.9768 | 1.9768 | met on the schematic |
| IF common mode, lowest of the LO -3, 0, +3 dBm and LO-off runs (review R1) | at least 0.45 | 0.7825 | V | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.7825 | 0.7825 | met on the schematic |
| vb_gm, the pair's gate level and the balun's centre tap, under the mirrors' compliance | at most 0.75 | 0.76388 | V | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.76388 | 0.76388 | missed on the schematic |
| least Vds - Vdsat of the mixer's current-setting devices (sinks MGS, MT and their replicas; review C4, C10) | at least 50 | 37.028 | mV | ss_bcs_cold temp=-40.0 vdd=0.9 | 37.028 | 37.028 | missed on the schematic |
| T2's network gain at 3.5 GHz below its own peak, quad at its LO-off bias (review R4, C3) | at most 0.3 | 0.21165 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.21165 | 0.21165 | met on the schematic |
| mixer gain at LO -3 and +3 dBm against its 0 dBm value, largest difference (review R1) | at most 0.5 | 0.3477 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.3477 | 0.3477 | met on the schematic |
| quad tail current at LO -3, +3 dBm and off against its 0 dBm value, largest move (review R1) | at most 10 | 9.449 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 9.449 | 9.449 | met on the schematic |
| mixer gain spread over the LO level at ff, 105 C, 0.9 V | at most 0.5 | 0.3477 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.3477 | 0.3477 | met on the schematic |
| quad tail current spread over the LO level at ff, 105 C, 0.9 V | at most 10 | 9.449 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 9.449 | 9.449 | met on the schematic |
| IF common mode at ff, 105 C, 0.9 V, lowest over the LO runs | at least 0.45 | 0.7825 | V | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.7825 | 0.7825 | met on the schematic |
| mixer gain at the corners' crossings of temperature and supply, highest (40 dB is only a bar that makes the row report it) | at most 40 | 3.49 |  | ss_bcs_cold lo_sweep=0 temp=-40.0 vdd=0.9 | 3.49 | 3.49 | met on the schematic (stretch) |
| mixer gain at the corners' crossings of temperature and supply, lowest | at least 0 | 3.49 |  | ss_bcs_cold lo_sweep=0 temp=-40.0 vdd=0.9 | 3.49 | 3.49 | met on the schematic (stretch) |

### supply

Printed: `supply ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.184, gmr=1.8827, ota_mv=-2.0279, istart_ua=1.1015e-09, dev_m1_pct=2.5343, dev_m2_pct=3.1933, dev_gm_pct=1.775, dev_quad_pct=1.8374, i_m1_ma=0.18972, i_m2_ma=0.093075, i_gm_ma=2.3882, i_quad_ma=1.8227`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lna_cs1's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 2.5343 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 2.5343 | 2.5343 | met on the schematic |
| lna_cs2's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 3.1933 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 3.1933 | 3.1933 | met on the schematic |
| the gm pair's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.775 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.775 | 1.775 | met on the schematic |
| the quad's tail current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.8374 | % | ss_bcs_cold temp=-40.0 vdd=0.9 | 1.8374 | 1.8374 | met on the schematic |

### power_down

Printed: `power_down ss_bcs_cold temp=-40.0 vdd=0.9: ioff_op_ua=0.00057102, idd_off=5.6944e-10, ioff_ua=0.00056944`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole front end's supply current with en low, tt (Kahsep architecture, Budgets) | at most 1 | 0.00056944 | uA | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.00056944 | 0.00056944 | met on the schematic |
| whole front end's supply current with en low at every corner (1000 uA is only a bar that makes the row report it) | at most 1000 | 0.00056944 | uA | ss_bcs_cold temp=-40.0 vdd=0.9 | 0.00056944 | 0.00056944 | met on the schematic (stretch) |

### frontend

Printed: `frontend ss_bcs_cold temp=-40.0 vdd=0.9: iref_ua=48.184, gmr=1.8827, ota_mv=-2.0279, istart_ua=1.1015e-09, vdd_v=0.9, settle_db=0.0006, cg_db=19.465, if_purity_db=69.665, lo_if_dbc=-70.071, power_mw=11.711, i_quad_ma=1.9718, if_cm_v=0.7841`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 300 MHz IF over every other IF-band line, typical corner | at least 20 | 69.665 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 69.665 | 69.665 | met on the schematic |
| 300 MHz IF over every other IF-band line, every corner | at least 20 | 69.665 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 69.665 | 69.665 | met on the schematic |
| conversion gain, RF source EMF/2 to differential IF | at least 12 | 19.465 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic |
| highest conversion gain over the corners, for the goal cg_spread_db (40 dB is only a bar that makes the row report its highest value) | at most 40 | 19.465 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| supply power, LO and RF applied, averaged over the measurement window | at most 18 | 11.711 | mW | ss_bcs_cold temp=-40.0 vdd=0.9 | 11.711 | 11.711 | met on the schematic |
| conversion gain at tt, 1.2 V | at least 0 | 19.465 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.465 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, lowest | at least 0 | 19.465 |  | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, lowest | at least 12 | 19.465 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.465 | dB | ss_bcs_cold temp=-40.0 vdd=0.9 | 19.465 | 19.465 | met on the schematic (stretch) |
| 3.2 GHz line of the differential IF over the 300 MHz line, every corner | at most -20 | -70.071 | dBc | ss_bcs_cold temp=-40.0 vdd=0.9 | -70.071 | -70.071 | met on the schematic |


## ss_bcs_hot

### reference

Printed: `reference ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.025, gmr=1.8792, ota_mv=-4.8145, istart_ua=1.5859e-05, r1_ohm=487.49, ib_lna1_ua=744.81, ib_lna1_err_pct=0.068055, ib_lna2_ua=372.41, ib_lna2_err_pct=0.068055, ib_gm_ua=124.14, ib_gm_err_pct=0.068055, ib_quad_ua=124.14, ib_quad_err_pct=0.068055, itotal_ua=2120, m1_margin_mv=387.71, m2_margin_mv=245.16, m3_margin_mv=122.11, m4_margin_mv=126.93, m5_margin_mv=122.05, m6_margin_mv=122.05, m7_margin_mv=122.05, m8_margin_mv=122.05, m9_margin_mv=74.306, m24_margin_mv=98.686, m22_margin_mv=183.08, m14_margin_mv=462.13, margin_mv=74.306, stage1_gmr=8.6423, stage2_gmr=0.46128, gmpair_gmr=1.7757`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm times R of the reference at the typical corner, for the goal gmr_spread_pct | at least 0 | 1.8792 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8792 | 1.8792 | met on the schematic (stretch) |
| highest gm times R over the corners (a beta multiplier stays below 2), for the goal gmr_spread_pct | at most 2 | 1.8792 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8792 | 1.8792 | met on the schematic (stretch) |
| lowest gm times R over the corners, for the goal gmr_spread_pct | at least 0 | 1.8792 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8792 | 1.8792 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, typical corner | at least 0 | 8.6423 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 8.6423 | 8.6423 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 8.6423 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 8.6423 | 8.6423 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, lowest over the corners | at least 0 | 8.6423 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 8.6423 | 8.6423 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, typical corner | at least 0 | 0.46128 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 0.46128 | 0.46128 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 0.46128 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 0.46128 | 0.46128 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, lowest over the corners | at least 0 | 0.46128 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 0.46128 | 0.46128 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, typical corner | at least 0 | 1.7757 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.7757 | 1.7757 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 1.7757 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.7757 | 1.7757 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, lowest over the corners | at least 0 | 1.7757 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.7757 | 1.7757 | met on the schematic (stretch) |
| least Vds - Vdsat of ref_cgm's current-setting devices (M1-M8, M9, M24, M22, M14) | at least 50 | 74.306 | mV | ss_bcs_hot temp=105.0 vdd=0.9 | 74.306 | 74.306 | met on the schematic |
| the same at each corner with vdd 0.9 and 1.3 V and -40 and 105 C (the box) | at least 50 | 74.306 | mV | ss_bcs_hot temp=105.0 vdd=0.9 | 74.306 | 74.306 | met on the schematic |
| highest gm times R over the box, for the goal ref_gmr_box_spread_pct | at most 2 | 1.8792 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8792 | 1.8792 | met on the schematic (stretch) |
| lowest gm times R over the box, for the goal ref_gmr_box_spread_pct | at least 0 | 1.8792 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8792 | 1.8792 | met on the schematic (stretch) |

### startup

Printed: `startup ss_bcs_hot temp=105.0 vdd=0.9: iref_final=6.2025e-05, istart_final=1.5859e-11, t_settle=1.2842e-05, final_gm1=0.0038549, final_vs=0.18163, final_i2=0.00037258, ota_end=-4.8146, settle_us=12.842, run_us=60, iref_final_ua=62.025, final_istart_ua=1.5859e-05, final_gmr=1.8792, final_ota_mv=-4.8145, startup_us=12.842`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 12.842 | us | ss_bcs_hot temp=105.0 vdd=0.9 | 12.842 | 12.842 | met on the schematic |
| start-up from a 10 us supply ramp at each corner with vdd 0.9 and 1.3 V and -40 and 105 C | at most 20 | 12.842 | us | ss_bcs_hot temp=105.0 vdd=0.9 | 12.842 | 12.842 | met on the schematic |

### enable

Printed: `enable ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.025, gmr=1.8792, ota_mv=-4.8145, istart_ua=1.5859e-05, t_en_rise=7.005e-06, iref_end=6.2025e-05, idd_off=1.4401e-07, ioff_ua=0.14401, t_settle=1.0243e-05, en_restart_us=3.2382`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference back within 2% of its final current after en is low for 5 us and rises again | at most 20 | 3.2382 | us | ss_bcs_hot temp=105.0 vdd=0.9 | 3.2382 | 3.2382 | met on the schematic |
| supply current of ref_cgm with en low (outputs off), after it settles | at most 1 | 0.14401 | uA | ss_bcs_hot temp=105.0 vdd=0.9 | 0.14401 | 0.14401 | met on the schematic |
| restart from en over the box | at most 20 | 3.2382 | us | ss_bcs_hot temp=105.0 vdd=0.9 | 3.2382 | 3.2382 | met on the schematic |

### lna

Printed: `lna ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.025, gmr=1.8792, ota_mv=-4.8166, istart_ua=1.5859e-05, s11_db=-16.355, nf_db=2.3752, stage1_share=0.80484, input_share=0.65733, stage2_share=0.15545, balun_share=0.039536`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at 3.5 GHz, 50 ohm | at most -8 | -16.355 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | -16.355 | -16.355 | met on the schematic |
| LNA noise figure at 3.5 GHz from .noise, source at 290 K | at most 4.5 | 2.3752 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 2.3752 | 2.3752 | met on the schematic |
| S11 at 3.5 GHz, the architecture's budget at every corner (limit -8) | at most -10 | -16.355 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | -16.355 | -16.355 | met on the schematic |
| LNA noise figure budget at typical (limit 4.5) | at most 3.5 | 2.3752 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 2.3752 | 2.3752 | met on the schematic |
| LNA noise figure budget at every corner, 4.0 dB at 105 C (limit 4.5) | at most 4 | 2.3752 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 2.3752 | 2.3752 | met on the schematic |
| stage 1's share of the LNA's excess output noise (review R2) | at least 0.8 | 0.80484 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 0.80484 | 0.80484 | met on the schematic |
| stage 1's share of the LNA's excess output noise at ff, 0.9 V, 105 C (review R2, C10) | at least 0.8 | 0.80484 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 0.80484 | 0.80484 | met on the schematic |

### lna_ac

Printed: `lna_ac ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.025, gmr=1.8792, ota_mv=-4.8166, istart_ua=1.5859e-05, i_m1_ma=5.9424, i_m2_ma=2.8676, irep1_ua=724.92, irep2_ua=356.41, ratio1=0.98367, ratio2=0.9655, vov2_v=0.13789, vov2_eff_v=0.3039, hr_m1_mv=49.284, hr_mc_mv=421.83, hr_mr1_mv=38.04, hr_mrc_mv=255.9, hr_m2_mv=42.89, hr_mc2_mv=406.63, hr_mr2_mv=33.821, hr_mrc2_mv=272.55, headroom_mv=33.821, vb1_v=0.69843, vb2_v=0.72172, vx1_v=0.28859, vx2_v=0.29423, vc1_v=0.82763, vc2_v=0.83223, g1_db=17.873, glna_db=15.476, peak_ghz=3.51 and 12 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1 gain, Vs/2 to d1 at 3.5 GHz (architecture budget, review R2) | at least 15 | 17.873 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 17.873 | 17.873 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at least 3.4 | 3.51 | GHz | ss_bcs_hot temp=105.0 vdd=0.9 | 3.51 | 3.51 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at most 3.6 | 3.51 | GHz | ss_bcs_hot temp=105.0 vdd=0.9 | 3.51 | 3.51 | met on the schematic |
| local maxima of the gp-gn gain from 2 to 6 GHz (review R4: one coupled network, never two tanks) | at most 1 | 1 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1 | 1 | met on the schematic |
| least stability factor mu of the LNA two-port, rf_in to gp-gn, 0.1 to 20 GHz (> 1: unconditionally stable) | at least 1 | 1.0381 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.0381 | 1.0381 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at least 60 | 86.109 | ohm | ss_bcs_hot temp=105.0 vdd=0.9 | 86.109 | 86.109 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at most 100 | 86.109 | ohm | ss_bcs_hot temp=105.0 vdd=0.9 | 86.109 | 86.109 | met on the schematic |
| loaded Q of d1 | at most 3.5 | 1.7396 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.7396 | 1.7396 | met on the schematic |
| loaded Q of the balun secondary, gp-gn | at most 4 | 1.8857 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 1.8857 | 1.8857 | met on the schematic |
| stage 2's overdrive Vgs - Vth at slow (Kahsep architecture, How it works: noise first) | at least 0.2 | 0.13789 | V | ss_bcs_hot temp=105.0 vdd=0.9 | 0.13789 | 0.13789 | missed on the schematic |
| least Vds - Vdsat of the LNA's current-setting devices, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (review C4, C10) | at least 50 | 33.821 | mV | ss_bcs_hot temp=105.0 vdd=0.9 | 33.821 | 33.821 | missed on the schematic |
| 20 log of \|Z(d1)\|'s maximum (2 to 6 GHz) over \|Z(d1)\| at 3.5 GHz: what d1's tuning costs at this corner (review R4) | at most 0.3 | 0.070695 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 0.070695 | 0.070695 | met on the schematic |
| 20 log of \|Z(gp-gn)\|'s maximum (2 to 6 GHz) over \|Z(gp-gn)\| at 3.5 GHz: what the balun's tuning costs at this corner (review R4) | at most 0.3 | 0.043396 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 0.043396 | 0.043396 | met on the schematic |
| LNA gain, Vs/2 to gp-gn at 3.5 GHz, typical corner | at least 0 | 15.476 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 15.476 | 15.476 | met on the schematic (stretch) |
| LNA gain over the box, highest (40 dB is only a bar that makes the row report it) | at most 40 | 15.476 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 15.476 | 15.476 | met on the schematic (stretch) |
| LNA gain over the box, lowest | at least 0 | 15.476 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 15.476 | 15.476 | met on the schematic (stretch) |

### mixer

Printed: `mixer ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.025, gmr=1.8792, ota_mv=-4.828, istart_ua=1.5859e-05, vdd_v=0.9, i_gm_ma=3.0444, i_quad_off_ma=2.3059, gm_per_iref=49.084, quad_per_iref=37.178, vb_gm_v=0.76653, ibgm_v=0.60855, ibq_v=0.67042, lo_sweep=1, margin_mgs_mv=30.548, margin_mt_mv=38.098, vdsat_margin_mv=30.548, t2_max=2.1381, t2_35=1.9246, t2_f1=3.6896e+09, t2_f2=3.7193e+09, t2_peak_ghz=3.7045, t2_cost_db=0.21351, settle_db=0.0009, mix_cg_db=2.5275, i_quad_ma=2.4597, lo_if_dbc=-128.35, if_cm_v=0.7554, mix_lo_spread_db=0.4092, i_quad_lo_spread_pct=6.25`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer conversion gain, gp-gn at 3.5 GHz to IF at 300 MHz, LO 0 dBm (budget 2 to 4 dB) | at least 2 | 2.5275 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 2.5275 | 2.5275 | met on the schematic |
| mixer conversion gain, top of its 2 to 4 dB budget | at most 4 | 2.5275 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 2.5275 | 2.5275 | met on the schematic |
| quad tail current at LO 0 dBm, 2.0 mA +-10% (review R1) | at least 1.8, at most 2.2 | 2.4597 | mA | ss_bcs_hot temp=105.0 vdd=0.9 | 2.4597 | 2.4597 | missed on the schematic |
| IF common mode, lowest of the LO -3, 0, +3 dBm and LO-off runs (review R1) | at least 0.45 | 0.7554 | V | ss_bcs_hot temp=105.0 vdd=0.9 | 0.7554 | 0.7554 | met on the schematic |
| vb_gm, the pair's gate level and the balun's centre tap, under the mirrors' compliance | at most 0.75 | 0.76653 | V | ss_bcs_hot temp=105.0 vdd=0.9 | 0.76653 | 0.76653 | missed on the schematic |
| least Vds - Vdsat of the mixer's current-setting devices (sinks MGS, MT and their replicas; review C4, C10) | at least 50 | 30.548 | mV | ss_bcs_hot temp=105.0 vdd=0.9 | 30.548 | 30.548 | missed on the schematic |
| T2's network gain at 3.5 GHz below its own peak, quad at its LO-off bias (review R4, C3) | at most 0.3 | 0.21351 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 0.21351 | 0.21351 | met on the schematic |
| mixer gain at LO -3 and +3 dBm against its 0 dBm value, largest difference (review R1) | at most 0.5 | 0.4092 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 0.4092 | 0.4092 | met on the schematic |
| quad tail current at LO -3, +3 dBm and off against its 0 dBm value, largest move (review R1) | at most 10 | 6.25 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 6.25 | 6.25 | met on the schematic |
| mixer gain spread over the LO level at ff, 105 C, 0.9 V | at most 0.5 | 0.4092 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 0.4092 | 0.4092 | met on the schematic |
| quad tail current spread over the LO level at ff, 105 C, 0.9 V | at most 10 | 6.25 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 6.25 | 6.25 | met on the schematic |
| IF common mode at ff, 105 C, 0.9 V, lowest over the LO runs | at least 0.45 | 0.7554 | V | ss_bcs_hot temp=105.0 vdd=0.9 | 0.7554 | 0.7554 | met on the schematic |
| mixer gain at the corners' crossings of temperature and supply, highest (40 dB is only a bar that makes the row report it) | at most 40 | 2.5275 |  | ss_bcs_hot lo_sweep=0 temp=105.0 vdd=0.9 | 2.5275 | 2.5275 | met on the schematic (stretch) |
| mixer gain at the corners' crossings of temperature and supply, lowest | at least 0 | 2.5275 |  | ss_bcs_hot lo_sweep=0 temp=105.0 vdd=0.9 | 2.5275 | 2.5275 | met on the schematic (stretch) |

### supply

Printed: `supply ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.014, gmr=1.879, ota_mv=-4.959, istart_ua=1.5746e-05, dev_m1_pct=3.8544, dev_m2_pct=5.5148, dev_gm_pct=2.327, dev_quad_pct=3.1086, i_m1_ma=0.24658, i_m2_ma=0.12087, i_gm_ma=3.1143, i_quad_ma=2.376`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lna_cs1's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 3.8544 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 3.8544 | 3.8544 | met on the schematic |
| lna_cs2's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 5.5148 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 5.5148 | 5.5148 | missed on the schematic |
| the gm pair's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 2.327 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 2.327 | 2.327 | met on the schematic |
| the quad's tail current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 3.1086 | % | ss_bcs_hot temp=105.0 vdd=0.9 | 3.1086 | 3.1086 | met on the schematic |

### power_down

Printed: `power_down ss_bcs_hot temp=105.0 vdd=0.9: ioff_op_ua=0.23972, idd_off=2.3972e-07, ioff_ua=0.23972`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole front end's supply current with en low, tt (Kahsep architecture, Budgets) | at most 1 | 0.23972 | uA | ss_bcs_hot temp=105.0 vdd=0.9 | 0.23972 | 0.23972 | met on the schematic |
| whole front end's supply current with en low at every corner (1000 uA is only a bar that makes the row report it) | at most 1000 | 0.23972 | uA | ss_bcs_hot temp=105.0 vdd=0.9 | 0.23972 | 0.23972 | met on the schematic (stretch) |

### frontend

Printed: `frontend ss_bcs_hot temp=105.0 vdd=0.9: iref_ua=62.014, gmr=1.879, ota_mv=-4.959, istart_ua=1.5746e-05, vdd_v=0.9, settle_db=0.0008, cg_db=17.992, if_purity_db=85.104, lo_if_dbc=-69.08, power_mw=14.939, i_quad_ma=2.4535, if_cm_v=0.7551`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 300 MHz IF over every other IF-band line, typical corner | at least 20 | 85.104 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 85.104 | 85.104 | met on the schematic |
| 300 MHz IF over every other IF-band line, every corner | at least 20 | 85.104 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 85.104 | 85.104 | met on the schematic |
| conversion gain, RF source EMF/2 to differential IF | at least 12 | 17.992 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic |
| highest conversion gain over the corners, for the goal cg_spread_db (40 dB is only a bar that makes the row report its highest value) | at most 40 | 17.992 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| supply power, LO and RF applied, averaged over the measurement window | at most 18 | 14.939 | mW | ss_bcs_hot temp=105.0 vdd=0.9 | 14.939 | 14.939 | met on the schematic |
| conversion gain at tt, 1.2 V | at least 0 | 17.992 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, highest (40 dB is only a bar that makes the row report it) | at most 40 | 17.992 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, lowest | at least 0 | 17.992 |  | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, lowest | at least 12 | 17.992 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, highest (40 dB is only a bar that makes the row report it) | at most 40 | 17.992 | dB | ss_bcs_hot temp=105.0 vdd=0.9 | 17.992 | 17.992 | met on the schematic (stretch) |
| 3.2 GHz line of the differential IF over the 300 MHz line, every corner | at most -20 | -69.08 | dBc | ss_bcs_hot temp=105.0 vdd=0.9 | -69.08 | -69.08 | met on the schematic |


## ff_wcs_cold

### reference

Printed: `reference ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1768, istart_ua=2.4837e-06, r1_ohm=577.83, ib_lna1_ua=484.8, ib_lna1_err_pct=-0.039787, ib_lna2_ua=242.4, ib_lna2_err_pct=-0.039787, ib_gm_ua=80.8, ib_gm_err_pct=-0.039787, ib_quad_ua=80.8, ib_quad_err_pct=-0.039787, itotal_ua=1399.3, m1_margin_mv=364.12, m2_margin_mv=264.26, m3_margin_mv=665.25, m4_margin_mv=663.07, m5_margin_mv=665.28, m6_margin_mv=665.28, m7_margin_mv=665.28, m8_margin_mv=665.28, m9_margin_mv=51.016, m24_margin_mv=61.533, m22_margin_mv=227.04, m14_margin_mv=511.13, margin_mv=51.016, stage1_gmr=9.1711, stage2_gmr=0.495, gmpair_gmr=1.8166`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm times R of the reference at the typical corner, for the goal gmr_spread_pct | at least 0 | 1.9409 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.9409 | 1.9409 | met on the schematic (stretch) |
| highest gm times R over the corners (a beta multiplier stays below 2), for the goal gmr_spread_pct | at most 2 | 1.9409 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.9409 | 1.9409 | met on the schematic (stretch) |
| lowest gm times R over the corners, for the goal gmr_spread_pct | at least 0 | 1.9409 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.9409 | 1.9409 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, typical corner | at least 0 | 9.1711 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 9.1711 | 9.1711 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 9.1711 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 9.1711 | 9.1711 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, lowest over the corners | at least 0 | 9.1711 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 9.1711 | 9.1711 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, typical corner | at least 0 | 0.495 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.495 | 0.495 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 0.495 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.495 | 0.495 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, lowest over the corners | at least 0 | 0.495 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.495 | 0.495 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, typical corner | at least 0 | 1.8166 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.8166 | 1.8166 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 1.8166 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.8166 | 1.8166 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, lowest over the corners | at least 0 | 1.8166 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.8166 | 1.8166 | met on the schematic (stretch) |
| least Vds - Vdsat of ref_cgm's current-setting devices (M1-M8, M9, M24, M22, M14) | at least 50 | 51.016 | mV | ff_wcs_cold temp=-40.0 vdd=1.3 | 51.016 | 51.016 | met on the schematic |
| the same at each corner with vdd 0.9 and 1.3 V and -40 and 105 C (the box) | at least 50 | 51.016 | mV | ff_wcs_cold temp=-40.0 vdd=1.3 | 51.016 | 51.016 | met on the schematic |
| highest gm times R over the box, for the goal ref_gmr_box_spread_pct | at most 2 | 1.9409 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.9409 | 1.9409 | met on the schematic (stretch) |
| lowest gm times R over the box, for the goal ref_gmr_box_spread_pct | at least 0 | 1.9409 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.9409 | 1.9409 | met on the schematic (stretch) |

### startup

Printed: `startup ff_wcs_cold temp=-40.0 vdd=1.3: iref_final=4.0416e-05, istart_final=2.4837e-12, t_settle=7.5321e-06, final_gm1=0.003359, final_vs=0.14005, final_i2=0.00024238, ota_end=2.1769, settle_us=7.5321, run_us=60, iref_final_ua=40.416, final_istart_ua=2.4837e-06, final_gmr=1.9409, final_ota_mv=2.1769, startup_us=7.5321`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 7.5321 | us | ff_wcs_cold temp=-40.0 vdd=1.3 | 7.5321 | 7.5321 | met on the schematic |
| start-up from a 10 us supply ramp at each corner with vdd 0.9 and 1.3 V and -40 and 105 C | at most 20 | 7.5321 | us | ff_wcs_cold temp=-40.0 vdd=1.3 | 7.5321 | 7.5321 | met on the schematic |

### enable

Printed: `enable ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1768, istart_ua=2.4837e-06, t_en_rise=7.005e-06, iref_end=4.0416e-05, idd_off=1.4137e-08, ioff_ua=0.014137, t_settle=7.306e-06, en_restart_us=0.301`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference back within 2% of its final current after en is low for 5 us and rises again | at most 20 | 0.301 | us | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.301 | 0.301 | met on the schematic |
| supply current of ref_cgm with en low (outputs off), after it settles | at most 1 | 0.014137 | uA | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.014137 | 0.014137 | met on the schematic |
| restart from en over the box | at most 20 | 0.301 | us | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.301 | 0.301 | met on the schematic |

### lna

Printed: `lna ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1761, istart_ua=2.4837e-06, s11_db=-15.32, nf_db=1.6817, stage1_share=0.81814, input_share=0.66636, stage2_share=0.14451, balun_share=0.037121`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at 3.5 GHz, 50 ohm | at most -8 | -15.32 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | -15.32 | -15.32 | met on the schematic |
| LNA noise figure at 3.5 GHz from .noise, source at 290 K | at most 4.5 | 1.6817 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.6817 | 1.6817 | met on the schematic |
| S11 at 3.5 GHz, the architecture's budget at every corner (limit -8) | at most -10 | -15.32 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | -15.32 | -15.32 | met on the schematic |
| LNA noise figure budget at typical (limit 4.5) | at most 3.5 | 1.6817 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.6817 | 1.6817 | met on the schematic |
| LNA noise figure budget at every corner, 4.0 dB at 105 C (limit 4.5) | at most 4 | 1.6817 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.6817 | 1.6817 | met on the schematic |
| stage 1's share of the LNA's excess output noise (review R2) | at least 0.8 | 0.81814 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.81814 | 0.81814 | met on the schematic |
| stage 1's share of the LNA's excess output noise at ff, 0.9 V, 105 C (review R2, C10) | at least 0.8 | 0.81814 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.81814 | 0.81814 | met on the schematic |

### lna_ac

Printed: `lna_ac ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1761, istart_ua=2.4837e-06, i_m1_ma=4.0438, i_m2_ma=1.9657, irep1_ua=482.66, irep2_ua=241.09, ratio1=1.0054, ratio2=0.97841, vov2_v=0.11127, vov2_eff_v=0.23573, hr_m1_mv=116.62, hr_mc_mv=858.91, hr_mr1_mv=84.608, hr_mrc_mv=204.22, hr_m2_mv=122.82, hr_mc2_mv=835.4, hr_mr2_mv=91.465, hr_mrc2_mv=207.38, headroom_mv=84.608, vb1_v=0.60472, vb2_v=0.62466, vx1_v=0.30336, vx2_v=0.32021, vc1_v=0.77311, vc2_v=0.79074, g1_db=18.394, glna_db=16.359, peak_ghz=3.55 and 12 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1 gain, Vs/2 to d1 at 3.5 GHz (architecture budget, review R2) | at least 15 | 18.394 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 18.394 | 18.394 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at least 3.4 | 3.55 | GHz | ff_wcs_cold temp=-40.0 vdd=1.3 | 3.55 | 3.55 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at most 3.6 | 3.55 | GHz | ff_wcs_cold temp=-40.0 vdd=1.3 | 3.55 | 3.55 | met on the schematic |
| local maxima of the gp-gn gain from 2 to 6 GHz (review R4: one coupled network, never two tanks) | at most 1 | 1 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1 | 1 | met on the schematic |
| least stability factor mu of the LNA two-port, rf_in to gp-gn, 0.1 to 20 GHz (> 1: unconditionally stable) | at least 1 | 1.0384 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.0384 | 1.0384 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at least 60 | 101.84 | ohm | ff_wcs_cold temp=-40.0 vdd=1.3 | 101.84 | 101.84 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at most 100 | 101.84 | ohm | ff_wcs_cold temp=-40.0 vdd=1.3 | 101.84 | 101.84 | missed on the schematic |
| loaded Q of d1 | at most 3.5 | 2.0541 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 2.0541 | 2.0541 | met on the schematic |
| loaded Q of the balun secondary, gp-gn | at most 4 | 2.0669 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 2.0669 | 2.0669 | met on the schematic |
| stage 2's overdrive Vgs - Vth at slow (Kahsep architecture, How it works: noise first) | at least 0.2 | 0.11127 | V | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.11127 | 0.11127 | missed on the schematic |
| least Vds - Vdsat of the LNA's current-setting devices, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (review C4, C10) | at least 50 | 84.608 | mV | ff_wcs_cold temp=-40.0 vdd=1.3 | 84.608 | 84.608 | met on the schematic |
| 20 log of \|Z(d1)\|'s maximum (2 to 6 GHz) over \|Z(d1)\| at 3.5 GHz: what d1's tuning costs at this corner (review R4) | at most 0.3 | 0.012482 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.012482 | 0.012482 | met on the schematic |
| 20 log of \|Z(gp-gn)\|'s maximum (2 to 6 GHz) over \|Z(gp-gn)\| at 3.5 GHz: what the balun's tuning costs at this corner (review R4) | at most 0.3 | 0.013497 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.013497 | 0.013497 | met on the schematic |
| LNA gain, Vs/2 to gp-gn at 3.5 GHz, typical corner | at least 0 | 16.359 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 16.359 | 16.359 | met on the schematic (stretch) |
| LNA gain over the box, highest (40 dB is only a bar that makes the row report it) | at most 40 | 16.359 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 16.359 | 16.359 | met on the schematic (stretch) |
| LNA gain over the box, lowest | at least 0 | 16.359 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 16.359 | 16.359 | met on the schematic (stretch) |

### mixer

Printed: `mixer ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1753, istart_ua=2.4837e-06, vdd_v=1.3, i_gm_ma=2.0271, i_quad_off_ma=1.5461, gm_per_iref=50.156, quad_per_iref=38.254, vb_gm_v=0.66687, ibgm_v=0.53533, ibq_v=0.5593, lo_sweep=1, margin_mgs_mv=72.297, margin_mt_mv=91.179, vdsat_margin_mv=65.639, t2_max=2.4031, t2_35=2.2412, t2_f1=3.3579e+09, t2_f2=3.3767e+09, t2_peak_ghz=3.3673, t2_cost_db=0.1619, settle_db=0.0001, mix_cg_db=2.8842, i_quad_ma=1.7172, lo_if_dbc=-110.22, if_cm_v=1.1782, mix_lo_spread_db=0.2587, i_quad_lo_spread_pct=9.963`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer conversion gain, gp-gn at 3.5 GHz to IF at 300 MHz, LO 0 dBm (budget 2 to 4 dB) | at least 2 | 2.8842 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 2.8842 | 2.8842 | met on the schematic |
| mixer conversion gain, top of its 2 to 4 dB budget | at most 4 | 2.8842 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 2.8842 | 2.8842 | met on the schematic |
| quad tail current at LO 0 dBm, 2.0 mA +-10% (review R1) | at least 1.8, at most 2.2 | 1.7172 | mA | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.7172 | 1.7172 | missed on the schematic |
| IF common mode, lowest of the LO -3, 0, +3 dBm and LO-off runs (review R1) | at least 0.45 | 1.1782 | V | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.1782 | 1.1782 | met on the schematic |
| vb_gm, the pair's gate level and the balun's centre tap, under the mirrors' compliance | at most 0.75 | 0.66687 | V | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.66687 | 0.66687 | met on the schematic |
| least Vds - Vdsat of the mixer's current-setting devices (sinks MGS, MT and their replicas; review C4, C10) | at least 50 | 65.639 | mV | ff_wcs_cold temp=-40.0 vdd=1.3 | 65.639 | 65.639 | met on the schematic |
| T2's network gain at 3.5 GHz below its own peak, quad at its LO-off bias (review R4, C3) | at most 0.3 | 0.1619 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.1619 | 0.1619 | met on the schematic |
| mixer gain at LO -3 and +3 dBm against its 0 dBm value, largest difference (review R1) | at most 0.5 | 0.2587 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.2587 | 0.2587 | met on the schematic |
| quad tail current at LO -3, +3 dBm and off against its 0 dBm value, largest move (review R1) | at most 10 | 9.963 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 9.963 | 9.963 | met on the schematic |
| mixer gain spread over the LO level at ff, 105 C, 0.9 V | at most 0.5 | 0.2587 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.2587 | 0.2587 | met on the schematic |
| quad tail current spread over the LO level at ff, 105 C, 0.9 V | at most 10 | 9.963 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 9.963 | 9.963 | met on the schematic |
| IF common mode at ff, 105 C, 0.9 V, lowest over the LO runs | at least 0.45 | 1.1782 | V | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.1782 | 1.1782 | met on the schematic |
| mixer gain at the corners' crossings of temperature and supply, highest (40 dB is only a bar that makes the row report it) | at most 40 | 2.8842 |  | ff_wcs_cold lo_sweep=0 temp=-40.0 vdd=1.3 | 2.8842 | 2.8842 | met on the schematic (stretch) |
| mixer gain at the corners' crossings of temperature and supply, lowest | at least 0 | 2.8842 |  | ff_wcs_cold lo_sweep=0 temp=-40.0 vdd=1.3 | 2.8842 | 2.8842 | met on the schematic (stretch) |

### supply

Printed: `supply ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1702, istart_ua=2.4712e-06, dev_m1_pct=1.5988, dev_m2_pct=1.6993, dev_gm_pct=1.5625, dev_quad_pct=1.5563, i_m1_ma=0.16118, i_m2_ma=0.078352, i_gm_ma=2.0185, i_quad_ma=1.5402`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lna_cs1's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.5988 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.5988 | 1.5988 | met on the schematic |
| lna_cs2's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.6993 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.6993 | 1.6993 | met on the schematic |
| the gm pair's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.5625 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.5625 | 1.5625 | met on the schematic |
| the quad's tail current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.5563 | % | ff_wcs_cold temp=-40.0 vdd=1.3 | 1.5563 | 1.5563 | met on the schematic |

### power_down

Printed: `power_down ff_wcs_cold temp=-40.0 vdd=1.3: ioff_op_ua=0.021925, idd_off=2.1932e-08, ioff_ua=0.021932`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole front end's supply current with en low, tt (Kahsep architecture, Budgets) | at most 1 | 0.021932 | uA | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.021932 | 0.021932 | met on the schematic |
| whole front end's supply current with en low at every corner (1000 uA is only a bar that makes the row report it) | at most 1000 | 0.021932 | uA | ff_wcs_cold temp=-40.0 vdd=1.3 | 0.021932 | 0.021932 | met on the schematic (stretch) |

### frontend

Printed: `frontend ff_wcs_cold temp=-40.0 vdd=1.3: iref_ua=40.416, gmr=1.9409, ota_mv=2.1702, istart_ua=2.4712e-06, vdd_v=1.3, settle_db=0.0001, cg_db=19.284, if_purity_db=62.636, lo_if_dbc=-77.392, power_mw=14.707, i_quad_ma=1.7133, if_cm_v=1.1806`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 300 MHz IF over every other IF-band line, typical corner | at least 20 | 62.636 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 62.636 | 62.636 | met on the schematic |
| 300 MHz IF over every other IF-band line, every corner | at least 20 | 62.636 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 62.636 | 62.636 | met on the schematic |
| conversion gain, RF source EMF/2 to differential IF | at least 12 | 19.284 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic |
| highest conversion gain over the corners, for the goal cg_spread_db (40 dB is only a bar that makes the row report its highest value) | at most 40 | 19.284 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| supply power, LO and RF applied, averaged over the measurement window | at most 18 | 14.707 | mW | ff_wcs_cold temp=-40.0 vdd=1.3 | 14.707 | 14.707 | met on the schematic |
| conversion gain at tt, 1.2 V | at least 0 | 19.284 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.284 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, lowest | at least 0 | 19.284 |  | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, lowest | at least 12 | 19.284 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.284 | dB | ff_wcs_cold temp=-40.0 vdd=1.3 | 19.284 | 19.284 | met on the schematic (stretch) |
| 3.2 GHz line of the differential IF over the 300 MHz line, every corner | at most -20 | -77.392 | dBc | ff_wcs_cold temp=-40.0 vdd=1.3 | -77.392 | -77.392 | met on the schematic |


## ff_wcs_hot

### reference

Printed: `reference ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.912, gmr=1.949, ota_mv=2.7971, istart_ua=0.0015525, r1_ohm=582.2, ib_lna1_ua=610.7, ib_lna1_err_pct=-0.039028, ib_lna2_ua=305.35, ib_lna2_err_pct=-0.039028, ib_gm_ua=101.78, ib_gm_err_pct=-0.039029, ib_quad_ua=101.78, ib_quad_err_pct=-0.039029, itotal_ua=1752.8, m1_margin_mv=255.88, m2_margin_mv=116.57, m3_margin_mv=663.59, m4_margin_mv=660.79, m5_margin_mv=663.62, m6_margin_mv=663.62, m7_margin_mv=663.62, m8_margin_mv=663.62, m9_margin_mv=72.711, m24_margin_mv=75.749, m22_margin_mv=229.47, m14_margin_mv=461.88, margin_mv=72.711, stage1_gmr=9.1687, stage2_gmr=0.49504, gmpair_gmr=1.8611`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gm times R of the reference at the typical corner, for the goal gmr_spread_pct | at least 0 | 1.949 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.949 | 1.949 | met on the schematic (stretch) |
| highest gm times R over the corners (a beta multiplier stays below 2), for the goal gmr_spread_pct | at most 2 | 1.949 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.949 | 1.949 | met on the schematic (stretch) |
| lowest gm times R over the corners, for the goal gmr_spread_pct | at least 0 | 1.949 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.949 | 1.949 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, typical corner | at least 0 | 9.1687 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 9.1687 | 9.1687 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 9.1687 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 9.1687 | 9.1687 | met on the schematic (stretch) |
| lna_cs1: 100 x replica gm x RD1, lowest over the corners | at least 0 | 9.1687 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 9.1687 | 9.1687 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, typical corner | at least 0 | 0.49504 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 0.49504 | 0.49504 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 0.49504 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 0.49504 | 0.49504 | met on the schematic (stretch) |
| lna_cs2: 50 x replica gm x RB, lowest over the corners | at least 0 | 0.49504 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 0.49504 | 0.49504 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, typical corner | at least 0 | 1.8611 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.8611 | 1.8611 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, highest over the corners (1000 is only a bar that makes the row report it) | at most 1000 | 1.8611 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.8611 | 1.8611 | met on the schematic (stretch) |
| gm pair: 25 x replica gm x RL, lowest over the corners | at least 0 | 1.8611 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.8611 | 1.8611 | met on the schematic (stretch) |
| least Vds - Vdsat of ref_cgm's current-setting devices (M1-M8, M9, M24, M22, M14) | at least 50 | 72.711 | mV | ff_wcs_hot temp=105.0 vdd=1.3 | 72.711 | 72.711 | met on the schematic |
| the same at each corner with vdd 0.9 and 1.3 V and -40 and 105 C (the box) | at least 50 | 72.711 | mV | ff_wcs_hot temp=105.0 vdd=1.3 | 72.711 | 72.711 | met on the schematic |
| highest gm times R over the box, for the goal ref_gmr_box_spread_pct | at most 2 | 1.949 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.949 | 1.949 | met on the schematic (stretch) |
| lowest gm times R over the box, for the goal ref_gmr_box_spread_pct | at least 0 | 1.949 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.949 | 1.949 | met on the schematic (stretch) |

### startup

Printed: `startup ff_wcs_hot temp=105.0 vdd=1.3: iref_final=5.0912e-05, istart_final=1.5525e-09, t_settle=7.6502e-06, final_gm1=0.0033477, final_vs=0.17775, final_i2=0.00030531, ota_end=2.7971, settle_us=7.6502, run_us=60, iref_final_ua=50.912, final_istart_ua=0.0015525, final_gmr=1.949, final_ota_mv=2.7971, startup_us=7.6502`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference settled within 2% of its final current, from the start of a 10 us supply ramp | at most 20 | 7.6502 | us | ff_wcs_hot temp=105.0 vdd=1.3 | 7.6502 | 7.6502 | met on the schematic |
| start-up from a 10 us supply ramp at each corner with vdd 0.9 and 1.3 V and -40 and 105 C | at most 20 | 7.6502 | us | ff_wcs_hot temp=105.0 vdd=1.3 | 7.6502 | 7.6502 | met on the schematic |

### enable

Printed: `enable ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.912, gmr=1.949, ota_mv=2.7971, istart_ua=0.0015525, t_en_rise=7.005e-06, iref_end=5.0912e-05, idd_off=8.9441e-07, ioff_ua=0.89441, t_settle=7.7177e-06, en_restart_us=0.71273`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reference back within 2% of its final current after en is low for 5 us and rises again | at most 20 | 0.71273 | us | ff_wcs_hot temp=105.0 vdd=1.3 | 0.71273 | 0.71273 | met on the schematic |
| supply current of ref_cgm with en low (outputs off), after it settles | at most 1 | 0.89441 | uA | ff_wcs_hot temp=105.0 vdd=1.3 | 0.89441 | 0.89441 | met on the schematic |
| restart from en over the box | at most 20 | 0.71273 | us | ff_wcs_hot temp=105.0 vdd=1.3 | 0.71273 | 0.71273 | met on the schematic |

### lna

Printed: `lna ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.911, gmr=1.949, ota_mv=2.7918, istart_ua=0.0015525, s11_db=-16.012, nf_db=2.3486, stage1_share=0.81716, input_share=0.67054, stage2_share=0.14544, balun_share=0.037191`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11 at 3.5 GHz, 50 ohm | at most -8 | -16.012 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | -16.012 | -16.012 | met on the schematic |
| LNA noise figure at 3.5 GHz from .noise, source at 290 K | at most 4.5 | 2.3486 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 2.3486 | 2.3486 | met on the schematic |
| S11 at 3.5 GHz, the architecture's budget at every corner (limit -8) | at most -10 | -16.012 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | -16.012 | -16.012 | met on the schematic |
| LNA noise figure budget at typical (limit 4.5) | at most 3.5 | 2.3486 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 2.3486 | 2.3486 | met on the schematic |
| LNA noise figure budget at every corner, 4.0 dB at 105 C (limit 4.5) | at most 4 | 2.3486 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 2.3486 | 2.3486 | met on the schematic |
| stage 1's share of the LNA's excess output noise (review R2) | at least 0.8 | 0.81716 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 0.81716 | 0.81716 | met on the schematic |
| stage 1's share of the LNA's excess output noise at ff, 0.9 V, 105 C (review R2, C10) | at least 0.8 | 0.81716 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 0.81716 | 0.81716 | met on the schematic |

### lna_ac

Printed: `lna_ac ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.911, gmr=1.949, ota_mv=2.7918, istart_ua=0.0015525, i_m1_ma=5.1577, i_m2_ma=2.5047, irep1_ua=608.7, irep2_ua=304.1, ratio1=1.0168, ratio2=0.98839, vov2_v=0.10276, vov2_eff_v=0.30171, hr_m1_mv=144.61, hr_mc_mv=725.46, hr_mr1_mv=96.037, hr_mrc_mv=46.213, hr_m2_mv=151.96, hr_mc2_mv=695.6, hr_mr2_mv=104.66, hr_mrc2_mv=49.98, headroom_mv=46.213, vb1_v=0.55986, vb2_v=0.58522, vx1_v=0.38469, vx2_v=0.40592, vc1_v=0.78439, vc2_v=0.80707, g1_db=18.666, glna_db=16.56, peak_ghz=3.54 and 12 more`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage 1 gain, Vs/2 to d1 at 3.5 GHz (architecture budget, review R2) | at least 15 | 18.666 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 18.666 | 18.666 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at least 3.4 | 3.54 | GHz | ff_wcs_hot temp=105.0 vdd=1.3 | 3.54 | 3.54 | met on the schematic |
| frequency of the gp-gn gain's maximum, 2 to 6 GHz | at most 3.6 | 3.54 | GHz | ff_wcs_hot temp=105.0 vdd=1.3 | 3.54 | 3.54 | met on the schematic |
| local maxima of the gp-gn gain from 2 to 6 GHz (review R4: one coupled network, never two tanks) | at most 1 | 1 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1 | 1 | met on the schematic |
| least stability factor mu of the LNA two-port, rf_in to gp-gn, 0.1 to 20 GHz (> 1: unconditionally stable) | at least 1 | 1.0384 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 1.0384 | 1.0384 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at least 60 | 100.11 | ohm | ff_wcs_hot temp=105.0 vdd=1.3 | 100.11 | 100.11 | met on the schematic |
| real part of d1's impedance at 3.5 GHz | at most 100 | 100.11 | ohm | ff_wcs_hot temp=105.0 vdd=1.3 | 100.11 | 100.11 | missed on the schematic |
| loaded Q of d1 | at most 3.5 | 2.0136 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 2.0136 | 2.0136 | met on the schematic |
| loaded Q of the balun secondary, gp-gn | at most 4 | 2.0583 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 2.0583 | 2.0583 | met on the schematic |
| stage 2's overdrive Vgs - Vth at slow (Kahsep architecture, How it works: noise first) | at least 0.2 | 0.10276 | V | ff_wcs_hot temp=105.0 vdd=1.3 | 0.10276 | 0.10276 | missed on the schematic |
| least Vds - Vdsat of the LNA's current-setting devices, every corner at vdd 0.9, 1.2, 1.3 V and -40, 27, 105 C (review C4, C10) | at least 50 | 46.213 | mV | ff_wcs_hot temp=105.0 vdd=1.3 | 46.213 | 46.213 | missed on the schematic |
| 20 log of \|Z(d1)\|'s maximum (2 to 6 GHz) over \|Z(d1)\| at 3.5 GHz: what d1's tuning costs at this corner (review R4) | at most 0.3 | 0.029571 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 0.029571 | 0.029571 | met on the schematic |
| 20 log of \|Z(gp-gn)\|'s maximum (2 to 6 GHz) over \|Z(gp-gn)\| at 3.5 GHz: what the balun's tuning costs at this corner (review R4) | at most 0.3 | 0.00015418 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 0.00015418 | 0.00015418 | met on the schematic |
| LNA gain, Vs/2 to gp-gn at 3.5 GHz, typical corner | at least 0 | 16.56 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 16.56 | 16.56 | met on the schematic (stretch) |
| LNA gain over the box, highest (40 dB is only a bar that makes the row report it) | at most 40 | 16.56 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 16.56 | 16.56 | met on the schematic (stretch) |
| LNA gain over the box, lowest | at least 0 | 16.56 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 16.56 | 16.56 | met on the schematic (stretch) |

### mixer

Printed: `mixer ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.911, gmr=1.949, ota_mv=2.7868, istart_ua=0.0015525, vdd_v=1.3, i_gm_ma=2.5867, i_quad_off_ma=1.9685, gm_per_iref=50.807, quad_per_iref=38.665, vb_gm_v=0.68681, ibgm_v=0.46947, ibq_v=0.54561, lo_sweep=1, margin_mgs_mv=99.339, margin_mt_mv=113.19, vdsat_margin_mv=79.668, t2_max=1.88, t2_35=1.7654, t2_f1=3.3696e+09, t2_f2=3.3908e+09, t2_peak_ghz=3.3802, t2_cost_db=0.11455, settle_db=0.0004, mix_cg_db=2.4183, i_quad_ma=2.1039, lo_if_dbc=-132.32, if_cm_v=1.152, mix_lo_spread_db=0.2961, i_quad_lo_spread_pct=6.438`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mixer conversion gain, gp-gn at 3.5 GHz to IF at 300 MHz, LO 0 dBm (budget 2 to 4 dB) | at least 2 | 2.4183 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 2.4183 | 2.4183 | met on the schematic |
| mixer conversion gain, top of its 2 to 4 dB budget | at most 4 | 2.4183 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 2.4183 | 2.4183 | met on the schematic |
| quad tail current at LO 0 dBm, 2.0 mA +-10% (review R1) | at least 1.8, at most 2.2 | 2.1039 | mA | ff_wcs_hot temp=105.0 vdd=1.3 | 2.1039 | 2.1039 | met on the schematic |
| IF common mode, lowest of the LO -3, 0, +3 dBm and LO-off runs (review R1) | at least 0.45 | 1.152 | V | ff_wcs_hot temp=105.0 vdd=1.3 | 1.152 | 1.152 | met on the schematic |
| vb_gm, the pair's gate level and the balun's centre tap, under the mirrors' compliance | at most 0.75 | 0.68681 | V | ff_wcs_hot temp=105.0 vdd=1.3 | 0.68681 | 0.68681 | met on the schematic |
| least Vds - Vdsat of the mixer's current-setting devices (sinks MGS, MT and their replicas; review C4, C10) | at least 50 | 79.668 | mV | ff_wcs_hot temp=105.0 vdd=1.3 | 79.668 | 79.668 | met on the schematic |
| T2's network gain at 3.5 GHz below its own peak, quad at its LO-off bias (review R4, C3) | at most 0.3 | 0.11455 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 0.11455 | 0.11455 | met on the schematic |
| mixer gain at LO -3 and +3 dBm against its 0 dBm value, largest difference (review R1) | at most 0.5 | 0.2961 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 0.2961 | 0.2961 | met on the schematic |
| quad tail current at LO -3, +3 dBm and off against its 0 dBm value, largest move (review R1) | at most 10 | 6.438 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 6.438 | 6.438 | met on the schematic |
| mixer gain spread over the LO level at ff, 105 C, 0.9 V | at most 0.5 | 0.2961 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 0.2961 | 0.2961 | met on the schematic |
| quad tail current spread over the LO level at ff, 105 C, 0.9 V | at most 10 | 6.438 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 6.438 | 6.438 | met on the schematic |
| IF common mode at ff, 105 C, 0.9 V, lowest over the LO runs | at least 0.45 | 1.152 | V | ff_wcs_hot temp=105.0 vdd=1.3 | 1.152 | 1.152 | met on the schematic |
| mixer gain at the corners' crossings of temperature and supply, highest (40 dB is only a bar that makes the row report it) | at most 40 | 2.4183 |  | ff_wcs_hot lo_sweep=0 temp=105.0 vdd=1.3 | 2.4183 | 2.4183 | met on the schematic (stretch) |
| mixer gain at the corners' crossings of temperature and supply, lowest | at least 0 | 2.4183 |  | ff_wcs_hot lo_sweep=0 temp=105.0 vdd=1.3 | 2.4183 | 2.4183 | met on the schematic (stretch) |

### supply

Printed: `supply ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.911, gmr=1.949, ota_mv=2.7809, istart_ua=0.0015464, dev_m1_pct=1.8088, dev_m2_pct=1.891, dev_gm_pct=1.6715, dev_quad_pct=1.6779, i_m1_ma=0.20544, i_m2_ma=0.099774, i_gm_ma=2.575, i_quad_ma=1.9608`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lna_cs1's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.8088 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 1.8088 | 1.8088 | met on the schematic |
| lna_cs2's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.891 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 1.891 | 1.891 | met on the schematic |
| the gm pair's current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.6715 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 1.6715 | 1.6715 | met on the schematic |
| the quad's tail current over vdd 0.9 to 1.3 V, largest move from its 1.2 V value (review R3) | at most 5 | 1.6779 | % | ff_wcs_hot temp=105.0 vdd=1.3 | 1.6779 | 1.6779 | met on the schematic |

### power_down

Printed: `power_down ff_wcs_hot temp=105.0 vdd=1.3: ioff_op_ua=4.3127, idd_off=4.3127e-06, ioff_ua=4.3127`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole front end's supply current with en low, tt (Kahsep architecture, Budgets) | at most 1 | 4.3127 | uA | ff_wcs_hot temp=105.0 vdd=1.3 | 4.3127 | 4.3127 | missed on the schematic |
| whole front end's supply current with en low at every corner (1000 uA is only a bar that makes the row report it) | at most 1000 | 4.3127 | uA | ff_wcs_hot temp=105.0 vdd=1.3 | 4.3127 | 4.3127 | met on the schematic (stretch) |

### frontend

Printed: `frontend ff_wcs_hot temp=105.0 vdd=1.3: iref_ua=50.911, gmr=1.949, ota_mv=2.7809, istart_ua=0.0015464, vdd_v=1.3, settle_db=0.0006, cg_db=19.011, if_purity_db=75.677, lo_if_dbc=-77.42, power_mw=18.61, i_quad_ma=2.0996, if_cm_v=1.1525`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 300 MHz IF over every other IF-band line, typical corner | at least 20 | 75.677 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 75.677 | 75.677 | met on the schematic |
| 300 MHz IF over every other IF-band line, every corner | at least 20 | 75.677 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 75.677 | 75.677 | met on the schematic |
| conversion gain, RF source EMF/2 to differential IF | at least 12 | 19.011 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic |
| highest conversion gain over the corners, for the goal cg_spread_db (40 dB is only a bar that makes the row report its highest value) | at most 40 | 19.011 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| supply power, LO and RF applied, averaged over the measurement window | at most 18 | 18.61 | mW | ff_wcs_hot temp=105.0 vdd=1.3 | 18.61 | 18.61 | missed on the schematic |
| conversion gain at tt, 1.2 V | at least 0 | 19.011 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.011 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| conversion gain at tt, vdd 0.9 and 1.3 V, lowest | at least 0 | 19.011 |  | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, lowest | at least 12 | 19.011 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| conversion gain at every corner with vdd 0.9 and 1.3 V and temp -40 and 105 C, highest (40 dB is only a bar that makes the row report it) | at most 40 | 19.011 | dB | ff_wcs_hot temp=105.0 vdd=1.3 | 19.011 | 19.011 | met on the schematic (stretch) |
| 3.2 GHz line of the differential IF over the 300 MHz line, every corner | at most -20 | -77.42 | dBc | ff_wcs_hot temp=105.0 vdd=1.3 | -77.42 | -77.42 | met on the schematic |

## Rows missed at the crossings

Every row that a run printed as missed, as signoff sim printed it. A row that the sign-off
holds at fewer corners (its `corners` and reason in signoff/kahsep.toml) is printed here too.

| Corner | Bench | Row | Figure |
|---|---|---|---|
| fast_low | lna_ac | lna_stage2_overdrive | 0.126028 V (at least 0.2) at fast_low temp=105.0 vdd=0.9 |
| fast_low | mixer | mixer_quad_current | 2.5539 mA (at least 1.8, at most 2.2) at fast_low temp=105.0 vdd=0.9 |
| fast_low | power_down | off_current | 3.61452 uA (at most 1) at fast_low temp=105.0 vdd=0.9 |
| ss_bcs_cold | lna_ac | lna_stage2_overdrive | 0.134924 V (at least 0.2) at ss_bcs_cold temp=-40.0 vdd=0.9 |
| ss_bcs_cold | lna_ac | lna_headroom | 45.3093 mV (at least 50) at ss_bcs_cold temp=-40.0 vdd=0.9 |
| ss_bcs_cold | mixer | mixer_bias_headroom | 0.763878 V (at most 0.75) at ss_bcs_cold temp=-40.0 vdd=0.9 |
| ss_bcs_cold | mixer | mixer_vdsat_margin | 37.0283 mV (at least 50) at ss_bcs_cold temp=-40.0 vdd=0.9 |
| ss_bcs_hot | lna_ac | lna_stage2_overdrive | 0.137891 V (at least 0.2) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ss_bcs_hot | lna_ac | lna_headroom | 33.8211 mV (at least 50) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ss_bcs_hot | mixer | mixer_quad_current | 2.4597 mA (at least 1.8, at most 2.2) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ss_bcs_hot | mixer | mixer_bias_headroom | 0.766526 V (at most 0.75) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ss_bcs_hot | mixer | mixer_vdsat_margin | 30.548 mV (at least 50) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ss_bcs_hot | supply | supply_m2 | 5.51483 % (at most 5) at ss_bcs_hot temp=105.0 vdd=0.9 |
| ff_wcs_cold | lna_ac | lna_r_d1_high | 101.842 ohm (at most 100) at ff_wcs_cold temp=-40.0 vdd=1.3 |
| ff_wcs_cold | lna_ac | lna_stage2_overdrive | 0.111272 V (at least 0.2) at ff_wcs_cold temp=-40.0 vdd=1.3 |
| ff_wcs_cold | mixer | mixer_quad_current | 1.7172 mA (at least 1.8, at most 2.2) at ff_wcs_cold temp=-40.0 vdd=1.3 |
| ff_wcs_hot | lna_ac | lna_r_d1_high | 100.114 ohm (at most 100) at ff_wcs_hot temp=105.0 vdd=1.3 |
| ff_wcs_hot | lna_ac | lna_stage2_overdrive | 0.102762 V (at least 0.2) at ff_wcs_hot temp=105.0 vdd=1.3 |
| ff_wcs_hot | lna_ac | lna_headroom | 46.213 mV (at least 50) at ff_wcs_hot temp=105.0 vdd=1.3 |
| ff_wcs_hot | power_down | off_current | 4.31269 uA (at most 1) at ff_wcs_hot temp=105.0 vdd=1.3 |
| ff_wcs_hot | frontend | power | 18.6098 mW (at most 18) at ff_wcs_hot temp=105.0 vdd=1.3 |
