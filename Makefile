PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup gmid rtl build typ check test clean

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: seizecarrier/gmid.py | setup
	$(PYTHON) -m seizecarrier.gmid tables --build build/gmid

# the controller compiles for d_cosim and synthesises with the kit-independent yosys flow
rtl: build/rtl/bench_logic.vvp build/rtl/controller.json

build/rtl/bench_logic.vvp: rtl/controller.sv rtl/controller_cosim.sv benches/prbs7.sv benches/bench_logic.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/controller.json: rtl/controller.sv
	mkdir -p build/rtl
	yosys -q -p "read_slang $<; synth -top controller; check -assert; write_json $@"

build: gmid rtl

typ: build
	$(SIGNOFF) sim signoff/seizecarrier.toml demod --corner tt --samples 0

test: setup
	$(PYTHON) -m pytest -q tests

check: build
	set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
