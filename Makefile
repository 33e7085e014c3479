IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
VENV     := $(BUILD)/venv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the rf bench's post runs under the python3 that PATH finds
WITH_VENV := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

RTL    := rtl/sar_cosim.sv rtl/sar_search.sv
LAYOUT := lna_core replica_pair comparator
GDS    := $(LAYOUT:%=$(BUILD)/gds/%.gds)
MERGED := $(BUILD)/merged/lna_core.spice

CROSSINGS := ff_hot_low,ss_hot_low,ff_cold_high,ss_cold_low,tt_1v08,tt_1v32,ss_hot_low_iref_low,ss_hot_low_iref_high,ff_cold_high_iref_low,ff_cold_high_iref_high

.PHONY: all cosim layout merged venv test pytest signoff typical crossings comparator_loop compression temperature supply_code offchip datasheet clean

all: cosim layout merged

# COSIMULATION
cosim: $(BUILD)/sar_cosim.vvp

$(BUILD)/sar_cosim.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sar_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# LAYOUT
# PYTHON_EXE is the python with the klayout module
layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/core.py layout/kit.py layout/layers.py
	@test -n "$(PYTHON_EXE)" || { echo "ERROR: PYTHON_EXE (a python with the klayout module) is not set"; exit 1; }
	$(PYTHON_EXE) layout/core.py $*

# RF CELLS RESTORED
# lna_core is signed off on Magic's extraction with each drawn RF cell made one instance again.
# The old netlist is removed first, so that a failed merge leaves none for the sign-off to use.
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/gds/%.gds circuits/%.spice layout/merge_rf.py layout/layers.py layout/magic.toml
	@test -n "$(PYTHON_EXE)" || { echo "ERROR: PYTHON_EXE (a python with the klayout module) is not set"; exit 1; }
	rm -f $@
	signoff extract layout/magic.toml $* --to $(BUILD)/magic
	$(PYTHON_EXE) layout/merge_rf.py $*

# PYTHON PACKAGES
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# TESTS
test: pytest signoff

pytest: venv
	$(WITH_VENV) python3 -m pytest -q tests

# $(call side_by_side,NAMES,COMMAND): COMMAND once for each of NAMES, all at once, with $$name
# standing for the name, each into $(BUILD)/logs/NAME.log; then each log in the order of NAMES,
# and the worst exit code (2 where a run left none)
side_by_side = mkdir -p $(BUILD)/logs; \
	for name in $(1); do \
	  ( $(2) > $(BUILD)/logs/$$name.log 2>&1; echo $$? > $(BUILD)/logs/$$name.exit ) & \
	done; wait; \
	worst=0; \
	for name in $(1); do \
	  cat $(BUILD)/logs/$$name.log; \
	  code=$$(cat $(BUILD)/logs/$$name.exit 2>/dev/null || echo 2); \
	  [ "$$code" -gt "$$worst" ] && worst=$$code; \
	done; exit $$worst

# every configuration whole, side by side; the pending list is printed first
signoff: all venv
	@echo "signoff/pending:"; cat signoff/pending
	git describe --always --dirty > $(BUILD)/signoff.commit
	@$(call side_by_side,$(notdir $(CONFIGS:.toml=)),$(WITH_VENV) signoff run signoff/$$name.toml)

# the calibrated amplifier at typical: search, hold, gm, power, S-parameters, noise, tone
typical: all venv
	$(WITH_VENV) signoff sim signoff/carrier_lna.toml cal rf tone --corner typical --samples 0

# outside CI: the shortest bench of each block at the crossings, then the table in doc/
crossings: all venv
	@# a missed row makes signoff sim exit 1; the table records it with the rest
	git describe --always --dirty > $(BUILD)/crossings.commit
	$(WITH_VENV) signoff sim benches/crossings.toml cal rf comparator_ramp --corner $(CROSSINGS) --samples 0 --out $(BUILD)/crossings \
	  || echo "crossings: signoff sim exited non-zero, see the verdict in doc/crossings.md"
	$(WITH_VENV) python3 benches/crossings_table.py $(BUILD)/crossings > doc/crossings.md

# outside CI: the comparator on the replica pair and the DAC as the loop drives it, at the four
# corners side by side, each at the code that the search keeps there in the sign-off (the ramp
# spans 4 mV, less than one DAC step, so the code must be the corner's own)
LOOP_CODES := typical:29 slow_hot:30 fast_cold:27 slow_cold:26

comparator_loop: all venv
	@$(call side_by_side,$(LOOP_CODES),$(WITH_VENV) signoff sim benches/crossings.toml comparator_loop \
	  --corner $${name%%:*} --at code=$${name##*:} --samples 0 --out $(BUILD)/comparator_loop/$${name%%:*})

# outside CI: the model bench at the four corners, the model's whole power sweep beside the
# transistors' tone bursts, recorded in doc/compression.md
compression: all venv
	git describe --always --dirty > $(BUILD)/compression.commit
	$(WITH_VENV) signoff sim signoff/carrier_lna.toml model --corner typical,slow_hot,fast_cold,slow_cold --samples 0 --out $(BUILD)/compression
	$(WITH_VENV) python3 benches/compression_table.py $(BUILD)/compression $(BUILD)/compression.commit > doc/compression.md

# outside CI: gain and noise figure at -40, 27 and 85 C at typical process and supply, each after
# its own search, recorded in doc/temperature.md with its plot
temperature: all venv
	git describe --always --dirty > $(BUILD)/temperature.commit
	$(WITH_VENV) signoff sim benches/characterisation.toml rf --corner tt_cold,typical,tt_hot --samples 0 -j 2 --out $(BUILD)/temperature \
	  || echo "temperature: signoff sim exited non-zero, see its log above"
	$(WITH_VENV) python3 benches/characterisation_table.py temperature $(BUILD)/temperature $(BUILD)/temperature.commit doc/plots/temperature.png > doc/temperature.md

# outside CI: supply current at every held code at typical, recorded in doc/supply_code.md with its plot
supply_code: all venv
	git describe --always --dirty > $(BUILD)/supply_code.commit
	$(WITH_VENV) signoff sim benches/characterisation.toml supply_code --corner typical --samples 0 --out $(BUILD)/supply_code
	$(WITH_VENV) python3 benches/characterisation_table.py supply_code $(BUILD)/supply_code $(BUILD)/supply_code.commit doc/plots/supply_code.png > doc/supply_code.md

# outside CI: the rf bench at typical with rfout's 50 ohm load on the board, for the datasheet's
# K and mu; the deck is benches/rf.sp with the off-chip port switched in at the hold
offchip: all venv
	mkdir -p $(BUILD)/offchip
	sed -e 's|^\.include frame\.spice$$|.include ../../benches/frame.spice|' \
	    -e 's|^alterparam hold=1$$|alterparam hold=1\nalterparam output_off_chip=1|' benches/rf.sp > $(BUILD)/offchip/rf.sp
	@grep -q '^alterparam output_off_chip=1$$' $(BUILD)/offchip/rf.sp && grep -q '^\.include \.\./\.\./benches/frame\.spice$$' $(BUILD)/offchip/rf.sp \
	  || { echo "ERROR: benches/rf.sp no longer has the lines that make offchip edits"; exit 1; }
	git describe --always --dirty > $(BUILD)/offchip.commit
	$(WITH_VENV) signoff sim benches/offchip.toml rf_offchip --corner typical --samples 0 --out $(BUILD)/offchip/run

# outside CI: plots, Touchstone files and the figures table of doc/datasheet.md, from the
# sign-off runs in build/signoff (make signoff) and the drawn leaves
datasheet: venv layout
	$(WITH_VENV) python3 doc/datasheet.py --run $(BUILD)/signoff
	@for cell in $(LAYOUT); do \
	  $(PYTHON_EXE) layout/picture.py $(BUILD)/gds/$$cell.gds doc/plots/layout_$$cell.png || exit $$?; \
	done

clean:
	rm -rf $(BUILD)
