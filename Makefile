# AWASH sample-and-hold

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bootstrap_switch hold_switches opamp cmfb bias phase_gate phase_driver
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists rtl layout plots sim test tests signoff pending clean

all: netlists rtl layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

clean:
	rm -rf build

# RTL
rtl: build/rtl/awash_sequencer.vvp

build/rtl/awash_sequencer.vvp: rtl/awash_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# SIGN-OFF
sim: all
	signoff sim signoff/awash.toml hold_thd --corner $(CORNER)

tests:
	tclsh tests/test_measure.tcl

# Every configuration runs and signoff/pending is printed whatever the
# verdicts, then the verdicts decide.
CONFIGS := signoff/awash.toml signoff/opamp.toml

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=$$?; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: all tests signoff

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := opamp cmfb

layout: $(CORE:%=build/layout/%.gds) $(CORE:%=build/layout/%.spice)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log
	@test -s $@

# The S/H simulates signoff's extraction of each drawn cell (flat, capacitance
# only, schematic net names) with each device's fingers merged into one
# instance, as they are in the schematic.
build/layout/%.spice: build/layout/%.gds build/xschem/%.spice scripts/merge_fingers.tcl
	signoff extract signoff/opamp.toml $*
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

# The layout pictures in doc/ are written by this target and committed.
plots: layout
	klayout -zz -r layout/plot.py
