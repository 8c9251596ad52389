# pga_ctrl, the IF PGA's gain logic (rtl/pga_ctrl.sv): its Icarus benches, its ORFS flow and what
# ngspice's d_cosim loads for the receive chain's bench.
#
#   make pga-ctrl-tb      the self-checking bench (tb/pga_ctrl_tb.sv) on the RTL and on a
#                         netlist of the kit's cells synthesised from it (Yosys, the clock gate
#                         as the kit's sg13g2_lgcp_1, as the flow builds it); prints checks and
#                         failures, each and summed
#   make pga-ctrl-reset   the reset test (tb/pga_ctrl_reset_tb.sv) on the same two; prints
#                         samples and unknowns, each and summed (the RTL's if-statements hide an
#                         unknown that the cells pass on, so both run)
#   make pga-ctrl-flow    the kit's stock ORFS flow and the sign-off figures
#                         (flow/pga_ctrl/run.sh), into $(PGA_CTRL_OUT)/flow
#   make pga-ctrl-cosim   build/pga_ctrl/pga_ctrl.vvp, the compiled RTL that d_cosim runs
#                         (simulation="ivlng"; tests/cases/pga_ctrl/cosim.sp shows the instance)
#   make pga-ctrl-cosim-run  that deck in ngspice: prints each code that g reaches
#
# PGA_CTRL_OUT is where the runs write (a sign-off bench passes its own $SIGNOFF_DIR).

FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PGA_CTRL_OUT ?= build/pga_ctrl
PGA_CTRL_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
PGA_CTRL_TYP_LIB := $(PGA_CTRL_PLATFORM)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
PGA_CTRL_CELL_MODELS := $(PGA_CTRL_PLATFORM)/verilog/sg13g2_stdcell.v
PGA_CTRL_RTL := rtl/pga_ctrl.sv rtl/pga_ctrl_cg.sv
# the flow's sources: the RTL with the clock gate's body swapped for the kit's cell
PGA_CTRL_FLOW_RTL := rtl/pga_ctrl.sv flow/pga_ctrl/pga_ctrl_cg.v
PGA_CTRL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale -I tb

.PHONY: pga-ctrl-tb pga-ctrl-reset pga-ctrl-flow pga-ctrl-cosim pga-ctrl-cosim-run

# The kit's cells from the RTL (Yosys, typical Liberty), for the two benches. Its log is kept.
PGA_CTRL_YOSYS = read_liberty -lib $(PGA_CTRL_TYP_LIB); \
    read_slang $(PGA_CTRL_FLOW_RTL) --top pga_ctrl; synth -top pga_ctrl -flatten; \
    dfflibmap -liberty $(PGA_CTRL_TYP_LIB); abc -liberty $(PGA_CTRL_TYP_LIB); opt_clean; \
    check -assert; write_verilog -noattr $@
$(PGA_CTRL_OUT)/pga_ctrl_cells.v: $(PGA_CTRL_FLOW_RTL)
	@mkdir -p $(@D)
	yosys -q -l $(@D)/pga_ctrl_cells.log -p '$(PGA_CTRL_YOSYS)' > /dev/null
	@test -s $@ || { echo "pga_ctrl: Yosys wrote no $@"; exit 1; }

# One bench on the RTL and on the cells: compile, run, take FIGURES from each log (each must be
# there), print them with the netlist's name, then their sums.
# $(call pga_ctrl_bench,NAME,TB,FIGURES)
define pga_ctrl_bench
	@set -euo pipefail; out=$(PGA_CTRL_OUT); \
	  for dut in rtl cells; do \
	    if [ $$dut = rtl ]; then src="$(PGA_CTRL_RTL)"; \
	    else src="$(PGA_CTRL_CELL_MODELS) $$out/pga_ctrl_cells.v"; fi; \
	    $(PGA_CTRL_IVERILOG) -o $$out/$(1)_$$dut.vvp $$src $(2) > $$out/$(1)_$$dut.log 2>&1 \
	      || { grep -v 'sorry: ifnone' $$out/$(1)_$$dut.log | tail -n 20; \
	           echo "pga_ctrl: iverilog failed ($(1), $$dut)"; exit 1; }; \
	    vvp -n $$out/$(1)_$$dut.vvp >> $$out/$(1)_$$dut.log 2>&1 \
	      || { tail -n 20 $$out/$(1)_$$dut.log; echo "pga_ctrl: vvp failed ($(1), $$dut)"; exit 1; }; \
	  done; \
	  for fig in $(3); do \
	    sum=0; \
	    for dut in rtl cells; do \
	      line=$$(grep -E "^$$fig = [0-9]+$$" $$out/$(1)_$$dut.log) \
	        || { tail -n 20 $$out/$(1)_$$dut.log; echo "pga_ctrl: no $$fig from $(1) on $$dut"; exit 1; }; \
	      v=$${line##* = }; echo "$${dut}_$$fig = $$v"; sum=$$((sum + v)); \
	    done; \
	    echo "$$fig = $$sum"; \
	  done; \
	  grep -h '^FAIL\|^UNKNOWN' $$out/$(1)_rtl.log $$out/$(1)_cells.log | head -n 20 || true
endef

pga-ctrl-tb: $(PGA_CTRL_OUT)/pga_ctrl_cells.v
	$(call pga_ctrl_bench,tb,tb/pga_ctrl_tb.sv,checks idle_clock_edges failures)

pga-ctrl-reset: $(PGA_CTRL_OUT)/pga_ctrl_cells.v
	$(call pga_ctrl_bench,reset,tb/pga_ctrl_reset_tb.sv,samples unknowns)

pga-ctrl-flow:
	bash flow/pga_ctrl/run.sh $(PGA_CTRL_OUT)/flow

# d_cosim (simulation="ivlng") loads Icarus's vvp: the RTL as the benches run it, top pga_ctrl.
# Always build/pga_ctrl/pga_ctrl.vvp (spice/kahsep_rx.spice names it), whatever PGA_CTRL_OUT is.
pga-ctrl-cosim: build/pga_ctrl/pga_ctrl.vvp

build/pga_ctrl/pga_ctrl.vvp: $(PGA_CTRL_RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s pga_ctrl -o $@ $(PGA_CTRL_RTL)

# The deck runs beside the .vvp (sim_args names it from there), with the kit's .spiceinit as the
# chain's decks have it.
pga-ctrl-cosim-run: build/pga_ctrl/pga_ctrl.vvp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pga_ctrl/.spiceinit
	cd build/pga_ctrl && ngspice -b $(CURDIR)/tests/cases/pga_ctrl/cosim.sp
