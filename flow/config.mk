# ============================================================================
# config.mk  Stock ORFS design configuration of vref_sar
# ============================================================================
# PROJECT_ROOT and KIT_LIB come from flow/run.py.

export DESIGN_NAME        = vref_sar
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/vref_sar.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/vref_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ----
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES          = $(SLOW_LIB_FILES)
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan and placement ----
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# ---- clock tree ----
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- reports ----
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
