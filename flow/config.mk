# ----------------------------------------------------------------------------
# config.mk  stock flow settings of kelstack_ctrl on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME     = kelstack_ctrl
export DESIGN_NICKNAME = kelstack_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(KELSTACK_ROOT)/rtl/kelstack_ctrl.sv
export SDC_FILE      = $(KELSTACK_ROOT)/flow/kelstack_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The slow Liberty at 1.60 V and 100 C lies below the 1.62 V, 85 C corner and
# the fast one at 1.95 V and -40 C is the nearest to 1.98 V, -40 C.

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan and run
# ----------------------------------------------------------------------------

export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 10 10 60 60
export PLACE_DENSITY = 0.40

export NUM_CORES             = 2
export OR_SEED               = 1
export POST_FINAL_REPORT_TCL = $(KELSTACK_ROOT)/flow/corner_slack.tcl
