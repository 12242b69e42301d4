# -----------------------------------------------------------------------------
# Makefile  REAM builds, benches and records
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ream.toml

.PHONY: all conversion gmid signoff test requirements injection-sweep im3-split clean

# conversion figures at tt
all: conversion

conversion: requirements
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt -j 1

# gm/ID tables
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/gmid
	touch $@

# whole sign-off run
signoff: gmid
	$(SIGNOFF) run $(CONFIG)
	cat signoff/pending

test: requirements
	$(PYTHON) -m pytest -q tests

requirements:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# injection null against IB_INJ, both modes, tt
injection-sweep:
	$(PYTHON) tools/injection_sweep.py --out build/injection_sweep --doc doc/injection_sweep.rst

# IIP3 of the core, the TIA and the chain, both modes, tt
im3-split:
	$(PYTHON) tools/im3_split.py --out build/im3_split --doc doc/im3_split.rst

clean:
	rm -rf build spec
