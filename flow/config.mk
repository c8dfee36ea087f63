BRASENSE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export DESIGN_NAME     = brasense_logic
export DESIGN_NICKNAME = brasense_logic
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BRASENSE_ROOT)/rtl/brasense_logic.sv \
                       $(BRASENSE_ROOT)/rtl/brasense_ctrl.sv \
                       $(BRASENSE_ROOT)/rtl/brasense_select_latch.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(BRASENSE_ROOT)/flow/brasense_logic.sdc
export BRASENSE_SDC  = $(SDC_FILE)

# The paths into the select latch have the 5 ns high phase, which ABC takes as its target.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# CORNERS
# The column's slow corner is 1.62 V at 85 C and its fast corner is 1.98 V at 0 C.
# The views below are the nearest in the kit.
SKY130HD_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BRASENSE_ROOT)/flow/post_cts.tcl
export POST_GLOBAL_ROUTE_TCL  = $(BRASENSE_ROOT)/flow/post_global_route.tcl
export POST_FINAL_REPORT_TCL  = $(BRASENSE_ROOT)/flow/final_corners.tcl
