pga_ctrl in ngspice through d_cosim (Icarus): 32 MHz clock, three loads, g[6:0] out at dvdd

* The gain logic runs as compiled RTL (make pga-ctrl-cosim: build/pga_ctrl/pga_ctrl.vvp)
* inside the d_cosim code model, simulation "ivlng" (Icarus's engine). One input vector and one
* output vector, each in the order of rtl/pga_ctrl.sv's ports, a bus most significant bit first:
*   inputs  [clk rst_n gain_set[2] gain_set[1] gain_set[0] ld]
*   outputs [g[6] g[5] .. g[0] gain_now[2] gain_now[1] gain_now[0]]
* Analog drive enters through adc_bridges (threshold dvdd/2), g leaves through dac_bridges at 0
* and dvdd into 10 fF each (about a level shifter's input and its wire). Run from the folder of
* the .vvp: make pga-ctrl-cosim-run. Prints, after each rising edge (edge 0 at 0 ns), the code
* that g stands at, g as a binary word and gain_now; then the codes after the first load, when
* the third load comes, and at the end.
* One analysis a session: Icarus's library runs one simulation a process. With an op before the
* tran, the tran's log reads "This VVP simulation has already run and can not be reused" and
* "mismatched XSPICE/co-simulator input counts: 6/0", and g stands at 0 throughout.

.param dvdd = 1.2
.param tclk = 31.25n

vdvdd dvdd 0 {dvdd}
* clock: 32 MHz, 0.5 ns edges, the first rising edge at 0
vclk clk 0 pulse(0 {dvdd} 0 0.5n 0.5n {tclk/2 - 0.5n} {tclk})
* reset released at 50 ns, in the clock's low phase
vrst rst_n 0 pwl(0 0 50n 0 50.5n {dvdd})
* three loads, each held over one rising edge (at 156, 531 and 656 ns): code 6, then code 1,
* then code 3 while the ramp toward 1 is under way (codes whose bits read backwards differ)
vld ld 0 pwl(0 0 140n 0 140.5n {dvdd} 170n {dvdd} 170.5n 0
+           515n 0 515.5n {dvdd} 545n {dvdd} 545.5n 0
+           640n 0 640.5n {dvdd} 670n {dvdd} 670.5n 0)
* gain_set: 6 = 110 up to 300 ns, 1 = 001 from 300 to 600 ns, 3 = 011 after
vgs2 gs2 0 pwl(0 {dvdd} 300n {dvdd} 300.5n 0)
vgs1 gs1 0 pwl(0 {dvdd} 300n {dvdd} 300.5n 0 600n 0 600.5n {dvdd})
vgs0 gs0 0 pwl(0 0 300n 0 300.5n {dvdd})

.model to_logic adc_bridge(in_low = {dvdd/2} in_high = {dvdd/2})
.model to_dvdd dac_bridge(out_low = 0 out_high = {dvdd} t_rise = 100p t_fall = 100p)
.model pga_ctrl_rtl d_cosim simulation = "ivlng" sim_args = ["pga_ctrl.vvp"]

ain [clk rst_n gs2 gs1 gs0 ld] [d_clk d_rst_n d_gs2 d_gs1 d_gs0 d_ld] to_logic
adut [d_clk d_rst_n d_gs2 d_gs1 d_gs0 d_ld]
+    [d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_gn2 d_gn1 d_gn0] pga_ctrl_rtl
aout [d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_gn2 d_gn1 d_gn0]
+    [g6 g5 g4 g3 g2 g1 g0 gn2 gn1 gn0] to_dvdd

c6 g6 0 10f
c5 g5 0 10f
c4 g4 0 10f
c3 g3 0 10f
c2 g2 0 10f
c1 g1 0 10f
c0 g0 0 10f

.control
tran 0.1n 900n
* the code as g's count of high bits, g as a binary word (2^code - 1 when it is a thermometer
* word in the right order), and gain_now in binary
let code = (v(g0) + v(g1) + v(g2) + v(g3) + v(g4) + v(g5) + v(g6)) / v(dvdd)
let word = (v(g0) + 2*v(g1) + 4*v(g2) + 8*v(g3) + 16*v(g4) + 32*v(g5) + 64*v(g6)) / v(dvdd)
let now = (4 * v(gn2) + 2 * v(gn1) + v(gn0)) / v(dvdd)
let k = 1
while k < 28
  let t = k * 31.25e-9 + 20e-9
  meas tran c find code at = $&t
  meas tran b find now at = $&t
  meas tran w find word at = $&t
  echo after edge $&k: code $&c / g word $&w / gain_now $&b
  let k = k + 1
end
meas tran code_after_load6 find code at = 480n
meas tran code_before_load3 find code at = 640n
meas tran code_after_load3 find code at = 880n
.endc
.end
