# -----------------------------------------------------------------------------
# Makefile  REAM builds, benches and records
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ream.toml

.PHONY: all conversion gmid signoff test injection-sweep plots clean

# conversion figures at tt
all: conversion

conversion: gmid
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt

# gm/ID tables
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/gmid
	touch $@

# whole sign-off run
signoff: gmid
	$(SIGNOFF) run $(CONFIG)
	cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

# injection null against IB_INJ, both modes, tt
injection-sweep:
	$(PYTHON) tools/injection_sweep.py --out build/injection_sweep --doc doc/injection_sweep.rst

plots:
	$(PYTHON) tools/plots.py --out doc/plots

clean:
	rm -rf build spec
