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

# adders
# The kit's full-adder cells ripple at about 1 ns a bit at the slow corner, three times the carry
# chain that ABC maps from plain gates (16-bit accumulator 10.7 against 3.3 ns), so synthesis leaves
# adders to ABC.
export ADDER_MAP_FILE =

# floorplan and placement
# Detailed routing spends most of its time on met1 shorts and spacing between close cells, so the
# core starts at 30 % and placement spreads the cells and keeps a site free on each side. Repair
# grows the cells by about a quarter (185,000 to 231,000 um2).
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair
# Placement is timing driven, to keep each ser_d flop near its pin and the FIFO's slots around
# their enables. Setup and hold are repaired after the clock tree and again on the global routes,
# because the repair after CTS alone left 33 endpoints up to 0.50 ns short on the routed parasitics.
export GPL_TIMING_DRIVEN = 1
export SKIP_CTS_REPAIR_TIMING = 0
export SKIP_INCREMENTAL_REPAIR = 0
# ser_d must change between 0.4 ns after ck250_tx at the fast view and 1.9 ns at the slow one. With
# 0.1 ns of hold margin one bit still missed setup by 0.02 ns after CTS, so hold gets 0.05 ns.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.05

# antennas
# Every repair after detailed routing starts another detailed route with its own pin access, so
# at most one is allowed. A second repair on the global routes with a margin on the ratio ended
# in congestion that global routing could not clear, so diodes go in there without margin.
export MAX_REPAIR_ANTENNAS_ITER_DRT = 1

# ports
export PRE_IO_PLACEMENT_TCL = $(CULVO_ROOT)/flow/io_pins.tcl

# Outputs leave straight from their last cell. A port buffer cost 0.26 to 0.47 ns, and ser_d has
# only 1.9 ns after ck250_tx for its own clock tree and flop.
export BUFFER_PORTS_ARGS = -inputs

# worst slack of each corner, read by the flow bench
export POST_FINAL_REPORT_TCL = $(CULVO_ROOT)/flow/corner_report.tcl
