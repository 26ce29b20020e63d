# alaquad_ctrl through the stock OpenROAD flow, sky130hd. Read by the flow's Makefile as its
# DESIGN_CONFIG; flow/run.tcl starts it with WORK_HOME=build/flow.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = alaquad_ctrl
export DESIGN_NICKNAME = alaquad_ctrl
export PLATFORM        = sky130hd

# Every module in rtl/ as it stands, the d_cosim wrapper aside; read by the slang front end
# built into Yosys. pump_table.svh is found through the include path.
export SYNTH_HDL_FRONTEND  = slang
export VERILOG_FILES       = $(sort $(filter-out %_cosim.sv,$(wildcard $(ROOT_DIR)/rtl/*.sv)))
export VERILOG_INCLUDE_DIRS = $(ROOT_DIR)/rtl
export SDC_FILE            = $(FLOW_DIR)/alaquad_ctrl.sdc

# Repair at both Liberty corners the sign-off tool knows for sky130hd: slow 1.60 V 100 C and
# fast 1.95 V -40 C (the flow repairs only one corner otherwise). Typical stays for synthesis.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 1,300 cells and 450 taps: a small die, loosely filled, so that routing and antenna repair
# have room.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Repair past zero, so that the slack with extracted parasitics keeps a margin over the flow's
# estimates: 0.1 ns for hold (the fast corner's), 0.05 ns for setup (FB's 10-bit count at 6 ns
# at the slow corner).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Antenna repair after detailed routing (the flow's default, said here).
export MAX_REPAIR_ANTENNAS_ITER_DRT = 5

# One seed: the runs repeat.
export OR_SEED = 1
