export DESIGN_NAME = dll_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/dll_ctrl.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The slang frontend inlines every module unless it is asked to keep the hierarchy, and
# decision_select must reach Yosys as a module of its own for its keep_hierarchy to hold.
# Flattened, it lets ABC and the flops' enable extraction merge ref_late back into the
# next-value logic.
export SYNTH_SLANG_ARGS = --best-effort-hierarchy

# The code arithmetic stays with ABC rather than the kit's full-adder cells, and ABC aims at
# 1 ns. With the kit's defaults placement put a repair buffer between a coarse flop and its pin,
# 0.18 ns more from clk.
export ADDER_MAP_FILE :=
export ABC_CLOCK_PERIOD_IN_PS = 1000

# CORNERS
KIT_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# A 4 um core margin keeps the met3 pins clear of the grid's via stacks at the die edge, where
# the router otherwise spent most of its time on two spacing faults. The denser core shortens
# the clock tree and the decision's wires.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.65

# Only the inputs get port buffers. ref_late needs its own to drive its buffer tree, while the
# codes and line_on leave straight from their flops, 0.2 ns sooner than through a buffer.
export BUFFER_PORTS_ARGS = -inputs

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export OR_SEED = 7
