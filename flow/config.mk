export DESIGN_NAME     = byte_phy
export DESIGN_NICKNAME = byte_phy
export PLATFORM        = sky130hd

export VERILOG_FILES = $(wildcard $(PROJECT_ROOT)/rtl/*.sv)
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The kit's full-adder cells take about 1 ns a stage at the slow corner, which put the PRBS checkers'
# bit count and error counter 3 ns over the clk100 period. Without the adder map ABC builds them from gates.
export ADDER_MAP_FILE =

# CORNERS
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# In the runs of the design review (D6), 45 % and 0.60 began detailed routing with about 10 % more
# violations than 35 % and 0.45 and took a quarter longer.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.45

# REPAIR
export HOLD_SLACK_MARGIN = 0.05

# DETAILED ROUTING
# The first routing reads the access points that global routing's pin access wrote to the database
# instead of running pin access again, which took about 300 CPU s and gave the same passes.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# Antenna repair after routing runs in the hook, because the stock loop would route the new diodes
# without pin access too and detailed routing aborts on them.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL        = $(PROJECT_ROOT)/flow/antenna_reroute.tcl

# Per-corner worst slack next to the stock final report, which gives only the worst of both corners
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
