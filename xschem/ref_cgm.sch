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
T {ref_cgm: constant-gm reference of the Kahsep front end. Beta multiplier (M1, M2, R1) whose loop NMOS drain is held at} -1200 -1000 0 0 0.3 0.3 {}
T {M1's drain by an OTA (M9-M13), so both NMOS and both PMOS see vdd-independent drain voltages; start-up (M14-M16);} -1200 -965 0 0 0.3 0.3 {}
T {enable switches (M17-M21); four PMOS mirror outputs (M5-M8), 50 uA each at tt. gm(M1)*R1 = 1.78 at tt.} -1200 -930 0 0 0.3 0.3 {}
T {The injector is M16 (its current, for an instance xref: @n.xref.xm16.nsg13_lv_nmos[ids]); the gm NMOS is M1, R_ref is R1.} -1200 -895 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 200 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 170 0 1 {name=l1 lab=a}
C {lab_pin.sym} -1180 230 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -1220 200 0 0 {name=l3 lab=a}
C {lab_pin.sym} -1180 200 0 1 {name=l4 lab=vss}
T {M1: one RF unit (4u/0.13u, ng=1) at 50 uA, diode: the gm device (design review R8); Vds = Vgs like each stage replica} -1260 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 200 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 170 0 1 {name=l5 lab=e}
C {lab_pin.sym} -480 230 0 1 {name=l6 lab=s}
C {lab_pin.sym} -520 200 0 0 {name=l7 lab=a}
C {lab_pin.sym} -480 200 0 1 {name=l8 lab=vss}
T {M2: four RF units at 33.3 uA: density ratio K*p = 4*1.5 = 6, gm1*R1 = 1.78 (under 2); drain e held at a by the OTA} -560 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 450 0 0 {name=R1 w=2e-6 l=22.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 420 0 1 {name=l9 lab=s}
C {lab_pin.sym} -500 480 0 1 {name=l10 lab=vss}
T {R1: R_ref, rppd 2u x L (about 2.9 kohm) sets gm1 = 1.78/R1; 2 um wide for matching; L trimmed for 50 uA at tt} -560 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -200 0 0 {name=M3 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 -170 0 1 {name=l11 lab=a}
C {lab_pin.sym} -1180 -230 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -1220 -200 0 0 {name=l13 lab=g}
C {lab_pin.sym} -1180 -200 0 1 {name=l14 lab=vdd}
T {M3: 3 PMOS units (unit: 4 fingers of 10u/2u at 16.7 uA), 50 uA into M1; W/L 20 keeps Vsg at 0.53 V at slow (headroom)} -1260 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -200 0 0 {name=M4 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -170 0 1 {name=l15 lab=e}
C {lab_pin.sym} -480 -230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -520 -200 0 0 {name=l17 lab=g}
C {lab_pin.sym} -480 -200 0 1 {name=l18 lab=vdd}
T {M4: 2 units, 33.3 uA into M2 (p = 1.5); its drain e = a, so M3 and M4 share Vsd at every vdd and the ratio holds} -560 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M5 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=ib_lna1}
C {lab_pin.sym} 220 -230 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l21 lab=g}
C {lab_pin.sym} 220 -200 0 1 {name=l22 lab=vdd}
T {M5: output ib_lna1, 3 units = M3: 50 uA into a unit replica at Va (same Vsd as M3)} 140 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 1 {name=l23 lab=ib_lna2}
C {lab_pin.sym} 920 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=g}
C {lab_pin.sym} 920 -200 0 1 {name=l26 lab=vdd}
T {M6: output ib_lna2, 3 units = M3: 50 uA into a unit replica at Va (same Vsd as M3)} 840 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M7 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 1 {name=l27 lab=ib_gm}
C {lab_pin.sym} 1620 -230 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1580 -200 0 0 {name=l29 lab=g}
C {lab_pin.sym} 1620 -200 0 1 {name=l30 lab=vdd}
T {M7: output ib_gm, 3 units = M3: 50 uA into a unit replica at Va (same Vsd as M3)} 1540 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -200 0 0 {name=M8 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l31 lab=ib_quad}
C {lab_pin.sym} 2320 -230 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2280 -200 0 0 {name=l33 lab=g}
C {lab_pin.sym} 2320 -200 0 1 {name=l34 lab=vdd}
T {M8: output ib_quad, 3 units = M3: 50 uA into a unit replica at Va (same Vsd as M3)} 2240 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -850 1200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -830 1170 0 1 {name=l35 lab=t}
C {lab_pin.sym} -830 1230 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -870 1200 0 0 {name=l37 lab=a}
C {lab_pin.sym} -830 1200 0 1 {name=l38 lab=vss}
T {M9: OTA tail, 1.7 uA at tt (0.8 to 2.9 uA), fed from a; small: sets the loop crossover (phase margin 65 deg or more) and stays below the loads (no latch)} -910 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 1000 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1180 970 0 1 {name=l39 lab=x}
C {lab_pin.sym} -1180 1030 0 1 {name=l40 lab=t}
C {lab_pin.sym} -1220 1000 0 0 {name=l41 lab=e}
C {lab_pin.sym} -1180 1000 0 1 {name=l42 lab=vss}
T {M10: OTA input (e), 8u/0.13u: Vgs 0.45 V at slow leaves the tail 0.16 V; area for offset (2.8 %/10 mV of iref)} -1260 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1000 0 0 {name=M11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 970 0 1 {name=l43 lab=g}
C {lab_pin.sym} -480 1030 0 1 {name=l44 lab=t}
C {lab_pin.sym} -520 1000 0 0 {name=l45 lab=a}
C {lab_pin.sym} -480 1000 0 1 {name=l46 lab=vss}
T {M11: OTA input (a), matched to M10; drain is the output g} -560 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 800 0 0 {name=M12 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1180 830 0 1 {name=l47 lab=x}
C {lab_pin.sym} -1180 770 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -1220 800 0 0 {name=l49 lab=x}
C {lab_pin.sym} -1180 800 0 1 {name=l50 lab=vdd}
T {M12: OTA load diode; wide enough to source the tail at any g (no high-current latch), L = 2 um as M3, M4} -1260 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 800 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 830 0 1 {name=l51 lab=g}
C {lab_pin.sym} -480 770 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -520 800 0 0 {name=l53 lab=x}
C {lab_pin.sym} -480 800 0 1 {name=l54 lab=vdd}
T {M13: OTA load mirror; output g drives the PMOS gates (about 10 pF: the dominant pole; phase margin 65 deg or more)} -560 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M14 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l55 lab=s1}
C {lab_pin.sym} 220 770 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l57 lab=enb}
C {lab_pin.sym} 220 800 0 1 {name=l58 lab=vdd}
T {M14: weak pull-up of s1 (0.2 to 0.8 uA), on while en is high; the only static start-up current} 140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l59 lab=s1}
C {lab_pin.sym} 220 1230 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l61 lab=a}
C {lab_pin.sym} 220 1200 0 1 {name=l62 lab=vss}
T {M15: sensor, a mirror of M1 at 1/13: pulls s1 low once the core conducts (trips at a few uA)} 140 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l63 lab=g}
C {lab_pin.sym} 920 1030 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 880 1000 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 920 1000 0 1 {name=l66 lab=vss}
T {M16: INJECTOR, pulls the PMOS gates g down while s1 is high; off (Vgs = s1, tens of mV) once the core runs} 840 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l67 lab=enb}
C {lab_pin.sym} 1620 770 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l69 lab=en}
C {lab_pin.sym} 1620 800 0 1 {name=l70 lab=vdd}
T {M17, M18: inverter, enb = not en} 1540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l71 lab=enb}
C {lab_pin.sym} 1620 1230 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l73 lab=en}
C {lab_pin.sym} 1620 1200 0 1 {name=l74 lab=vss}
T {} 1540 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 800 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 830 0 1 {name=l75 lab=g}
C {lab_pin.sym} 2320 770 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2280 800 0 0 {name=l77 lab=en}
C {lab_pin.sym} 2320 800 0 1 {name=l78 lab=vdd}
T {M19: en low ties g to vdd: M3-M8 off, every output off} 2240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l79 lab=a}
C {lab_pin.sym} 2320 1230 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 2280 1200 0 0 {name=l81 lab=enb}
C {lab_pin.sym} 2320 1200 0 1 {name=l82 lab=vss}
T {M20: en low ties a to vss: M1, M2, OTA tail and sensor off} 2240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1200 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 1 {name=l83 lab=s1}
C {lab_pin.sym} 3020 1230 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2980 1200 0 0 {name=l85 lab=enb}
C {lab_pin.sym} 3020 1200 0 1 {name=l86 lab=vss}
T {M21: en low ties s1 to vss: injector off (M14 is off too)} 2940 1245 0 0 0.2 0.2 {}
T {Estimated wire loads (cap_cpara): g spans the six PMOS gates; the others are short local nets} -1200 1620 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} -1200 1700 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -1200 1670 0 1 {name=l87 lab=g}
C {lab_pin.sym} -1200 1730 0 1 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -1000 1700 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -1000 1670 0 1 {name=l89 lab=a}
C {lab_pin.sym} -1000 1730 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 1700 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -800 1670 0 1 {name=l91 lab=e}
C {lab_pin.sym} -800 1730 0 1 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -600 1700 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -600 1670 0 1 {name=l93 lab=s}
C {lab_pin.sym} -600 1730 0 1 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -400 1700 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -400 1670 0 1 {name=l95 lab=t}
C {lab_pin.sym} -400 1730 0 1 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 1700 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 1670 0 1 {name=l97 lab=x}
C {lab_pin.sym} -200 1730 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l99 lab=s1}
C {lab_pin.sym} 0 1730 0 1 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 1670 0 1 {name=l101 lab=enb}
C {lab_pin.sym} 200 1730 0 1 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1670 0 1 {name=l103 lab=ib_lna1}
C {lab_pin.sym} 400 1730 0 1 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=l105 lab=ib_lna2}
C {lab_pin.sym} 600 1730 0 1 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1700 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1670 0 1 {name=l107 lab=ib_gm}
C {lab_pin.sym} 800 1730 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1700 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 1670 0 1 {name=l109 lab=ib_quad}
C {lab_pin.sym} 1000 1730 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=M5_2 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -570 0 1 {name=l500 lab=ib_lna1}
C {lab_pin.sym} 220 -630 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l502 lab=g}
C {lab_pin.sym} 220 -600 0 1 {name=l503 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M5_3 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -570 0 1 {name=l504 lab=ib_lna1}
C {lab_pin.sym} 420 -630 0 1 {name=l505 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l506 lab=g}
C {lab_pin.sym} 420 -600 0 1 {name=l507 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M5_4 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l508 lab=ib_lna1}
C {lab_pin.sym} 620 -630 0 1 {name=l509 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l510 lab=g}
C {lab_pin.sym} 620 -600 0 1 {name=l511 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=M5_5 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -570 0 1 {name=l512 lab=ib_lna1}
C {lab_pin.sym} 820 -630 0 1 {name=l513 lab=vdd}
C {lab_pin.sym} 780 -600 0 0 {name=l514 lab=g}
C {lab_pin.sym} 820 -600 0 1 {name=l515 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M5_6 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l516 lab=ib_lna1}
C {lab_pin.sym} 1020 -630 0 1 {name=l517 lab=vdd}
C {lab_pin.sym} 980 -600 0 0 {name=l518 lab=g}
C {lab_pin.sym} 1020 -600 0 1 {name=l519 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M5_7 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -570 0 1 {name=l520 lab=ib_lna1}
C {lab_pin.sym} 1220 -630 0 1 {name=l521 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l522 lab=g}
C {lab_pin.sym} 1220 -600 0 1 {name=l523 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=M5_8 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -570 0 1 {name=l524 lab=ib_lna1}
C {lab_pin.sym} 1420 -630 0 1 {name=l525 lab=vdd}
C {lab_pin.sym} 1380 -600 0 0 {name=l526 lab=g}
C {lab_pin.sym} 1420 -600 0 1 {name=l527 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M5_9 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -570 0 1 {name=l528 lab=ib_lna1}
C {lab_pin.sym} 1620 -630 0 1 {name=l529 lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l530 lab=g}
C {lab_pin.sym} 1620 -600 0 1 {name=l531 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M5_10 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l532 lab=ib_lna1}
C {lab_pin.sym} 1820 -630 0 1 {name=l533 lab=vdd}
C {lab_pin.sym} 1780 -600 0 0 {name=l534 lab=g}
C {lab_pin.sym} 1820 -600 0 1 {name=l535 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M5_11 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -570 0 1 {name=l536 lab=ib_lna1}
C {lab_pin.sym} 2020 -630 0 1 {name=l537 lab=vdd}
C {lab_pin.sym} 1980 -600 0 0 {name=l538 lab=g}
C {lab_pin.sym} 2020 -600 0 1 {name=l539 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -600 0 0 {name=M5_12 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -570 0 1 {name=l540 lab=ib_lna1}
C {lab_pin.sym} 2220 -630 0 1 {name=l541 lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=l542 lab=g}
C {lab_pin.sym} 2220 -600 0 1 {name=l543 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=M6_2 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -770 0 1 {name=l544 lab=ib_lna2}
C {lab_pin.sym} 220 -830 0 1 {name=l545 lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l546 lab=g}
C {lab_pin.sym} 220 -800 0 1 {name=l547 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M6_3 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -770 0 1 {name=l548 lab=ib_lna2}
C {lab_pin.sym} 420 -830 0 1 {name=l549 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l550 lab=g}
C {lab_pin.sym} 420 -800 0 1 {name=l551 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=M6_4 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -770 0 1 {name=l552 lab=ib_lna2}
C {lab_pin.sym} 620 -830 0 1 {name=l553 lab=vdd}
C {lab_pin.sym} 580 -800 0 0 {name=l554 lab=g}
C {lab_pin.sym} 620 -800 0 1 {name=l555 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M6_5 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -770 0 1 {name=l556 lab=ib_lna2}
C {lab_pin.sym} 820 -830 0 1 {name=l557 lab=vdd}
C {lab_pin.sym} 780 -800 0 0 {name=l558 lab=g}
C {lab_pin.sym} 820 -800 0 1 {name=l559 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -800 0 0 {name=M6_6 l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -770 0 1 {name=l560 lab=ib_lna2}
C {lab_pin.sym} 1020 -830 0 1 {name=l561 lab=vdd}
C {lab_pin.sym} 980 -800 0 0 {name=l562 lab=g}
C {lab_pin.sym} 1020 -800 0 1 {name=l563 lab=vdd}
T {Local stand-in: M5 repeated 12 times (ib_lna1 = 12 Iu) and M6 six times (ib_lna2 = 6 Iu) for the LNA replicas of 12 and 6 units; the new reference replaces it} 200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -450 0 0 {name=M7B l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -420 0 1 {name=l201 lab=ib_gm}
C {lab_pin.sym} 1620 -480 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 1580 -450 0 0 {name=l203 lab=g}
C {lab_pin.sym} 1620 -450 0 1 {name=l204 lab=vdd}
T {M7B: local stand-in for ib_gm = 2 Iu (a repeat of M7), until the reference's new outputs land} 1540 -405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -450 0 0 {name=M8B l=2u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -420 0 1 {name=l205 lab=ib_quad}
C {lab_pin.sym} 2320 -480 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 2280 -450 0 0 {name=l207 lab=g}
C {lab_pin.sym} 2320 -450 0 1 {name=l208 lab=vdd}
T {M8B: local stand-in for ib_quad = 2 Iu (a repeat of M8), until the reference's new outputs land} 2240 -405 0 0 0.2 0.2 {}
