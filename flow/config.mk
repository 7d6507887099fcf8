# dac_cal through ORFS on IHP SG13G2
export DESIGN_NAME = dac_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(dir $(DESIGN_CONFIG))/../rtl/dac_cal.sv)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))/constraint.sdc)
export SYNTH_HIERARCHICAL = 0

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.75

# Run-time Tcl, written by run_flow.py under its scratch folder
FLOW_TCL_DIR ?= $(error FLOW_TCL_DIR is not set; run flow/run_flow.py)
export MAKE_TRACKS = $(FLOW_TCL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_TCL_DIR)/fastroute.tcl
export POST_CTS_TCL = $(FLOW_TCL_DIR)/post_cts.tcl

# The POST_CTS_TCL sources the SDC again once the tree is built, so that the port delays
# count from the tree's mean arrival. ORFS unsets SDC_FILE by then, so it goes under this name.
export DAC_CAL_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1

# Liberty's fanout limit of 8 holds on the clock net too, so leaves take at most 8 sinks and
# the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers go in after detailed routing, where the Metal1 inside a decap cell would short the
# routes already there, so the fill takes no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
