# Cahdel deskew DLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cahdel.toml
BUILD := build

.PHONY: all deps rtl test loop signoff tapmux crossings clean

all: rtl

# TOOLS
$(BUILD)/deps.stamp:
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest cocotb
	touch $@

deps: $(BUILD)/deps.stamp

include rtl/Makefile.inc

# MAIN JOB
# The closed transistor loop at typical, with dll_ctrl co-simulated in Icarus.
loop: deps rtl
	$(SIGNOFF) sim $(CONFIG) loop --corner tt

# TESTS
test: deps rtl
	$(PYTHON) -m pytest -q tests

signoff: deps rtl
	$(SIGNOFF) run $(CONFIG)

tapmux:
	for corner in tt ss ff; do $(SIGNOFF) sim $(CONFIG) tapmux --corner $$corner || exit 1; done

clean:
	rm -rf $(BUILD)
