PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/gincolt.toml
CORNER ?= tt_1v80_27c
export TMPDIR := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: setup build test lock lock-long settle sim pytest signoff clean layout extract layout-png flow crossings

setup:
	bash scripts/setup.sh

-include mk/rtl.mk

build: rtl-cosim

pytest: build
	$(PYTHON) -m pytest -q tests

# both configurations always run, and either failing fails the target. They run side by side at
# the same priority: the DTC's three staircases on one core (two from eight cores up), the top
# configuration on all cores but one, so that its lock bench starts as soon as the pump's samples
# are done, beside the model and loop benches
CORES := $(shell nproc)
DTC_CORES := $(shell n=$(CORES); [ $$n -ge 8 ] && echo 2 || echo 1)
TOP_CORES := $(shell n=$(CORES); [ $$n -gt 1 ] && echo $$((n - 1)) || echo 1)
DTC_LOG := build/signoff-dtc.log

signoff: build extract
	@status=0; \
	$(SIGNOFF) run -j $(DTC_CORES) signoff/dtc.toml > $(DTC_LOG) 2>&1 & dtc=$$!; \
	$(SIGNOFF) run -j $(TOP_CORES) $(CONFIG) || status=1; \
	wait $$dtc || status=1; \
	echo "signoff/dtc.toml:"; cat $(DTC_LOG); \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: setup
	$(MAKE) pytest
	$(MAKE) signoff

# the lock bench's steps and the main run's simulated time are shown from its log as it runs
LOCK_RUN := build/signoff/lock
LOCK_LOG := $(LOCK_RUN)/spec/lock/tt_1v80_27c/command.log

# the lock bench simulates the drawn DTC, so its layout and extraction are built first
lock: setup
	$(MAKE) build extract
	rm -rf $(LOCK_RUN)
	bash scripts/follow_run.sh $(LOCK_LOG) -- $(SIGNOFF) sim $(CONFIG) lock --corner tt_1v80_27c --out $(LOCK_RUN)

# the whole transistor loop for 1.5 us, recorded in doc/runs.rst
lock-long: setup
	$(MAKE) build extract
	rm -rf $(LOCK_RUN)
	bash scripts/follow_run.sh $(LOCK_LOG) -- $(SIGNOFF) sim $(CONFIG) lock --corner tt_1v80_27c --out $(LOCK_RUN) \
	    -D lock_cycles=150

# the whole transistor loop from vctrl preset at vmid, recorded in doc/runs.rst
SETTLE_RUN := build/signoff/settle
SETTLE_LOG := $(SETTLE_RUN)/spec/settle/tt_1v80_27c/command.log

settle: setup
	$(MAKE) build extract
	rm -rf $(SETTLE_RUN)
	/usr/bin/time -v -o build/settle.time bash scripts/follow_run.sh $(SETTLE_LOG) -- \
	    $(SIGNOFF) sim benches/settle.toml settle --corner tt_1v80_27c --out $(SETTLE_RUN)
	@grep -E 'User time|System time|Elapsed' build/settle.time

# one bench at one corner while designing: make sim BENCH=vco CORNER=ss_1v71_85c
sim: build extract
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the block benches at one crossing of the ranges, outside CI and recorded in doc/crossings.rst:
# make crossings CROSSING=ff_1v71_85c, and the drawn DTC's staircase (15 minutes) with CROSSING_BENCHES=dtc
CROSSING ?= ss_1v71_m40c
CROSSING_BENCHES ?= vco pump divider sign_flop freq_counter bias ref_buffer

crossings: build extract
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING) -j 1 --samples 0 --out build/crossings/$(CROSSING)/$(firstword $(CROSSING_BENCHES))

clean:
	rm -rf build

# the DTC's layout from the kit's generators, and signoff's extraction of it with the
# parallel fingers and units merged, which the benches simulate (signoff/dtc.toml, extracted)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/dtc.gds

build/layout/dtc.gds: layout/dtc.tcl
	mkdir -p build/layout && rm -f build/layout/*.mag build/layout/dtc.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/dtc.tcl < /dev/null > build/dtc_layout.log 2>&1
	@test -s $@ || { grep -i error build/dtc_layout.log; exit 1; }

extract: build/layout/dtc.spice

build/extracted/dtc.spice: build/layout/dtc.gds spice/dtc.sp
	$(SIGNOFF) extract -D dtc_netlist= signoff/dtc.toml dtc

build/layout/dtc.spice: build/extracted/dtc.spice scripts/merge_devices.py
	$(PYTHON) scripts/merge_devices.py $< > $@

# gincolt_ctrl through the stock OpenROAD flow into build/flow, the same run as the flow bench's
flow:
	bash flow/run.sh
	cat build/flow/reports/sky130hd/gincolt_ctrl/base/6_gincolt.rpt

layout-png: build/layout/dtc.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py $< doc/img/dtc_layout.png

# the lock bench's logic, in files of its own that the tests never rebuild; its gain
# word G = 64*Tvco/LSB takes the LSB over the codes that one period at N = 18.37 spans,
# from the staircase codes 0, 64 ... 1023 of the extracted DTC at tt_1v80_27c (signoff sim
# signoff/dtc.toml dtc at commit 13adeaa: G = 32862)
LOCK_CHANNEL := 18p37
LOCK_LSB_PS := 1.0602
build/lock/%.args: DTC_LSB_PS = $(LOCK_LSB_PS)

# the loop with the behavioural divider: logic and divider share one Icarus run
BEHAVIOURAL_SOURCES := benches/behavioural/divider_behavioural.sv benches/behavioural/loop_behavioural_cosim.sv

.PRECIOUS: build/lock/%.args
build/lock/%.args: rtl-force
	@mkdir -p $(@D)
	@echo '$(strip $(call cosim_args,frac_$*))' | cmp -s - $@ || echo '$(strip $(call cosim_args,frac_$*))' > $@

build/lock/frac_%.vvp: build/lock/%.args $(RTL_SOURCES) $(COSIM_SOURCES)
	$(IVERILOG) -g2012 -Wall -s $(COSIM_TOP) $$(cat $<) -o $@ $(RTL_SOURCES) $(COSIM_SOURCES)

build/lock/loop_behavioural_%.vvp: build/lock/%.args $(RTL_SOURCES) $(COSIM_SOURCES) $(BEHAVIOURAL_SOURCES)
	$(IVERILOG) -g2012 -Wall -s loop_behavioural_cosim $$(sed 's/$(COSIM_TOP)\./loop_behavioural_cosim./g' $<) \
	    -o $@ $(RTL_SOURCES) $(COSIM_SOURCES) $(BEHAVIOURAL_SOURCES)

build: build/lock/frac_$(LOCK_CHANNEL).vvp build/lock/loop_behavioural_$(LOCK_CHANNEL).vvp
