PYTHON ?= python3
CORNER ?= tt

.PHONY: build test blocks lane codes plots signoff clean

build:
	$(PYTHON) -m apulse.sources --check

test: build
	$(PYTHON) -m pytest -q tests

blocks:
	$(PYTHON) -m apulse.bench blocks --corner $(CORNER) --dir build/blocks/$(CORNER)

lane:
	$(PYTHON) -m apulse.bench lane --corner $(CORNER) --dir build/lane/$(CORNER)

sources:
	$(PYTHON) -m apulse.sources

codes:
	$(PYTHON) -m apulse.choose --corner $(CORNER)

plots:
	$(PYTHON) -m apulse.plot_channel
	$(PYTHON) -m apulse.plot_timing build/blocks
	$(PYTHON) -m apulse.plot_lane build/lane/tt/lane

signoff:
	signoff run signoff/apulse.toml

clean:
	rm -rf build
