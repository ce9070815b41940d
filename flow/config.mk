# daprsa digital top on sky130_fd_sc_hd, through the stock ORFS flow

export DESIGN_NAME = daprsa_digital
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT  := $(abspath $(FLOW_DIR)/..)
RTL      := $(PROJECT)/rtl

# sources in compile order: rtl/sources.f when it exists, each entry taken
# from rtl/ or else from the project's root
SOURCE_LIST := $(filter-out -% +%,$(shell sed -e 's/\#.*//' -e 's://.*::' $(RTL)/sources.f 2>/dev/null))
ifneq ($(wildcard $(RTL)/sources.f),)
export VERILOG_FILES = $(foreach f,$(SOURCE_LIST),$(firstword $(wildcard $(RTL)/$(f) $(PROJECT)/$(f)) $(f)))
else
export VERILOG_FILES = $(RTL)/daprsa_core.sv $(RTL)/daprsa_logic.sv
endif
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/canonicalize.tcl

# The kit's adder map makes each 15-bit count a ripple of half adders, 4.7 ns
# at the slow corner: we leave the adders to the Kogge-Stone map instead.
export ADDER_MAP_FILE :=

# Four-high p stacks take 1.5 ns at the slow corner, where synthesis, which
# sees only the typical view, chose them on the path into the LFSR's enable.
export DONT_USE_CELLS += sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* \
    sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* \
    sky130_fd_sc_hd__nor4bb_*

# slow and fast corners
# At 1.60 V the kit's cells are slower cold than hot (a flop and three gates
# took 1.34 ns at -40 C and 1.20 ns at 100 C), and at 1.95 V the cold corner
# is the faster one for hold, so both are taken at -40 C.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# one placement and routing every run
export OR_SEED = 7
