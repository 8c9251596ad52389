# pga_ctrl sign-off timing at one corner, one corner a session: the routed netlist with the
# flow's extracted parasitics, the block's SDC with the propagated clock tree, and a 5% derate
# (cells and wires 5% slower on late paths, 5% faster on early ones).
# Environment: PGA_CTRL_LIB (the corner's Liberty), PGA_CTRL_NETLIST, PGA_CTRL_SPEF,
# PGA_CTRL_SDC, PGA_CTRL_CORNER (a name for the printed figures).
# Prints setup_slack_<corner>_ns, hold_slack_<corner>_ns and the count of checks that the
# design breaks or leaves untimed (slew and capacitance limits, check_setup's findings).

set corner $::env(PGA_CTRL_CORNER)
read_liberty $::env(PGA_CTRL_LIB)
read_verilog $::env(PGA_CTRL_NETLIST)
link_design pga_ctrl
read_spef $::env(PGA_CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(PGA_CTRL_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew -setup
report_clock_skew -hold

# unclocked registers, unconstrained endpoints, ports without delays, loops: each kind found
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
foreach p $problems {
  puts "check_setup: [join $p { }]"
}
set warnings [expr {[llength $problems] + [sta::max_slew_violation_count] \
                    + [sta::max_capacitance_violation_count]}]

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts [format "setup_slack_%s_ns = %.4f" $corner [expr {$setup * 1e9}]]
puts [format "hold_slack_%s_ns = %.4f" $corner [expr {$hold * 1e9}]]
puts "sta_warnings_$corner = $warnings"
