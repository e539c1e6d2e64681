PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIG := signoff/sar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BLOCK_BENCHES := $(shell sed -n '/^\# block benches/,$$ s/^name = "\(.*\)"/\1/p' $(CONFIG))
SIGNOFF := signoff

.PHONY: all setup tools convert test pytest signoff blocks crossings plots clean

all: test

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

tools:
	@for tool in $(SIGNOFF) ngspice klayout magic netgen iverilog vvp yosys openroad; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# one conversion record at typical, codes printed
convert: setup tools layout
	$(SIGNOFF) sim $(CONFIG) convert --corner tt | tee build/convert.tt.log
	@grep -h '^codes' build/signoff/sar.sim.convert/spec/convert/tt/*.log

# drawn slice, build/gds/sar_slice.gds
.PHONY: layout picture
layout: setup
	$(PYTHON) layout/sar_slice.py

# doc/sar_slice.png from the built GDS
picture: layout
	$(PYTHON) layout/picture.py

pytest: setup layout
	$(PYTHON) -m pytest -q tests

signoff: setup tools layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# block benches at every corner, results kept in build/blocks
blocks: setup tools
	mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner | tee build/blocks/$$bench.$$corner.log \
	    || echo "$$bench $$corner failed" | tee -a build/blocks/failures.log; \
	done; done

# each block's shortest bench, trim, train and convert once at every crossing, outside CI
CROSSINGS := ss_hot,ss_hv_cold,ff_cold,ff_lv,sf_lv_cold,fs_lv_cold,sf_hv_hot,fs_hv_hot,ss_cold_rclow,ff_hot_rchigh
CROSSING_BENCHES := sample_ron cdac_settle short_ron clkgen_order decap_ring slice_decision slice_hold ladder_loop trim train convert
JOBS ?= 8

crossings: setup tools
	mkdir -p build
	-$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) \
	  --out build/crossings > build/crossings.log 2>&1
	$(PYTHON) doc/crossings.py build/crossings.log build/crossings/spec/table.md "$$(date +%Y-%m-%d)" \
	  "$$(echo $(CROSSING_BENCHES) | tr ' ' ,)" "$(CROSSINGS)" > build/crossings.rst
	mv build/crossings.rst doc/crossings.rst

# the datasheet's plots from fresh runs: model spectrum at tt, trim transfer at the extreme
# corners, the reference loop's gain and phase, the drawn slice
plots: setup tools picture
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/plots/model_tt
	@for corner in ss_cold ff_hot; do \
	  $(SIGNOFF) sim $(CONFIG) trim --corner $$corner --out build/plots/trim_$$corner || exit 1; \
	done
	@for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) ladder_loop --corner $$corner --out build/plots/ladder_loop_$$corner || exit 1; \
	done
	$(PYTHON) doc/plots.py build/plots

clean:
	rm -rf build
