# pga_ctrl on the kit's stock ORFS flow (platform ihp-sg13g2). Run by flow/pga_ctrl/run.sh, which
# passes DESIGN_CONFIG (this file) and WORK_HOME (the run folder); nothing is written under
# $FLOW_HOME.

PGA_CTRL_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PGA_CTRL_ROOT := $(abspath $(PGA_CTRL_DIR)/../..)

export DESIGN_NAME = pga_ctrl
export DESIGN_NICKNAME = pga_ctrl
export PLATFORM = ihp-sg13g2

# the RTL, with the clock gate's behavioural body swapped for the kit's cell
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PGA_CTRL_ROOT)/rtl/pga_ctrl.sv $(PGA_CTRL_DIR)/pga_ctrl_cg.v
export SDC_FILE = $(PGA_CTRL_DIR)/constraint.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of its own
export PGA_CTRL_SDC = $(PGA_CTRL_DIR)/constraint.sdc

# about 90 cells: a small square core inside the platform's 17.5 um margin for the supply ring
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# the pins and the clock gate placed by hand (floorplan.tcl): the idle current's clock wire
export POST_FLOORPLAN_TCL = $(PGA_CTRL_DIR)/floorplan.tcl
# about 90 cells at 30%: neither timing nor routability needs the placer's extra passes
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# both corners repaired (slow_1p08V_125C for setup, fast_1p32V_m40C for hold), with a margin
# over the 5% derate that the sign-off script applies
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# the Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PGA_CTRL_DIR)/post_cts.tcl

# tracks on the cells' grid, a third of each layer held back in global routing
export MAKE_TRACKS = $(PGA_CTRL_DIR)/tracks.tcl
export FASTROUTE_TCL = $(PGA_CTRL_DIR)/fastroute.tcl

# fill cells only, no decaps, as signoff's notes on closing a stock flow on this kit advise
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# a small block on a machine shared with simulations
export NUM_CORES ?= 2
