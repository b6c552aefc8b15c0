# ----------------------------------------------------------------
# config.mk
# Stock-flow settings for the trim search
# ----------------------------------------------------------------

export DESIGN_NAME        = rangegate_cal
export DESIGN_NICKNAME    = rangegate_cal
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/rangegate_cal.sv
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES         ?= 2

# ---------------------------------------------------------------- floorplan
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export USE_FILL           = 1

# ---------------------------------------------------------------- timing
# Repair against both kit corners, with hold margin kept beyond the derate.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- clock tree
# The kit's fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Two-drive buffers only, and no latency balancing across the clock gates.
# The default tree put ten sg13g2_buf_8 on the free-running CLK_REF for
# thirteen flip-flops, about 50 uA at tt against a supply limit of 250 uA.
export CTS_ARGS           = -buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2 -sink_clustering_size 8 -distance_between_buffers 100 -no_insertion_delay
