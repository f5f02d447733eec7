FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = pwm_mod
export DESIGN_NICKNAME = pwm_mod
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pwm_mod.sv $(PROJECT_ROOT)/rtl/sequencer.sv \
	$(PROJECT_ROOT)/rtl/reset_sync.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DESIGN_DIR)/pwm_mod.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export PWM_MOD_SDC := $(SDC_FILE)

# CORNERS
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, and that binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl
