IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
CONFIGS  := $(wildcard signoff/*.toml)

RTL := rtl/sar_cosim.sv rtl/sar_search.sv

.PHONY: all cosim test pytest signoff typical clean

all: cosim

# COSIMULATION
cosim: $(BUILD)/sar_cosim.vvp

$(BUILD)/sar_cosim.vvp: $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s sar_cosim -o $@ $(RTL)

$(BUILD):
	mkdir -p $@

# TESTS
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration whole; the pending list is printed first
signoff: all
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  signoff run $$config || exit $$?; \
	done

# the calibrated amplifier at typical: search, hold, gm, power, S-parameters, noise, tone
typical: all
	signoff sim signoff/carrier_lna.toml cal rf tone --corner typical --samples 0

clean:
	rm -rf $(BUILD)
