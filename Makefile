# -----------------------------------------------------------------------------
# Makefile  REAM builds, benches and records
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ream.toml
JOBS    ?= $(shell nproc)

.PHONY: all conversion gmid signoff test requirements injection-sweep im3-split crossings \
        linearity-records noise-check stack layout extract extraction-compare png core-levels model-sweeps plots hand clean \
        iip2

# everything built from source
all: requirements gmid layout extract

# conversion figures at tt
conversion: requirements extract
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt -j 1

# gm/ID tables
gmid: build/gmid/.done

build/gmid/.done: tools/gmid.py
	$(PYTHON) tools/gmid.py build --out build/gmid --jobs $(JOBS)
	touch $@

# whole sign-off run
signoff: requirements extract
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ream_core.toml
	cat signoff/pending

# one bench deck by hand on the schematics, at the deck's own corner
# (make hand BENCH=conversion), in build/hand/BENCH; POST names the
# meas/ module that reads it where that is not the bench's own name
HAND := build/hand/$(BENCH)
POST ?= $(BENCH)

hand: requirements
	@test -n "$(BENCH)" -a -f "bench/$(BENCH).sp" || { echo "make hand: give BENCH=NAME of a deck in bench/" >&2; exit 1; }
	rm -rf $(HAND) && mkdir -p $(HAND)
	echo "set ngbehavior=hsa" > $(HAND)/.spiceinit
	sed 's#^\.include \.\./#.include ../../../#' bench/$(BENCH).sp > $(HAND)/$(BENCH).sp
	cd $(HAND) && ngspice -b $(BENCH).sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	if [ -f meas/$(POST).py ]; then $(PYTHON) -m meas.$(POST) $(HAND); fi

test: requirements
	$(PYTHON) -m pytest -q tests

requirements:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# normal-mode IIP3 against IB_INJ at the corners (INJECTION_FLAGS=--schematic for the schematic core)
INJECTION_FLAGS ?=
injection-sweep:
	$(PYTHON) tools/injection_sweep.py --out build/injection_sweep --doc doc/injection_sweep.rst $(INJECTION_FLAGS)

# IIP3 of the core, the TIA and the chain, both modes, tt
im3-split:
	$(PYTHON) tools/im3_split.py --out build/im3_split --doc doc/im3_split.rst

# shortest bench of each block at the crossings of the ranges
crossings: requirements
	$(PYTHON) tools/records.py crossings --doc doc/crossings.rst

# two-tone level sweep, half reltol, mismatch with and without the pair
linearity-records: requirements
	$(PYTHON) tools/records.py linearity --doc doc/linearity_records.rst

# two-tone IIP2 at tt over the mismatch samples in both modes, on the
# extraction in build/merged, which is made only where it is missing
iip2: requirements
	test -f $(MERGED) || $(MAKE) extract
	$(PYTHON) tools/iip2_record.py --doc doc/iip2_record.rst -j 4

# model against IB_INJ, IF and level, with transistor points
model-sweeps: requirements extract
	$(PYTHON) tools/model_sweeps.py --out build/model_sweeps --doc doc/model_sweeps.rst --plots doc/plots

# drain and gate stack of the core at the extreme corners (STACK_FLAGS=--schematic for the schematic core)
STACK_FLAGS ?=
stack: requirements $(if $(findstring --schematic,$(STACK_FLAGS)),,layout)
	$(PYTHON) tools/stack.py --doc doc/stack.rst $(STACK_FLAGS)

# transconductance and transimpedance behind the noise source term, tt
noise-check:
	rm -rf build/noise_check && mkdir -p build/noise_check
	echo "set ngbehavior=hsa" > build/noise_check/.spiceinit
	sed 's#^\.include \.\./ip/#.include ../../ip/#' bench/noise_check.sp > build/noise_check/noise_check.sp
	cd build/noise_check && ngspice -b noise_check.sp > run.log 2>&1
	grep -E '^(gm1|gate_share|gm_rf|transimpedance) ' build/noise_check/run.log

# loop gains and supply rejection at tt for the datasheet
plots: requirements extract
	$(PYTHON) tools/plots.py --out build/plots --doc doc/plots

# ============================================================================
# Drawn core
# ============================================================================
GDS := build/gds/ream_core.gds
PNG := doc/ream_core_layout.png

# core GDS from the ip/ netlists' sizes
layout: requirements
	$(PYTHON) layout/ream_core.py --out $(GDS)

# Magic's extraction with parallel fingers merged, the netlist every bench simulates
MERGED := build/merged/ream_core.spice

extract: layout
	$(SIGNOFF) extract signoff/ream_core.toml
	$(PYTHON) layout/merge_fingers.py build/extracted/ream_core.spice --out $(MERGED)

# every bench at tt on the merged and on the per-finger extraction
extraction-compare: requirements extract
	$(PYTHON) tools/extraction_compare.py --doc doc/extraction_compare.rst

# core IIP3 at tt with groups of parasitics taken out, the model's chain around it
.PHONY: drawn-core-split
drawn-core-split: requirements extract
	$(PYTHON) tools/drawn_core_split.py --out build/split/drawn_core_split -j 3

# layout picture for doc/
png: layout
	klayout -zz -r layout/render_png.py -rd gds=$(GDS) -rd png=$(PNG)

# quad gate and TIA input levels of the mixer schematic, the vq and vtia of signoff/ream_core.toml
core-levels:
	mkdir -p build/core_levels
	sed 's#^include = .*#include = "signoff/ream.limits.toml"#' $(CONFIG) > build/core_levels/levels.toml
	printf '\n[[bench]]\nname = "levels"\ndeck = "bench/core_levels.sp"\n' >> build/core_levels/levels.toml
	for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim build/core_levels/levels.toml levels --corner $$corner --schematic > build/core_levels/$$corner.log 2>&1 || exit 1; \
	    levels=$$(grep -h '^v[a-z]* *=' build/signoff/levels.sim.levels/spec/levels/$$corner/run.log) || exit 1; \
	    echo $$corner $$levels; \
	done

clean:
	rm -rf build spec
