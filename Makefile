PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gincolt.toml
CORNER ?= tt_1v80_27c
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: setup build test lock sim pytest signoff clean

setup:
	bash scripts/setup.sh

# the lock channel's gain word G = 64*Tvco/LSB, with the LSB of signoff sim ... dtc at tt_1v80_27c (schematic)
DTC_LSB_PS := 1.1076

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

# the loop with the behavioural divider: logic and divider share one Icarus run
BEHAVIOURAL_SOURCES := benches/behavioural/divider_behavioural.sv benches/behavioural/loop_behavioural_cosim.sv

build/cosim/loop_behavioural_%.vvp: build/cosim/frac_%.args $(RTL_SOURCES) $(COSIM_SOURCES) $(BEHAVIOURAL_SOURCES)
	$(IVERILOG) -g2012 -Wall -s loop_behavioural_cosim $$(sed 's/gincolt_frac_cosim\./loop_behavioural_cosim./g' $<) \
	    -o $@ $(RTL_SOURCES) $(COSIM_SOURCES) $(BEHAVIOURAL_SOURCES)

build: build/cosim/loop_behavioural_18p37.vvp
