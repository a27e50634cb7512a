SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/pitch_lift.toml
CORNER ?= tt_1v0_27c

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_ctrl_cosim.so
RTL := rtl/sar_ctrl.sv
COSIM_WRAPPER := tb/sar_ctrl_cosim.sv

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/core.gds
DAC_GDS := build/layout/dac.gds
REFERENCE_GDS := build/layout/reference.gds

.PHONY: all cosim layout layout-png rules logic-enable logic-random-start logic flow test check conversion \
	model conversion-shifted crossings offset-shifter-sources ideal-array gate-level plots signoff clean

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

layout: $(CORE_GDS) $(DAC_GDS) $(REFERENCE_GDS)

# Magic goes on past a Tcl error and exits 0, so the GDS it writes last is the proof of a good run
build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	test -f $@ || { tail -40 build/layout/$*.log; exit 1; }

# Magic writes rhigh without nSD and EXTBlock, which the resistor needs
$(REFERENCE_GDS): layout/reference.tcl layout/primitives.tcl layout/rhigh_marks.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/reference.log 2>&1
	test -f $@ || { tail -40 build/layout/reference.log; exit 1; }
	$(PYTHON) layout/rhigh_marks.py $@ || { rm -f $@; exit 1; }

# the core's mirrored pairs are judged on its extraction, which signoff writes in seconds; the dac's
# plates are printed only, because TOP's bottom plates are its groups' lines and REFP's are on VSS
rules: $(CORE_GDS) $(DAC_GDS) $(REFERENCE_GDS)
	$(PYTHON) layout/rules.py $(CORE_GDS)
	$(PYTHON) layout/rules.py $(DAC_GDS)
	$(PYTHON) layout/rules.py $(REFERENCE_GDS)
	signoff extract signoff/core.toml core
	$(PYTHON) layout/balance.py build/extracted/core.spice
	signoff extract signoff/dac.toml dac
	$(PYTHON) layout/balance.py build/extracted/dac.spice --report TOP REFP

layout-png: doc/core_layout.png doc/dac_layout.png doc/reference_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(PYTHON) layout/plot_layout.py $< $@

# Icarus runs of sar_ctrl alone: tb/sar_ctrl_NAME_tb.sv gives build/logic/NAME.log
logic-enable: build/logic/enable.log
logic-random-start: build/logic/random_start.log

build/logic/%.log: $(RTL) tb/sar_ctrl_%_tb.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -o build/logic/$*.vvp $(RTL) tb/sar_ctrl_$*_tb.sv
	vvp -n build/logic/$*.vvp > $@
	cat $@

# the Icarus reset test and the self-checking bench around the model, in build/logic
logic:
	bash tb/logic.sh

# sar_ctrl through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# the routed netlist on the kit's standard-cell transistors at ss, 0.9 V, 0 C against the RTL
gate-level:
	test -f build/flow/results/ihp-sg13g2/sar_ctrl/base/6_final.v || bash flow/run.sh
	$(PYTHON) flow/gate_level.py sequence build/flow/results/ihp-sg13g2/sar_ctrl/base build/gate-level

test: cosim
	$(PYTHON) -m pytest -q tests

conversion: cosim layout
	signoff sim $(CONFIG) conversion --corner $(CORNER)

# the model against the transistors at one corner, with its block decks
model: cosim layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# the conversion deck at the slow corner with its inputs moved by a third, a half and two thirds of an lsb
conversion-shifted: cosim layout
	signoff sim $(CONFIG) conversion --corner ss_0v9_0c --at shift_lsb=0,0.333,0.5,0.667

# each block's shortest bench at seven crossings that the sign-off corners leave out, recorded in doc/crossings.rst
# a missed row is part of the record, so the table is written before the verdict is passed on
crossings: cosim layout
	status=0; signoff run benches/crossings.toml --only spec || status=$$?; \
	$(PYTHON) doc/crossings_table.py benches/crossings.toml build/signoff/crossings/spec/values.csv \
		--run "signoff run benches/crossings.toml --only spec, $$(date -u +%F), commit $$(git rev-parse --short HEAD)" \
		> doc/crossings.rst.new && mv doc/crossings.rst.new doc/crossings.rst || status=1; \
	exit $$status

# offset with mismatch on the shifter's current sources alone
offset-shifter-sources: layout
	signoff extract signoff/core.toml core
	$(PYTHON) benches/shifter_sources.py
	signoff sim benches/shifter_sources.toml offset --corner tt_1v0_27c

IDEAL_DAC := build/ideal_array/dac.spice

# the dac with each cap_cmim unit replaced by an ideal 6.32 fF capacitor, for benches/ideal_array.toml
$(IDEAL_DAC): analog/dac.spice
	mkdir -p $(@D)
	sed -e 's/^xc TOP BOTTOM cap_cmim w=2u l=2u$$/cunit TOP BOTTOM 6.32f/' \
		-e 's|^\.include booster\.spice$$|.include ../../analog/booster.spice|' $< > $@.new
	test "$$(grep -c '^cunit TOP BOTTOM 6.32f$$' $@.new)" = 1
	test "$$(grep -c '^\.include \.\./\.\./analog/booster\.spice$$' $@.new)" = 1
	! grep -q 'cap_cmim w=2u l=2u' $@.new
	mv $@.new $@

# the weights bench on the ideal array at the three corners, a test of the bench itself
ideal-array: layout $(IDEAL_DAC)
	signoff run benches/ideal_array.toml --only spec

# one configuration after the other, so that their runs do not share the cores
signoff: cosim layout
	status=0; for config in signoff/core.toml signoff/dac.toml signoff/reference.toml signoff/pitch_lift.toml; do \
		signoff run $$config || status=1; done; exit $$status

# the datasheet's tables and plots from a whole run of the models' configuration
RUN ?= build/signoff/pitch_lift
PLOTS_VENV := build/plots-venv

$(PLOTS_VENV)/bin/python: doc/requirements.txt
	$(PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet -r doc/requirements.txt

datasheet: $(PLOTS_VENV)/bin/python
	test -n "$(RUN_NAME)" || { echo "name the run: make datasheet RUN_NAME='...'" >&2; exit 1; }
	$(PLOTS_VENV)/bin/python doc/plots.py --run $(RUN) --run-name "$(RUN_NAME)"
	$(PYTHON) doc/characteristics.py --run $(RUN) --run-name "$(RUN_NAME)"

# the project's test command: measurement and logic tests, the core's rules, then the whole sign-off
check: test rules ideal-array signoff

clean:
	rm -rf build spec
