export DESIGN_NAME     = gincolt_ctrl
export DESIGN_NICKNAME = gincolt_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(filter-out %/gincolt_frac.sv,$(sort $(wildcard $(GINCOLT_ROOT)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GINCOLT_ROOT)/flow/constraint.sdc

# abc maps sky130hd's adders to slow ripple chains
export SYNTH_ARGS = -noabc

# the flow repairs setup and hold at both corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# run time: repair the worst 5% of endpoints after the tree, and none after global
# routing, where the hold margin covers the routed wires
export TNS_END_PERCENT         = 5
export SKIP_LAST_GASP          = 1
export SKIP_INCREMENTAL_REPAIR = 1

# spread out, the cells leave the detailed router few met1 shorts to clear
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.45

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(GINCOLT_ROOT)/flow/report.tcl
