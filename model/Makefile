# daprsa real-number model: `make -C model` builds the tester with Verilator,
# `make -C model run PARAMS=file ARGS=+mode=trim` runs it, `make -C model iverilog`
# builds it with Icarus (build/model/tester.vvp, run with vvp -n).

ROOT      := ..
BUILD     := $(ROOT)/build/model
PARAMS    ?= $(ROOT)/tests/cases/model_params_tt.txt
ARGS      ?=

MODEL     := params.sv tac.sv buffer.sv vcdl.sv combiner.sv dco.sv daprsa_model.sv
LOGIC     := sampler.sv $(ROOT)/rtl/daprsa_core.sv $(ROOT)/rtl/daprsa_logic.sv
SOURCES   := $(MODEL) $(LOGIC) tester.sv

VERILATOR ?= verilator
VFLAGS    := --binary --timing --no-sched-zero-delay -j 2 -O2 --top-module tester -Wno-fatal -Wno-lint -Wno-style \
             -CFLAGS -O2 --Mdir $(BUILD)/obj

.PHONY: all run iverilog clean
all: $(BUILD)/Vtester

$(BUILD)/Vtester: $(SOURCES) Makefile | $(BUILD)
	$(VERILATOR) $(VFLAGS) -o ../Vtester $(SOURCES)

# model_curves.txt goes to build/model
run: $(BUILD)/Vtester
	cd $(BUILD) && ./Vtester +params=$(abspath $(PARAMS)) $(ARGS)

iverilog: $(BUILD)/tester.vvp

$(BUILD)/tester.vvp: $(SOURCES) Makefile | $(BUILD)
	iverilog -g2012 -s tester -o $@ $(SOURCES)

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
