# Trim controller through the stock flow on sky130hd

export DESIGN_NAME = sintrim_trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sintrim_trim_sar.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Yosys's ABC maps small adders on sky130hd to slow ripple chains
export SYNTH_ARGS = -noabc

# Repair at the slow and fast corners
# The kit has no Liberty at -20 or 70 C. Both corners are taken at -40 C,
# where the slow cells are slower and the fast cells faster than at 100 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export OR_SEED = 1
export NUM_CORES = 2
