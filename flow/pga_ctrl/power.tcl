# pga_ctrl's idle current at tt (typ_1p20V_25C): the routed netlist with its extracted
# parasitics, the activities of a gate-level simulation's VCD of an idle stretch (the clock at
# 32 MHz, ld low, the code held; tb/pga_ctrl_idle_tb.sv), OpenSTA's report_power.
# Environment: PGA_CTRL_LIB, PGA_CTRL_NETLIST, PGA_CTRL_SPEF, PGA_CTRL_SDC, PGA_CTRL_VCD,
# PGA_CTRL_SCOPE (the instance's path in the VCD), PGA_CTRL_VOLTS (the corner's supply),
# PGA_CTRL_FREQ (the clock).
# OpenSTA gives each net's switching power to the cell that drives it; the clk net inside the
# block (the wire from the pin to the clock gate, and the gate's pin) is driven from outside, by
# the clock's driver on dvdd, so its charge C V^2 f is added here from the SPEF's capacitance.
# Prints idle_cells_ua (report_power over the supply), idle_clk_wire_ua, their sum idle_ua,
# idle_clock_gate_ua (the gate's share of the first), cells and cell_area_um2 (standard cells,
# no fill).

read_liberty $::env(PGA_CTRL_LIB)
read_verilog $::env(PGA_CTRL_NETLIST)
link_design pga_ctrl
read_spef $::env(PGA_CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(PGA_CTRL_SDC)
read_vcd -scope $::env(PGA_CTRL_SCOPE) $::env(PGA_CTRL_VCD)
report_activity_annotation
report_power -digits 6
report_power -instances [get_cells *] -digits 6
report_net -digits 6 clk

# the design's total and the clock gate's, read back from the same reports: the design's
# "Total" row, the gate's own row (internal, switching, leakage, total)
set num {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
with_output_to_variable report { report_power -digits 9 }
if {![regexp -line "^Total\\s+$num\\s+$num\\s+$num\\s+($num)\\s" $report -> design]} {
  error "no Total row in the power report: $report"
}
set icg [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
if {[llength $icg] != 1} {
  error "expected one sg13g2_lgcp_1 in the netlist, found [llength $icg]"
}
set icg_name [get_full_name $icg]
# (the body runs in another scope: the instance goes in by name)
with_output_to_variable report [list report_power -instances [get_cells $icg_name] -digits 9]
if {![regexp -line "^\\s*$num\\s+$num\\s+$num\\s+($num)\\s+\\S+\\s*$" $report -> gate]} {
  error "no row for $icg_name in the power report: $report"
}
set volts $::env(PGA_CTRL_VOLTS)
set freq $::env(PGA_CTRL_FREQ)

# the clk net's capacitance (wire and pins), as report_net gives it for the worst case
with_output_to_variable report { report_net -digits 6 clk }
if {![regexp {Total capacitance:\s*[-+0-9.eE]+-([-+0-9.eE]+)} $report -> c_pf]
    && ![regexp {Total capacitance:\s*([-+0-9.eE]+)} $report -> c_pf]} {
  error "no total capacitance in report_net clk: $report"
}
set clk_w [expr {$c_pf * 1e-12 * $volts * $volts * $freq}]

set cells [get_cells *]
set area 0.0
foreach c $cells {
  set area [expr {$area + [get_property [get_property $c liberty_cell] area]}]
}
puts [format "clk_net_pf = %.6f" $c_pf]
puts [format "idle_cells_ua = %.5f" [expr {$design / $volts * 1e6}]]
puts [format "idle_clk_wire_ua = %.5f" [expr {$clk_w / $volts * 1e6}]]
puts [format "idle_ua = %.5f" [expr {($design + $clk_w) / $volts * 1e6}]]
puts [format "idle_clock_gate_ua = %.5f" [expr {$gate / $volts * 1e6}]]
puts "cells = [llength $cells]"
puts [format "cell_area_um2 = %.2f" $area]
