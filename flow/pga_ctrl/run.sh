#!/bin/bash
# pga_ctrl through the kit's stock ORFS flow ($FLOW_HOME, platform ihp-sg13g2), then its sign-off
# figures. Usage: flow/pga_ctrl/run.sh [RUN_FOLDER]; the run folder defaults to $SIGNOFF_DIR
# (a sign-off run), else build/pga_ctrl/flow. Everything is written there, nothing in $FLOW_HOME.
#
# Prints, as `name = number`:
#   flow_s                          the ORFS run's wall time (synthesis to the merged GDS)
#   route_drc_violations            the detailed router's DRC count after its last iteration
#   antenna_violations              the router's antenna check (violating nets and pins)
#   klayout_drc_violations          the kit's minimal KLayout deck on the GDS (density rules
#                                   off: a block's metal density is settled at the chip's fill)
#   drc_violations                  the sum of the three
#   setup_slack_{slow,fast}_ns      OpenSTA, one corner a session, routed netlist and SPEF,
#   hold_slack_{slow,fast}_ns       propagated clock, 5% derate (flow/pga_ctrl/sta.tcl)
#   sta_warnings                    unclocked or unconstrained points and slew or capacitance
#                                   violations, both corners
#   netlist_failures                the self-checking bench (tb/pga_ctrl_tb.sv) on the routed
#                                   netlist with the kit's cell models (zero delay)
#   idle_ua                         the idle current at tt: the cells' power from a gate-level
#   idle_cells_ua, idle_clk_wire_ua simulation's VCD of an idle stretch (flow/pga_ctrl/power.tcl)
#                                   plus the clk net inside the block (wire and gate pin),
#                                   which the clock's driver charges from dvdd
#   cells, cell_area_um2, die_area_um2
# Exits non-zero, with no further figure, when a step fails or a report can't be read.

set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/pga_ctrl/flow}}
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$out"
out=$(cd "$out" && pwd)
work=$out/orfs
rm -rf "$work"

for tool in make yosys openroad sta klayout iverilog vvp python3; do
  command -v "$tool" > /dev/null || { echo "pga_ctrl flow: $tool not found" >&2; exit 1; }
done

fail() { echo "pga_ctrl flow: $*" >&2; exit 1; }

# ---- the flow ----
t0=$(date +%s)
if ! (cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/pga_ctrl/config.mk" \
        WORK_HOME="$work" finish) > "$out/flow.log" 2>&1; then
  tail -n 40 "$out/flow.log"
  fail "ORFS failed (log: $out/flow.log)"
fi
t1=$(date +%s)
echo "flow_s = $((t1 - t0))"

res=$work/results/ihp-sg13g2/pga_ctrl/base
logs=$work/logs/ihp-sg13g2/pga_ctrl/base
for f in 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$res/$f" ] || fail "the flow left no $f"
done

# a figure from an ORFS metrics file; a missing key is an error
metric() {
  python3 - "$1" "$2" <<'EOF'
import json, sys
d = json.load(open(sys.argv[1]))
if sys.argv[2] not in d:
    sys.exit("pga_ctrl flow: no %s in %s" % (sys.argv[2], sys.argv[1]))
print(d[sys.argv[2]])
EOF
}

# ---- DRC ----
route_drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
ant_nets=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
ant_pins=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__pins)
echo "route_drc_violations = $route_drc"
echo "antenna_violations = $((ant_nets + ant_pins))"

klayout -b -r "$platform/drc/sg13g2_minimal.lydrc" -rd in_gds="$res/6_final.gds" \
  -rd cell=pga_ctrl -rd report_file="$out/klayout_drc.lyrdb" -rd densityRules=false \
  > "$out/klayout_drc.log" 2>&1 || { tail -n 20 "$out/klayout_drc.log"; fail "KLayout DRC failed"; }
[ -s "$out/klayout_drc.lyrdb" ] || fail "KLayout DRC wrote no report"
grep -q "<report-database>" "$out/klayout_drc.lyrdb" || fail "KLayout's report is not a report database"
klayout_drc=$(grep -c "<item>" "$out/klayout_drc.lyrdb" || true)
echo "klayout_drc_violations = $klayout_drc"
echo "drc_violations = $((route_drc + ant_nets + ant_pins + klayout_drc))"

# ---- timing, one corner a session ----
warnings=0
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  PGA_CTRL_CORNER=$corner PGA_CTRL_LIB=$lib PGA_CTRL_NETLIST=$res/6_final.v \
    PGA_CTRL_SPEF=$res/6_final.spef PGA_CTRL_SDC=$root/flow/pga_ctrl/constraint.sdc \
    sta -no_init -no_splash -exit "$root/flow/pga_ctrl/sta.tcl" > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log"; fail "OpenSTA failed at $corner"; }
  for fig in setup_slack_${corner}_ns hold_slack_${corner}_ns sta_warnings_$corner; do
    line=$(grep -E "^$fig = [-+0-9.eE]+$" "$out/sta_$corner.log") \
      || fail "no $fig in $out/sta_$corner.log"
    echo "$line"
  done
  warnings=$((warnings + $(grep -E "^sta_warnings_$corner = " "$out/sta_$corner.log" | cut -d' ' -f3)))
done
echo "sta_warnings = $warnings"

# ---- the routed netlist in Icarus: the self-checking bench, then an idle stretch ----
cells_v=$platform/verilog/sg13g2_stdcell.v
iverilog -g2012 -I "$root/tb" -o "$out/netlist_tb.vvp" "$cells_v" "$res/6_final.v" \
  "$root/tb/pga_ctrl_tb.sv" > "$out/netlist_tb.log" 2>&1 \
  || { grep -v "sorry: ifnone" "$out/netlist_tb.log" | tail -n 20; fail "iverilog failed on the netlist bench"; }
vvp -n "$out/netlist_tb.vvp" >> "$out/netlist_tb.log" 2>&1 || fail "vvp failed on the netlist bench"
line=$(grep -E "^failures = [0-9]+$" "$out/netlist_tb.log") || fail "the netlist bench printed no failures"
echo "netlist_${line}"

iverilog -g2012 -o "$out/idle.vvp" "$cells_v" "$res/6_final.v" "$root/tb/pga_ctrl_idle_tb.sv" \
  > "$out/idle_sim.log" 2>&1 \
  || { grep -v "sorry: ifnone" "$out/idle_sim.log" | tail -n 20; fail "iverilog failed on the idle stretch"; }
vvp -n "$out/idle.vvp" +vcd="$out/idle.vcd" >> "$out/idle_sim.log" 2>&1 || fail "vvp failed on the idle stretch"
grep -qE "^idle_code_ok = 1$" "$out/idle_sim.log" || fail "the netlist did not hold code 5 through the idle stretch"
[ -s "$out/idle.vcd" ] || fail "the idle stretch wrote no VCD"

PGA_CTRL_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib PGA_CTRL_NETLIST=$res/6_final.v \
  PGA_CTRL_SPEF=$res/6_final.spef PGA_CTRL_SDC=$root/flow/pga_ctrl/constraint.sdc \
  PGA_CTRL_VCD=$out/idle.vcd PGA_CTRL_SCOPE=pga_ctrl_idle_tb/dut PGA_CTRL_VOLTS=1.2 \
  PGA_CTRL_FREQ=32e6 \
  sta -no_init -no_splash -exit "$root/flow/pga_ctrl/power.tcl" > "$out/power.log" 2>&1 \
  || { tail -n 20 "$out/power.log"; fail "OpenSTA's power report failed"; }
for fig in idle_ua idle_cells_ua idle_clk_wire_ua idle_clock_gate_ua cells cell_area_um2; do
  line=$(grep -E "^$fig = [-+0-9.eE]+$" "$out/power.log") || fail "no $fig in $out/power.log"
  echo "$line"
done
die=$(metric "$logs/6_report.json" finish__design__die__area)
echo "die_area_um2 = $die"
