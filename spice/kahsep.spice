* Kahsep receive front end: the top level.
*
* rf_in (50 ohm, 3.5 GHz) -> lna (two CS stages, balun) -> gp/gn -> mixer (gm pair, T2, quad)
* -> if_p/if_n (300 MHz differential). ref_cgm biases every stage; en (high = on) holds it
* and every mirror off when low. Coils and transformers are the lumped models of
* spice/coils.spice, included by the benches with spice/lna.spice and spice/mixer.spice.
*
* Wire loads: estimated top-level routes between the blocks, as the kit's cparasitic, about
* 0.1 fF/um on Metal3 to Metal5 for the lengths noted (estimates, not extracted).

.subckt kahsep rf_in lo_p lo_n if_p if_n en vdd vss
Xref en ib_lna1 ib_lna2 ib_gm ib_quad vdd vss ref_cgm
Xlna rf_in gp gn vb_gm ib_lna1 ib_lna2 en vdd vss lna
Xmix gp gn vb_gm lo_p lo_n if_p if_n ib_gm ib_quad vdd vss mixer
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
