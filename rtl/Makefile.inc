# CONTROLLER CO-SIMULATION AND SWEEP TEST

IVERILOG ?= iverilog
PYTHON ?= python3
CTRL_BUILD_DIR ?= build

CTRL_RTL := rtl/dll_ctrl.sv
CTRL_COSIM_SRC := benches/ctrl_cosim.sv
# ngspice lowers the case of d_cosim's sim_args, so this path must stay lower case
CTRL_COSIM_VVP := $(CTRL_BUILD_DIR)/ctrl_cosim.vvp

.PHONY: ctrl-cosim test-sweep

ctrl-cosim: $(CTRL_COSIM_VVP)

$(CTRL_COSIM_VVP): $(CTRL_COSIM_SRC) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s ctrl_cosim -o $@ $(CTRL_COSIM_SRC) $(CTRL_RTL)

test-sweep:
	SWEEP_BUILD_DIR=$(abspath $(CTRL_BUILD_DIR))/sweep_bench $(PYTHON) -m pytest -q tests/test_sweep.py
