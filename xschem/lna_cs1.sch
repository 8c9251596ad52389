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
C {iopin.sym} -700 -360 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 -320 0 0 {name=p8 lab=vss}
T {lna_cs1: inductively degenerated common-source stage with a cascode (Kahsep architecture, lna_cs1).} -700 -760 0 0 0.2 0.2 {}
T {Supply independence (review R3): the cascode MC holds the drain of M1 off vdd, and the replica MR1 under its own cascode MRC} -700 -730 0 0 0.2 0.2 {}
T {shares the cascode gate vc, so M1 and MR1 sit at the same Vds and density wherever vc lies: I(M1) = 100 x ib over vdd 0.9 to 1.3 V.} -700 -700 0 0 0.2 0.2 {}
T {vc comes from a two-diode clamp fed from vdd, not from a reference output, so node ib stays at about the Vgs of a unit: 0.63 V at slow, under the 0.75 V limit.} -700 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CDC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=lg_a}
T {CDC: input DC block, 3.75 pF: -j12 ohm at 3.5 GHz, taken up by Lg} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l3 lab=lg_b}
C {lab_pin.sym} 520 -30 0 0 {name=l4 lab=x}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=ls}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=vss}
T {M1: 100 RF units, 4 um fingers, L 0.13 um, 5.0 mA = 100 x 50 uA; its own 0.48 pF of gate capacitance alone sets the input network, gm 60 mS} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MC l=0.13u w=400u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l7 lab=vc}
C {lab_pin.sym} 1120 -30 0 0 {name=l8 lab=d1}
C {lab_pin.sym} 1120 30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=vss}
T {MC: cascode, same 100 units and density as M1, so its Vgs tracks the replica cascode MRC; cuts the Miller load of Cgd to about 2 Cgd} 1040 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RD1 w=4e-6 l=2.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=l12 lab=d1}
T {RD1: shunt across Ld1, 193 ohm: 98 ohm at d1, loaded Q 3.2; RD1 is half of the conductance of d1, the coil a third (review R2)} 1640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=CD1 model=cap_cmim w=25.5e-6 l=25.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 2200 30 0 0 {name=l14 lab=d1}
T {CD1: 1.0 pF; with the cascode drain and the input of stage 2 it tunes Ld1, 1.37 nH, to 3.5 GHz} 2140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 20 370 0 0 {name=l16 lab=xr}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=sr}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=vss}
T {MR1: replica, one RF unit at ib = 50 uA, the density of M1 and of the reference gm NMOS (review R8); its gate ib feeds M1 through RG} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 400 0 0 {name=RSR w=2e-6 l=0.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 370 0 0 {name=l19 lab=sr}
C {lab_pin.sym} 500 430 0 0 {name=l20 lab=vss}
T {RSR: 87 ohm lifts the source of MR1 as the 1.1 ohm of the Ls model lifts M1 (5.5 mV at 5 mA), less a fifth for the cascode offset} 440 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MRC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l21 lab=vc}
C {lab_pin.sym} 1120 370 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1120 430 0 0 {name=l23 lab=xr}
C {lab_pin.sym} 1120 400 0 0 {name=l24 lab=vss}
T {MRC: replica cascode, one unit at 50 uA like MC per unit; drain on ib closes the replica loop (wide-swing mirror), xr tracks x} 1040 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 400 0 0 {name=RG w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 370 0 0 {name=l25 lab=ib}
C {lab_pin.sym} 1700 430 0 0 {name=l26 lab=lg_b}
T {RG: gate feed, 21 kohm: a small noise current into the gate} 1640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 400 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2200 370 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 2200 430 0 0 {name=l28 lab=vss}
T {CB: 0.6 pF on the replica node: filters the replica and mirror noise before RG} 2140 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RA w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l30 lab=vc}
T {RA: 16 kohm feed of the clamp, 0 to 22 uA; at 0.9 V the clamp is nearly off and vc sits near vdd} -60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l31 lab=vc}
C {lab_pin.sym} 520 770 0 0 {name=l32 lab=vc}
C {lab_pin.sym} 520 830 0 0 {name=l33 lab=km}
C {lab_pin.sym} 520 800 0 0 {name=l34 lab=vss}
T {MK1, MK2: diode clamp, 2 um each at 10 to 40 uA: vc about 2 Vgs, as high as MRC allows, so x clears the Vdsat of M1 by 0.1 V at ff, 0.9 V} 440 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 800 0 0 {name=l35 lab=km}
C {lab_pin.sym} 1120 770 0 0 {name=l36 lab=km}
C {lab_pin.sym} 1120 830 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1120 800 0 0 {name=l38 lab=vss}
T {MK2: lower diode of the clamp, as MK1} 1040 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 800 0 0 {name=CVC model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 770 0 0 {name=l39 lab=vc}
C {lab_pin.sym} 1700 830 0 0 {name=l40 lab=vss}
T {CVC: 5.4 pF, RF ground of the cascode gate: 8 ohm at 3.5 GHz} 1640 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l41 lab=lg_a}
C {lab_pin.sym} 0 1230 0 0 {name=l42 lab=vss}
T {CW1 to CW6: estimated wire loads} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l43 lab=lg_b}
C {lab_pin.sym} 300 1230 0 0 {name=l44 lab=vss}
T {lg_b: route to Lg, about 100 um} 240 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l45 lab=ls}
C {lab_pin.sym} 600 1230 0 0 {name=l46 lab=vss}
T {ls: route to Ls, about 100 um} 540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l47 lab=d1}
C {lab_pin.sym} 900 1230 0 0 {name=l48 lab=vss}
T {d1: to Ld1, CD1 and stage 2, about 200 um} 840 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l49 lab=x}
C {lab_pin.sym} 1200 1230 0 0 {name=l50 lab=vss}
T {x: M1 to MC, abutted} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l51 lab=ib}
C {lab_pin.sym} 1500 1230 0 0 {name=l52 lab=vss}
T {ib: inside the cell; the line from the reference is in the top level} 1440 1250 0 0 0.2 0.2 {}
