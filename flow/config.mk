export DESIGN_NAME = awash_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(AWASH_ROOT)/rtl/awash_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AWASH_ROOT)/flow/awash_sequencer.sdc

# CORNERS
# Both views lie beyond the 1.14 to 1.26 V supply. The slow one gets a late
# derate in the SDC, and the fast one is faster than any supply condition,
# so its hold slack errs on the safe side.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# SYNTHESIS
# The asynchronous-set flops take about 4.8 ns from clock to Q in the slow
# view, so the registers that reset to 1 are built from reset flops.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
  sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
  sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Every register input has tens of nanoseconds to spare, and the netlist is
# also simulated in the S/H benches, so synthesis maps for area.
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# The outputs drive the phase gates beside the block, and a port buffer
# would take 1.3 ns of the 8 ns that an enable has at the slow corner.
export DONT_BUFFER_PORTS = 1

# CLOCK
# phi_s reaches 15 registers within a few tens of micrometres. A tree
# would add two buffer levels, about 3 ns of the 8 ns budget, so the
# registers take phi_s from the port.
export PRE_CTS_TCL = $(AWASH_ROOT)/flow/no_tree.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.2

# REPORTS
export POST_FINAL_REPORT_TCL = $(AWASH_ROOT)/flow/corner_timing.tcl

export NUM_CORES = 1
