PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gincolt.toml
CORNER ?= tt_1v80_27c
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: setup build test lock sim pytest signoff clean

setup:
	bash scripts/setup.sh

-include mk/rtl.mk

build: rtl-cosim

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

test: setup
	$(MAKE) pytest
	$(MAKE) signoff

lock: setup
	$(MAKE) build
	$(SIGNOFF) sim $(CONFIG) lock --corner tt_1v80_27c

# one bench at one corner while designing: make sim BENCH=vco CORNER=ss_1v71_85c
sim: build
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

build/cosim/divider_behavioural.vvp: benches/behavioural/divider_behavioural.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

build: build/cosim/divider_behavioural.vvp
