* Kahsep receive chain: the top level kahsep_rx (Kahsep architecture, "Beyond the specification:
* the receive chain"; design review E2, E4).
*
*   rf_in --[kahsep]-- if_p/if_n --[if_pga]-- out_p/out_n    (next stage: 2 kohm || 200 fF a side)
*   lo_p/lo_n: the quad's LO, from outside until the LO buffer is built
*   clk, rst_n, gain_set2..0, ld --[pga_ctrl, on dvdd]-- g1..g7 to the PGA, gain_now2..0 out
*
* Ports (order): rf_in lo_p lo_n out_p out_n clk rst_n gain_set2 gain_set1 gain_set0 ld
*                gain_now2 gain_now1 gain_now0 en vdd dvdd vss
*   en high = on: the front end, the PGA and the PGA's reference; the logic has no en and keeps
*   its code. clk, rst_n, gain_set and ld are inputs at dvdd levels; gain_now leaves at dvdd
*   levels (buffered). vdd 0.9 to 1.3 V and dvdd 1.08 to 1.32 V are independent (E2).
*
* The decks include, with this file, spice/coils.spice, spice/lna.spice, spice/mixer.spice,
* spice/kahsep.spice (the front end as signed off, unchanged) and the kit's sg13g2_stdcell
* netlist; the leaves (ref_cgm, lna_cs1, lna_cs2, mixer_core, if_pga) are the sign-off's cells.
*
* Bias of the PGA: its ib (ib_gm's two unit PMOS mirror outputs, 100 uA at tt) comes from a
* second ref_cgm, beside the PGA, not from the front end's: the front end's reference and the
* loads on its four outputs stay as signed off, and the PGA's current follows its own
* constant-gm loop, which holds gm*R of the PGA's rppd-loaded stages as it does the front end's.
* The second reference's other outputs, which nothing here uses, sit at vdd: their PMOS have no
* Vds and carry no current.
*
* Gain logic: pga_ctrl (rtl/pga_ctrl.sv) runs in Icarus Verilog inside ngspice's d_cosim, with
* one input vector and one output vector, each in the module's port order with its buses most
* significant bit first (Kahsep tool and kit notes, ngspice). Its flops' outputs swing from vss
* to dvdd and drive the kit's standard-cell buffers on dvdd, which drive the PGA's g1..g7 and
* the gain_now pins: dvdd carries their real switching current and leakage. The logic's own
* cells are the flow's (its idle current comes from there), not simulated here.

.subckt kahsep_rx rf_in lo_p lo_n out_p out_n clk rst_n gain_set2 gain_set1 gain_set0 ld
+ gain_now2 gain_now1 gain_now0 en vdd dvdd vss

* ---- analog ----
Xfe rf_in lo_p lo_n if_p if_n en vdd vss kahsep
Xpga if_p if_n out_p out_n g1 g2 g3 g4 g5 g6 g7 ib_pga en vdd vss if_pga
* the PGA's reference: ib_gm feeds the PGA; ib_lna1, ib_lna2 and ib_quad unused, at vdd
Xrefp en vdd vdd ib_pga vdd vdd vss ref_cgm

* ---- gain logic ----
* Inputs: one threshold at 0.6 V, mid-rail of the nominal dvdd (0.54 to 0.66 V over 1.08 to
* 1.32 V); the pins swing rail to rail, so the threshold moves an edge by picoseconds.
.model kahsep_rx_in adc_bridge in_low=0.6 in_high=0.6
Ain [clk rst_n gain_set2 gain_set1 gain_set0 ld] [d_clk d_rst_n d_gs2 d_gs1 d_gs0 d_ld] kahsep_rx_in
.model kahsep_rx_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pga_ctrl/pga_ctrl.vvp"]
Actrl [d_clk d_rst_n d_gs2 d_gs1 d_gs0 d_ld] [d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_n2 d_n1 d_n0]
+ kahsep_rx_ctrl
* Outputs: each flop's level as 0 to 1 (50 ps edges, a flop's output in this kit; an unknown
* state reads 0.5, half-way, so that it is seen), then times dvdd: the buffers' inputs swing
* vss to dvdd at every supply.
.model kahsep_rx_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
Aout [d_g7 d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_n2 d_n1 d_n0] [l7 l6 l5 l4 l3 l2 l1 ln2 ln1 ln0] kahsep_rx_out
Bq1 q1 vss v = v(l1) * v(dvdd, vss)
Bq2 q2 vss v = v(l2) * v(dvdd, vss)
Bq3 q3 vss v = v(l3) * v(dvdd, vss)
Bq4 q4 vss v = v(l4) * v(dvdd, vss)
Bq5 q5 vss v = v(l5) * v(dvdd, vss)
Bq6 q6 vss v = v(l6) * v(dvdd, vss)
Bq7 q7 vss v = v(l7) * v(dvdd, vss)
Bqn2 qn2 vss v = v(ln2) * v(dvdd, vss)
Bqn1 qn1 vss v = v(ln1) * v(dvdd, vss)
Bqn0 qn0 vss v = v(ln0) * v(dvdd, vss)
* Buffers on dvdd: sg13g2_buf_1, the kit's smallest and least leaky, for each g line: its load
* is a level shifter's input in the PGA and about 200 um of route, and the code needs no fast
* edge (it settles within 10 ns). gain_now: the same, into about 300 um to the chip's logic.
Xbg1 g1 q1 dvdd vss sg13g2_buf_1
Xbg2 g2 q2 dvdd vss sg13g2_buf_1
Xbg3 g3 q3 dvdd vss sg13g2_buf_1
Xbg4 g4 q4 dvdd vss sg13g2_buf_1
Xbg5 g5 q5 dvdd vss sg13g2_buf_1
Xbg6 g6 q6 dvdd vss sg13g2_buf_1
Xbg7 g7 q7 dvdd vss sg13g2_buf_1
Xbn2 gain_now2 qn2 dvdd vss sg13g2_buf_1
Xbn1 gain_now1 qn1 dvdd vss sg13g2_buf_1
Xbn0 gain_now0 qn0 dvdd vss sg13g2_buf_1

* ---- wire loads: estimated routes, the kit's cparasitic, about 0.1 fF/um (not extracted) ----
* if_p/if_n: the front end's own IF route (150 um, inside kahsep) now ends at the PGA's input
* ib_pga: the second reference beside the PGA, about 100 um
XCw_ib ib_pga vss cparasitic C=10f
* g1..g7: the buffers beside the logic to the PGA's switches, about 200 um each
XCw_g1 g1 vss cparasitic C=20f
XCw_g2 g2 vss cparasitic C=20f
XCw_g3 g3 vss cparasitic C=20f
XCw_g4 g4 vss cparasitic C=20f
XCw_g5 g5 vss cparasitic C=20f
XCw_g6 g6 vss cparasitic C=20f
XCw_g7 g7 vss cparasitic C=20f
* gain_now: to the chip's logic, about 300 um each
XCw_n2 gain_now2 vss cparasitic C=30f
XCw_n1 gain_now1 vss cparasitic C=30f
XCw_n0 gain_now0 vss cparasitic C=30f
* out_p/out_n: the PGA to the next stage's input, about 150 um each, matched
XCw_outp out_p vss cparasitic C=15f
XCw_outn out_n vss cparasitic C=15f
.ends kahsep_rx
