# arobridgesar

CORNER ?= tt
TEMP ?= 27
VDD ?= 1.2
SEED ?= 7
JOBS ?= 4
CROSSING_BENCHES ?= dac_settling comparator_decision bootstrap_switch vcm sine
PYTHON ?= python3
CONFIG := signoff/arobridgesar.toml

# keep the exit status of signoff through tee
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all rtl sim trim trim-sweep crossings test signoff check layout model datasheet clean

all: rtl

rtl: build/rtl/sar_cosim.vvp

# the bench wrapper comes first so that its timescale covers the sequencer
build/rtl/sar_cosim.vvp: benches/sar_cosim.sv rtl/sar_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/sar_cosim.sv rtl/sar_logic.sv

sim: rtl
	$(PYTHON) -m sartools.sine_bench --process $(CORNER) --temp $(TEMP) --vdd $(VDD)

trim: rtl
	$(PYTHON) -m sartools.trim_bench --seed $(SEED)

# the production trim on slow and fast wafers, outside CI
trim-sweep: rtl
	$(PYTHON) -m sartools.trim_sweep --process ss --vdd 1.2 --temp 27 --jobs $(JOBS)
	$(PYTHON) -m sartools.trim_sweep --process ff --vdd 1.2 --temp 27 --jobs $(JOBS)

# each block's shortest bench and the sine bench at the crossings of the ranges, outside CI
crossings: rtl
	$(PYTHON) -m sartools.crossings $(CROSSING_BENCHES) --jobs $(JOBS)

test:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@echo "pending items:"
	@cat signoff/pending
	mkdir -p build
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

check: test signoff

layout model datasheet:
	@echo "make $@ is not built yet, see signoff/pending"
	@exit 1

clean:
	rm -rf build
