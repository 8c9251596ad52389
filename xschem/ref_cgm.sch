v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -700 0 0 {name=p1 lab=en}
C {opin.sym} -1200 -660 0 0 {name=p2 lab=ib_lna1}
C {opin.sym} -1200 -620 0 0 {name=p3 lab=ib_lna2}
C {opin.sym} -1200 -580 0 0 {name=p4 lab=ib_gm}
C {opin.sym} -1200 -540 0 0 {name=p5 lab=ib_quad}
C {iopin.sym} -1200 -500 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 -460 0 0 {name=p7 lab=vss}
T {ref_cgm: constant-gm reference of the Kahsep front end (Kahsep architecture, How it works: constant gm). Beta multiplier M1, M2, R1 at p = 1} -1200 -1000 0 0 0.3 0.3 {}
T {(M3 and M4 equal), M2's drain e held at M1's drain a by the regulating amplifier M9-M13 (+ tail floor M22-M24, R2 from e to a for its phase margin),} -1200 -965 0 0 0.3 0.3 {}
T {so every NMOS and PMOS of the core and of the outputs sits at a supply-independent drain voltage. Start-up M14-M16, enable M17-M21,} -1200 -930 0 0 0.3 0.3 {}
T {four PMOS mirror outputs of repeated units: ib_lna1 12 Iu, ib_lna2 6 Iu, ib_gm 2 Iu, ib_quad 2 Iu (Iu = 50 uA at tt). gm(M1)*R1 = 1.93 at tt.} -1200 -895 0 0 0.3 0.3 {}
T {Probes: M1 is M1_1..M1_6 (iref = their mean current, gm = their sum); R1's current is that of M4_1..M4_6; the injector is M16; e, a as named.} -1200 -860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -200 0 0 {name=M3 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -170 0 1 {name=l1 lab=a}
C {lab_pin.sym} -1180 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -1220 -200 0 0 {name=l3 lab=g}
C {lab_pin.sym} -1180 -200 0 1 {name=l4 lab=vdd}
T {M3: core PMOS feeding M1, PMOS unit 120u/2u (ng=12) at Iu, W/L 60: Vsg 0.52 V at slow, room for the amplifier under g at 0.9 V; the 34 units leak 0.7 uA with en low at fast;} -1260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=M3u[1:5] l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -170 0 1 {name=l5 lab=a}
C {lab_pin.sym} -480 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l7 lab=g}
C {lab_pin.sym} -480 -200 0 1 {name=l8 lab=vdd}
T {M3u: the other five units of M3 (six units = 6 Iu into M1); L 2 um for the outputs' compliance (within 2% from 0.41 to 0.71 V at slow); 34 units about 55 pF on g} -560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4_1 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=e}
C {lab_pin.sym} 220 -230 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l11 lab=g}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=vdd}
T {M4_1..M4_6: six PMOS units into M2, I2 = I1 (p = 1); drain e held at a, so M3 and M4 share Vsd at every vdd;} 140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M4_2 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l13 lab=e}
C {lab_pin.sym} 920 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l15 lab=g}
C {lab_pin.sym} 920 -200 0 1 {name=l16 lab=vdd}
T {M4_2: unit of M4 (scalar instances: the benches read R1's current as theirs)} 840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M4_3 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l17 lab=e}
C {lab_pin.sym} 1620 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l19 lab=g}
C {lab_pin.sym} 1620 -200 0 1 {name=l20 lab=vdd}
T {M4_3: unit of M4} 1540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M4_4 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l21 lab=e}
C {lab_pin.sym} 2320 -230 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2280 -200 0 0 {name=l23 lab=g}
C {lab_pin.sym} 2320 -200 0 1 {name=l24 lab=vdd}
T {M4_4: unit of M4} 2240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=M4_5 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -170 0 1 {name=l25 lab=e}
C {lab_pin.sym} 3020 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l27 lab=g}
C {lab_pin.sym} 3020 -200 0 1 {name=l28 lab=vdd}
T {M4_5: unit of M4} 2940 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -200 0 0 {name=M4_6 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -170 0 1 {name=l29 lab=e}
C {lab_pin.sym} 3720 -230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 3680 -200 0 0 {name=l31 lab=g}
C {lab_pin.sym} 3720 -200 0 1 {name=l32 lab=vdd}
T {M4_6: unit of M4} 3640 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -200 0 0 {name=M5 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -170 0 1 {name=l33 lab=ib_lna1}
C {lab_pin.sym} 4420 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 4380 -200 0 0 {name=l35 lab=g}
C {lab_pin.sym} 4420 -200 0 1 {name=l36 lab=vdd}
T {M5: output ib_lna1, first of 12 units (12 Iu, 600 uA at tt, decision 2); same unit as M3: into a replica at a it sees M3's Vsd} 4340 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -200 0 0 {name=M5u[1:11] l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5120 -170 0 1 {name=l37 lab=ib_lna1}
C {lab_pin.sym} 5120 -230 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 5080 -200 0 0 {name=l39 lab=g}
C {lab_pin.sym} 5120 -200 0 1 {name=l40 lab=vdd}
T {M5u: the other 11 units of ib_lna1, repeated instances (each its own mismatch draw; output against Iu 0.3% one sigma)} 5040 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -200 0 0 {name=M6 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -170 0 1 {name=l41 lab=ib_lna2}
C {lab_pin.sym} 5820 -230 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 5780 -200 0 0 {name=l43 lab=g}
C {lab_pin.sym} 5820 -200 0 1 {name=l44 lab=vdd}
T {M6: output ib_lna2, first of 6 units (6 Iu, 300 uA at tt)} 5740 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6500 -200 0 0 {name=M6u[1:5] l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6520 -170 0 1 {name=l45 lab=ib_lna2}
C {lab_pin.sym} 6520 -230 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 6480 -200 0 0 {name=l47 lab=g}
C {lab_pin.sym} 6520 -200 0 1 {name=l48 lab=vdd}
T {M6u: the other 5 units of ib_lna2} 6440 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -200 0 0 {name=M7 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -170 0 1 {name=l49 lab=ib_gm}
C {lab_pin.sym} 7220 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 7180 -200 0 0 {name=l51 lab=g}
C {lab_pin.sym} 7220 -200 0 1 {name=l52 lab=vdd}
T {M7: output ib_gm, unit 1 of 2 (2 Iu, 100 uA at tt)} 7140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7900 -200 0 0 {name=M7u l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -170 0 1 {name=l53 lab=ib_gm}
C {lab_pin.sym} 7920 -230 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 7880 -200 0 0 {name=l55 lab=g}
C {lab_pin.sym} 7920 -200 0 1 {name=l56 lab=vdd}
T {M7u: output ib_gm, unit 2 of 2} 7840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 8600 -200 0 0 {name=M8 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 8620 -170 0 1 {name=l57 lab=ib_quad}
C {lab_pin.sym} 8620 -230 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 8580 -200 0 0 {name=l59 lab=g}
C {lab_pin.sym} 8620 -200 0 1 {name=l60 lab=vdd}
T {M8: output ib_quad, unit 1 of 2 (2 Iu, 100 uA at tt)} 8540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 9300 -200 0 0 {name=M8u l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 9320 -170 0 1 {name=l61 lab=ib_quad}
C {lab_pin.sym} 9320 -230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 9280 -200 0 0 {name=l63 lab=g}
C {lab_pin.sym} 9320 -200 0 1 {name=l64 lab=vdd}
T {M8u: output ib_quad, unit 2 of 2} 9240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 200 0 0 {name=M1_1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 170 0 1 {name=l65 lab=a}
C {lab_pin.sym} -1180 230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -1220 200 0 0 {name=l67 lab=a}
C {lab_pin.sym} -1180 200 0 1 {name=l68 lab=vss}
T {M1_1..M1_6: the gm NMOS, six RF units (4u/0.13u, ng=1) at Iu each, diode at a (review R8); six instances average six 2 nm length draws and cut the} -1260 245 0 0 0.2 0.2 {}
T {threshold mismatch by sqrt(6): reference current 1.8% one sigma over 100 seeds (design review C1)} -1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=M1_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l69 lab=a}
C {lab_pin.sym} -480 230 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -520 200 0 0 {name=l71 lab=a}
C {lab_pin.sym} -480 200 0 1 {name=l72 lab=vss}
T {M1_2: RF unit of M1 (its own instance: its own length and threshold draw)} -560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M1_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l73 lab=a}
C {lab_pin.sym} 220 230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 180 200 0 0 {name=l75 lab=a}
C {lab_pin.sym} 220 200 0 1 {name=l76 lab=vss}
T {M1_3: RF unit of M1 (its own instance: its own length and threshold draw)} 140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M1_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l77 lab=a}
C {lab_pin.sym} 920 230 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l79 lab=a}
C {lab_pin.sym} 920 200 0 1 {name=l80 lab=vss}
T {M1_4: RF unit of M1 (its own instance: its own length and threshold draw)} 840 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M1_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l81 lab=a}
C {lab_pin.sym} 1620 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l83 lab=a}
C {lab_pin.sym} 1620 200 0 1 {name=l84 lab=vss}
T {M1_5: RF unit of M1 (its own instance: its own length and threshold draw)} 1540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M1_6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l85 lab=a}
C {lab_pin.sym} 2320 230 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 2280 200 0 0 {name=l87 lab=a}
C {lab_pin.sym} 2320 200 0 1 {name=l88 lab=vss}
T {M1_6: RF unit of M1 (its own instance: its own length and threshold draw)} 2240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l89 lab=e}
C {lab_pin.sym} 3020 230 0 1 {name=l90 lab=s}
C {lab_pin.sym} 2980 200 0 0 {name=l91 lab=a}
C {lab_pin.sym} 3020 200 0 1 {name=l92 lab=vss}
T {M2: one of M2's 192 RF units (density 1/32 of M1's at p = 1): I*R1 = 0.16 V, gm(M1)*R1 = 1.93, under 2; the wide ratio raises} 2940 245 0 0 0.2 0.2 {}
T {I*R1 against M1's threshold mismatch (C1); scalar instance so that the benches read a unit's operating point} 2940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 200 0 0 {name=M2u[1:191] l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 170 0 1 {name=l93 lab=e}
C {lab_pin.sym} 3720 230 0 1 {name=l94 lab=s}
C {lab_pin.sym} 3680 200 0 0 {name=l95 lab=a}
C {lab_pin.sym} 3720 200 0 1 {name=l96 lab=vss}
T {M2u: the other 191 units of M2, repeated instances (each its own 2 nm length draw)} 3640 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1200 600 0 0 {name=R1[1:8] w=8.86e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 570 0 1 {name=l97 lab=s,r[1:7]}
C {lab_pin.sym} -1200 630 0 1 {name=l98 lab=r[1:7],vss}
T {R1 (R_ref): 8 rppd segments 8.86 um x 2.0 um (b=0) in series, s to vss, 531 ohm at tt; every segment exactly 2.0 um long, the head share of every gain rppd} -1260 645 0 0 0.2 0.2 {}
T {(decision 3); 142 um2 in all for 0.13% resistance mismatch (one sigma); 8 wide segments, not 64 narrow ones: the kit's rppd brings a floating thermal node} -1260 670 0 0 0.2 0.2 {}
T {each, and 64 of them left the operating point's first Newton step singular at some corners} -1260 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 600 0 0 {name=R2 w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 570 0 1 {name=l99 lab=e}
C {lab_pin.sym} 4400 630 0 1 {name=l100 lab=a}
T {R2: 20 kohm rppd (bias only, 1u x 80u) from e to a: lowers the loop gain at e (phase margin 60 deg or more over the box); DC current = amplifier offset / 20 kohm} 4340 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1000 0 0 {name=M12 l=2u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 1030 0 1 {name=l101 lab=x}
C {lab_pin.sym} -1180 970 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} -1220 1000 0 0 {name=l103 lab=x}
C {lab_pin.sym} -1180 1000 0 1 {name=l104 lab=vdd}
T {M12: amplifier load diode, 9.6u/2u: W/L 4.8, near the PMOS units' density at the amplifier's current, so x sits near g: systematic offset -3.4 to +2.3 mV over the box} -1260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1000 0 0 {name=M13 l=2u w=9.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1030 0 1 {name=l105 lab=g}
C {lab_pin.sym} -480 970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} -520 1000 0 0 {name=l107 lab=x}
C {lab_pin.sym} -480 1000 0 1 {name=l108 lab=vdd}
T {M13: load mirror, drives g (34 PMOS gates, the dominant pole); strong enough to source the tail in a high-current state (no latch)} -560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1400 0 0 {name=M10 l=0.15u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 1370 0 1 {name=l109 lab=x}
C {lab_pin.sym} -1180 1430 0 1 {name=l110 lab=t}
C {lab_pin.sym} -1220 1400 0 0 {name=l111 lab=e}
C {lab_pin.sym} -1180 1400 0 1 {name=l112 lab=vss}
T {M10: input (e), 40u/0.15u ng=8: 6 um2 (1.6 mV threshold sigma); L 0.15 um for a threshold that leaves t low enough} -1260 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1400 0 0 {name=M11 l=0.15u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1370 0 1 {name=l113 lab=g}
C {lab_pin.sym} -480 1430 0 1 {name=l114 lab=t}
C {lab_pin.sym} -520 1400 0 0 {name=l115 lab=a}
C {lab_pin.sym} -480 1400 0 1 {name=l116 lab=vss}
T {M11: input (a), matched to M10; its drain is the output g; at 0.9 V and 105 C (slow) it sits only 29 mV over Vdsat, where the offset is -3.4 mV} -560 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1400 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l117 lab=t}
C {lab_pin.sym} 220 1430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 180 1400 0 0 {name=l119 lab=a}
C {lab_pin.sym} 220 1400 0 1 {name=l120 lab=vss}
T {M9: tail from a, 0.6u/0.13u: 3.4 uA at tt, follows Iu; narrow so that a high a cannot pull more than M12 can source (no latch)} 140 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M24 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l121 lab=t}
C {lab_pin.sym} 920 1430 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 880 1400 0 0 {name=l123 lab=tb}
C {lab_pin.sym} 920 1400 0 1 {name=l124 lab=vss}
T {M24: tail floor, mirror of M23: lets the amplifier slew the 55 pF of g while the core current is still small (start-up 8 to 13.5 us)} 840 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=M23 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l125 lab=tb}
C {lab_pin.sym} 1620 1430 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1580 1400 0 0 {name=l127 lab=tb}
C {lab_pin.sym} 1620 1400 0 1 {name=l128 lab=vss}
T {M23: diode of the tail floor; 4u/1u keeps it and M24 in weak inversion (low Vdsat on the tail node)} 1540 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=M22 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l129 lab=tb}
C {lab_pin.sym} 1620 970 0 1 {name=l130 lab=tbs}
C {lab_pin.sym} 1580 1000 0 0 {name=l131 lab=s1}
C {lab_pin.sym} 1620 1000 0 1 {name=l132 lab=vdd}
T {M22: source of the tail floor, 1u/4u (2.5 uA at slow to 10 uA at 1.3 V, -40 C), on once the sensor has pulled s1 low: in the zero state the amplifier is off and} 1540 1045 0 0 0.2 0.2 {}
T {does not act on leakage; the injector alone starts the core (design review R5)} 1540 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1000 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1030 0 1 {name=l133 lab=tbs}
C {lab_pin.sym} 2320 970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2280 1000 0 0 {name=l135 lab=enb}
C {lab_pin.sym} 2320 1000 0 1 {name=l136 lab=vdd}
T {M25: switch in series with M22, off while en is low (s1 is then low); wide, so that it leaves M22 its headroom} 2240 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 1800 0 0 {name=M14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 1830 0 1 {name=l137 lab=s1}
C {lab_pin.sym} -1180 1770 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} -1220 1800 0 0 {name=l139 lab=enb}
C {lab_pin.sym} -1180 1800 0 1 {name=l140 lab=vdd}
T {M14: weak pull-up of s1 (0.2 to 0.8 uA), on while en is high; the only static start-up current} -1260 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2170 0 1 {name=l141 lab=s1}
C {lab_pin.sym} -480 2230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -520 2200 0 0 {name=l143 lab=a}
C {lab_pin.sym} -480 2200 0 1 {name=l144 lab=vss}
T {M15: sensor, a quarter RF unit at a: 12 uA of pull-down at the operating point against M14, a margin that holds under its mismatch (a 0.3u sensor left the injector on in one seed of 200)} -560 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l145 lab=g}
C {lab_pin.sym} 220 2230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 180 2200 0 0 {name=l147 lab=s1}
C {lab_pin.sym} 220 2200 0 1 {name=l148 lab=vss}
T {M16: INJECTOR, pulls the PMOS gates g down while s1 is high; off (Vgs = s1, a few mV) once the core runs} 140 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1830 0 1 {name=l149 lab=enb}
C {lab_pin.sym} 920 1770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l151 lab=en}
C {lab_pin.sym} 920 1800 0 1 {name=l152 lab=vdd}
T {M17, M18: inverter, enb = not en} 840 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l153 lab=enb}
C {lab_pin.sym} 920 2230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 880 2200 0 0 {name=l155 lab=en}
C {lab_pin.sym} 920 2200 0 1 {name=l156 lab=vss}
T {M18: inverter pull-down} 840 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1830 0 1 {name=l157 lab=g}
C {lab_pin.sym} 1620 1770 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l159 lab=en}
C {lab_pin.sym} 1620 1800 0 1 {name=l160 lab=vdd}
T {M19: en low ties g to vdd: every PMOS off, every output off} 1540 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l161 lab=a}
C {lab_pin.sym} 2320 2230 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 2280 2200 0 0 {name=l163 lab=enb}
C {lab_pin.sym} 2320 2200 0 1 {name=l164 lab=vss}
T {M20: en low ties a to vss (and e through R2): M1, M2, tail M9 and sensor off} 2240 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 2200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 2170 0 1 {name=l165 lab=s1}
C {lab_pin.sym} 3020 2230 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2980 2200 0 0 {name=l167 lab=enb}
C {lab_pin.sym} 3020 2200 0 1 {name=l168 lab=vss}
T {M21: en low ties s1 to vss: injector off (M14 and M25 are off too)} 2940 2245 0 0 0.2 0.2 {}
T {Estimated wire loads (cap_cpara): g spans the 34 PMOS gates, a the gates of M1 and M2's 192 units, e their drains; the others are short local nets} -1200 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -1200 2700 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -1200 2670 0 1 {name=l169 lab=g}
C {lab_pin.sym} -1200 2730 0 1 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1000 2700 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -1000 2670 0 1 {name=l171 lab=a}
C {lab_pin.sym} -1000 2730 0 1 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 2700 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -800 2670 0 1 {name=l173 lab=e}
C {lab_pin.sym} -800 2730 0 1 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 2700 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -600 2670 0 1 {name=l175 lab=s}
C {lab_pin.sym} -600 2730 0 1 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 2700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 2670 0 1 {name=l177 lab=t}
C {lab_pin.sym} -400 2730 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 2700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 2670 0 1 {name=l179 lab=x}
C {lab_pin.sym} -200 2730 0 1 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l181 lab=s1}
C {lab_pin.sym} 0 2730 0 1 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 2700 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 2670 0 1 {name=l183 lab=enb}
C {lab_pin.sym} 200 2730 0 1 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 2700 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 2670 0 1 {name=l185 lab=tb}
C {lab_pin.sym} 400 2730 0 1 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2670 0 1 {name=l187 lab=tbs}
C {lab_pin.sym} 600 2730 0 1 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2700 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2670 0 1 {name=l189 lab=ib_lna1}
C {lab_pin.sym} 800 2730 0 1 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 2700 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 1 {name=l191 lab=ib_lna2}
C {lab_pin.sym} 1000 2730 0 1 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l193 lab=ib_gm}
C {lab_pin.sym} 1200 2730 0 1 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 2700 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 2670 0 1 {name=l195 lab=ib_quad}
C {lab_pin.sym} 1400 2730 0 1 {name=l196 lab=vss}
