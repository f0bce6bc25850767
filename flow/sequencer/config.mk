# Sequencer through the stock OpenROAD flow on IHP SG13G2

SEQUENCER_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(abspath $(SEQUENCER_FLOW_DIR)/../../rtl/sequencer.sv)
export SDC_FILE      = $(abspath $(SEQUENCER_FLOW_DIR)/constraint.sdc)

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# The stock flow repairs a single corner unless it is given both
export CORNERS = slow fast

# Hold repair past zero, for the flow's gap to sign-off timing
export HOLD_SLACK_MARGIN = 0.05

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
