# AWASH sample-and-hold

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bootstrap_switch hold_switches opamp cmfb bias phase_gate phase_driver
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists rtl sim test tests signoff pending clean

all: netlists rtl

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

# signoff/pending is printed whatever the verdict, then the verdict decides.
signoff: all
	status=0; signoff run signoff/awash.toml || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending

test: all tests signoff
