FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = ovedsm_sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(ROOT_DIR)/rtl/ovedsm_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow reads the period from the SDC by pattern and misses a Tcl variable
export ABC_CLOCK_PERIOD_IN_PS = 81380

# slow and fast corners; at 1.6 V the kit's cells are slower cold than hot, and
# 1.95 V is its nearest view to the specification's 1.98 V
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.7

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

# the tree moves the port budgets, so the SDC is read again and repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SINC_SDC = $(SDC_FILE)
