FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME = tr_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/tr_cal.sv
export SDC_FILE = $(FLOW_DIR)/tr_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC takes its period from the environment, so Yosys is given the same number.
export CAL_CLOCK_PERIOD_NS ?= 1000
export ABC_CLOCK_PERIOD_IN_PS = $(shell awk "BEGIN { print $(CAL_CLOCK_PERIOD_NS) * 1000 }")

# TIMING CORNERS
# The flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after detailed routing leave violations, so only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
