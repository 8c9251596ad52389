v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=d1}
C {opin.sym} -700 -560 0 0 {name=p2 lab=d2}
C {ipin.sym} -700 -520 0 0 {name=p3 lab=ib}
C {iopin.sym} -700 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -440 0 0 {name=p5 lab=vss}
T {lna_cs2: source-degenerated common-source stage with a cascode, cascaded after stage 1 on its own DC path (Kahsep architecture, lna_cs2).} -700 -760 0 0 0.2 0.2 {}
T {Supply independence (review R3): as in lna_cs1, the replica MR2 with RS2R under its cascode MRC2 shares the cascode gate vc2 with M2 and MC2,} -700 -730 0 0 0.2 0.2 {}
T {so M2 and MR2 sit at the same Vds, density and source lift: I(M2) = 50 x ib over vdd 0.9 to 1.3 V. vc2 comes from a clamp fed from vdd.} -700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=g2}
T {CC: 3.0 pF coupling, 10 times the input capacitance of M2: under 0.9 dB of divider loss} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M2 l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l3 lab=g2}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=x2}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=s2}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {M2: 50 RF units, 4 um fingers, L 0.13 um, 2.5 mA = 50 x 50 uA, gm 30 mS} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=RS2 w=20e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 1100 30 0 0 {name=l8 lab=vss}
T {RS2: source degeneration, 17.5 ohm: gm RS2 = 0.54, Gm2 about 20 mS, 2 Id (1/gm + RS2) = 0.21 V at slow; carries DC, 44 mV at 2.5 mA} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MC2 l=0.13u w=200u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=vc2}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=x2}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {MC2: cascode, 50 units at the density of M2; isolates the balun primary from the gate of M2} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MR2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 20 370 0 0 {name=l14 lab=xr2}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=sr2}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=vss}
T {MR2: replica, one RF unit at ib = 50 uA (review R8); its gate ib feeds M2 through RG2} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RS2R w=0.4e-6 l=1.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l17 lab=sr2}
C {lab_pin.sym} 500 430 0 0 {name=l18 lab=vss}
T {RS2R: RS2 scaled by 50, same length and 1/50 of the width, so heads and body scale alike: 0.87 kohm at 50 uA} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MRC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l19 lab=vc2}
C {lab_pin.sym} 1120 370 0 0 {name=l20 lab=ib}
C {lab_pin.sym} 1120 430 0 0 {name=l21 lab=xr2}
C {lab_pin.sym} 1120 400 0 0 {name=l22 lab=vss}
T {MRC2: replica cascode, one unit at 50 uA; drain on ib closes the replica loop} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RG2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 1600 430 0 0 {name=l24 lab=g2}
T {RG2: gate feed, about 21 kohm, negligible load on d1} 1540 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CB2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 2100 430 0 0 {name=l26 lab=vss}
T {CB2: 0.6 pF, filters the replica noise before RG2} 2040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l28 lab=vc2}
T {RA2: 16 kohm feed of the clamp, 0 to 22 uA} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MK3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l29 lab=vc2}
C {lab_pin.sym} 520 770 0 0 {name=l30 lab=vc2}
C {lab_pin.sym} 520 830 0 0 {name=l31 lab=km2}
C {lab_pin.sym} 520 800 0 0 {name=l32 lab=vss}
T {MK3, MK4: diode clamp as in lna_cs1, vc2 about 2 Vgs: M2 clears its Vdsat above RS2 at ff, 0.9 V} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l33 lab=km2}
C {lab_pin.sym} 1120 770 0 0 {name=l34 lab=km2}
C {lab_pin.sym} 1120 830 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l36 lab=vss}
T {MK4: lower diode of the clamp} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=CVC2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l37 lab=vc2}
C {lab_pin.sym} 1600 830 0 0 {name=l38 lab=vss}
T {CVC2: 5.4 pF, RF ground of the cascode gate} 1540 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l39 lab=g2}
C {lab_pin.sym} 0 1230 0 0 {name=l40 lab=vss}
T {CW1 to CW5: estimated wire loads; g2 short} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 300 1230 0 0 {name=l42 lab=vss}
T {x2: M2 to MC2, abutted} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l43 lab=d2}
C {lab_pin.sym} 600 1230 0 0 {name=l44 lab=vss}
T {d2: to the balun primary, about 200 um} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 900 1230 0 0 {name=l46 lab=vss}
T {s2: to RS2, short} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l47 lab=ib}
C {lab_pin.sym} 1200 1230 0 0 {name=l48 lab=vss}
T {ib: inside the cell} 1140 1250 0 0 0.2 0.2 {}
