export DESIGN_NAME = krivco_cal
export DESIGN_NICKNAME = krivco_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(KRIVCO_ROOT)/rtl/krivco_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KRIVCO_ROOT)/flow/krivco_cal.sdc
export KRIVCO_SDC = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.6

# CORNERS
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# TIMING REPAIR
# The stock flow repairs without the derate that the corner timing applies, so it works to margins
# a little above 5% of the paths it sees.
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KRIVCO_ROOT)/flow/post_cts.tcl
