# AWASH sample-and-hold

SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
ifndef FLOW_HOME
$(error FLOW_HOME must name OpenROAD-flow-scripts' flow folder)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := bootstrap_switch hold_switches opamp cmfb bias phase_gate phase_driver
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CORNER ?= tt

.PHONY: all netlists rtl model model_defaults layout plots sim test tests signoff pending clean \
  path_offset_200 hold_thd_mismatch crossings feedback_range gds netlist_check schematic_plots \
  datasheet_plots flow

all: netlists rtl model layout

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

# Every leaf's netlist against the one its schematic gave at REFERENCE, device
# by device, for a redrawn schematic that must keep every net, model and
# parameter (make netlist_check REFERENCE=eac4096).
REFERENCE ?= HEAD

netlist_check: netlists
	rm -rf build/reference
	@mkdir -p build/reference/xschem $(HOME)/.xschem
	for leaf in $(LEAVES); do \
	  git show $(REFERENCE):xschem/$$leaf.sch >build/reference/xschem/$$leaf.sch || exit 1; \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/reference \
	    --tcl 'set undo_type memory; set top_is_subckt 1' build/reference/xschem/$$leaf.sch || exit 1; \
	  test -s build/reference/$$leaf.spice || exit 1; \
	done
	status=0; for leaf in $(LEAVES); do \
	  tclsh scripts/compare_netlists.tcl build/reference/$$leaf.spice build/xschem/$$leaf.spice || status=1; \
	done; exit $$status

clean:
	rm -rf build

# RTL
rtl: build/rtl/awash_sequencer.vvp build/rtl/awash_sequencer.spice

build/rtl/awash_sequencer.vvp: rtl/awash_sequencer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# MODEL
# The real-number model with its tt defaults and the sequencer, under the
# record testbench. The model bench compiles its own image with the parameters
# that it fits at the run's corner.
MODEL_SOURCES := model/awash_sh_model.sv model/awash_sh_model_tb.sv model/awash_clocks.sv rtl/awash_sequencer.sv

model: build/model/awash_sh_model_tb.vvp

# The model bench at tt, whose fit becomes the model's defaults. signoff sim
# exits non-zero while the old defaults miss the transistors, so only the fit
# file is required here.
MODEL_FIT := build/runs/model_defaults/spec/model/tt/fit.svh

model_defaults: all
	@mkdir -p build/runs
	rm -rf build/runs/model_defaults
	-signoff sim signoff/awash.toml model --corner tt --out build/runs/model_defaults \
	  | tee build/runs/model_defaults.log
	test -s $(MODEL_FIT)
	tclsh scripts/model_defaults.tcl $(MODEL_FIT) model/awash_sh_model.sv

build/model/awash_sh_model_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

# The benches simulate the flow's synthesised netlist, from its synthesis
# step alone, as a subcircuit of kit cells.
SYNTH_WORK := $(CURDIR)/build/sequencer_synth
SYNTH_NETLIST := $(SYNTH_WORK)/results/sky130hd/awash_sequencer/base/1_2_yosys.v

$(SYNTH_NETLIST): rtl/awash_sequencer.sv flow/config.mk flow/awash_sequencer.sdc
	@mkdir -p build
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(SYNTH_WORK) AWASH_ROOT=$(CURDIR) $@ >build/sequencer_synth.log 2>&1 \
	  || { tail -20 build/sequencer_synth.log; exit 1; }

build/rtl/awash_sequencer.spice: $(SYNTH_NETLIST) scripts/sequencer_spice.tcl
	@mkdir -p build/rtl
	yosys -q -l build/rtl/awash_sequencer_spice.log -p 'tcl scripts/sequencer_spice.tcl $< $@'
	@test -s $@

# SEQUENCER FLOW
# The same run as the bench sequencer_flow, in build/flow
flow:
	tclsh flow/sequencer_flow.tcl build/flow

# SIGN-OFF
sim: all
	signoff sim signoff/awash.toml hold_thd --corner $(CORNER)

tests:
	tclsh tests/test_measure.tcl
	tclsh tests/test_flow.tcl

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

# RUNS OUTSIDE CI
# The path offset over 200 mismatch samples at ss_cold, for its yield
path_offset_200: all
	@mkdir -p build/runs
	signoff sim signoff/awash.toml path_offset --corner ss_cold --samples 200 \
	  --out build/runs/path_offset_200 | tee build/runs/path_offset_200.log

# The main bench over mismatch samples at ss_cold, with THD, spur, sample error
# and held CM per sample, on seeds that CI's rows do not use
HOLD_SAMPLES ?= 10
HOLD_SEED ?= 12

hold_thd_mismatch: all
	@mkdir -p build/runs
	signoff sim signoff/awash.toml hold_thd --corner ss_cold --at skew_ns=0 \
	  --samples $(HOLD_SAMPLES) --seed $(HOLD_SEED) --out build/runs/hold_thd_mismatch \
	  | tee build/runs/hold_thd_mismatch.log

# Every block bench and the hold loop at the crossings of the supply,
# temperature, process and passives ranges. A run that fails is kept in its
# log with its exit code, so the rest still run (make -j8 crossings).
CROSSING_CORNERS := ss_cold ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives \
  sf_hot_high_supply fs_cold_low_supply
CROSSING_BENCHES := opamp_loop opamp_open_loop cmfb_gain bootstrap_switch_tran \
  bootstrap_switch_leak amp_hold amp_bias phase_tran phase_testmode \
  hold_switches_tran phase_driver_interlock
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),\
  $(foreach corner,$(CROSSING_CORNERS),build/runs/crossings/$(bench).$(corner).log))

crossings: $(CROSSING_LOGS)
	cat $(CROSSING_LOGS) > build/runs/crossings.log

build/runs/crossings/%.log: | all
	@mkdir -p build/runs/crossings
	signoff sim benches/crossings/crossings.toml $(basename $*) \
	  --corner $(subst .,,$(suffix $*)) --out build/runs/crossings/$* >$@ 2>&1; \
	  echo "exit $$?" >>$@

# The hold loop closed by capacitive feedback of factor 0.3 and 1, the range of
# a later pipelined ADC stage, on each path at CI's corners. Logs are named
# CORNER-BETA-PATH and kept as in crossings (make -j2 feedback_range).
FEEDBACK_CORNERS := tt ss_cold ff_hot
FEEDBACK_BETAS := 0.3 1
FEEDBACK_LOGS := $(foreach corner,$(FEEDBACK_CORNERS),$(foreach beta,$(FEEDBACK_BETAS),\
  $(foreach path,0 1,build/runs/feedback_range/$(corner)-$(beta)-$(path).log)))

feedback_range: $(FEEDBACK_LOGS)
	cat $(FEEDBACK_LOGS) > build/runs/feedback_range.log

build/runs/feedback_range/%.log: | all
	@mkdir -p build/runs/feedback_range
	signoff sim benches/beta/beta.toml opamp_beta_loop --corner $(word 1,$(subst -, ,$*)) \
	  --at beta=$(word 2,$(subst -, ,$*)) --at hold_path=$(word 3,$(subst -, ,$*)) \
	  --out build/runs/feedback_range/$* >$@ 2>&1; echo "exit $$?" >>$@

# DATASHEET PLOTS
# The runs behind the datasheet's plots, at tt without mismatch. hold_thd runs
# beside opamp_loop and then testmode_offset, so two simulations at most share
# the cores, whatever -j make is given. signoff sim exits non-zero on a missed
# row, and hold_thd misses the open cm_settle row, so each exit code is only
# kept in its run's log. A run that did not finish leaves a missing or broken
# record, on which the plot fails. The plots in doc/ are written by this
# target and committed.
PLOTS := build/plots
DATASHEET_PLOTS := spectrum_tt hold_loop_bode testmode_waveform
PLOT_SIM := signoff sim signoff/awash.toml --corner tt --samples 0 -j 1

datasheet_plots: all
	rm -rf $(PLOTS)
	@mkdir -p $(PLOTS)
	($(PLOT_SIM) hold_thd --at skew_ns=0 --out $(PLOTS)/hold_thd >$(PLOTS)/hold_thd.log 2>&1; \
	  echo "exit $$?" >>$(PLOTS)/hold_thd.log) & \
	$(PLOT_SIM) opamp_loop --at hold_path=0 --at vdiff=0 --out $(PLOTS)/opamp_loop >$(PLOTS)/opamp_loop.log 2>&1; \
	echo "exit $$?" >>$(PLOTS)/opamp_loop.log; \
	$(PLOT_SIM) testmode_offset --out $(PLOTS)/testmode_offset >$(PLOTS)/testmode_offset.log 2>&1; \
	echo "exit $$?" >>$(PLOTS)/testmode_offset.log; \
	wait
	cat $(PLOTS)/hold_thd.log $(PLOTS)/opamp_loop.log $(PLOTS)/testmode_offset.log
	tclsh scripts/datasheet_plots.tcl spectrum $(PLOTS)/hold_thd/spec/hold_thd/tt_skew_ns_0.0 $(PLOTS)/spectrum_tt.svg
	tclsh scripts/datasheet_plots.tcl bode $(PLOTS)/opamp_loop/spec/opamp_loop/tt_hold_path_0.0_vdiff_0.0 \
	  $(PLOTS)/hold_loop_bode.svg
	tclsh scripts/datasheet_plots.tcl waveform $(PLOTS)/testmode_offset/spec/testmode_offset/tt \
	  $(PLOTS)/testmode_waveform.svg
	for plot in $(DATASHEET_PLOTS); do \
	  magick -font DejaVu-Sans $(PLOTS)/$$plot.svg -strip -define png:exclude-chunks=date,time \
	    +dither -colors 16 PNG8:doc/$$plot.png || exit 1; \
	done

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE := opamp cmfb

layout: gds $(CORE:%=build/layout/%.spice)

gds: $(CORE:%=build/layout/%.gds)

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
plots: layout schematic_plots
	klayout -zz -r layout/plot.py

# The schematic pictures in doc/ are written by these rules and committed.
SCHEMATIC_PLOTS := opamp cmfb

schematic_plots: $(SCHEMATIC_PLOTS:%=doc/%_schematic.png)

doc/%_schematic.png: xschem/%.sch scripts/schematic_picture.tcl
	@mkdir -p build/pictures $(HOME)/.xschem
	rm -f build/pictures/$*.svg
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set dark_colorscheme 0; set picture_svg $(CURDIR)/build/pictures/$*.svg' \
	  --script scripts/schematic_picture.tcl $<
	@test -s build/pictures/$*.svg
	magick -font DejaVu-Sans build/pictures/$*.svg -strip -define png:exclude-chunks=date,time \
	  -colors 16 PNG8:$@
