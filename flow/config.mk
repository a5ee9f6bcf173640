export DESIGN_NAME = annlock_logic
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES AND CONSTRAINTS
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/annlock_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
# Adders are left to abc. Without -noabc, or with the platform's adder map,
# they come out as ripple chains of slow full adders on the filter path.
export SYNTH_ARGS     = -noabc
export ADDER_MAP_FILE :=

# The SDC sets its periods from variables, which the flow cannot read for abc.
export ABC_CLOCK_PERIOD_IN_PS = 7000

# Four PMOS in series make these gates the slowest of their kind at the slow
# corner, and abc placed them on the filter path.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* \
  sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* \
  sky130_fd_sc_hd__nor4bb_*

# abc maps against the slow library, where the filter path binds. The platform
# sets LIB_FILES after this file is read, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
# At 0.55 the detailed router left one short li1 piece (NS Metal) at a cell pin.
export PLACE_DENSITY    = 0.50

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN  = 0.15
export TNS_END_PERCENT    = 100
