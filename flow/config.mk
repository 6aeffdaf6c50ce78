FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = milcor_ctrl
export DESIGN_NICKNAME = milcor_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/milcor_seq.sv \
                       $(PROJECT_DIR)/rtl/milcor_search.sv \
                       $(PROJECT_DIR)/rtl/milcor_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# both library corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# liberty's fanout limit of 8 binds the clock tree too. At 100 um the root
# drove all 16 leaf buffers, so branches are rebuffered every 40 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# the default list gave buf_16 throughout, a third of the block's power at 200 khz
export CTS_BUF_LIST = sg13g2_buf_4

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# per-corner slack and unrouted nets, read by flow/figures.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
