export DESIGN_NAME = tamset_test
export DESIGN_NICKNAME = tamset_test
export PLATFORM = sky130hd

TAMSET_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(TAMSET_ROOT)/rtl/tamset_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TAMSET_ROOT)/flow/orfs/constraint.sdc

# each corner lies beyond the stage's 1.7 to 1.9 V. At 1.60 V the kit's ss view at -40 C is
# slower than the one at 100 C, and the kit has none at 125 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# the latch clock gate has no reset and would leave a DC operating point undefined
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_* sky130_fd_sc_hd__sdlclkp_*

export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

export HOLD_SLACK_MARGIN = 0.1
