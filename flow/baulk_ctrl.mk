#-------------------------------------------------------------------------------
# baulk_ctrl.mk  ORFS configuration of the self-test controller
#-------------------------------------------------------------------------------
# BAULK_ROOT is the project root, set by flow/bist_flow.py.
export DESIGN_NAME            = baulk_ctrl
export DESIGN_NICKNAME        = baulk_ctrl
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(BAULK_ROOT)/rtl/baulk_ctrl.sv
export SDC_FILE               = $(BAULK_ROOT)/flow/baulk_ctrl.sdc
export BAULK_SDC              = $(SDC_FILE)

# corners
export CORNERS                = slow fast
export ABC_CLOCK_PERIOD_IN_PS = 40000

# floorplan, with room for the hold buffers of the macro pins
export DIE_AREA               = 0 0 160 160
export CORE_AREA              = 20 20 140 140
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(BAULK_ROOT)/flow/baulk_tracks.tcl

# clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# The SDC is read again once the tree is built, so that the port budgets count
# from the mean clock arrival, and timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BAULK_ROOT)/flow/baulk_ctrl_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# routing, fill without decap cells
export FASTROUTE_TCL          = $(BAULK_ROOT)/flow/baulk_fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 1
