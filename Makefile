# Kahsep receive front end: build and checks.
#
#   make netlist   xschem netlists of the four leaf cells into build/xschem/
#   make layout    the mixer core's layout: Magic draws layout/mixer_core.tcl, then EXTBlock is
#                  added over its rppd, into build/layout/mixer_core.gds
#   make layout-png  the layout's picture for the datasheet, docs/mixer_core_layout.png
#   make test      the measurement code's tcltest suite
#   make signoff   the whole sign-off runs, signoff/kahsep.toml and signoff/mixer_core.toml
#                  (minutes; each ends SIGNOFF PASS, OPEN or FAIL)
#   make datasheet docs/datasheet.md from the sign-off's output in build/signoff (tools/datasheet.tcl)
#   make check     netlists, layout, tests and sign-off, as CI runs them, then the datasheet of
#                  that run into build/datasheet.md (the committed docs/datasheet.md is left alone)

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# A Python with KLayout's module (the machine's $PYTHON_EXE; .ci/run checks it).
PYTHON_EXE ?= python3
HOME ?= /tmp

CELLS := ref_cgm lna_cs1 lna_cs2 mixer_core

# The receive chain's blocks bring their own rules (mk/*.mk): the IF PGA's leaf (CELLS +=,
# PORTS_if_pga), the gain logic's simulation and flow, the chain's top.
include $(wildcard mk/*.mk)

NETLISTS := $(CELLS:%=build/xschem/%.spice)

# Port order of each leaf, as the architecture's table of blocks and ports gives it.
PORTS_ref_cgm    := en ib_lna1 ib_lna2 ib_gm ib_quad vdd vss
PORTS_lna_cs1    := rf_in lg_a lg_b ls d1 ib en vdd vss
PORTS_lna_cs2    := d1 d2 ib en vdd vss
PORTS_mixer_core := gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss

.PHONY: all netlist layout layout-png test signoff datasheet records check clean
.DEFAULT_GOAL := all
all: netlist

netlist: $(NETLISTS)

# xschem exits 0 even when a symbol is missing, so the netlist is checked: no missing symbol,
# and the subcircuit's ports in the order above.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s $@ || { echo "netlist: xschem wrote no $@"; cat build/xschem/$*.log; exit 1; }
	@if grep -n 'IS MISSING' $@; then echo "netlist: $@ has missing symbols"; rm -f $@; exit 1; fi
	@got="$$(grep -m1 -i '^\.subckt' $@ | cut -d' ' -f2-)"; want="$* $(PORTS_$*)"; \
	  if [ "$$got" != "$$want" ]; then echo "netlist: $@ ports are '$$got', expected '$$want'"; rm -f $@; exit 1; fi

# The mixer core's layout, drawn from nothing each time (a .mag left from an earlier run would
# be loaded under the new drawing). Magic exits 0 when its script fails, so its log is read
# (tools/extblock.py --log) and its GDS must be there. Magic's writer leaves EXTBlock
# (111/0) off the rppd: tools/extblock.py adds it and checks that the GDS holds at least as many
# rppd as the schematic (instances of rppd, times their m). The sign-off takes
# build/layout/mixer_core.gds, not the .mag.
# CORE_TCL names another drawing script, run the same way (from the project's root, writing
# build/layout/mixer_core_magic.gds).
CORE_TCL ?= layout/mixer_core.tcl
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: $(CORE_TCL) $(filter-out $(CORE_TCL),$(wildcard layout/*.tcl)) \
		tools/extblock.py build/xschem/mixer_core.spice
	@rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $(CORE_TCL) < /dev/null \
	    > build/layout/mixer_core_magic.log 2>&1 || { tail -n 30 build/layout/mixer_core_magic.log; exit 1; }
	@test -s build/layout/mixer_core_magic.gds || { tail -n 30 build/layout/mixer_core_magic.log; \
	    echo "layout: Magic wrote no build/layout/mixer_core_magic.gds"; exit 1; }
	@n="$$(awk 'tolower($$1) ~ /^x/ { r = 0; m = 1; for (i = 2; i <= NF; i++) { if ($$i == "rppd") r = 1; \
	    if ($$i ~ /^m=/) m = substr($$i, 3) } if (r) n += m } END { print n + 0 }' build/xschem/mixer_core.spice)"; \
	  echo "$(PYTHON_EXE) tools/extblock.py build/layout/mixer_core_magic.gds $@ --top mixer_core --rppd $$n"; \
	  $(PYTHON_EXE) tools/extblock.py build/layout/mixer_core_magic.gds $@ --top mixer_core --rppd "$$n" \
	    --log build/layout/mixer_core_magic.log

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py build/layout/mixer_core.gds docs/mixer_core_layout.png --top mixer_core

test:
	tclsh tests/all.tcl

# Both configurations run, and either failing fails the target.
signoff: netlist layout
	@rc=0; \
	  signoff run signoff/kahsep.toml || rc=1; \
	  signoff run signoff/mixer_core.toml || rc=1; \
	  exit $$rc

# The datasheet from a sign-off run's output (tools/datasheet.tcl says what it reads and what
# fails it). DATASHEET_VALUES and DATASHEET_CORE are the two configurations' output folders, as
# `make signoff` (or a clean clone's CI run) leaves them; DATASHEET_RUN the words that name the
# run: its date and commit, no machine path (the generator names the folders from the project's
# root, and fails on an absolute path in the datasheet).
DATASHEET_VALUES ?= build/signoff/kahsep
DATASHEET_CORE ?= build/signoff/mixer_core
DATASHEET_OUT ?= docs/datasheet.md
DATASHEET_RUN ?= the sign-off run of $(shell date -u -r $(DATASHEET_VALUES)/report.json +%F 2>/dev/null || echo 'no date'), on the tree at commit $(shell git describe --always --dirty --abbrev=7 2>/dev/null || echo 'unknown')
# The curves linked from the datasheet, as --curve PATH=CAPTION options; each file must exist.
DATASHEET_CURVES := --curve "docs/gain_supply_temp.png=Conversion gain against temperature at vdd 0.9, 1.2 and 1.3 V at each corner's process and passives: the model (lines, small-signal, from block parameters at each point) and the transistors (points, the frontend bench at -40 dBm, extracted mixer core); make records, whose runs docs/records.md names" \
    --curve "docs/compression.png=Conversion gain against available RF power: the model (lines) at tt, slow and fast and the transistors (points, the compression bench at tt and slow, extracted mixer core); make records, whose runs docs/records.md names" \
    --curve "docs/gain_rf.png=Conversion gain against RF frequency with the IF held at 300 MHz: the model (lines, from the blocks' .ac sweeps, equation (6) of model/records.tcl) and the transistors at 3.5 GHz (points); make records, whose runs docs/records.md names" \
    --curve "docs/mixer_core_layout.png=The drawn mixer core (layout/mixer_core.tcl): its layout, from build/layout/mixer_core.gds by make layout-png"

datasheet:
	tclsh tools/datasheet.tcl --values $(DATASHEET_VALUES) --core $(DATASHEET_CORE) \
	    --run "$(DATASHEET_RUN)" --out $(DATASHEET_OUT) $(DATASHEET_CURVES)

# CI: the datasheet of the run just made goes to build/, beside it.
check: netlist layout test signoff
	$(MAKE) datasheet DATASHEET_OUT=build/datasheet.md

clean:
	rm -rf build

# Records from the behavioural model, outside CI (model/records.tcl): each corner's law of supply
# and temperature, as the model bench fitted it in a whole sign-off run's output, RECORD_SIGNOFF
# (build/signoff/kahsep: run make signoff first), drawn with the transistors' points of that run
# (its frontend and compression benches, and the model bench's own whole-circuit runs). Writes
# docs/records.md, docs/records/*.dat and docs/gain_supply_temp.png, compression.png,
# gain_rf.png. RECORD_RUN names the runs in the record.
RECORD_SIGNOFF ?= build/signoff/kahsep
RECORD_RUN ?= the sign-off run in $(RECORD_SIGNOFF) of $(shell date -u -r $(RECORD_SIGNOFF)/report.json +%F 2>/dev/null || echo 'no date'), records drawn on $(shell date -u +%F) on the tree at commit $(shell git describe --always --dirty --abbrev=7 2>/dev/null || echo 'unknown')
.PHONY: records
records:
	tclsh model/records.tcl --signoff $(RECORD_SIGNOFF) --out docs --run "$(RECORD_RUN)"

# Recorded runs outside CI (results in docs/review.md):
# design review R7, the compression bench with its pre-roll doubled, at tt and slow.
.PHONY: r7
r7: netlist
	signoff sim signoff/kahsep.toml compression --corner tt --samples 0 --at pre=80n
	signoff sim signoff/kahsep.toml compression --corner slow --samples 0 --at pre=80n

# Each block's shortest bench at the crossings of the specification's ranges (slow transistors
# with fast passives and the reverse, fast and hot at low supply), outside CI; the record is
# docs/crossings.md (tools/crossings.tcl writes it, failures too). About 11 minutes on 8 cores (180 runs, 2026-12-24).
.PHONY: crossings
crossings: netlist
	tclsh tools/crossings.tcl
