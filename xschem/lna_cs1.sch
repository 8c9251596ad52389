v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=rf_in}
C {iopin.sym} -700 -560 0 0 {name=p2 lab=lg_a}
C {iopin.sym} -700 -520 0 0 {name=p3 lab=lg_b}
C {iopin.sym} -700 -480 0 0 {name=p4 lab=ls}
C {opin.sym} -700 -440 0 0 {name=p5 lab=d1}
C {ipin.sym} -700 -400 0 0 {name=p6 lab=ib}
C {ipin.sym} -700 -360 0 0 {name=p7 lab=en}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -280 0 0 {name=p9 lab=vss}
T {lna_cs1: inductively degenerated common-source stage with a cascode (Kahsep architecture, lna_cs1). Current: 100 RF units at the reference unit current, 5.0 mA at tt.} -700 -860 0 0 0.2 0.2 {}
T {Mismatch (review C1): M1 is 25 instances of 4 units and its replica MR1 12 unit instances fed by ib = 12 Iu, each instance with its own length draw; RS1 and RSR add DC degeneration} -700 -830 0 0 0.2 0.2 {}
T {(gm RS 0.4) that divides the remaining threshold mismatch by 1.4. Supply independence (review R3): MC and MRC share the cascode gate vc, so M1 and MR1 sit at the same Vds.} -700 -800 0 0 0.2 0.2 {}
T {Headroom (review C4, C10): the replica node ib sits one level shift (RL, MS) above the replica gate b, which gives MRC the room that one Vgs alone lacks at fast, 105 C; vc comes from MK, RK and} -700 -770 0 0 0.2 0.2 {}
T {a mirror of the unit current (MN, MNC, MPD, MPO), so x = vc - Vgs(MC) = I(MK) RK tracks the Vdsat of M1 over the corners and stays within 50 mV of its level from 0.9 to 1.3 V.} -700 -740 0 0 0.2 0.2 {}
T {Enable (review C6): en low makes enb high; MOB holds b, and so M1 and the replica, at vss and MOC holds vc at vss: M1 and MC are two stacked off devices, and the mirror MN-MPD carries nothing.} -700 -710 0 0 0.2 0.2 {}
T {The reference outputs are off with en low, so no branch of the cell is fed from vdd; the only path left is the leakage of the off stacks.} -700 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=lg_a}
T {CDC: input DC block, 3.75 pF: -j12 ohm at 3.5 GHz, taken up by Lg} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l3 lab=lg_b}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {M1, M1_2 to M1_25: 100 RF units as 25 instances of 4 fingers (4 um, L 0.13 um): one 2 nm length draw moves only 1/25 of the stage; 5.0 mA at tt, gm 60 mS; its own gate capacitance sets the input network} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 0 0 0 {name=M1_2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 0 0 0 {name=l7 lab=lg_b}
C {lab_pin.sym} 670 -30 0 0 {name=l8 lab=x}
C {lab_pin.sym} 670 30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 670 0 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1_3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=lg_b}
C {lab_pin.sym} 820 -30 0 0 {name=l12 lab=x}
C {lab_pin.sym} 820 30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 820 0 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 0 0 0 {name=M1_4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 0 0 0 {name=l15 lab=lg_b}
C {lab_pin.sym} 970 -30 0 0 {name=l16 lab=x}
C {lab_pin.sym} 970 30 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 970 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M1_5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l19 lab=lg_b}
C {lab_pin.sym} 1120 -30 0 0 {name=l20 lab=x}
C {lab_pin.sym} 1120 30 0 0 {name=l21 lab=s1}
C {lab_pin.sym} 1120 0 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 0 0 0 {name=M1_6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 0 0 0 {name=l23 lab=lg_b}
C {lab_pin.sym} 1270 -30 0 0 {name=l24 lab=x}
C {lab_pin.sym} 1270 30 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 1270 0 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M1_7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=lg_b}
C {lab_pin.sym} 1420 -30 0 0 {name=l28 lab=x}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=M1_8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 0 0 0 {name=l31 lab=lg_b}
C {lab_pin.sym} 1570 -30 0 0 {name=l32 lab=x}
C {lab_pin.sym} 1570 30 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 1570 0 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=M1_9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l35 lab=lg_b}
C {lab_pin.sym} 1720 -30 0 0 {name=l36 lab=x}
C {lab_pin.sym} 1720 30 0 0 {name=l37 lab=s1}
C {lab_pin.sym} 1720 0 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 0 0 0 {name=M1_10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 0 0 0 {name=l39 lab=lg_b}
C {lab_pin.sym} 1870 -30 0 0 {name=l40 lab=x}
C {lab_pin.sym} 1870 30 0 0 {name=l41 lab=s1}
C {lab_pin.sym} 1870 0 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M1_11 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l43 lab=lg_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l44 lab=x}
C {lab_pin.sym} 2020 30 0 0 {name=l45 lab=s1}
C {lab_pin.sym} 2020 0 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 0 0 0 {name=M1_12 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 0 0 0 {name=l47 lab=lg_b}
C {lab_pin.sym} 2170 -30 0 0 {name=l48 lab=x}
C {lab_pin.sym} 2170 30 0 0 {name=l49 lab=s1}
C {lab_pin.sym} 2170 0 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=M1_13 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l51 lab=lg_b}
C {lab_pin.sym} 2320 -30 0 0 {name=l52 lab=x}
C {lab_pin.sym} 2320 30 0 0 {name=l53 lab=s1}
C {lab_pin.sym} 2320 0 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 0 0 0 {name=M1_14 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2430 0 0 0 {name=l55 lab=lg_b}
C {lab_pin.sym} 2470 -30 0 0 {name=l56 lab=x}
C {lab_pin.sym} 2470 30 0 0 {name=l57 lab=s1}
C {lab_pin.sym} 2470 0 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=M1_15 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l59 lab=lg_b}
C {lab_pin.sym} 2620 -30 0 0 {name=l60 lab=x}
C {lab_pin.sym} 2620 30 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 2620 0 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=M1_16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2730 0 0 0 {name=l63 lab=lg_b}
C {lab_pin.sym} 2770 -30 0 0 {name=l64 lab=x}
C {lab_pin.sym} 2770 30 0 0 {name=l65 lab=s1}
C {lab_pin.sym} 2770 0 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=M1_17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l67 lab=lg_b}
C {lab_pin.sym} 2920 -30 0 0 {name=l68 lab=x}
C {lab_pin.sym} 2920 30 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 2920 0 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3050 0 0 0 {name=M1_18 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3030 0 0 0 {name=l71 lab=lg_b}
C {lab_pin.sym} 3070 -30 0 0 {name=l72 lab=x}
C {lab_pin.sym} 3070 30 0 0 {name=l73 lab=s1}
C {lab_pin.sym} 3070 0 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M1_19 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l75 lab=lg_b}
C {lab_pin.sym} 3220 -30 0 0 {name=l76 lab=x}
C {lab_pin.sym} 3220 30 0 0 {name=l77 lab=s1}
C {lab_pin.sym} 3220 0 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 0 0 0 {name=M1_20 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3330 0 0 0 {name=l79 lab=lg_b}
C {lab_pin.sym} 3370 -30 0 0 {name=l80 lab=x}
C {lab_pin.sym} 3370 30 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 3370 0 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=M1_21 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l83 lab=lg_b}
C {lab_pin.sym} 3520 -30 0 0 {name=l84 lab=x}
C {lab_pin.sym} 3520 30 0 0 {name=l85 lab=s1}
C {lab_pin.sym} 3520 0 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 0 0 0 {name=M1_22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3630 0 0 0 {name=l87 lab=lg_b}
C {lab_pin.sym} 3670 -30 0 0 {name=l88 lab=x}
C {lab_pin.sym} 3670 30 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 3670 0 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=M1_23 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 0 0 0 {name=l91 lab=lg_b}
C {lab_pin.sym} 3820 -30 0 0 {name=l92 lab=x}
C {lab_pin.sym} 3820 30 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 3820 0 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 0 0 0 {name=M1_24 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3930 0 0 0 {name=l95 lab=lg_b}
C {lab_pin.sym} 3970 -30 0 0 {name=l96 lab=x}
C {lab_pin.sym} 3970 30 0 0 {name=l97 lab=s1}
C {lab_pin.sym} 3970 0 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=M1_25 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 0 0 0 {name=l99 lab=lg_b}
C {lab_pin.sym} 4120 -30 0 0 {name=l100 lab=x}
C {lab_pin.sym} 4120 30 0 0 {name=l101 lab=s1}
C {lab_pin.sym} 4120 0 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RS1 w=84.29e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l103 lab=s1}
C {lab_pin.sym} 500 430 0 0 {name=l104 lab=ls}
T {RS1: DC degeneration of M1, one 2.0 um segment, 7.0 ohm: with the 1.1 ohm of Ls, 40 mV at 5 mA, gm RS 0.4 (mismatch); sized with RSR} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 400 0 0 {name=CS1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l105 lab=s1}
C {lab_pin.sym} 1100 430 0 0 {name=l106 lab=ls}
T {CS1: 15 pF bypass of RS1 at RF; no larger than 2 Ls / RS1^2, so that the source network stays inductive below 3.5 GHz (a larger one made Re Zin negative near 0.6 GHz, mu < 1)} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=MC l=0.13u w=800u ng=200 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l107 lab=vc}
C {lab_pin.sym} 1720 370 0 0 {name=l108 lab=d1}
C {lab_pin.sym} 1720 430 0 0 {name=l109 lab=x}
C {lab_pin.sym} 1720 400 0 0 {name=l110 lab=vss}
T {MC: cascode, 200 units of 4 um at half the unit density: its Vgs is 0.59 V at slow, so that vc under the 0.9 V rail still gives x the Vdsat of M1 plus 50 mV} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=RD1 w=3.869e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2300 430 0 0 {name=l112 lab=d1}
T {RD1: one 2.0 um segment, 153 ohm (the head share of R_ref, review C3): 95 ohm at d1 with Ld1, the cascode and stage 2; RD1 is 60% of the node conductance, the coil 20%} 2240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 400 0 0 {name=CD1 model=cap_cmim w=10.85e-6 l=10.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2900 430 0 0 {name=l114 lab=d1}
T {CD1: 0.18 pF; with the cascode drain (0.49 pF) and stage 2 it tunes Ld1, 2.2 nH, to 3.52 GHz: loaded Q 1.9, the cap corner moves d1 by 1.0 to 1.3%} 2840 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l115 lab=b}
C {lab_pin.sym} 20 770 0 0 {name=l116 lab=xr}
C {lab_pin.sym} 20 830 0 0 {name=l117 lab=sr}
C {lab_pin.sym} 20 800 0 0 {name=l118 lab=vss}
T {MR1, MR1_2 to MR1_12: replica, 12 RF units as 12 instances at ib = 12 Iu, the density of M1 and of the reference gm NMOS (review R8): one sigma 6.6% / sqrt(12) against the reference} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 800 0 0 {name=MR1_2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 130 800 0 0 {name=l119 lab=b}
C {lab_pin.sym} 170 770 0 0 {name=l120 lab=xr}
C {lab_pin.sym} 170 830 0 0 {name=l121 lab=sr}
C {lab_pin.sym} 170 800 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MR1_3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l123 lab=b}
C {lab_pin.sym} 320 770 0 0 {name=l124 lab=xr}
C {lab_pin.sym} 320 830 0 0 {name=l125 lab=sr}
C {lab_pin.sym} 320 800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 800 0 0 {name=MR1_4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 800 0 0 {name=l127 lab=b}
C {lab_pin.sym} 470 770 0 0 {name=l128 lab=xr}
C {lab_pin.sym} 470 830 0 0 {name=l129 lab=sr}
C {lab_pin.sym} 470 800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MR1_5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l131 lab=b}
C {lab_pin.sym} 620 770 0 0 {name=l132 lab=xr}
C {lab_pin.sym} 620 830 0 0 {name=l133 lab=sr}
C {lab_pin.sym} 620 800 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 800 0 0 {name=MR1_6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 800 0 0 {name=l135 lab=b}
C {lab_pin.sym} 770 770 0 0 {name=l136 lab=xr}
C {lab_pin.sym} 770 830 0 0 {name=l137 lab=sr}
C {lab_pin.sym} 770 800 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MR1_7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l139 lab=b}
C {lab_pin.sym} 920 770 0 0 {name=l140 lab=xr}
C {lab_pin.sym} 920 830 0 0 {name=l141 lab=sr}
C {lab_pin.sym} 920 800 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 800 0 0 {name=MR1_8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 800 0 0 {name=l143 lab=b}
C {lab_pin.sym} 1070 770 0 0 {name=l144 lab=xr}
C {lab_pin.sym} 1070 830 0 0 {name=l145 lab=sr}
C {lab_pin.sym} 1070 800 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MR1_9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l147 lab=b}
C {lab_pin.sym} 1220 770 0 0 {name=l148 lab=xr}
C {lab_pin.sym} 1220 830 0 0 {name=l149 lab=sr}
C {lab_pin.sym} 1220 800 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 800 0 0 {name=MR1_10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 800 0 0 {name=l151 lab=b}
C {lab_pin.sym} 1370 770 0 0 {name=l152 lab=xr}
C {lab_pin.sym} 1370 830 0 0 {name=l153 lab=sr}
C {lab_pin.sym} 1370 800 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MR1_11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l155 lab=b}
C {lab_pin.sym} 1520 770 0 0 {name=l156 lab=xr}
C {lab_pin.sym} 1520 830 0 0 {name=l157 lab=sr}
C {lab_pin.sym} 1520 800 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 800 0 0 {name=MR1_12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 800 0 0 {name=l159 lab=b}
C {lab_pin.sym} 1670 770 0 0 {name=l160 lab=xr}
C {lab_pin.sym} 1670 830 0 0 {name=l161 lab=sr}
C {lab_pin.sym} 1670 800 0 0 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 1900 800 0 0 {name=RSR w=8.741e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 770 0 0 {name=l163 lab=sr}
C {lab_pin.sym} 1900 830 0 0 {name=l164 lab=vss}
T {RSR: one 2.0 um segment, 67.5 ohm = (RS1 + 1.1 ohm of Ls) x 100 / 12: the replica source sits where the source of M1 sits} 1840 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=MRC l=0.13u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 800 0 0 {name=l165 lab=vc}
C {lab_pin.sym} 2520 770 0 0 {name=l166 lab=ib}
C {lab_pin.sym} 2520 830 0 0 {name=l167 lab=xr}
C {lab_pin.sym} 2520 800 0 0 {name=l168 lab=vss}
T {MRC: replica cascode, 24 units at the density of MC, so xr = x; its drain on ib closes the replica loop (wide-swing mirror)} 2440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RL w=1e-6 l=15.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l169 lab=ib}
C {lab_pin.sym} 0 1230 0 0 {name=l170 lab=b}
T {RL: level shift, about 4.1 kohm at 12 uA: ib sits 50 mV above b, the room that MRC and MR1 need at fast, 105 C, while ib stays under 0.71 V at slow, 0.9 V (reference output compliance)} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l171 lab=b}
C {lab_pin.sym} 620 1170 0 0 {name=l172 lab=b}
C {lab_pin.sym} 620 1230 0 0 {name=l173 lab=sms}
C {lab_pin.sym} 620 1200 0 0 {name=l174 lab=vss}
T {MS: sink of the level shift, a quarter unit at about 12 uA (2% of ib); its own mismatch moves the stage by 0.3%} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RMS w=1e-6 l=12.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l175 lab=sms}
C {lab_pin.sym} 1200 1230 0 0 {name=l176 lab=vss}
T {RMS: 3.3 kohm, the degeneration of MS at the replica source level} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RG w=0.5e-6 l=40.38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1170 0 0 {name=l177 lab=b}
C {lab_pin.sym} 1800 1230 0 0 {name=l178 lab=lg_b}
T {RG: gate feed, 21 kohm: a small noise current into the gate} 1740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l179 lab=b}
C {lab_pin.sym} 2400 1230 0 0 {name=l180 lab=vss}
T {CB: 0.6 pF on the replica gate: filters the replica and mirror noise before RG} 2340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l181 lab=b}
C {lab_pin.sym} 20 1570 0 0 {name=l182 lab=nm}
C {lab_pin.sym} 20 1630 0 0 {name=l183 lab=smn}
C {lab_pin.sym} 20 1600 0 0 {name=l184 lab=vss}
T {MN: one RF unit on the replica gate b with the replica degeneration: copies the unit current, 50 uA at tt} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1600 0 0 {name=RMN w=1e-6 l=3.115e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1570 0 0 {name=l185 lab=smn}
C {lab_pin.sym} 600 1630 0 0 {name=l186 lab=vss}
T {RMN: 0.88 kohm, (RS1 + 1.1 ohm) x 100, the degeneration of one unit} 540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNC l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l187 lab=ib}
C {lab_pin.sym} 1220 1570 0 0 {name=l188 lab=pg}
C {lab_pin.sym} 1220 1630 0 0 {name=l189 lab=nm}
C {lab_pin.sym} 1220 1600 0 0 {name=l190 lab=vss}
T {MNC: cascode of MN with its gate on ib: MN sees about the replica Vds at any vdd (no loop through vc, no second stable state)} 1140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPD l=2u w=640u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1600 0 0 {name=l191 lab=pg}
C {lab_pin.sym} 1820 1570 0 0 {name=l192 lab=vdd}
C {lab_pin.sym} 1820 1630 0 0 {name=l193 lab=pg}
C {lab_pin.sym} 1820 1600 0 0 {name=l194 lab=vdd}
T {MPD: PMOS diode of the copied unit current, L 2 um} 1740 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MPO l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1600 0 0 {name=l195 lab=pg}
C {lab_pin.sym} 2420 1570 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 2420 1630 0 0 {name=l197 lab=vc}
C {lab_pin.sym} 2420 1600 0 0 {name=l198 lab=vdd}
T {MPO: 1/8 of MPD, 6.25 uA into vc; near weak inversion, so it still sources its current with 0.1 V across it at 0.9 V} 2340 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 1600 0 0 {name=MK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1600 0 0 {name=l199 lab=vc}
C {lab_pin.sym} 3020 1570 0 0 {name=l200 lab=vc}
C {lab_pin.sym} 3020 1630 0 0 {name=l201 lab=k}
C {lab_pin.sym} 3020 1600 0 0 {name=l202 lab=vss}
T {MK: diode at the density of MC (6.25 uA/um): Vgs(MK) = Vgs(MC), so x = I(MPO) RK} 2940 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 1600 0 0 {name=RK w=1e-6 l=205.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 1570 0 0 {name=l203 lab=k}
C {lab_pin.sym} 3600 1630 0 0 {name=l204 lab=vss}
T {RK: 53 kohm: x = 0.34 V at tt (0.29 V at slow, 0.39 V at fast, 105 C), as I/gm of the unit moves} 3540 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1600 0 0 {name=CVC model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1570 0 0 {name=l205 lab=vc}
C {lab_pin.sym} 4200 1630 0 0 {name=l206 lab=vss}
T {CVC: 20 pF, RF ground of the cascode gate: 2.3 ohm at 3.5 GHz against the Cgs of 200 units} 4140 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2000 0 0 {name=l207 lab=en}
C {lab_pin.sym} 20 1970 0 0 {name=l208 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l209 lab=enb}
C {lab_pin.sym} 20 2000 0 0 {name=l210 lab=vdd}
T {MIP, MIN: inverter, enb = not en} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2000 0 0 {name=l211 lab=en}
C {lab_pin.sym} 620 1970 0 0 {name=l212 lab=enb}
C {lab_pin.sym} 620 2030 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 620 2000 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MOB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l215 lab=enb}
C {lab_pin.sym} 1220 1970 0 0 {name=l216 lab=b}
C {lab_pin.sym} 1220 2030 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1220 2000 0 0 {name=l218 lab=vss}
T {MOB: en low holds b at vss: M1, the replica and MN off} 1140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2000 0 0 {name=MOC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2000 0 0 {name=l219 lab=enb}
C {lab_pin.sym} 1820 1970 0 0 {name=l220 lab=vc}
C {lab_pin.sym} 1820 2030 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 1820 2000 0 0 {name=l222 lab=vss}
T {MOC: en low holds vc at vss: MC off, stacked on M1} 1740 2050 0 0 0.2 0.2 {}
T {CW1 to CW7: estimated wire loads} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l223 lab=lg_a}
C {lab_pin.sym} 0 2430 0 0 {name=l224 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l225 lab=lg_b}
C {lab_pin.sym} 300 2430 0 0 {name=l226 lab=vss}
T {lg_b: route to Lg, about 100 um} 240 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 2370 0 0 {name=l227 lab=ls}
C {lab_pin.sym} 600 2430 0 0 {name=l228 lab=vss}
T {ls: route to Ls, about 100 um} 540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l229 lab=d1}
C {lab_pin.sym} 900 2430 0 0 {name=l230 lab=vss}
T {d1: to Ld1, CD1 and stage 2, about 200 um} 840 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l231 lab=x}
C {lab_pin.sym} 1200 2430 0 0 {name=l232 lab=vss}
T {x: M1 to MC, abutted} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 2370 0 0 {name=l233 lab=ib}
C {lab_pin.sym} 1500 2430 0 0 {name=l234 lab=vss}
T {ib: inside the cell; the line from the reference is in the top level} 1440 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l235 lab=s1}
C {lab_pin.sym} 1800 2430 0 0 {name=l236 lab=vss}
T {s1: M1 sources to RS1 and CS1} 1740 2450 0 0 0.2 0.2 {}
