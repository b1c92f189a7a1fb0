# begam_sinc3 through the stock ORFS flow on ihp-sg13g2

export BEGAM_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export BEGAM_ROOT := $(abspath $(BEGAM_FLOW_DIR)/..)

export DESIGN_NAME = begam_sinc3
export DESIGN_NICKNAME = begam_sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BEGAM_ROOT)/rtl/begam_sinc3.sv
export SDC_FILE = $(BEGAM_FLOW_DIR)/constraint.sdc

# Yosys's own reader keeps 'signed' on dout in the netlist, which OpenSTA's
# Verilog reader rejects (STA-0171), so the RTL is read by slang.
export SYNTH_HDL_FRONTEND = slang

# floorplan
# Die and core edges sit on the 3.36 um grid that sites and tracks share, and
# the core stays above 100 um, which the power ring needs.
export DIE_AREA = 0 0 235.2 235.2
export CORE_AREA = 20.16 20.16 215.04 215.04
export PLACE_DENSITY = 0.60

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# The Liberty caps fanout at 8, clock nets included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(BEGAM_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BEGAM_FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 1
