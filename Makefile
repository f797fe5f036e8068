PYTHON ?= python3
CORNER ?= tt

.PHONY: setup build test blocks lane plots signoff clean layout extract

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

build: setup extract
	$(PYTHON) -m apulse.sources --check

test: build
	$(PYTHON) -m pytest -q tests

blocks: setup extract
	$(PYTHON) -m apulse.bench blocks --corner $(CORNER) --dir build/blocks/$(CORNER)

lane: setup extract
	$(PYTHON) -m apulse.bench lane --corner $(CORNER) --dir build/lane/$(CORNER)

.PHONY: crossed
crossed: setup extract
	$(PYTHON) -m apulse.crossed --dir build/crossed --commit HEAD

# the delay line's one-transient curve against one that holds each code until it settles
.PHONY: delay-settled
delay-settled: setup extract
	APULSE_CACHE=off $(PYTHON) -m apulse.delay_settled --corner $(CORNER) --dir build/delay_settled/$(CORNER)

# the line's own delay at codes 0, 32 and 63 at 1.71, 1.8 and 1.89 V
.PHONY: delay-supply
delay-supply: setup extract
	APULSE_CACHE=off $(PYTHON) -m apulse.delay_settled --supply --corner $(CORNER) --dir build/delay_supply/$(CORNER)

# one short transistor lane run a point of the margin scan, into doc/scan/$(CORNER).csv
.PHONY: scan plots-datasheet
scan: setup extract
	$(PYTHON) -m apulse.scan --corner $(CORNER) --dir build/scan/$(CORNER) --output doc/scan/$(CORNER).csv

# from make scan's runs at tt and ss_cold and make logic's run
plots-datasheet:
	$(PYTHON) -m apulse.plot_datasheet --runs build/scan --scans doc/scan --logic build/logic --output doc/plots

sources:
	$(PYTHON) -m apulse.sources

plots:
	$(PYTHON) -m apulse.plot_channel
	$(PYTHON) -m apulse.plot_timing build/blocks
	$(PYTHON) -m apulse.plot_lane build/lane/tt/lane

signoff:
	signoff run signoff/apulse.toml
	signoff run signoff/ring.toml

clean:
	rm -rf build

.PHONY: rtl logic flow
rtl:
	mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang --top link_logic $(sort $(wildcard rtl/*.sv)); synth -flatten -top link_logic; tee -q -o build/rtl/cells.txt stat"
	awk '$$2 == "cells" { print "cells = " $$1; found = 1; exit } END { exit !found }' build/rtl/cells.txt

logic: setup
	$(PYTHON) -m apulse.logic

flow:
	$(PYTHON) -m apulse.flow

layout:
	$${PYTHON_EXE:-/opt/eda/bin/python} layout/ring.py build/gds/ring.gds

# Local runs of decks that hold the ring read the merged copy, as signoff's do. signoff extract writes the cell's
# own netlist where it has one, so the key is emptied here to get Magic's.
extract: layout
	signoff extract -D merged= signoff/ring.toml ring
	$(PYTHON) -m apulse.merge build/extracted/ring.spice build/extracted/ring_merged.spice
