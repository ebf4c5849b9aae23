# tauheat logic on sky130hd, for the stock ORFS flow (scripts/flow.py runs it)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tauheat_digital
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/tauheat_digital.sv $(ROOT_DIR)/rtl/tauheat_ctrl.sv \
    $(ROOT_DIR)/rtl/tauheat_count.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/tauheat_digital.sdc

# The post-CTS script reads the SDC again, and SDC_FILE is gone by then.
export TAUHEAT_SDC = $(FLOW_DIR)/tauheat_digital.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export SYNTH_ARGS = -noabc

# The set flops' clock-to-output rise is 1.24 ns or more at ss_n40C_1v60 against 0.67 ns for
# dfrtp, which alone breaks the 2.0 ns output budget of blank. A reset flop between two inverters
# is faster.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
    sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.50

# repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# The platform sizes within a footprint only, which leaves the flops as they are.
export MATCH_CELL_FOOTPRINT = 0

# fixed seed and thread count, so that two runs give the same layout
export OR_SEED = 1
export NUM_CORES = 2
