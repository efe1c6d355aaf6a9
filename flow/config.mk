# culvo_phy through the stock flow on sky130hd, two corners
CULVO_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = culvo_phy
export DESIGN_NICKNAME = culvo_phy
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(CULVO_ROOT)/rtl/*.sv))
export SDC_FILE = $(CULVO_ROOT)/flow/culvo_phy.sdc

# slow and fast corners
# Both lie outside the slice's own supply range (1.71 to 1.89 V): 1.60 V at 100 C is the kit's
# slowest hot view and 1.95 V at -40 C its fastest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# repair
# The worst clk_word paths are several periods long at the slow corner and no repair reaches
# them. A first run spent 405 s of CTS's 442 s on setup repair, which took the worst slack from
# -28.0 to -21.1 ns with 3152 of 3156 endpoints still failing. The flow therefore places without
# timing, repairs hold alone after the tree and skips the repair after global routing, with
# 0.1 ns of hold margin to cover the routed parasitics.
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CULVO_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export HOLD_SLACK_MARGIN = 0.1

# worst slack of each corner, read by the flow bench
export POST_FINAL_REPORT_TCL = $(CULVO_ROOT)/flow/corner_report.tcl
