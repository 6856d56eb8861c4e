RTL_SOURCES   := $(sort $(wildcard rtl/*.sv))
COSIM_SOURCES := $(sort $(wildcard benches/cosim/*.sv))
COSIM_TOP     := gincolt_frac_cosim
RTL_SYNTH_TOP ?= gincolt_frac

IVERILOG ?= iverilog
YOSYS    ?= yosys
NGSPICE  ?= ngspice

COSIM_CHANNELS ?= frac_18p2 frac_18p37 frac_18p6 frac_18p99 integer_19
DTC_LSB_PS     ?= 1.0
G              ?=

# frac_18p37 is N = 18.37, integer_19 the integer mode
cosim_n    = $(if $(filter integer_%,$1),19,$(subst p,.,$(patsubst frac_%,%,$1)))
cosim_frac = $(if $(filter integer_%,$1),0,$(shell awk 'BEGIN { printf "%d", ($(call cosim_n,$1) - 18) * 65536 + 0.5 }'))
cosim_gain = $(if $(G),$(G),$(shell awk 'BEGIN { printf "%d", 64 * 10000 / ($(call cosim_n,$1) * $(DTC_LSB_PS)) + 0.5 }'))
cosim_args = -P $(COSIM_TOP).FRAC=$(call cosim_frac,$1) -P $(COSIM_TOP).GAIN=$(call cosim_gain,$1) \
             -P $(COSIM_TOP).INTEGER_MODE=$(if $(filter integer_%,$1),1,0)

.PRECIOUS: build/cosim/%.args
.PHONY: rtl-cosim rtl-synth-check rtl-test cosim-smoke rtl-force ctrl-synth-check ctrl-reset logic-bench

rtl-cosim: $(COSIM_CHANNELS:%=build/cosim/%.vvp)

# the parameters sit in a file that changes only with them, so that a new G rebuilds
build/cosim/%.args: rtl-force
	@mkdir -p $(@D)
	@echo '$(strip $(call cosim_args,$*))' | cmp -s - $@ || echo '$(strip $(call cosim_args,$*))' > $@

build/cosim/%.vvp: build/cosim/%.args $(RTL_SOURCES) $(COSIM_SOURCES)
	$(IVERILOG) -g2012 -Wall -s $(COSIM_TOP) $$(cat $<) -o $@ $(RTL_SOURCES) $(COSIM_SOURCES)

rtl-force:

rtl-synth-check: $(RTL_SOURCES)
	@mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/synth.log \
	    -p "read_slang $(RTL_SOURCES); synth -top $(RTL_SYNTH_TOP); check -assert; tee -o build/rtl/synth_stat.txt stat"

rtl-test:
	python3 -m pytest -q tests/test_rtl.py tests/test_ctrl.py tests/test_logic.py

# gincolt_ctrl for sky130_fd_sc_hd: generic synthesis must pass check -assert, and the
# mapped cell count at tt_025C_1v80 goes to build/rtl/ctrl_cells.txt
CTRL_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

ctrl-synth-check: $(RTL_SOURCES)
	@mkdir -p build/rtl
	TMPDIR=/tmp $(YOSYS) -q -l build/rtl/ctrl_synth.log \
	    -p "read_slang $(RTL_SOURCES); synth -top gincolt_ctrl; check -assert; tee -o build/rtl/ctrl_stat.txt stat; \
	        dfflibmap -liberty $(CTRL_LIBERTY); abc -liberty $(CTRL_LIBERTY); opt_clean; \
	        tee -o build/rtl/ctrl_cells.txt stat -liberty $(CTRL_LIBERTY)"

ctrl-reset: $(RTL_SOURCES) tests/cases/rtl/tb_ctrl_reset.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s tb_ctrl_reset -o build/rtl/tb_ctrl_reset.vvp $(RTL_SOURCES) tests/cases/rtl/tb_ctrl_reset.sv
	vvp -n build/rtl/tb_ctrl_reset.vvp

logic-bench:
	python3 benches/logic.py

# the deck names its logic through $$ROOT, as signoff does
cosim-smoke: build/cosim/frac_18p37.vvp benches/cosim_smoke.sp
	@mkdir -p build/cosim/smoke
	sed 's|$$ROOT|$(CURDIR)|g' benches/cosim_smoke.sp > build/cosim/smoke/cosim_smoke.sp
	cd build/cosim/smoke && $(NGSPICE) -b cosim_smoke.sp > cosim_smoke.log 2>&1
