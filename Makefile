# Kahsep receive front end: build and checks.
#
#   make netlist   xschem netlists of the four leaf cells into build/xschem/
#   make test      the measurement code's tcltest suite
#   make signoff   the whole sign-off run (minutes; ends SIGNOFF PASS, OPEN or FAIL)
#   make check     all three, as CI runs them

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
HOME ?= /tmp

CELLS := ref_cgm lna_cs1 lna_cs2 mixer_core
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# Port order of each leaf, as the architecture's table of blocks and ports gives it.
PORTS_ref_cgm    := en ib_lna1 ib_lna2 ib_gm ib_quad vdd vss
PORTS_lna_cs1    := rf_in lg_a lg_b ls d1 ib en vdd vss
PORTS_lna_cs2    := d1 d2 ib en vdd vss
PORTS_mixer_core := gp gn vb_gm dp dn sp sn tail lo_p lo_n if_p if_n ib_gm ib_quad en vdd vss

.PHONY: all netlist test signoff check clean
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

test:
	tclsh tests/all.tcl

signoff: netlist
	signoff run signoff/kahsep.toml

check: netlist test signoff

clean:
	rm -rf build

# Recorded runs outside CI (results in docs/review.md):
# design review R7, the compression bench with its pre-roll doubled, at tt and slow.
.PHONY: r7
r7: netlist
	signoff sim signoff/kahsep.toml compression --corner tt --samples 0 --at pre=80n
	signoff sim signoff/kahsep.toml compression --corner slow --samples 0 --at pre=80n

# Each block's shortest bench at the crossings of the specification's ranges (slow transistors
# with fast passives and the reverse, fast and hot at low supply), outside CI; the record is
# docs/crossings.md (tools/crossings.tcl writes it, failures too). About 16 minutes on 8 cores.
.PHONY: crossings
crossings: netlist
	tclsh tools/crossings.tcl
