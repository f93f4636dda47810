export DESIGN_NAME = dll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/dll_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The history count and the code arithmetic stay with ABC rather than the kit's full-adder cells,
# which ABC can't restructure, and ABC aims at 1 ns because it sees ref_late as early as any
# register.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 1000

# CORNERS
KIT_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# A 4 um core margin keeps the met3 pins clear of the grid's via stacks at the die edge, where
# the router otherwise spent most of its time on two spacing faults.
export CORE_UTILIZATION = 35
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export OR_SEED = 7
