export DESIGN_NAME     = agolf_ctrl
export DESIGN_NICKNAME = agolf_ctrl
export PLATFORM        = ihp-sg13g2

# AGOLF_CHANNELS comes from run.sh: 1 for one filter, 2 for the I/Q pair.
$(if $(filter 1 2,$(AGOLF_CHANNELS)),,$(error AGOLF_CHANNELS must be 1 or 2))
export AGOLF_CHANNELS

export VERILOG_FILES      = $(AGOLF_ROOT)/rtl/agolf_ctrl.sv
export VERILOG_TOP_PARAMS = CHANNELS $(AGOLF_CHANNELS)
export SDC_FILE           = $(AGOLF_ROOT)/flow/agolf_ctrl.sdc
export AGOLF_SDC          = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# The SDC's periods are a tester frame, far from any speed limit of the logic.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(AGOLF_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(AGOLF_ROOT)/flow/fastroute.tcl

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too. Timing is repaired after
# the tree, once the SDC has been read again (post_cts.tcl).
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AGOLF_ROOT)/flow/post_cts.tcl

# FINISH
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
