# ----------------------------------------------------------------------------
# config.mk    stock OpenROAD flow settings for the logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT  := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME     = injclock_logic
export DESIGN_NICKNAME = injclock_logic
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(PROJECT)/rtl/injclock_sync.sv \
                         $(PROJECT)/rtl/injclock_regs.sv \
                         $(PROJECT)/rtl/injclock_seq.sv \
                         $(PROJECT)/rtl/injclock_logic.sv
export SDC_FILE        = $(FLOW_DIR)/constraint.sdc
export LOGIC_SDC       = $(FLOW_DIR)/constraint.sdc

# The period is given in ps here, because the flow's own guess reads the SDC's
# number as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Padding leaves the router room at the pins. Without it the first routing
# pass left 690 violations, and two shorts on met1 inside one a221oi_1
# took the router's stubborn pass over six minutes of CPU to clear.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Timing repair
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
