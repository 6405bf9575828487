CAHOW_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = cahow_ctrl
export DESIGN_NICKNAME = cahow_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CAHOW_ROOT)/rtl/cahow_ctrl.sv
export SDC_FILE = $(CAHOW_ROOT)/flow/cahow_ctrl.sdc

# The kit has no view at 1.71 V or 125 C. The slow views are ss at 1.60 V, at 100 C and at
# -40 C, where the cells are slower still at this low supply, and the fast one is ff at 1.95 V
# and -40 C, all beyond the supply range of the converter. The flow itself works at slow and
# fast; scripts/flow.tcl times slow_cold as well.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_COLD_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib

# the timing of scripts/flow.tcl extracts the routed layout again for each corner
export SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
export SLOW_COLD_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 0.1

# The flow is among the last benches of a sign-off run, when most cores are free. Its
# figures were the same on 1 core (CI run of bc0a906) and on 4 and 8 (runs of 2026-12-21).
export NUM_CORES = 8
export OR_SEED = 1
