PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

CROSSED := ss_low_passives_cold,ff_high_passives_hot,ff_low_passives_hot,sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: setup gmid rtl layout build typ corners crossed pi-layout model budget datasheet controller flow check test clean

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

# the drawn interpolator, never committed
layout: build/layout/interpolator.gds build/extracted/interpolator.merged.spice

build/layout/interpolator.gds: layout/interpolator.py | setup
	$(PYTHON) layout/interpolator.py $@

# magic's extraction with parallel fingers merged, which the whole-circuit benches simulate
build/extracted/interpolator.merged.spice: build/layout/interpolator.gds seizecarrier/fingers.py signoff/interpolator.toml
	$(SIGNOFF) extract signoff/interpolator.toml interpolator
	$(PYTHON) -m seizecarrier.fingers build/extracted/interpolator.spice $@

build: gmid rtl layout

typ: build
	$(SIGNOFF) sim signoff/seizecarrier.toml demod --corner tt --samples 0

corners: build
	$(SIGNOFF) sim signoff/seizecarrier.toml demod --out build/corners

# each block's shortest bench at the crossings of the specification's ranges; detector_sign
# and limiter_duty take two mismatch samples there
crossed: build
	$(SIGNOFF) sim signoff/crossed/crossed.toml limiter_gain converter_pulse bias_loop bias_startup \
		interpolator_sweep --corner $(CROSSED) --samples 0 --out build/crossed/blocks
	$(SIGNOFF) sim signoff/crossed/crossed.toml limiter_duty detector_sign --corner $(CROSSED) \
		--samples 2 --out build/crossed/mismatch

pi-layout: layout
	$(SIGNOFF) run signoff/interpolator.toml

# the model's block runs and the extracted sweep that it is held to, at every corner
model: build
	$(SIGNOFF) sim signoff/seizecarrier.toml model --out build/model

# budget and datasheet read the folder of the last whole sign-off run (make check)
SIGNOFF_RUN ?= build/signoff/seizecarrier
RUN_NAME ?= the signoff run in $(SIGNOFF_RUN)

budget:
	$(PYTHON) -m seizecarrier.budget --runs $(SIGNOFF_RUN)/spec

datasheet:
	$(PYTHON) -m seizecarrier.datasheet --run $(SIGNOFF_RUN) --name "$(RUN_NAME)" --output doc

controller:
	$(SIGNOFF) sim signoff/seizecarrier.toml controller_bench controller_reset --out build/controller

# the routed controller and its picture for the datasheet
flow:
	$(PYTHON) -m seizecarrier.flow build/flow
	flow/picture.sh build/flow/flow

test: setup
	$(PYTHON) -m pytest -q tests

check: build
	set -e; for config in $(RUNS); do $(SIGNOFF) run $$config; done
	@echo "signoff/pending:"
	@cat signoff/pending
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
