# The receive chain kahsep_rx (spice/kahsep_rx.spice) and its bench chain (benches/chain.sp).
#
#   make chain-tt    the chain bench at tt alone, as the sign-off runs it (about 35 minutes of one
#                    core: docs/notes/chain-run-cost.md), into build/chain/tt
#
# The bench loads the gain logic's compiled RTL through d_cosim (build/pga_ctrl/pga_ctrl.vvp,
# mk/pga_ctrl.mk) and the IF PGA's netlist: both are built before the sign-off runs.

# This file is included before the Makefile's own first target (all): it leaves the default
# goal as it found it.
chain_default_goal := $(.DEFAULT_GOAL)

.PHONY: chain-tt
signoff: build/pga_ctrl/pga_ctrl.vvp

chain-tt: netlist layout build/pga_ctrl/pga_ctrl.vvp
	signoff sim signoff/kahsep.toml chain --corner tt --samples 0 -j 1 --out build/chain/tt

.DEFAULT_GOAL := $(chain_default_goal)
