export DESIGN_NAME = otp_ctrl
export PLATFORM    = ihp-sg13g2

OTP_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES      = $(OTP_FLOW_DIR)/../rtl/otp_ctrl.sv $(OTP_FLOW_DIR)/../rtl/otp_margin_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(OTP_FLOW_DIR)/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# both corners repaired, not only the typical one
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cell grid
export MAKE_TRACKS   = $(OTP_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(OTP_FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too. At a buffer distance of
# 100 um the root drove all 16 leaf buffers, because the block is smaller than that.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
