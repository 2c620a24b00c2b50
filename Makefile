# arobridgesar

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
SEED ?= 7
JOBS ?= 4
CROSSING_BENCHES ?= dac_settling comparator_decision bootstrap_switch switch_supply vcm sine
PYTHON ?= python3
CONFIG := signoff/arobridgesar.toml

# TEMP is the corner's temperature here, but iverilog and Python read TEMP from
# the environment as their folder for temporary files, so it stays out of it.
unexport TEMP

# keep the exit status of signoff through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl logic sim trim trim-sweep crossings test signoff check layout layout-gds layout-check layout-png model datasheet clean

all: rtl

rtl: build/rtl/sar_cosim.vvp

# the bench wrapper comes first so that its timescale covers the sequencer
build/rtl/sar_cosim.vvp: benches/sar_cosim.sv rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/sar_cosim.sv rtl/sar_logic.sv

# the whole converter on the extracted DAC, drawn and extracted first when missing
EXTRACTED_DAC := build/extracted/dac_half.spice
sim: rtl $(EXTRACTED_DAC)
	$(PYTHON) -m sartools.sine_bench --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --dac-netlist $(EXTRACTED_DAC)

$(EXTRACTED_DAC): layout/dac_half.tcl spice/dac_half.spice
	$(MAKE) layout-gds
	signoff extract signoff/dac_half.toml dac_half

trim: rtl
	$(PYTHON) -m sartools.trim_bench --seed $(SEED) --bridge

# The committed bridge code comes from the nominal tm = 10 search at tt on the
# extracted DAC. That bench fails its own row until a code is committed, so its
# status is ignored here, and the copy fails when the run wrote no candidate.
BRIDGE_RUN := build/signoff/arobridgesar.sim.bridge/spec/bridge/tt
.PHONY: bridge-code
bridge-code: rtl
	test -f build/layout/dac_half.gds || $(MAKE) layout-gds
	-signoff sim $(CONFIG) bridge --corner tt 2>&1 | tee build/bridge-code.log
	mkdir -p trim
	cp $(BRIDGE_RUN)/bridge_code.txt trim/bridge_code.txt
	cat trim/bridge_code.txt

# the production trim on slow and fast wafers, outside CI
trim-sweep: rtl
	$(PYTHON) -m sartools.trim_sweep --process ss --vdd 1.2 --temp 27 --jobs $(JOBS)
	$(PYTHON) -m sartools.trim_sweep --process ff --vdd 1.2 --temp 27 --jobs $(JOBS)

# each block's shortest bench and the sine bench at the crossings of the ranges, outside CI
crossings: rtl
	$(PYTHON) -m sartools.crossings $(CROSSING_BENCHES) --jobs $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

# self-checking sequencer testbench around the model, with the reset test
logic:
	$(PYTHON) -m sartools.logic_bench

# sign off the drawn block, then the converter on its extraction
signoff: rtl layout-gds
	@echo "pending items:"
	@cat signoff/pending
	signoff run signoff/dac_half.toml 2>&1 | tee build/signoff-dac_half.log
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# the layout's own rules and capacitance budgets, which signoff does not check
layout-check: layout-gds
	$(PYTHON_EXE) -m sartools.layout_rules build/layout/dac_half.gds
	signoff extract signoff/dac_half.toml dac_half
	$(PYTHON) -m sartools.extracted_caps build/extracted/dac_half.spice --pending signoff/pending

check: test layout-check signoff

# the model's long records at one corner, DAC weights from the extracted half;
# BTRIM=N stands in for the committed bridge code
model:
	@test -f build/extracted/dac_half.spice || (echo "build/extracted/dac_half.spice is missing, run make layout first"; exit 1)
	$(PYTHON) -m sartools.model_bench --process $(CORNER) --temp $(TEMP) --vdd $(VDD) --dac-netlist build/extracted/dac_half.spice $(if $(BTRIM),--btrim $(BTRIM))

# datasheet from a sign-off run, by default the one in build/signoff, which RUN_NAME names
RUN ?= build/signoff/arobridgesar
DRAWN_RUN ?= build/signoff/dac_half
datasheet:
	@test -n "$(RUN_NAME)" || (echo "name the sign-off run, for example make datasheet RUN_NAME='the sign-off run of commit abc1234'"; exit 1)
	$(PYTHON) -m sartools.datasheet --run $(RUN) --drawn $(DRAWN_RUN) --name "$(RUN_NAME)"

# drawn DAC half: Magic script, signoff's drawn checks, own rules, capacitance budgets
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout-gds:
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dac_half.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	test -f build/layout/dac_half.gds

layout: layout-gds
	signoff run signoff/dac_half.toml --only drc,lvs,pex 2>&1 | tee build/layout-signoff.log
	signoff extract signoff/dac_half.toml dac_half
	$(PYTHON_EXE) -m sartools.layout_rules build/layout/dac_half.gds
	$(PYTHON) -m sartools.extracted_caps build/extracted/dac_half.spice --pending signoff/pending

layout-png: layout-gds
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/dac_half.gds -rd png=doc/dac_half_layout.png

clean:
	rm -rf build

# sequencer on the stock OpenROAD flow, timed at the slow and fast corners
FLOW_GDS := build/flow/orfs/results/ihp-sg13g2/sar_logic/base/6_final.gds
.PHONY: flow flow-png
flow:
	$(PYTHON) -m sartools.flow_bench

flow-png: flow
	klayout -zz -r flow/snapshot.py -rd gds=$(FLOW_GDS) -rd png=doc/sequencer_layout.png
