# ----------------------------------------------------------------------
# config.mk  Stock OpenROAD flow settings for twr_wake
# ----------------------------------------------------------------------
FLOW_CONFIG_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR     := $(realpath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME      = twr_wake
export DESIGN_NICKNAME  = twr_wake
export PLATFORM         = ihp-sg13g2

export VERILOG_FILES    = $(PROJECT_DIR)/rtl/twr_wake.sv
export SDC_FILE         = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
# The flow repairs one corner unless it is given both.
export CORNERS          = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- clock gate
# The NAND2 on CLK is the macro's static clock gate. A port buffer on CLK
# would switch at 200 MHz in sleep, and resizing or pin swapping would
# change the gate that the RTL chose, so ports are left unbuffered and the
# gate and the CLK net are marked dont_touch.
export DONT_BUFFER_PORTS = 1
export POST_SYNTH_TCL    = $(FLOW_CONFIG_DIR)/clock_gate.tcl

# ---------------------------------------------------------------- floorplan
# At 20 % the core was 35 um wide, too narrow for the platform's TopMetal
# stripes (PDN-0185), so the few cells are spread over a larger core.
export CORE_UTILIZATION = 5
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL    = $(FLOW_CONFIG_DIR)/fastroute.tcl

# No decap cells: their leakage would add to the sleep current, and the
# SPICE netlist of the block leaves physical-only cells out.
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 also binds the tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
