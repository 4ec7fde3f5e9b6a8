# Calibration logic on sky130hd, for the stock ORFS Makefile
CAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = wacringadc_cal
export DESIGN_NICKNAME = wacringadc_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAL_ROOT)/rtl/wacringadc_cal.sv
export SDC_FILE           = $(CAL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Let abc build the adders. The platform's full-adder map gives ripple chains
# that miss 400 MHz at the slow corner.
export ADDER_MAP_FILE :=

# Timing corners
# The slow library (1.60 V, 100 C) lies beyond the specification's 1.62 V and
# 85 C. The fast one (1.95 V, -40 C) is the fastest view that the PDK gives.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
# A lower density than the platform's 0.60 leaves room for the detailed router,
# which then converges in fewer passes.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.50
export TNS_END_PERCENT  = 100

# Threads
# Two threads, because on a block this small further threads mostly wait and
# only add to the CPU time that the bench is charged.
export NUM_CORES = 2

# Repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
