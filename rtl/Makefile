# daprsa logic: Icarus builds and tests. Run as `make -C rtl <target>` from
# the project root; outputs go under the project's build/rtl/.
#   cosim        build/rtl/daprsa_cosim.vvp, the core for ngspice's d_cosim
#   test         self-checking Icarus tests (tests/rtl/), "N passed, M failed"
#   cosim-smoke  a tiny ngspice deck running the core in d_cosim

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

.PHONY: all cosim test cosim-smoke clean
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

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
