* Kahsep receive front end: the top level.
*
* rf_in (50 ohm, 3.5 GHz) -> lna (two CS stages, balun) -> gp/gn -> mixer (gm pair, T2, quad)
* -> if_p/if_n (300 MHz differential). ref_cgm biases every stage; en (high = on) holds it
* and every mirror off when low. Coils and transformers are the lumped models of
* spice/coils.spice, included by the benches with spice/lna.spice and spice/mixer.spice.
*
* Wire loads: estimated top-level routes between the blocks, as the kit's cparasitic, about
* 0.1 fF/um on Metal3 to Metal5 for the lengths noted (estimates, not extracted).
*
* Supply decoupling (Kahsep design review of the first cut, C5): the package's bond wire and
* lead (about 1 nH and 0.3 ohm in the benches) with no on-chip capacitance let the LNA's and
* the quad's RF currents move vdd: the gain fell by up to 2 dB and the LO reached the IF at
* -27 to -35 dBc. Eight kahsep_decap cells put 59 pF of cap_cmim straight across vdd-vss (0.4
* ohm at 3.5 GHz, with the caps' own 55 mohm each) and 176 pF more through 1.5 ohm of rppd. A
* plain 100 pF would resonate with 1 nH at 0.5 GHz with a Q of about 10 (33 ohm, next to the
* 300 MHz IF); the damped branch holds the supply's impedance under about 4.3 ohm at its
* peak (near 340 MHz) and keeps it low at the RF and LO frequencies.

* kahsep_decap: one decoupling cell, vdd to vss. CD0: 7.35 pF cap_cmim (70 um square) straight
* across; CD1 to CD3: 22 pF in series with RDMP, 11.8 ohm rppd (2 um long, 50 um wide, so its
* 7 mA of RF current at most stays within the rppd's current density), the damping branch.
* Eight in parallel: 59 pF plain, 176 pF through 1.48 ohm.
.subckt kahsep_decap vdd vss
XCD0 vdd vss cap_cmim w=70e-6 l=70e-6 m=1
XRDMP vdd dmp vss rppd w=50e-6 l=2e-6 m=1 b=0
XCD1 dmp vss cap_cmim w=70e-6 l=70e-6 m=1
XCD2 dmp vss cap_cmim w=70e-6 l=70e-6 m=1
XCD3 dmp vss cap_cmim w=70e-6 l=70e-6 m=1
.ends kahsep_decap

.subckt kahsep rf_in lo_p lo_n if_p if_n en vdd vss
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd vss ref_cgm
Xlna rf_in gp gn vb_gm ib_lna1 ib_lna2 en vdd vss lna
Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss mixer
* supply decoupling: eight cells (see kahsep_decap above)
Xdec1 vdd vss kahsep_decap
Xdec2 vdd vss kahsep_decap
Xdec3 vdd vss kahsep_decap
Xdec4 vdd vss kahsep_decap
Xdec5 vdd vss kahsep_decap
Xdec6 vdd vss kahsep_decap
Xdec7 vdd vss kahsep_decap
Xdec8 vdd vss kahsep_decap
* rf_in: pad side to the input cap, about 150 um
XCw_rf rf_in vss cparasitic C=15f
* gp/gn: balun secondary to the gm pair, about 100 um each, matched
XCw_gp gp vss cparasitic C=10f
XCw_gn gn vss cparasitic C=10f
* vb_gm: the mixer's replica to the balun's centre tap, about 150 um
XCw_vb vb_gm vss cparasitic C=15f
* bias lines from the reference, about 300 um each
XCw_b1 ib_lna1 vss cparasitic C=30f
XCw_b2 ib_lna2 vss cparasitic C=30f
XCw_b3 ib_gm vss cparasitic C=30f
XCw_b4 ib_quad vss cparasitic C=30f
* LO and IF routes to their pads, about 150 um each, matched
XCw_lop lo_p vss cparasitic C=15f
XCw_lon lo_n vss cparasitic C=15f
XCw_ifp if_p vss cparasitic C=15f
XCw_ifn if_n vss cparasitic C=15f
.ends kahsep
