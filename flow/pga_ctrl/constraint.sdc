# pga_ctrl timing: 32 MHz on dvdd (Kahsep architecture, "Beyond the specification: the receive
# chain": the clock has no harmonic on the 300 MHz IF). Ports only, as the layout is read flat.

current_design pga_ctrl

set clk_period 31.25
create_clock -name clk -period $clk_period [get_ports clk]
# setup: the clock source's cycle-to-cycle jitter and a margin; hold (one edge launches and
# captures, so no jitter): a margin for on-chip variation beyond the derate
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# gain_set and ld come from the microcontroller's registers on the same clock: at most a fifth of
# the period late; at the earliest on the edge itself (0 ns), which leaves hold to the flow
set data_inputs [get_ports {gain_set[*] ld}]
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n}]

# g[6:0] drive the PGA's level shifters (if_pga), gain_now the microcontroller: a fifth of the
# period for the wire and the far side's setup; 10 fF of wire and gates
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.010 [all_outputs]

# rst_n clears the synchroniser asynchronously; its release is resynchronised inside, so no path
# from the port is timed (the synchroniser's own release to the registers is)
set_input_delay 0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# after the clock tree is built, its real latencies
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
