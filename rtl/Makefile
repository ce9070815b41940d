# daprsa logic: Icarus builds and tests. Run as `make -C rtl <target>` from
# the project root; outputs go under the project's build/rtl/.
#   cosim        build/rtl/daprsa_cosim.vvp, the core for ngspice's d_cosim
#   test         self-checking Icarus tests (tests/rtl/), "N passed, M failed"
#   cosim-smoke  a tiny ngspice deck running the core in d_cosim
#   logic-bench  daprsa_digital around the real-number model (Verilator),
#                "failures = N" last (before Verilator's own "- " lines)
#   reset-test   daprsa_digital on the kit's cell models (Icarus),
#                "reset_unknown = N"

ROOT    := ..
BUILD   := $(ROOT)/build/rtl
PDK_ROOT ?= /opt/pdk
KITV    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
IVFLAGS := -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions
# the kit's functional cell models, without power pins or delays
KITDEFS := -DFUNCTIONAL -DUNIT_DELAY=
KITSRC  := $(KITV)/primitives.v $(KITV)/sky130_fd_sc_hd.v

CORE    := daprsa_core.sv
LOGIC   := daprsa_logic.sv
COSIM   := cosim/daprsa_cosim.sv
TESTS   := $(ROOT)/tests/rtl

# the digital top, in the order of sources.f
DIGITAL := $(shell sed -e 's/\#.*//' -e 's://.*::' sources.f)
LOGICTB := $(ROOT)/tests/logic
MODEL   := $(addprefix $(ROOT)/model/,params.sv tac.sv buffer.sv vcdl.sv combiner.sv dco.sv \
             daprsa_model.sv sampler.sv)
PARAMS  ?= $(ROOT)/tests/cases/model_params_tt.txt
VFLAGS  := --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style

.PHONY: all cosim test cosim-smoke logic-bench reset-test clean
all: cosim test

cosim: $(BUILD)/daprsa_cosim.vvp

$(BUILD)/daprsa_cosim.vvp: $(CORE) $(COSIM) | $(BUILD)
	iverilog $(IVFLAGS) -s daprsa_cosim -o $@ $(CORE) $(COSIM)

$(BUILD)/tb_daprsa_logic.vvp: $(CORE) $(LOGIC) $(TESTS)/tb_daprsa_logic.sv | $(BUILD)
	iverilog -g2012 $(KITDEFS) -s tb_daprsa_logic -o $@ $(KITSRC) $(CORE) $(LOGIC) $(TESTS)/tb_daprsa_logic.sv

test: $(BUILD)/tb_daprsa_logic.vvp
	vvp -n $< | tee $(BUILD)/test.log
	@grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/test.log

cosim-smoke: $(BUILD)/daprsa_cosim.vvp
	cd $(ROOT) && ngspice -b tests/rtl/cosim_smoke.sp | tee build/rtl/cosim_smoke.log
	@grep -q '^smoke_ok = 1' $(BUILD)/cosim_smoke.log

# The clock gate's stand-in goes first: Verilator has no kit models.
$(BUILD)/logic/Vtb_logic: sources.f $(DIGITAL) $(MODEL) $(LOGICTB)/tb_logic.sv \
                          $(LOGICTB)/sky130_fd_sc_hd__dlclkp_1.sv | $(BUILD)
	TMPDIR=/tmp verilator $(VFLAGS) --top-module tb_logic -Mdir $(BUILD)/logic \
	  $(MODEL) $(LOGICTB)/sky130_fd_sc_hd__dlclkp_1.sv $(DIGITAL) $(LOGICTB)/tb_logic.sv

logic-bench: $(BUILD)/logic/Vtb_logic
	$< +params=$(PARAMS) +seed=1 +verilator+quiet | tee $(BUILD)/logic_bench.log
	@grep -v '^- ' $(BUILD)/logic_bench.log | tail -n 1 | grep -qx 'failures = 0'

$(BUILD)/tb_reset.vvp: sources.f $(DIGITAL) $(LOGICTB)/tb_reset.sv | $(BUILD)
	iverilog -g2012 $(KITDEFS) -s tb_reset -o $@ $(KITSRC) $(DIGITAL) $(LOGICTB)/tb_reset.sv

reset-test: $(BUILD)/tb_reset.vvp
	vvp -n $< | tee $(BUILD)/reset_test.log
	@grep -qx 'reset_unknown = 0' $(BUILD)/reset_test.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
