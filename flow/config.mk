# RSD coder on sky130hd, for the stock ORFS Makefile in $(FLOW_HOME)

FLEXCODE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rsd_coder
export PLATFORM = sky130hd
export WORK_HOME = $(FLEXCODE_ROOT)/build/flow

export VERILOG_FILES = $(FLEXCODE_ROOT)/rtl/rsd_coder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLEXCODE_ROOT)/flow/constraint.sdc

# SDC_FILE is erased before the CTS step, so its hook reads the constraints from here
export CODER_SDC = $(FLEXCODE_ROOT)/flow/constraint.sdc

# Set flops are slow to clock out at the slow corner (dfstp_1 into 14 fF takes 1.37 ns there against
# 0.36 ns at the fast corner, dfrtp_1 0.83 against 0.27), which leaves no room between the hold and
# setup bounds on a select. Without them synthesis maps a set flop to a reset flop between inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 \
  sky130_fd_sc_hd__dfbbn_2

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan, about a third full. On a 55 um die the selects had 4 ps less hold slack at the fast
# corner, and the flow's own two-corner report showed a hold miss of 0.2 ps.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.55

# A select needs about 0.4 ns more delay at the fast corner than its clock and flop give, and has 1.5
# to 1.6 ns to spare at the slow corner. The stock hold repair inserts a hold buffer only where the
# setup slack exceeds that buffer's slow delay (1.2 ns for dlygate4sd3_1). Behind the default port
# buffer (clkdlybuf4s15_1) a select had 0.95 ns, so the delay goes in as the output port buffer
# instead, and flow/post_cts.tcl adds the last 20 to 25 ps. The inputs are left unbuffered, since the
# macro drives them from kit buffers.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__dlygate4sd3_1

# timing repair after the tree, in flow/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLEXCODE_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.0
export HOLD_SLACK_MARGIN = 0.03

# The repair after global routing works from a wire estimate that disagrees with the extracted SPEF
# on the selects, by up to 0.22 ns less setup slack at the slow corner and up to 55 ps more hold
# slack at the fast one. It saw setup misses there that the SPEF does not have and swapped the port buffers for
# faster ones, which undid the hold fix. The last repair is therefore the one after the tree, and
# benches/flow.py times the routed result on its SPEF.
export SKIP_INCREMENTAL_REPAIR = 1
