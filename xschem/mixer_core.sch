v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -700 0 0 {name=p1 lab=gp}
C {ipin.sym} -900 -660 0 0 {name=p2 lab=gn}
C {opin.sym} -900 -620 0 0 {name=p3 lab=vb_gm}
C {iopin.sym} -900 -580 0 0 {name=p4 lab=dp}
C {iopin.sym} -900 -540 0 0 {name=p5 lab=dn}
C {iopin.sym} -900 -500 0 0 {name=p6 lab=sp}
C {iopin.sym} -900 -460 0 0 {name=p7 lab=sn}
C {iopin.sym} -900 -420 0 0 {name=p8 lab=tail}
C {ipin.sym} -900 -380 0 0 {name=p9 lab=lo_p}
C {ipin.sym} -900 -340 0 0 {name=p10 lab=lo_n}
C {opin.sym} -900 -300 0 0 {name=p11 lab=if_p}
C {opin.sym} -900 -260 0 0 {name=p12 lab=if_n}
C {ipin.sym} -900 -220 0 0 {name=p13 lab=ib_gm}
C {ipin.sym} -900 -180 0 0 {name=p14 lab=ib_quad}
C {ipin.sym} -900 -140 0 0 {name=p17 lab=en}
C {iopin.sym} -900 -100 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 -60 0 0 {name=p16 lab=vss}
T {mixer_core: gm pair on its sink MGS, switching quad on its tail sink MT at T2's secondary centre tap, the two sink
lines with their replica stacks, the vb_gm and quad-gate level, LO feeds, IF loads and T2's tuning (T2 itself is in spice/mixer.spice).
Sink unit: sg13_lv_nmos W 100 um (25 fingers of 4 um), L 1 um at the unit current Iu (50 uA at tt): 0.5 uA/um, weak inversion, so that
its Vdsat is near the 4 kT/q floor (0.09 V at -40 C, 0.15 V at 105 C). Quad-line unit: W 24 um, L 1 um at Iu (four times the density).
Each replica sits at its own sink's Vds: the gm replica MGR under three pair units MCG whose gate is vb_gm, so its drain cr follows
the pair's common source cs at every corner and supply; the quad replica MTQ under MQC, a quad switch at its LO-off density.
Figures in these comments are from the schematic, scratch operating-point runs of mixer_core with ref_cgm (Kahsep notes
'Mixer: the gm sink under the 0.75 V limit' and 'Mixer: bias lines and replica stacks').} -900 -1000 0 0 0.2 0.2 {}
T {gm pair, its sink MGS, the gm line gl and its replica stack (fed by ib_gm = 2 Iu)} -900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MG1 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MG1: 100 um (L 0.13 um) as 20 fingers of 5 um, drawn as four units A B B A A B B A with MG2; 1.25 mA at the reference unit's density (R8)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MG2 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 820 -30 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=cs}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {MG2: as MG1; one matched pair, ABBA in layout} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MGS l=1u w=5100u ng=51 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=gsh}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=cs}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {MGS: 51 sink units, 2.5 mA; Vds = cs = vb_gm - Vgs(pair); gate held by RGF} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MGR0 l=1u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l13 lab=gl}
C {lab_pin.sym} 2420 -30 0 0 {name=l14 lab=cr}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=vss}
T {MGR0, MGR1: gm replica, 2 sink units carrying ib_gm less DG's share;
drain cr at the pair's cs within 20 mV (MCG), so MGS = 25.5 x MGR} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MGR1 l=1u w=100u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l17 lab=gl}
C {lab_pin.sym} 3220 -30 0 0 {name=l18 lab=cr}
C {lab_pin.sym} 3220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 0 0 0 {name=MCG0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l21 lab=vb_gm}
C {lab_pin.sym} 4020 -30 0 0 {name=l22 lab=ib_gm}
C {lab_pin.sym} 4020 30 0 0 {name=l23 lab=cr}
C {lab_pin.sym} 4020 0 0 0 {name=l24 lab=vss}
T {MCG0..2: three pair units under vb_gm: cr = vb_gm - Vgs, the pair's own level shift;
three, not two, for the pair's lower Vgs at its higher Vds (drain-induced barrier lowering)} 3940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MCG1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l25 lab=vb_gm}
C {lab_pin.sym} 4820 -30 0 0 {name=l26 lab=ib_gm}
C {lab_pin.sym} 4820 30 0 0 {name=l27 lab=cr}
C {lab_pin.sym} 4820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 0 0 0 {name=MCG2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 0 0 0 {name=l29 lab=vb_gm}
C {lab_pin.sym} 5620 -30 0 0 {name=l30 lab=ib_gm}
C {lab_pin.sym} 5620 30 0 0 {name=l31 lab=cr}
C {lab_pin.sym} 5620 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 0 0 0 {name=DG l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6380 0 0 0 {name=l33 lab=gl}
C {lab_pin.sym} 6420 -30 0 0 {name=l34 lab=gl}
C {lab_pin.sym} 6420 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 6420 0 0 0 {name=l36 lab=vss}
T {DG: small sink-type diode: takes R1's 2 to 3 uA and gives the gate line gl
its DC path; a fixed small share of ib_gm} 6340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 0 0 0 {name=R1 w=0.5e-6 l=1452.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 -30 0 0 {name=l37 lab=ib_gm}
C {lab_pin.sym} 7200 30 0 0 {name=l38 lab=gl}
T {R1: 0.75 M (35 segments of 41.5 um): DG's 0.3 to 0.5 uA across it lifts the stack's top ib_gm to 0.38 to 0.48 V,
so that MCG is saturated and cr follows cs at every corner (at 150 k ib_gm sat at 0.19 V at fast, MCG in triode, cr 116 mV under cs,
MGR 1 mV into triode and the pair at 55.7 Iu; note 'Mixer: the gm replica stack's top')} 7140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 8000 0 0 0 {name=RGF w=0.5e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 8000 -30 0 0 {name=l39 lab=gl}
C {lab_pin.sym} 8000 30 0 0 {name=l40 lab=gsh}
T {RGF: 20 k: MGS's gate held on its own 34 pF (0.7 us):
the tail's and cs's steps do not reach the gm current} 7940 50 0 0 0.2 0.2 {}
T {switching quad (repeated instances), its tail sink MT, the quad line gt and its replica stack (fed by ib_quad = 2 Iu)} -900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MQ1a l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l41 lab=gq_p}
C {lab_pin.sym} 20 390 0 0 {name=l42 lab=if_p}
C {lab_pin.sym} 20 450 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 20 420 0 0 {name=l44 lab=vss}
T {MQ1..MQ4, four instances each of W 20 um (2 fingers of 10 um), L 0.13 um: 80 um a switch, half the unit density
with the LO off; four instances average the kit's per-instance length error (the LO at the IF, review C9); cross-quad in layout} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=MQ1b l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 420 0 0 {name=l45 lab=gq_p}
C {lab_pin.sym} 420 390 0 0 {name=l46 lab=if_p}
C {lab_pin.sym} 420 450 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 420 420 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MQ1c l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l49 lab=gq_p}
C {lab_pin.sym} 820 390 0 0 {name=l50 lab=if_p}
C {lab_pin.sym} 820 450 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 820 420 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 420 0 0 {name=MQ1d l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 420 0 0 {name=l53 lab=gq_p}
C {lab_pin.sym} 1220 390 0 0 {name=l54 lab=if_p}
C {lab_pin.sym} 1220 450 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 1220 420 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MQ2a l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 420 0 0 {name=l57 lab=gq_n}
C {lab_pin.sym} 1620 390 0 0 {name=l58 lab=if_n}
C {lab_pin.sym} 1620 450 0 0 {name=l59 lab=sp}
C {lab_pin.sym} 1620 420 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 420 0 0 {name=MQ2b l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 420 0 0 {name=l61 lab=gq_n}
C {lab_pin.sym} 2020 390 0 0 {name=l62 lab=if_n}
C {lab_pin.sym} 2020 450 0 0 {name=l63 lab=sp}
C {lab_pin.sym} 2020 420 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MQ2c l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 420 0 0 {name=l65 lab=gq_n}
C {lab_pin.sym} 2420 390 0 0 {name=l66 lab=if_n}
C {lab_pin.sym} 2420 450 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 2420 420 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 420 0 0 {name=MQ2d l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 420 0 0 {name=l69 lab=gq_n}
C {lab_pin.sym} 2820 390 0 0 {name=l70 lab=if_n}
C {lab_pin.sym} 2820 450 0 0 {name=l71 lab=sp}
C {lab_pin.sym} 2820 420 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 0 0 {name=MQ3a l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 420 0 0 {name=l73 lab=gq_p}
C {lab_pin.sym} 3220 390 0 0 {name=l74 lab=if_n}
C {lab_pin.sym} 3220 450 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 3220 420 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 420 0 0 {name=MQ3b l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3580 420 0 0 {name=l77 lab=gq_p}
C {lab_pin.sym} 3620 390 0 0 {name=l78 lab=if_n}
C {lab_pin.sym} 3620 450 0 0 {name=l79 lab=sn}
C {lab_pin.sym} 3620 420 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 420 0 0 {name=MQ3c l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 420 0 0 {name=l81 lab=gq_p}
C {lab_pin.sym} 4020 390 0 0 {name=l82 lab=if_n}
C {lab_pin.sym} 4020 450 0 0 {name=l83 lab=sn}
C {lab_pin.sym} 4020 420 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 420 0 0 {name=MQ3d l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4380 420 0 0 {name=l85 lab=gq_p}
C {lab_pin.sym} 4420 390 0 0 {name=l86 lab=if_n}
C {lab_pin.sym} 4420 450 0 0 {name=l87 lab=sn}
C {lab_pin.sym} 4420 420 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 420 0 0 {name=MQ4a l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 420 0 0 {name=l89 lab=gq_n}
C {lab_pin.sym} 4820 390 0 0 {name=l90 lab=if_p}
C {lab_pin.sym} 4820 450 0 0 {name=l91 lab=sn}
C {lab_pin.sym} 4820 420 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 420 0 0 {name=MQ4b l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5180 420 0 0 {name=l93 lab=gq_n}
C {lab_pin.sym} 5220 390 0 0 {name=l94 lab=if_p}
C {lab_pin.sym} 5220 450 0 0 {name=l95 lab=sn}
C {lab_pin.sym} 5220 420 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 420 0 0 {name=MQ4c l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 420 0 0 {name=l97 lab=gq_n}
C {lab_pin.sym} 5620 390 0 0 {name=l98 lab=if_p}
C {lab_pin.sym} 5620 450 0 0 {name=l99 lab=sn}
C {lab_pin.sym} 5620 420 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 420 0 0 {name=MQ4d l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 420 0 0 {name=l101 lab=gq_n}
C {lab_pin.sym} 6020 390 0 0 {name=l102 lab=if_p}
C {lab_pin.sym} 6020 450 0 0 {name=l103 lab=sn}
C {lab_pin.sym} 6020 420 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 420 0 0 {name=MT l=1u w=1008u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 420 0 0 {name=l105 lab=gt}
C {lab_pin.sym} 6820 390 0 0 {name=l106 lab=tail}
C {lab_pin.sym} 6820 450 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 6820 420 0 0 {name=l108 lab=vss}
T {MT: 42 quad-line units, 2.0 mA at LO 0 dBm (R1);
Vds = tail, 35 to 170 mV over cs from LO off to +3 dBm} 6740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 420 0 0 {name=MTQ0 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 420 0 0 {name=l109 lab=gt}
C {lab_pin.sym} 7620 390 0 0 {name=l110 lab=tq}
C {lab_pin.sym} 7620 450 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 7620 420 0 0 {name=l112 lab=vss}
T {MTQ0, MTQ1: quad replica, 2 units;
drain tq at the LO-off tail plus 25 mV (MQC)} 7540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 420 0 0 {name=MTQ1 l=1u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8380 420 0 0 {name=l113 lab=gt}
C {lab_pin.sym} 8420 390 0 0 {name=l114 lab=tq}
C {lab_pin.sym} 8420 450 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 8420 420 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 9200 420 0 0 {name=MQC l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9180 420 0 0 {name=l117 lab=vbg}
C {lab_pin.sym} 9220 390 0 0 {name=l118 lab=ib_quad}
C {lab_pin.sym} 9220 450 0 0 {name=l119 lab=tq}
C {lab_pin.sym} 9220 420 0 0 {name=l120 lab=vss}
T {MQC: a quad switch at half its LO-off density, gate on the quad-gate level vbg:
tq = vbg - Vgs, as the tail's} 9140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 10000 420 0 0 {name=DQ l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 9980 420 0 0 {name=l121 lab=gt}
C {lab_pin.sym} 10020 390 0 0 {name=l122 lab=gt}
C {lab_pin.sym} 10020 450 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 10020 420 0 0 {name=l124 lab=vss}
T {DQ: DC path of the line gt, as DG} 9940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 10800 420 0 0 {name=R1Q w=0.5e-6 l=67.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 10800 390 0 0 {name=l125 lab=ib_quad}
C {lab_pin.sym} 10800 450 0 0 {name=l126 lab=gt}
T {R1Q: 35 k: lifts ib_quad above gt (MQC saturated at 105 C)} 10740 470 0 0 0.2 0.2 {}
T {vb_gm and the quad-gate level vbg: a local mirror of a current that rises with temperature} -900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNB l=1u w=100u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l127 lab=gnb}
C {lab_pin.sym} 20 810 0 0 {name=l128 lab=nb}
C {lab_pin.sym} 20 870 0 0 {name=l129 lab=nbs}
C {lab_pin.sym} 20 840 0 0 {name=l130 lab=vss}
T {MNB: a gm-line-size unit on the quad line (four times its density): across RS its Vgs falls short
of the line's by about n kT/q ln(4), so its current is about n kT/(q RS) ln(4): it grows more with temperature
than the reference's, and lifts vbg as the sink's Vdsat rises} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 840 0 0 {name=RNF w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 810 0 0 {name=l131 lab=gt}
C {lab_pin.sym} 400 870 0 0 {name=l132 lab=gnb}
T {RNF, CNF: 100 k, 1 pF: the tail's kicks on gt
(LO start) stay off vbg} 340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=CNF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l133 lab=gnb}
C {lab_pin.sym} 1200 870 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=RS w=2e-6 l=9.73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l135 lab=nbs}
C {lab_pin.sym} 800 1030 0 0 {name=l136 lab=vss}
T {RS: 1.3 k, sets MNB's current (bias only)} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=MNC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 840 0 0 {name=l137 lab=vbg}
C {lab_pin.sym} 1620 810 0 0 {name=l138 lab=pd}
C {lab_pin.sym} 1620 870 0 0 {name=l139 lab=nb}
C {lab_pin.sym} 1620 840 0 0 {name=l140 lab=vss}
T {MNC: cascode: MNB's drain near cs at every supply} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=MPD l=2u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 840 0 0 {name=l141 lab=pd}
C {lab_pin.sym} 2420 870 0 0 {name=l142 lab=pd}
C {lab_pin.sym} 2420 810 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2420 840 0 0 {name=l144 lab=vdd}
T {MPD, MPO: local mirror, W/L 80, weak inversion:
MPO holds at 0.15 V across it (vbg 0.75 V at 0.9 V)} 2340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 840 0 0 {name=MPO l=2u w=160u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 840 0 0 {name=l145 lab=pd}
C {lab_pin.sym} 3220 870 0 0 {name=l146 lab=vbg}
C {lab_pin.sym} 3220 810 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3220 840 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 840 0 0 {name=MVB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 840 0 0 {name=l149 lab=vbg}
C {lab_pin.sym} 4020 810 0 0 {name=l150 lab=vbg}
C {lab_pin.sym} 4020 870 0 0 {name=l151 lab=rg}
C {lab_pin.sym} 4020 840 0 0 {name=l152 lab=vss}
T {MVB0, MVB1: diode, two 2 um RF-type devices at about four times the unit density:
vbg = Vgs + I x RGS follows the pair's Vgs over process, less steeply over temperature} 3940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 840 0 0 {name=MVB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 840 0 0 {name=l153 lab=vbg}
C {lab_pin.sym} 4820 810 0 0 {name=l154 lab=vbg}
C {lab_pin.sym} 4820 870 0 0 {name=l155 lab=rg}
C {lab_pin.sym} 4820 840 0 0 {name=l156 lab=vss}
C {sg13g2_pr/rppd.sym} 5600 840 0 0 {name=RGS w=1e-6 l=15.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 810 0 0 {name=l157 lab=rg}
C {lab_pin.sym} 5600 870 0 0 {name=l158 lab=vss}
T {RGS: 4.1 k (15.7 um; 15.5 um with RST's 1 uA feed into vbg, which the start-up replaced): vb_gm 0.739 V at slow (row: 0.75 V), MPO 51 mV
over its Vdsat there; cs = vb_gm - Vgs(pair) is 0.13 V at slow, and the sinks' 50 mV over Vdsat needs 0.14 V: out of reach at ss, 0.9 V (notes)} 5540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 2000 0 0 {name=MIP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6380 2000 0 0 {name=l901 lab=en}
C {lab_pin.sym} 6420 1970 0 0 {name=l902 lab=vdd}
C {lab_pin.sym} 6420 2030 0 0 {name=l903 lab=enbm}
C {lab_pin.sym} 6420 2000 0 0 {name=l904 lab=vdd}
T {MIP3, MIN3: inverter, enbm = not en (0.5 um devices, the kit generator's least clean width: it drives two gates)} 6340 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 2000 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6980 2000 0 0 {name=l905 lab=en}
C {lab_pin.sym} 7020 1970 0 0 {name=l906 lab=enbm}
C {lab_pin.sym} 7020 2030 0 0 {name=l907 lab=vss}
C {lab_pin.sym} 7020 2000 0 0 {name=l908 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 2000 0 0 {name=MSP l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7580 2000 0 0 {name=l909 lab=enbm}
C {lab_pin.sym} 7620 1970 0 0 {name=l910 lab=vdd}
C {lab_pin.sym} 7620 2030 0 0 {name=l911 lab=su}
C {lab_pin.sym} 7620 2000 0 0 {name=l912 lab=vdd}
T {Start-up of the local mirror (MPD, MPO, MNC, MVB): it has a zero-current state (vbg low, MNC off). MSP, MSN, MSD make su = en and not vbg;
su high turns MSU on, which pulls MPD's gate pd down, so MPO lifts vbg until MSN pulls su back to vss and MSU is off.
In place of a 600 k feed from vdd into vbg (RST, 1 uA at 1.3 V): that feed was taken by the gmin of ngspice's stepping on the drawn
core's many nodes, the operating point fell to the transient fallback at 1.3 V, -40 C (note 'Simulation: the local mirror's start-up')
MSP: pull-up of su, W/L 1/16, gate on enbm (off with en low): 0.9 to 2.4 uA at slow, tt, fast, all that flows once started} 7540 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 2400 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 2400 0 0 {name=l917 lab=vbg}
C {lab_pin.sym} 7620 2370 0 0 {name=l918 lab=su}
C {lab_pin.sym} 7620 2430 0 0 {name=l919 lab=vss}
C {lab_pin.sym} 7620 2400 0 0 {name=l920 lab=vss}
T {MSN: 1 um: with vbg at 0.7 V it holds su within a few mV of vss against MSP, so MSU is off} 7540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 2400 0 0 {name=MSD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 2400 0 0 {name=l921 lab=enbm}
C {lab_pin.sym} 8220 2370 0 0 {name=l922 lab=su}
C {lab_pin.sym} 8220 2430 0 0 {name=l923 lab=vss}
C {lab_pin.sym} 8220 2400 0 0 {name=l924 lab=vss}
T {MSD: en low holds su at vss (MOQ holds vbg low, MSN is off, MSP off): MSU stays off, nothing draws from vdd} 8140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 2400 0 0 {name=MSU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8780 2400 0 0 {name=l925 lab=su}
C {lab_pin.sym} 8820 2370 0 0 {name=l926 lab=pd}
C {lab_pin.sym} 8820 2430 0 0 {name=l927 lab=vss}
C {lab_pin.sym} 8820 2400 0 0 {name=l928 lab=vss}
T {MSU: 0.5 um: tens of uA from pd while su is high, enough to start the mirror in well under a microsecond; off once started} 8740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 8200 2000 0 0 {name=MOQ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 8180 2000 0 0 {name=l913 lab=enbm}
C {lab_pin.sym} 8220 1970 0 0 {name=l914 lab=vbg}
C {lab_pin.sym} 8220 2030 0 0 {name=l915 lab=vss}
C {lab_pin.sym} 8220 2000 0 0 {name=l916 lab=vss}
T {MOQ: en low holds vbg, so the quad gates and vb_gm, at vss} 8140 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7200 840 0 0 {name=RGI w=0.5e-6 l=3.577e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7200 810 0 0 {name=l161 lab=vbg}
C {lab_pin.sym} 7200 870 0 0 {name=l162 lab=vb_gm}
T {RGI: 2 k feed of vb_gm (no DC: the balun's centre tap);
with CGB an 80 MHz low pass} 7140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8000 840 0 0 {name=CGB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8000 810 0 0 {name=l163 lab=vb_gm}
C {lab_pin.sym} 8000 870 0 0 {name=l164 lab=vss}
T {CGB: 1 pF, vb_gm bypass} 7940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 8800 840 0 0 {name=CQB model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 8800 810 0 0 {name=l165 lab=vbg}
C {lab_pin.sym} 8800 870 0 0 {name=l166 lab=vss}
T {CQB: 9.6 pF on vbg: takes the charge that the LO pumps through RLO1, RLO2
(2 pF left the gain still moving 0.04 dB at slow)} 8740 890 0 0 0.2 0.2 {}
T {LO feeds, IF loads and filter, T2 tuning, tail bypass} -900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1260 0 0 {name=RLO1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1230 0 0 {name=l167 lab=vbg}
C {lab_pin.sym} 0 1290 0 0 {name=l168 lab=gq_p}
T {RLO1, RLO2: 3 k LO feeds from vbg: the quad gates' DC;
with CLO a 150 MHz high pass} -60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1260 0 0 {name=RLO2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1230 0 0 {name=l169 lab=vbg}
C {lab_pin.sym} 400 1290 0 0 {name=l170 lab=gq_n}
C {sg13g2_pr/cap_cmim.sym} 800 1260 0 0 {name=CLO1 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l171 lab=lo_p}
C {lab_pin.sym} 800 1290 0 0 {name=l172 lab=gq_p}
T {CLO1, CLO2: 0.60 pF LO coupling (20 um; 17 um before the drawn wiring loaded the gates): more of the LO on the gates,
so -3 dBm still switches the quad at fast (review R1)} 740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1260 0 0 {name=CLO2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1230 0 0 {name=l173 lab=lo_n}
C {lab_pin.sym} 1200 1290 0 0 {name=l174 lab=gq_n}
C {sg13g2_pr/rppd.sym} 1600 1260 0 0 {name=RL1 w=4.72e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1230 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1600 1290 0 0 {name=l176 lab=if_p}
T {RL1, RL2: 125 ohm IF loads, one 2.0 um rppd segment of W 4.72 um each:
the head share of R_ref (decision 3), so gm x RL holds over temperature} 1540 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1260 0 0 {name=RL2 w=4.72e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1230 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 2000 1290 0 0 {name=l178 lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 2800 1260 0 0 {name=CIFP model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1230 0 0 {name=l179 lab=if_p}
C {lab_pin.sym} 2800 1290 0 0 {name=l180 lab=vss}
T {CIFP, CIFN: 0.38 pF each: with RL a 2.8 GHz pole: under 0.1 dB at 300 MHz,
about -4 dB more on the LO line at 3.2 GHz (review C9)} 2740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1260 0 0 {name=CIFN model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1230 0 0 {name=l181 lab=if_n}
C {lab_pin.sym} 3200 1290 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 1260 0 0 {name=CP model=cap_cmim w=10.4e-6 l=10.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1230 0 0 {name=l183 lab=dp}
C {lab_pin.sym} 4000 1290 0 0 {name=l184 lab=dn}
T {CP, CS: 0.18 pF and 0.054 pF across T2 primary and secondary (9 nH, 3 nH): one coupled network,
a single peak at 3.53 GHz (R4), mostly tuned by the devices' own capacitance: the cap_cmim corner costs 0.2 to 0.28 dB (C3)} 3940 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 1260 0 0 {name=CS model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 1230 0 0 {name=l185 lab=sp}
C {lab_pin.sym} 4800 1290 0 0 {name=l186 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 5600 1260 0 0 {name=CT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 1230 0 0 {name=l187 lab=tail}
C {lab_pin.sym} 5600 1290 0 0 {name=l188 lab=vss}
T {CT: 1.9 pF, RF ground at the secondary centre tap} 5540 1310 0 0 0.2 0.2 {}
T {wire loads: none here; the layout (layout/mixer_core.tcl) is extracted and simulated in its place} -900 1560 0 0 0.2 0.2 {}
