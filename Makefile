PYTHON ?= python3
CONFIG := signoff/sar.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
BLOCK_BENCHES := $(shell sed -n '/^\# block benches/,$$ s/^name = "\(.*\)"/\1/p' $(CONFIG))
SIGNOFF := signoff

.PHONY: all setup tools convert test pytest signoff blocks plots clean

all: test

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	mkdir -p build && touch $@

tools:
	@for tool in $(SIGNOFF) ngspice; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# one conversion record at typical, codes printed
convert: setup tools
	$(SIGNOFF) sim $(CONFIG) convert --corner tt | tee build/convert.tt.log
	@grep -h '^codes' build/signoff/sar.sim.convert/spec/convert/tt/*.log

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup tools
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: pytest signoff

# block benches at every corner, results kept in build/blocks
blocks: setup tools
	mkdir -p build/blocks
	@for bench in $(BLOCK_BENCHES); do for corner in $(CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner | tee build/blocks/$$bench.$$corner.log; \
	done; done

# doc/convert_tt.png and doc/ripple_tt.png, from fresh runs at tt
plots: setup tools
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements-plots.txt
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --out build/plots/convert
	$(SIGNOFF) sim $(CONFIG) ripple --corner tt --out build/plots/ripple
	$(PYTHON) doc/plots.py build/plots/convert/spec/convert/tt build/plots/ripple/spec/ripple/tt

clean:
	rm -rf build
