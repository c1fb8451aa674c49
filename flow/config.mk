PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# HAND-PLACED CELLS
export POST_SYNTH_TCL = $(PROJECT_ROOT)/flow/preserve.tcl
# The output gates drive the ports themselves.
export DONT_BUFFER_PORTS = 1

# FLOORPLAN
export DIE_AREA = 0 0 58 58
export CORE_AREA = 11 11 47 47
export PLACE_DENSITY = 0.60
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl

# ROUTING
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
# Decap cells are left out of the fill, because they break the detailed router's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CLOCK TREE
# The hand-placed gates are the clock tree. TritonCTS skips a net with one sink (CTS-0041),
# so naming such a net as its only root leaves every clock net as placed.
export CTS_ARGS = -clk_nets done_clock
