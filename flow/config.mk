# Keastep sequencer flow

export DESIGN_NAME = keastep_seq
export DESIGN_NICKNAME = keastep_seq
export PLATFORM = sky130hd

export KEASTEP_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(KEASTEP_ROOT)/rtl/keastep_seq.sv
export VERILOG_TOP_PARAMS = BIAS_CYCLES 8
export SDC_FILE = $(KEASTEP_ROOT)/flow/keastep_seq.sdc

# The SDC is sourced again after the clock tree, when SDC_FILE is no longer set
export KEASTEP_SDC = $(SDC_FILE)

# ORFS reads the first -period of the SDC as picoseconds, so give ABC the clock itself
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Time the slow and fast ends of dvdd (1.71 to 1.89 V, 0 to 100 C)
# Both lie beyond the range in voltage (ss at 1.60 V, ff at 1.95 V) and are
# taken at -40 C. Near 1.6 V the cells are slower cold than hot (420 of 428
# cells), and in ff the flops' clock-to-Q is faster cold, so the cold
# libraries bound the hot end too.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair timing after the tree with the port budgets of the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KEASTEP_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 42
export NUM_CORES = 2

# Write each corner's worst paths beside the flow's own reports
export POST_FINAL_REPORT_TCL = $(KEASTEP_ROOT)/flow/final_report.tcl
