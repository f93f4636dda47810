# Cahdel deskew DLL

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/cahdel.toml
BUILD := build

.PHONY: all deps rtl layout test logic flow loop loop-corners loop-corners-spine signoff spine tapmux tapmux-walk crossings clean

all: rtl

# TOOLS
$(BUILD)/deps.stamp:
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy==1.17.1 matplotlib==3.11.2 pytest==9.2.0 cocotb==2.1.0
	touch $@

deps: $(BUILD)/deps.stamp

include rtl/Makefile.inc

# CONTROLLER
rtl: ctrl-cosim

# DRAWN FINE LINE
# The GDS that both configurations read; never committed.
layout: $(BUILD)/gds/fine_line.gds

$(BUILD)/gds/fine_line.gds: layout/fine_line.py
	$(PYTHON) layout/fine_line.py

doc/plots/fine_line_layout.png: layout/fine_line.py
	$(PYTHON) layout/fine_line.py --plot $@

# MAIN JOB
# signoff keeps a bench's output in the run's own log until the bench ends, so the loop jobs follow
# those logs and show each simulation as it starts and ends.
LOOP_OUT := $(BUILD)/loop
follow = tail -F -q -n +1 --pid=$$run $(foreach corner,$(1),$(LOOP_OUT)/spec/loop_full/$(corner)/command.log) \
	2>/dev/null | grep --line-buffered -E '^\S+ at \S+: (started|ended)'

# The whole closed loop on transistors at typical, with dll_ctrl co-simulated in Icarus.
loop: deps rtl layout
	rm -rf $(LOOP_OUT)
	$(SIGNOFF) sim $(CONFIG) loop_full --corner tt --out $(LOOP_OUT) & run=$$!; \
	$(call follow,tt); wait $$run

# The same at every corner, over an hour of CPU each; its figures go in the design notes.
loop-corners: deps rtl layout
	rm -rf $(LOOP_OUT)
	$(SIGNOFF) sim $(CONFIG) loop_full --corner tt,ss,ff --out $(LOOP_OUT) & run=$$!; \
	$(call follow,tt ss ff); wait $$run

# TESTS
test: deps rtl
	$(PYTHON) -m pytest -q tests

# The controller's self-checking bench around the model, in Icarus
logic: deps
	$(SIGNOFF) sim $(CONFIG) logic

# The controller through the kit's OpenROAD flow, routed and timed at the slow and fast Liberty
flow:
	$(SIGNOFF) sim $(CONFIG) flow

signoff: deps rtl layout
	$(SIGNOFF) run -j 4 $(CONFIG)
	$(SIGNOFF) run -j 4 signoff/fine_line.toml

# The full spine's benches, by hand until its rows are met: the twins deck, ripple, the latency and
# carry runs and the loop's two runs through four segments and two leaves, at every corner. Over
# four hours of CPU, most of it at ff (design notes, Full spine).
spine: deps rtl layout
	$(SIGNOFF) sim $(CONFIG) spine ripple_spine latency_spine loop_spine --corner tt,ss,ff -j 3

# The whole closed transistor loop through the full spine at every corner, hours of CPU each.
loop-corners-spine: deps rtl layout
	rm -rf $(LOOP_OUT)
	$(SIGNOFF) sim $(CONFIG) loop_full_spine --corner tt,ss,ff --out $(LOOP_OUT)

tapmux: deps layout
	$(SIGNOFF) sim $(CONFIG) tapmux tapmux_low --corner tt,ss,ff -j 3

# The code walk of 0 to 63 and back at 800 MHz, about an hour of CPU a corner
tapmux-walk: deps layout
	$(SIGNOFF) sim $(CONFIG) tapmux_walk --corner tt,ss,ff -j 3

# CROSSINGS
# Each block's shortest bench once at the corners beyond CI's three, from benches/crossings.toml.
# Two fine line samples stand in for the ten that CI draws. About 45 minutes of CPU.
CROSSINGS := ss_cold,ff_hot_low,tt_passives_high,tt_passives_low

crossings: deps rtl layout
	$(SIGNOFF) sim benches/crossings.toml line powerup gate blocks twins --corner $(CROSSINGS) \
		--samples 0 -j 2 --out $(BUILD)/crossings
	$(SIGNOFF) sim benches/crossings.toml fine --corner $(CROSSINGS) \
		--samples 2 -j 2 --out $(BUILD)/crossings-fine

# The random jitter estimate at every corner
.PHONY: noise
noise:
	$(SIGNOFF) sim $(CONFIG) noise --corner tt,ss,ff -j 1

# The ripple bench with a run of equal length without ripple, at every corner
.PHONY: ripple
ripple: layout
	$(SIGNOFF) sim $(CONFIG) ripple_quiet --corner tt,ss,ff

clean:
	rm -rf $(BUILD)
