v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=d1}
C {opin.sym} -700 -560 0 0 {name=p2 lab=d2}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ib}
C {ipin.sym} -700 -480 0 0 {name=p4 lab=en}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -400 0 0 {name=p6 lab=vss}
T {lna_cs2: source-degenerated common-source stage with a cascode, cascaded after stage 1 on its own DC path (Kahsep architecture, lna_cs2). 50 RF units, 2.5 mA at tt.} -700 -860 0 0 0.2 0.2 {}
T {Mismatch (review C1): M2 is 25 instances of 2 units, its replica MR2 6 unit instances fed by ib = 6 Iu; RS2 (gm RS2 0.66) divides the threshold mismatch by 1.66: 1.8% one sigma against the reference.} -700 -830 0 0 0.2 0.2 {}
T {As in lna_cs1: MRC2 shares vc2 with MC2 (M2 and MR2 at the same Vds and source lift), a level shift RL2, MS2 gives the replica cascode room, and vc2 = Vgs(MC2) + I(MPO2) RK2} -700 -800 0 0 0.2 0.2 {}
T {from a mirror of the unit current. en low: MOB2 holds b2 and MOC2 holds vc2 at vss (M2 and MC2 stacked off); the mirror MN2-MPD2 carries nothing.} -700 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g2}
T {CC: 3.0 pF coupling, 10 times the input capacitance of M2: under 0.9 dB of divider loss} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l3 lab=g2}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=x2}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=s2}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {M2, M2_2 to M2_25: 50 RF units as 25 instances of 2 fingers (4 um, L 0.13 um), 2.5 mA at tt; the unit density fixes Vgs - Vth near 0.12 V (note LNA: M2 overdrive at slow, three attempts)} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=M2_2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l7 lab=g2}
C {lab_pin.sym} 670 -30 0 0 {name=l8 lab=x2}
C {lab_pin.sym} 670 30 0 0 {name=l9 lab=s2}
C {lab_pin.sym} 670 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2_3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=g2}
C {lab_pin.sym} 820 -30 0 0 {name=l12 lab=x2}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=M2_4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 0 0 0 {name=l15 lab=g2}
C {lab_pin.sym} 970 -30 0 0 {name=l16 lab=x2}
C {lab_pin.sym} 970 30 0 0 {name=l17 lab=s2}
C {lab_pin.sym} 970 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M2_5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l19 lab=g2}
C {lab_pin.sym} 1120 -30 0 0 {name=l20 lab=x2}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M2_6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l23 lab=g2}
C {lab_pin.sym} 1270 -30 0 0 {name=l24 lab=x2}
C {lab_pin.sym} 1270 30 0 0 {name=l25 lab=s2}
C {lab_pin.sym} 1270 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M2_7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=g2}
C {lab_pin.sym} 1420 -30 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=s2}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M2_8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 0 0 0 {name=l31 lab=g2}
C {lab_pin.sym} 1570 -30 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 1570 30 0 0 {name=l33 lab=s2}
C {lab_pin.sym} 1570 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M2_9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l35 lab=g2}
C {lab_pin.sym} 1720 -30 0 0 {name=l36 lab=x2}
C {lab_pin.sym} 1720 30 0 0 {name=l37 lab=s2}
C {lab_pin.sym} 1720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=M2_10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 0 0 0 {name=l39 lab=g2}
C {lab_pin.sym} 1870 -30 0 0 {name=l40 lab=x2}
C {lab_pin.sym} 1870 30 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 1870 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2_11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l43 lab=g2}
C {lab_pin.sym} 2020 -30 0 0 {name=l44 lab=x2}
C {lab_pin.sym} 2020 30 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 2020 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=M2_12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 0 0 0 {name=l47 lab=g2}
C {lab_pin.sym} 2170 -30 0 0 {name=l48 lab=x2}
C {lab_pin.sym} 2170 30 0 0 {name=l49 lab=s2}
C {lab_pin.sym} 2170 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M2_13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l51 lab=g2}
C {lab_pin.sym} 2320 -30 0 0 {name=l52 lab=x2}
C {lab_pin.sym} 2320 30 0 0 {name=l53 lab=s2}
C {lab_pin.sym} 2320 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=M2_14 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 0 0 0 {name=l55 lab=g2}
C {lab_pin.sym} 2470 -30 0 0 {name=l56 lab=x2}
C {lab_pin.sym} 2470 30 0 0 {name=l57 lab=s2}
C {lab_pin.sym} 2470 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M2_15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l59 lab=g2}
C {lab_pin.sym} 2620 -30 0 0 {name=l60 lab=x2}
C {lab_pin.sym} 2620 30 0 0 {name=l61 lab=s2}
C {lab_pin.sym} 2620 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=M2_16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 0 0 0 {name=l63 lab=g2}
C {lab_pin.sym} 2770 -30 0 0 {name=l64 lab=x2}
C {lab_pin.sym} 2770 30 0 0 {name=l65 lab=s2}
C {lab_pin.sym} 2770 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M2_17 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l67 lab=g2}
C {lab_pin.sym} 2920 -30 0 0 {name=l68 lab=x2}
C {lab_pin.sym} 2920 30 0 0 {name=l69 lab=s2}
C {lab_pin.sym} 2920 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 0 0 0 {name=M2_18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3030 0 0 0 {name=l71 lab=g2}
C {lab_pin.sym} 3070 -30 0 0 {name=l72 lab=x2}
C {lab_pin.sym} 3070 30 0 0 {name=l73 lab=s2}
C {lab_pin.sym} 3070 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M2_19 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l75 lab=g2}
C {lab_pin.sym} 3220 -30 0 0 {name=l76 lab=x2}
C {lab_pin.sym} 3220 30 0 0 {name=l77 lab=s2}
C {lab_pin.sym} 3220 0 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 0 0 0 {name=M2_20 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 0 0 0 {name=l79 lab=g2}
C {lab_pin.sym} 3370 -30 0 0 {name=l80 lab=x2}
C {lab_pin.sym} 3370 30 0 0 {name=l81 lab=s2}
C {lab_pin.sym} 3370 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M2_21 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l83 lab=g2}
C {lab_pin.sym} 3520 -30 0 0 {name=l84 lab=x2}
C {lab_pin.sym} 3520 30 0 0 {name=l85 lab=s2}
C {lab_pin.sym} 3520 0 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=M2_22 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 0 0 0 {name=l87 lab=g2}
C {lab_pin.sym} 3670 -30 0 0 {name=l88 lab=x2}
C {lab_pin.sym} 3670 30 0 0 {name=l89 lab=s2}
C {lab_pin.sym} 3670 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=M2_23 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 0 0 0 {name=l91 lab=g2}
C {lab_pin.sym} 3820 -30 0 0 {name=l92 lab=x2}
C {lab_pin.sym} 3820 30 0 0 {name=l93 lab=s2}
C {lab_pin.sym} 3820 0 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 0 0 0 {name=M2_24 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3930 0 0 0 {name=l95 lab=g2}
C {lab_pin.sym} 3970 -30 0 0 {name=l96 lab=x2}
C {lab_pin.sym} 3970 30 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 3970 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=M2_25 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 0 0 0 {name=l99 lab=g2}
C {lab_pin.sym} 4120 -30 0 0 {name=l100 lab=x2}
C {lab_pin.sym} 4120 30 0 0 {name=l101 lab=s2}
C {lab_pin.sym} 4120 0 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RS2 w=26.82e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l103 lab=s2}
C {lab_pin.sym} 500 430 0 0 {name=l104 lab=vss}
T {RS2: one 2.0 um segment, 22 ohm: gm RS2 0.66, Gm2 about 18 mS; 55 mV at 2.5 mA} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MC2 l=0.13u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l105 lab=vc2}
C {lab_pin.sym} 1120 370 0 0 {name=l106 lab=d2}
C {lab_pin.sym} 1120 430 0 0 {name=l107 lab=x2}
C {lab_pin.sym} 1120 400 0 0 {name=l108 lab=vss}
T {MC2: cascode, 100 units at half the unit density (its Vgs fits under vdd at slow, 0.9 V); isolates the balun primary from the gate of M2} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l109 lab=b2}
C {lab_pin.sym} 20 770 0 0 {name=l110 lab=xr2}
C {lab_pin.sym} 20 830 0 0 {name=l111 lab=sr2}
C {lab_pin.sym} 20 800 0 0 {name=l112 lab=vss}
T {MR2, MR2_2 to MR2_6: replica, 6 RF units as 6 instances at ib = 6 Iu (review R8, C1)} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MR2_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 800 0 0 {name=l113 lab=b2}
C {lab_pin.sym} 170 770 0 0 {name=l114 lab=xr2}
C {lab_pin.sym} 170 830 0 0 {name=l115 lab=sr2}
C {lab_pin.sym} 170 800 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MR2_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l117 lab=b2}
C {lab_pin.sym} 320 770 0 0 {name=l118 lab=xr2}
C {lab_pin.sym} 320 830 0 0 {name=l119 lab=sr2}
C {lab_pin.sym} 320 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=MR2_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 800 0 0 {name=l121 lab=b2}
C {lab_pin.sym} 470 770 0 0 {name=l122 lab=xr2}
C {lab_pin.sym} 470 830 0 0 {name=l123 lab=sr2}
C {lab_pin.sym} 470 800 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MR2_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l125 lab=b2}
C {lab_pin.sym} 620 770 0 0 {name=l126 lab=xr2}
C {lab_pin.sym} 620 830 0 0 {name=l127 lab=sr2}
C {lab_pin.sym} 620 800 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MR2_6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 800 0 0 {name=l129 lab=b2}
C {lab_pin.sym} 770 770 0 0 {name=l130 lab=xr2}
C {lab_pin.sym} 770 830 0 0 {name=l131 lab=sr2}
C {lab_pin.sym} 770 800 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=RS2R w=3.219e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l133 lab=sr2}
C {lab_pin.sym} 1200 830 0 0 {name=l134 lab=vss}
T {RS2R: one 2.0 um segment, 183 ohm = RS2 x 50 / 6: same length, so heads and body scale alike} 1140 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MRC2 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l135 lab=vc2}
C {lab_pin.sym} 1820 770 0 0 {name=l136 lab=ib}
C {lab_pin.sym} 1820 830 0 0 {name=l137 lab=xr2}
C {lab_pin.sym} 1820 800 0 0 {name=l138 lab=vss}
T {MRC2: replica cascode, 12 units at the density of MC2; its drain on ib closes the replica loop} 1740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL2 w=1e-6 l=19.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l139 lab=ib}
C {lab_pin.sym} 0 1230 0 0 {name=l140 lab=b2}
T {RL2: level shift, about 5.1 kohm at 12 uA: ib 60 mV above b2, under 0.71 V at slow, 0.9 V} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l141 lab=b2}
C {lab_pin.sym} 620 1170 0 0 {name=l142 lab=b2}
C {lab_pin.sym} 620 1230 0 0 {name=l143 lab=sms2}
C {lab_pin.sym} 620 1200 0 0 {name=l144 lab=vss}
T {MS2: sink of the level shift, a quarter unit (4% of ib)} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RMS2 w=1e-6 l=16.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l145 lab=sms2}
C {lab_pin.sym} 1200 1230 0 0 {name=l146 lab=vss}
T {RMS2: 4.5 kohm, the degeneration of MS2 at the replica source level} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RG2 w=0.5e-6 l=40.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l147 lab=b2}
C {lab_pin.sym} 1800 1230 0 0 {name=l148 lab=g2}
T {RG2: gate feed, about 21 kohm, negligible load on d1} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CB2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l149 lab=b2}
C {lab_pin.sym} 2400 1230 0 0 {name=l150 lab=vss}
T {CB2: 0.6 pF, filters the replica noise before RG2} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l151 lab=b2}
C {lab_pin.sym} 20 1570 0 0 {name=l152 lab=nm2}
C {lab_pin.sym} 20 1630 0 0 {name=l153 lab=smn2}
C {lab_pin.sym} 20 1600 0 0 {name=l154 lab=vss}
T {MN2: one RF unit on b2 with the replica degeneration: copies the unit current} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RMN2 w=1e-6 l=4.231e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l155 lab=smn2}
C {lab_pin.sym} 600 1630 0 0 {name=l156 lab=vss}
T {RMN2: 1.2 kohm = RS2 x 50} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNC2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l157 lab=ib}
C {lab_pin.sym} 1220 1570 0 0 {name=l158 lab=pg2}
C {lab_pin.sym} 1220 1630 0 0 {name=l159 lab=nm2}
C {lab_pin.sym} 1220 1600 0 0 {name=l160 lab=vss}
T {MNC2: cascode of MN2, gate on ib} 1140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPD2 l=2u w=640u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1600 0 0 {name=l161 lab=pg2}
C {lab_pin.sym} 1820 1570 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1820 1630 0 0 {name=l163 lab=pg2}
C {lab_pin.sym} 1820 1600 0 0 {name=l164 lab=vdd}
T {MPD2: PMOS diode of the copied unit current} 1740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MPO2 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1600 0 0 {name=l165 lab=pg2}
C {lab_pin.sym} 2420 1570 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 2420 1630 0 0 {name=l167 lab=vc2}
C {lab_pin.sym} 2420 1600 0 0 {name=l168 lab=vdd}
T {MPO2: 1/8 of MPD2, 6.25 uA into vc2} 2340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1600 0 0 {name=l169 lab=vc2}
C {lab_pin.sym} 3020 1570 0 0 {name=l170 lab=vc2}
C {lab_pin.sym} 3020 1630 0 0 {name=l171 lab=k2}
C {lab_pin.sym} 3020 1600 0 0 {name=l172 lab=vss}
T {MK2: diode at the density of MC2, so x2 = I(MPO2) RK2} 2940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1600 0 0 {name=RK2 w=1e-6 l=220.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1570 0 0 {name=l173 lab=k2}
C {lab_pin.sym} 3600 1630 0 0 {name=l174 lab=vss}
T {RK2: 57 kohm: x2 = 0.35 V at tt, M2 over its Vdsat plus RS2 drop by 50 mV at every corner} 3540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1600 0 0 {name=CVC2 model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1570 0 0 {name=l175 lab=vc2}
C {lab_pin.sym} 4200 1630 0 0 {name=l176 lab=vss}
T {CVC2: 20 pF, RF ground of the cascode gate} 4140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MIP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l177 lab=en}
C {lab_pin.sym} 20 1970 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l179 lab=enb2}
C {lab_pin.sym} 20 2000 0 0 {name=l180 lab=vdd}
T {MIP2, MIN2: inverter, enb2 = not en} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MIN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l181 lab=en}
C {lab_pin.sym} 620 1970 0 0 {name=l182 lab=enb2}
C {lab_pin.sym} 620 2030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MOB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l185 lab=enb2}
C {lab_pin.sym} 1220 1970 0 0 {name=l186 lab=b2}
C {lab_pin.sym} 1220 2030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l188 lab=vss}
T {MOB2: en low holds b2 at vss} 1140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MOC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l189 lab=enb2}
C {lab_pin.sym} 1820 1970 0 0 {name=l190 lab=vc2}
C {lab_pin.sym} 1820 2030 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l192 lab=vss}
T {MOC2: en low holds vc2 at vss} 1740 2050 0 0 0.2 0.2 {}
T {CW1 to CW5: estimated wire loads; g2 short} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l193 lab=g2}
C {lab_pin.sym} 0 2430 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l195 lab=x2}
C {lab_pin.sym} 300 2430 0 0 {name=l196 lab=vss}
T {x2: M2 to MC2, abutted} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l197 lab=d2}
C {lab_pin.sym} 600 2430 0 0 {name=l198 lab=vss}
T {d2: to the balun primary, about 200 um} 540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l199 lab=s2}
C {lab_pin.sym} 900 2430 0 0 {name=l200 lab=vss}
T {s2: to RS2, short} 840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l201 lab=ib}
C {lab_pin.sym} 1200 2430 0 0 {name=l202 lab=vss}
T {ib: inside the cell} 1140 2450 0 0 0.2 0.2 {}
