export DESIGN_NAME = letra_trim_search
export PLATFORM = ihp-sg13g2

flow_dir := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
ifneq ($(SIGNOFF_DIR),)
  export WORK_HOME ?= $(SIGNOFF_DIR)/flow
else
  export WORK_HOME ?= $(abspath $(flow_dir)/../build/flow)
endif

export VERILOG_FILES = $(abspath $(flow_dir)/../rtl/letra_trim_search.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

export OR_SEED = 1
export NUM_CORES ?= 2

# both corners repaired, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid; global routing reads the adjustment from the floorplan
export MAKE_TRACKS = $(flow_dir)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# fill after detailed routing, without decap cells
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
