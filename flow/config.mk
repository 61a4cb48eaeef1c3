export DESIGN_NAME = rx_logic
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# the sources in the order that rtl/Makefile lists them
RTL_SOURCES := $(shell printf 'sources:\n\t@echo $$(SOURCES)\n' | \
                 $(MAKE) -s --no-print-directory -C $(RTL_DIR) -f Makefile -f - sources)

export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(RTL_SOURCES))
export SDC_FILE           = $(FLOW_DIR)/rx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION       = 55
export PLACE_DENSITY_LB_ADDON = 0.05

# A free site on each side of every cell keeps rows of abutting cells out of pin access,
# which otherwise took minutes in each of global routing, detailed routing and the
# antenna repair's second routing.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# A buffer on the clk125 port, which the divider register drives, makes the tree builder
# skip the word clock (CTS-0105), so only inputs are buffered.
export BUFFER_PORTS_ARGS = -inputs

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid, and layer adjustments in place of the platform's global routing script
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells break the M1.b rule beside other cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Buffer moves in setup repair stack chains of buffers on the word loop's paths, which
# detailed placement then spreads into a longer path than sizing alone leaves.
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone

# The repair aims 0.1 ns above zero, because global routing's parasitics take about 0.2 ns
# more from the stepper's paths than placement's estimate. Its last gasp costs minutes for
# nothing here and is skipped.
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100
export SKIP_LAST_GASP     = 1

export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
