PYTHON ?= python3

.PHONY: gmid

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: seizecarrier/gmid.py
	$(PYTHON) -m seizecarrier.gmid tables --build build/gmid
