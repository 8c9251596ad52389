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
C {iopin.sym} -900 -140 0 0 {name=p15 lab=vdd}
C {iopin.sym} -900 -100 0 0 {name=p16 lab=vss}
T {mixer_core: gm pair, switching quad, tail sinks, their replicas, LO feeds and IF loads of the
transformer-isolated double-balanced mixer (T2, a coupled coil, is outside: spice/mixer.spice).
Tail unit = sg13_lv_nmos W 16 um (4 fingers of 4 um), L 1 um, 50 uA: both sinks and both sink replicas.
Long L for output resistance, wide W for weak inversion: it saturates at about 0.12 V, the Vds that
headroom leaves: vb_gm 0.73 V and ib_quad 0.44 V at ss, 0.9 V, -40 C (mirror outputs below 0.75 V).
One tail-unit replica, MTR, sets both sinks' gates: MT's directly on the ib_quad node, MGS's
through RGF onto CGF (gsink): a held copy, so that the tail's swings on MT do not move the gm current.} -900 -900 0 0 0.2 0.2 {}
T {gm pair, its sink, and the ib_gm replica (vb_gm, which is also the quad gate DC)} -900 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MG1 l=0.13u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=cs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MG1, gm pair p side: 25 RF units (4 um fingers, L 0.13 um)
at 1.25 mA = 25 x 50 uA, the reference unit density (R8)} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MG2 l=0.13u w=100u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l5 lab=gn}
C {lab_pin.sym} 820 -30 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=cs}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {MG2, n side: as MG1; one matched pair, ABBA in layout} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MGS l=1u w=912u ng=228 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l9 lab=gsink}
C {lab_pin.sym} 1620 -30 0 0 {name=l10 lab=cs}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=vss}
T {MGS, gm sink: 57 tail units; gate gsink, the ib_quad level held by RGF, CGF (no DC
in RGF: the same gate voltage as MT and MTR). At Vds = cs (0.11 V) a tail unit carries
0.88 of what the replica MTR does at 0.23 V (same device, same gate: the ratio holds
within 3% over corners): 2.5 mA.
Supply independence (R3): the pair current is the sink current; vdd moves
only the pair Vgs, so cs, by about 13 mV from 0.9 to 1.3 V} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MGU l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l13 lab=ib_gm}
C {lab_pin.sym} 2420 -30 0 0 {name=l14 lab=ib_gm}
C {lab_pin.sym} 2420 30 0 0 {name=l15 lab=cr}
C {lab_pin.sym} 2420 0 0 0 {name=l16 lab=vss}
T {MGU, gm replica: one RF unit at ib_gm = 50 uA, diode: vb_gm = Vgs(unit) + 50 uA * RGS.
The pair, at the same density, then sits with cs = 50 uA * RGS + 30 mV (its
drains at vdd lower its Vgs by that much): the sink Vds, set by a resistor and
the same device, independent of vdd} 2340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=RGS w=0.5e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l17 lab=cr}
C {lab_pin.sym} 3200 30 0 0 {name=l18 lab=vss}
T {RGS: 1.8 k, 0.09 V: the sink Vds (cs) over its saturation,
and vb_gm at 0.73 V at ss, 0.9 V, -40 C (mirror headroom)} 3140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=RGI w=0.5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -30 0 0 {name=l19 lab=ib_gm}
C {lab_pin.sym} 4000 30 0 0 {name=l20 lab=vb_gm}
T {RGI: 2 k feed of vb_gm (no DC current: the balun centre tap);
with CGB an 80 MHz low pass: RF stays off the replica} 3940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CGB model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l21 lab=vb_gm}
C {lab_pin.sym} 4800 30 0 0 {name=l22 lab=vss}
T {CGB: 1 pF, vb_gm bypass} 4740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=RGF w=0.5e-6 l=78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 0 {name=l99 lab=ib_quad}
C {lab_pin.sym} 5600 30 0 0 {name=l100 lab=gsink}
T {RGF: 36 k (rppd 0.5 um x 78 um), the gm sink's gate feed from the tail
bias line. No DC current: gate leakage leaves the gm current 0.02% low at tt,
0.08% at fast. With CGF and MGS's gate, 17 pF in all, a 0.6 us hold. The
tail's swings kick the ib_quad node through MT's gate-drain capacitance,
and it relaxes in 9 ns (1.7 k on 5.5 pF): gsink sees such a kick divided by
about 65 (0.6 us / 9 ns). Start-up: gm current within 1% 3.9 us after en rises} 5540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 0 0 0 {name=CGF model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 -30 0 0 {name=l101 lab=gsink}
C {lab_pin.sym} 6400 30 0 0 {name=l102 lab=vss}
T {CGF: 9.6 pF gsink bypass (80 um x 80 um). A step of cs (up to 16 mV when
a large RF level rectifies in the pair) moves gsink through MGS's
gate-drain capacitance by about 1/13 of the step; held for 0.6 us,
the kick on the way up and the kick on the way back cancel: 10 to
20 ns after a -15 dBm burst the gm current is within 0.6%} 6340 50 0 0 0.2 0.2 {}
T {switching quad, its tail sink, and the tail bias line ib_quad (gates of MT and MTR; MGS through RGF)} -900 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=MQ1 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 420 0 0 {name=l23 lab=gq_p}
C {lab_pin.sym} 20 390 0 0 {name=l24 lab=if_p}
C {lab_pin.sym} 20 450 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 20 420 0 0 {name=l26 lab=vss}
T {MQ1..MQ4, quad:
4 switches W 80 um (20 fingers of 4 um), L 0.13 um: minimum L, the fastest edge;
W: 0.5 mA each with the LO off, half the unit density, so the gates sit 0.03 V
over tail + Vth (0.48 V Vgs); the +-0.21 V of LO on the gates commutates fully
even at ss, and the tail rests 40 mV higher than with 40 um (sink saturated,
quad current within -5/+7% over LO off to +3 dBm). Cgg 18 fF each} -60 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 420 0 0 {name=MQ2 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l27 lab=gq_n}
C {lab_pin.sym} 820 390 0 0 {name=l28 lab=if_n}
C {lab_pin.sym} 820 450 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 820 420 0 0 {name=l30 lab=vss}
T {MQ2 (sources at sp)} 740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 420 0 0 {name=MQ3 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 420 0 0 {name=l31 lab=gq_p}
C {lab_pin.sym} 1620 390 0 0 {name=l32 lab=if_n}
C {lab_pin.sym} 1620 450 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 1620 420 0 0 {name=l34 lab=vss}
T {MQ3 (sources at sn)} 1540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MQ4 l=0.13u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 420 0 0 {name=l35 lab=gq_n}
C {lab_pin.sym} 2420 390 0 0 {name=l36 lab=if_p}
C {lab_pin.sym} 2420 450 0 0 {name=l37 lab=sn}
C {lab_pin.sym} 2420 420 0 0 {name=l38 lab=vss}
T {MQ4; cross-quad in layout} 2340 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 420 0 0 {name=MT l=1u w=640u ng=160 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 420 0 0 {name=l39 lab=ib_quad}
C {lab_pin.sym} 3220 390 0 0 {name=l40 lab=tail}
C {lab_pin.sym} 3220 450 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 3220 420 0 0 {name=l42 lab=vss}
T {MT, quad tail sink (R1): 40 tail units = 2.0 mA at T2 secondary centre tap;
the quad current is this, whatever the LO. Gate on the tail bias line} 3140 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 420 0 0 {name=MTR l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 420 0 0 {name=l43 lab=ib_quad}
C {lab_pin.sym} 4020 390 0 0 {name=l44 lab=vtd}
C {lab_pin.sym} 4020 450 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 4020 420 0 0 {name=l46 lab=vss}
T {MTR, tail replica: one tail unit at ib_quad = 50 uA;
gate = ib_quad node (about 0.38 V: ample mirror headroom)} 3940 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 420 0 0 {name=RQ2 w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 390 0 0 {name=l47 lab=ib_quad}
C {lab_pin.sym} 4800 450 0 0 {name=l48 lab=vtd}
T {RQ2: 2.9 k, MTR drain 0.14 V below its gate, at 0.23 V: the tail moves from
0.15 V (LO off) to 0.33 V (+3 dBm); the replica Vds centres that spread} 4740 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5600 420 0 0 {name=CQB model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5600 390 0 0 {name=l49 lab=ib_gm}
C {lab_pin.sym} 5600 450 0 0 {name=l50 lab=vss}
T {CQB: 2 pF on the ib_gm node, the quad gate DC: takes the charge
that the LO pumps through RLO1, RLO2 off the replica} 5540 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6400 420 0 0 {name=CT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6400 390 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 6400 450 0 0 {name=l52 lab=vss}
T {CT: 1.9 pF, RF ground at the secondary
centre tap (12 ohm at 6.4 GHz)} 6340 470 0 0 0.2 0.2 {}
T {LO feeds, IF loads, T2 tuning} -900 720 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=RLO1 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 810 0 0 {name=l53 lab=ib_gm}
C {lab_pin.sym} 0 870 0 0 {name=l54 lab=gq_p}
T {RLO1, RLO2: 3 k LO feeds from the ib_gm node: the gm replica MGU biases
the quad gates too, so the quad (half the unit density with the LO off) puts
the tail 40 mV over cs; with CLO a 150 MHz high pass, gate DC back in 1 ns} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 840 0 0 {name=RLO2 w=0.5e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 810 0 0 {name=l55 lab=ib_gm}
C {lab_pin.sym} 400 870 0 0 {name=l56 lab=gq_n}
T {RLO2} 340 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 840 0 0 {name=CLO1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l57 lab=lo_p}
C {lab_pin.sym} 800 870 0 0 {name=l58 lab=gq_p}
T {CLO1, CLO2: 0.3 pF LO coupling, 5x the gate node
(two switch gates and wire): +-0.21 V on the gates at 0 dBm} 740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=CLO2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l59 lab=lo_n}
C {lab_pin.sym} 1200 870 0 0 {name=l60 lab=gq_n}
T {CLO2} 1140 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 840 0 0 {name=RL1 w=8e-6 l=4.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 810 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1600 870 0 0 {name=l62 lab=if_p}
T {RL1, RL2: 142 ohm IF loads, 8 um wide (0.13 mA/um): CG 3.3 dB with
the 2 k next stage; I*RL about 0.15 V, IF common mode vdd - 0.15 V} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 840 0 0 {name=RL2 w=8e-6 l=4.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 810 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2000 870 0 0 {name=l64 lab=if_n}
T {RL2} 1940 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 840 0 0 {name=CP model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 810 0 0 {name=l65 lab=dp}
C {lab_pin.sym} 2800 870 0 0 {name=l66 lab=dn}
T {CP, CS: 0.3 pF across T2 primary and secondary (5 nH, 2 nH):
one coupled network, a single peak at 3.5 GHz (R4)} 2740 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 840 0 0 {name=CS model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 810 0 0 {name=l67 lab=sp}
C {lab_pin.sym} 3600 870 0 0 {name=l68 lab=sn}
T {CS} 3540 890 0 0 0.2 0.2 {}
T {estimated wire loads (cap_cpara), about 0.1 fF/um of route} -900 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1260 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 0 1290 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1260 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 1230 0 0 {name=l71 lab=gn}
C {lab_pin.sym} 160 1290 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1260 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l73 lab=dp}
C {lab_pin.sym} 320 1290 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1260 0 0 {name=CW4 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 480 1230 0 0 {name=l75 lab=dn}
C {lab_pin.sym} 480 1290 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1260 0 0 {name=CW5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l77 lab=sp}
C {lab_pin.sym} 640 1290 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1260 0 0 {name=CW6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 800 1230 0 0 {name=l79 lab=sn}
C {lab_pin.sym} 800 1290 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1260 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1230 0 0 {name=l81 lab=tail}
C {lab_pin.sym} 960 1290 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 1260 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 1230 0 0 {name=l83 lab=cs}
C {lab_pin.sym} 1120 1290 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1260 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l85 lab=gq_p}
C {lab_pin.sym} 1280 1290 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1260 0 0 {name=CW10 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 1230 0 0 {name=l87 lab=gq_n}
C {lab_pin.sym} 1440 1290 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1260 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1230 0 0 {name=l89 lab=lo_p}
C {lab_pin.sym} 1600 1290 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 1260 0 0 {name=CW12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1760 1230 0 0 {name=l91 lab=lo_n}
C {lab_pin.sym} 1760 1290 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1260 0 0 {name=CW13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1230 0 0 {name=l93 lab=if_p}
C {lab_pin.sym} 1920 1290 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 1260 0 0 {name=CW14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2080 1230 0 0 {name=l95 lab=if_n}
C {lab_pin.sym} 2080 1290 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1260 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 1230 0 0 {name=l97 lab=vb_gm}
C {lab_pin.sym} 2240 1290 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1260 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1230 0 0 {name=l103 lab=gsink}
C {lab_pin.sym} 2400 1290 0 0 {name=l104 lab=vss}
