# ============================================================================
# config.mk    ORFS configuration of the controller on sky130hd
# ============================================================================

export DESIGN_NAME = controller
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(BIDREL_ROOT)/rtl/controller.sv
export SDC_FILE           = $(BIDREL_ROOT)/flow/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The converter runs at 1.62 to 1.98 V over -40 to 85 C. ss at 1.60 V bounds
# the slow end, and at that supply the -40 C library is slower than the 100 C
# one here; ff at 1.95 V and -40 C is the fastest library of the kit, and the
# 5 % early derate of the timing bench covers the 30 mV up to 1.98 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan, repair and seed
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export OR_SEED           = 1729

# The flow's own estimate puts the removal checks of the synchronized reset
# about 0.1 ns above what the flow bench extracts with its derates, so hold
# is repaired to a wider margin than usual.
export HOLD_SLACK_MARGIN = 0.30
