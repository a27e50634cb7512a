SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/pitch_lift.toml
CORNER ?= tt_1v0_27c

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_ctrl_cosim.so
RTL := rtl/sar_ctrl.sv
COSIM_WRAPPER := tb/sar_ctrl_cosim.sv

.PHONY: all cosim logic-enable logic-random-start test check conversion signoff clean

all: cosim

cosim: $(COSIM_LIB)

# vlnggen names its library after the first .v argument, so the .sv build comes out as .so
$(COSIM_LIB): $(RTL) $(COSIM_WRAPPER)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module sar_ctrl_cosim -Wall \
		$(abspath $(COSIM_WRAPPER)) $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -40 vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { tail -40 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@

# Icarus runs of sar_ctrl alone: tb/sar_ctrl_NAME_tb.sv gives build/logic/NAME.log
logic-enable: build/logic/enable.log
logic-random-start: build/logic/random_start.log

build/logic/%.log: $(RTL) tb/sar_ctrl_%_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/$*.vvp $(RTL) tb/sar_ctrl_$*_tb.sv
	vvp -n build/logic/$*.vvp > $@
	cat $@

test: cosim
	$(PYTHON) -m pytest -q tests

conversion: cosim
	signoff sim $(CONFIG) conversion --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

# the project's test command: measurement and logic tests, then the whole sign-off
check: cosim
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build spec
